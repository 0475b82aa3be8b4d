# Worst path of each group at each corner, for flow_figures.py. The stock
# report gives one worst slack over both corners together.
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt

with_output_to_variable units { report_units }
set channel [open $corner_report w]
puts $channel $units
close $channel

foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 4 >> $corner_report
  report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 4 >> $corner_report
}
