# Worst path of each group at each corner, for flow_figures.py. The stock
# report gives one worst slack over both corners together.
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt

with_output_to_variable units { report_units }
set channel [open $corner_report w]
puts $channel $units
close $channel

# Each group's worst path is followed by the worst from comp and the worst
# register-to-register path, which the inputs' budgets would otherwise hide.
set register_clocks [all_registers -clock_pins]
set register_data [all_registers -data_pins]
foreach corner $::env(CORNERS) {
  foreach path_delay {max min} {
    report_checks -path_delay $path_delay -scenes $corner -format full_clock_expanded -digits 4 >> $corner_report
    report_checks -path_delay $path_delay -scenes $corner -from [get_ports comp] \
      -format full_clock_expanded -digits 4 >> $corner_report
    report_checks -path_delay $path_delay -scenes $corner -from $register_clocks -to $register_data \
      -format full_clock_expanded -digits 4 >> $corner_report
  }
}
