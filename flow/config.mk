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
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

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

# Fill without the platform's decap cells, which the detailed router leaves unclean when
# they are placed after it; the fill cells themselves are placed before detailed routing
# ("closing", "ihp-sg13g2", third item).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Floorplan: the core sized from the synthesised cell area at 40 % utilisation (room for
# the repairs' buffers and the clock tree, and for the router around 169 input ports), and
# the global placer's target density a little under the platform's 0.65, so that the
# gearbox's registers on the 128 input bits and prbs_check's logic spread for the router.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Three cores at most (the project's CPU rule), for every multi-threaded step.
export NUM_CORES = 3

# At the end of the final report, in its session: the worst setup and hold slack at each
# corner, for flow/flow_figures.py (the flow's own metrics give only the worst of all).
export POST_FINAL_REPORT_TCL = $(FLOW_ROOT)/flow/corner_slack.tcl
