# sourced by the stock final report, once the routed design has been
# extracted and both corners are loaded

set figures [open $::env(REPORTS_DIR)/flow_figures.txt w]
foreach corner $::env(CORNERS) {
  puts $figures "setup_slack_${corner}_ps = [worst_slack -max -corner $corner]"
  puts $figures "hold_slack_${corner}_ps = [worst_slack -min -corner $corner]"
  report_checks -path_delay max -corner $corner -format full_clock_expanded \
    > $::env(REPORTS_DIR)/flow_setup_${corner}.rpt
  report_checks -path_delay min -corner $corner -format full_clock_expanded \
    > $::env(REPORTS_DIR)/flow_hold_${corner}.rpt
}
close $figures
