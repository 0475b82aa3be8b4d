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

# COMP
# comp changes only after a strobe, which the logic raises one edge before it samples comp. The
# minimum is the comparator's fastest delay from the strobe pin. It leaves out the clock tree and
# clock-to-Q ahead of that pin, so it is a lower bound. The maximum keeps the other inputs' budget
# unless the comparator's slowest delay is longer.
# The flow copies this file before reading it, so the generated delays are found through SDC_FILE.
source [file join [file dirname $::env(SDC_FILE)] comp_delay.sdc]
set_input_delay -max [expr {max($clock_period * $io_fraction, $comp_delay_max)}] -clock clk [get_ports comp]
set_input_delay -min $comp_delay_min -clock clk [get_ports comp]
