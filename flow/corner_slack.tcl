# POST_FINAL_REPORT_TCL of flow/config.mk: runs at the end of ORFS's final report, in its
# session (the routed design, parasitics from OpenRCX's SPEF, clocks propagated, the SDC's
# 5 % derates), and writes the worst setup and hold slack at each corner of CORNERS, one
# line each: "setup|hold CORNER SLACK_NS", to $REPORTS_DIR/6_corner_slack.txt, which
# flow/flow_figures.py reads.
set path $::env(REPORTS_DIR)/6_corner_slack.txt
set out [open $path w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup -max hold -min} {
    puts $out [format "%s %s %.4f" $check $corner [sta::worst_slack $side -corner $corner]]
  }
}
close $out
puts "corner slack: $path"
