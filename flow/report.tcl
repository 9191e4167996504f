source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# WORST SLACK AT EACH CORNER
set report [open $::env(REPORTS_DIR)/slack_by_corner.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "setup_slack_ns $corner [format %.4f [worst_slack -max -corner $corner]]"
  puts $report "hold_slack_ns $corner [format %.4f [worst_slack -min -corner $corner]]"
}
close $report
