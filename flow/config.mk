# ORFS design configuration of the logic (rtl/, top obrix_ctrl) on the kit's stock flow
# ($FLOW_HOME, platform ihp-sg13g2). flow/run.sh passes it as DESIGN_CONFIG and sets
# FLOW_ROOT (the project's root) and WORK_HOME (build/flow); nothing here writes elsewhere.

export DESIGN_NAME = obrix_ctrl
export PLATFORM    = ihp-sg13g2

# The sources in rtl/files.f's order. ORFS's default front end (read_verilog -sv) does not
# take this SystemVerilog; its slang front end calls the read_slang that is built into the
# installed Yosys, as the Makefile's rtl-synth target does.
export VERILOG_FILES = $(foreach f,$(shell cat $(FLOW_ROOT)/rtl/files.f),$(FLOW_ROOT)/rtl/$(f))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_ROOT)/flow/constraint.sdc

# Two Liberty corners in one run, so that every repair sees both: setup at the slow one
# (1.08 V, 125 C), hold at the fast one (1.32 V, -40 C). Without CORNERS the platform reads
# only LIB_FILES (its typical view) ("closing", "Every kit", first item). Written out in
# full here so that the corners do not follow a change of the platform's defaults.
#
# Which Liberty signs off: the kit's own sg13g2_stdcell files of these two conditions
# ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib, revision 0.1.4), not the ORFS platform's
# copies ($PLATFORM_DIR/lib, revision 0.1.3, the platform's default). The two have the same
# 84 cells; the kit's is the later revision, with other pin capacitances and changed tables,
# and it reads the routed logic as slower (commit 02f5943, with the flow repairing against
# the platform's: +0.0342 ns of setup with the platform's, -0.0096 ns with the kit's;
# docs/runs/flow-loop-restructure.md, run 2). So the flow repairs against the kit's file
# after placement, the clock tree and global routing, and the final report, whose figures
# the rows read, times with it. The platform's files are checked after the flow:
# flow/run.sh times the routed design again with both in a session of its own
# (flow/kit_lib_slack.tcl), where the kit's must give the final report's slacks again (the
# check that the session times as the report does) and the platform's give
# setup_slack_platform_lib_ns and hold_slack_platform_lib_ns, which must be met too.
# Synthesis maps at the platform's typical file (LIB_FILES; CORNERS does not reach Yosys).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
ifeq ($(PDK_ROOT),)
  $(error flow/config.mk: PDK_ROOT is not set (the kit's folder, for its Liberty files))
endif

# Repair to a margin above zero at both corners, so that the routed design's extracted
# wires (which only the final report sees) do not take the last picoseconds: 50 ps of hold
# and of setup, about 0.6 % of the 8 ns period ("closing", "Every kit", first item: the
# flow's last slack came within 25 ps of sign-off's with a hold margin).
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Setup repair works on the worst 5 % of the violating endpoints (ORFS's default is all of
# them; its variables' page says to reduce it to 5 % for run time). The rows judge the worst
# slack, which repair takes first either way; CI's time is short.
export TNS_END_PERCENT = 5

# Setup repair without its last-gasp phase, after the clock tree and after global routing
# (SKIP_LAST_GASP; the floorplan step's repair skips it already). This changes what the
# repairs do: on this design the last gasp ran only after the worst slack had stopped
# moving, and lowered the total negative slack alone (after the clock tree the worst stayed
# at -0.951 ns through it while the endpoints' total went from -40.2 to -38.4 ns; after
# global routing -1.668 ns, -124.4 to -71.7 ns; run 6 of docs/runs/flow.md). The rows judge
# the worst slack.
# Measured from the same placed design (its database has the same checksum in both runs),
# with Metal2 held back 85 % (runs 6 and 8): the repair after global routing took 30 s in
# place of 91 s (the whole step 160 s in place of 209 s, 409 CPU s in place of 531), the
# one after the clock tree 19 s in place of 22 s; final setup slack -0.8674 ns in place of
# -0.9006 ns (slow corner), hold +0.0790 ns in place of +0.0800 ns (fast corner), no route
# violation either way.
export SKIP_LAST_GASP = 1

# The Liberty's fanout limit of 8 binds the clock tree too: at most 8 sinks in a leaf
# cluster, and buffers along the root's wire every 100 um (50 to 200 served on this kit)
# ("closing", "ihp-sg13g2", first item).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid: tracks of 0.48 um in x and 0.42 um in y on
# Metal1 to Metal5, and a global-route layer adjustment of 0.3 in place of the platform's
# 0.05 ("closing", "ihp-sg13g2", second item; routing took a third of the time there).
export MAKE_TRACKS   = $(FLOW_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_ROOT)/flow/fastroute.tcl

# Run time: at the start of global routing, 85 % of Metal2's capacity held back from the
# global router (flow/global_route_layers.tcl has the reason). The pin access on Metal2 that
# the global router does not count had left the detailed router thousands of violations to
# work through: on the same placed design, the detailed_route command took 441 s in place
# of 1315 s (docs/runs/flow.md, runs 1 and 6; docs/notes/flow-run-time.md). With this and
# SKIP_LAST_GASP, the whole flow took 1043 s of wall time and 2514 CPU s in place of 2154 s
# and 5423 CPU s (runs 1 and 8). In the floorplan step (FASTROUTE_TCL), where the global
# placer's congestion estimate reads it, Metal2 stays at 30 %: at 85 % there the placer
# spread the cells and the setup slack came out at -1.0572 ns, 0.16 ns below run 6's and
# 0.09 ns below run 1's (run 7).
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_ROOT)/flow/global_route_layers.tcl

# Fill without the platform's decap cells, which the detailed router leaves unclean when
# they are placed after it; the fill cells themselves are placed before detailed routing
# ("closing", "ihp-sg13g2", third item).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Floorplan: the core sized from the synthesised cell area at 40 % utilisation (room for
# the repairs' buffers and the clock tree, and for the router around 169 input ports), and
# the global placer's target density a little under the platform's 0.65, so that the
# gearbox's registers on the 128 input bits and prbs_check's logic spread for the router.
# A smaller core did not shorten the run (docs/runs/flow.md): CORE_UTILIZATION 55 with
# PLACE_DENSITY 0.68 left the detailed router more violations, and its first three passes
# took as long as with 40 and 0.60 (run 2 against run 1); 55 with 0.62 took 1212 s in place
# of 1043 s, with Metal2 held back 85 % in both (run 10 against run 8).
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Three cores at most (the project's CPU rule), for every multi-threaded step.
export NUM_CORES = 3

# At the end of the final report, in its session: the worst setup and hold slack at each
# corner, for flow/flow_figures.py (the flow's own metrics give only the worst of all).
export POST_FINAL_REPORT_TCL = $(FLOW_ROOT)/flow/corner_slack.tcl
