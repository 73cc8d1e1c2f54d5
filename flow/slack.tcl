# Run by flow/run.sh through the flow's `make run`, so the flow's variables are set.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# SLACK AT EACH CORNER
# The derates of the SDC apply. One line a corner, read by flow/figures.py.
set report [open $::env(REPORTS_DIR)/slack_corners.rpt w]
foreach corner $::env(CORNERS) {
  set setup [worst_slack -max -corner $corner]
  set hold [worst_slack -min -corner $corner]
  puts $report [format "%s setup %.4f hold %.4f" $corner $setup $hold]
}
close $report

report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3 \
  > $::env(REPORTS_DIR)/slack_slow_setup.rpt
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3 \
  > $::env(REPORTS_DIR)/slack_fast_hold.rpt
exit
