# Worst setup and hold slack of each corner, from the final route and its extraction
source $::env(DERTIC_FLOW_DIR)/derate.tcl

set report [open $::env(REPORTS_DIR)/dertic_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup_slack_ns %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts $report [format "%s hold_slack_ns %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
close $report

report_checks -path_delay min_max -format full_clock -fields {slew capacitance} \
  > $::env(REPORTS_DIR)/dertic_paths.rpt
