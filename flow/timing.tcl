# flash_encoder final timing at the slow and fast corners
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# worst slack of every check at each corner, with the SDC's derate
foreach corner $::env(CORNERS) {
  puts "timing: $corner setup_slack_ns = [format %.3f [sta::worst_slack -max -corner $corner]]"
  puts "timing: $corner hold_slack_ns = [format %.3f [sta::worst_slack -min -corner $corner]]"
}

# worst paths, for the record
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded
}
