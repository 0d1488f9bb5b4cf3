# Routed sequencer at the slow and fast corners
define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) {
  read_liberty -corner slow $library
}
foreach library $::env(FAST_LIB_FILES) {
  read_liberty -corner fast $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# Parasitics from the routed layout
set spef $::env(RESULTS_DIR)/6_timing.spef
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $spef
file delete $::env(DESIGN_NAME).totCap
read_spef $spef

# Routing violations
if { ![design_is_routed] } {
  error "the layout has unrouted nets"
}
set drc_report $::env(REPORTS_DIR)/5_route_drc.rpt
if { ![file exists $drc_report] } {
  error "no detailed routing report $drc_report"
}
set stream [open $drc_report]
set drc_count [regexp -all -line {^\s*violation type:} [read $stream]]
close $stream
set antenna_count [check_antennas -report_file $::env(REPORTS_DIR)/6_timing_antennas.log]
puts "detailed routing violations $drc_count, antenna violations $antenna_count"

# Slack at each corner
set setup_slack {}
set hold_slack {}
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -group_path_count 5 -format full_clock_expanded \
    > $::env(REPORTS_DIR)/6_timing_${corner}_setup.rpt
  report_checks -corner $corner -path_delay min -group_path_count 5 -format full_clock_expanded \
    > $::env(REPORTS_DIR)/6_timing_${corner}_hold.rpt
  lappend setup_slack [sta::worst_slack -corner $corner -max]
  lappend hold_slack [sta::worst_slack -corner $corner -min]
}
puts "setup slack at slow and fast: $setup_slack"
puts "hold slack at slow and fast: $hold_slack"

# A design with no timed path reports an infinite slack, which must not pass.
foreach slack [concat $setup_slack $hold_slack] {
  if { ![string is double -strict $slack] || abs($slack) > 1e3 } {
    error "unusable slack $slack"
  }
}

# Figures
set stream [open $::env(FIGURES_FILE) w]
puts $stream "route_violations = [expr { $drc_count + $antenna_count }]"
puts $stream [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup_slack]]
puts $stream [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold_slack]]
close $stream
