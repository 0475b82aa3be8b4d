current_design sar_cal

# CLOCK
set clock_period 100.0
set io_fraction 0.2

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# rst_n and cal_en are asynchronous at the column's pins. They are still timed
# against clk, so that recovery and removal at the registers are checked and
# the first synchronizer stage keeps its hold repair.
set inputs [all_inputs -no_clocks]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -max [expr {$clock_period * $io_fraction}] -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_output_delay -max [expr {$clock_period * $io_fraction}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
