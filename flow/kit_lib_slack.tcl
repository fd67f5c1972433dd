# flow/kit_lib_slack.tcl: times the routed design of a finished flow again with other Liberty
# files, in a session of its own, the way the final report times it (flow/corner_slack.tcl):
# the routed database 6_final.odb, the SDC of the fill step (the one the final report reads,
# with its 5 % derates), OpenRCX's parasitics 6_final.spef, clocks propagated, two corners
# slow and fast. flow/run.sh runs it twice after the flow: once with the flow's own files
# (the kit's sg13g2_stdcell files, flow/config.mk, which must give the final report's slacks
# again, so that this session is shown to time the design as the final report does), once
# with the ORFS platform's copies of the same two conditions.
#
# Environment: RESULTS_DIR (the flow's results folder), SLOW_LIB, FAST_LIB (one Liberty file
# each), SLACK_TAG (the figures' name part). Prints
#   setup_slack_TAG_ns = the worst setup slack at the slow corner
#   hold_slack_TAG_ns  = the worst hold slack at the fast corner
# A missing file is an error (OpenROAD stops on it: run with -exit).
foreach v {RESULTS_DIR SLOW_LIB FAST_LIB SLACK_TAG} {
  if {![info exists ::env($v)] || $::env($v) eq ""} {
    puts stderr "kit_lib_slack: $v is not set"
    exit 1
  }
}
set res $::env(RESULTS_DIR)
foreach f [list $::env(SLOW_LIB) $::env(FAST_LIB) $res/6_final.odb $res/6_1_fill.sdc $res/6_final.spef] {
  if {![file readable $f]} {
    puts stderr "kit_lib_slack: no file $f"
    exit 1
  }
}
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $res/6_final.odb
read_sdc $res/6_1_fill.sdc
read_spef $res/6_final.spef
set_propagated_clock [all_clocks]
set tag $::env(SLACK_TAG)
puts [format "setup_slack_%s_ns = %.4f" $tag [sta::worst_slack -max -corner slow]]
puts [format "hold_slack_%s_ns = %.4f" $tag [sta::worst_slack -min -corner fast]]
