# worst setup and hold slack of the routed block at each Liberty corner
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc

# The clock tree buffers are named after the clock bit (in_bus[0]) with bare brackets, unlike the escaped names
# from synthesis, and they do not survive the flow's SPEF round trip, so its own report leaves the clock leaves
# without parasitics. We rename them and extract again.
foreach inst [[ord::get_db_block] getInsts] {
  set name [$inst getName]
  if {[string first "\\" $name] < 0 && [regexp {[][]} $name]} {
    $inst rename [string map {[ _ ] _} $name]
  }
}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RESULTS_DIR)/6_corner_slack.spef
foreach corner {slow fast} {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_corner_slack.spef
}

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner {slow fast} {
  puts $report "setup_$corner [worst_slack -max -corner $corner]"
  puts $report "hold_$corner [worst_slack -min -corner $corner]"
}
close $report

# worst paths, for the reader
foreach corner {slow fast} {
  report_checks -path_delay min_max -corner $corner -format full_clock_expanded > $::env(REPORTS_DIR)/6_corner_paths_$corner.rpt
}
