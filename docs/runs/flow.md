# Bench flow: the logic through Yosys and the stock ORFS flow

The bench `flow` (flow/run.sh with flow/config.mk, flow/constraint.sdc, flow/make_tracks.tcl,
flow/fastroute.tcl and flow/corner_slack.tcl; figures by flow/flow_figures.py) on the logic
of rtl/ (top obrix_ctrl), run as `time bash flow/run.sh` from the root of a clone at commit
4e948e9 on 2026-12-20 (15:48 to 16:29 UTC), on a machine of 8 cores that other work kept at a
load of 20 to 22 over the run (the flow itself is held to 3 cores, NUM_CORES = 3).

ORFS from $FLOW_HOME (OpenROAD 26Q2, Yosys 0.69 with read_slang built in), platform ihp-sg13g2,
sg13g2_stdcell; Liberty corners slow (1.08 V, 125 C) and fast (1.32 V, -40 C) in every step;
clk_i at 8 ns (125 MHz) and clk_250_i at 4 ns; 5 % derate early and late on cells and nets;
the routed design's final timing after OpenRCX extraction (the final report of ORFS).

## Figures

| figure | value | row (limit) |
|---|---|---|
| setup_slack_ns | -5.2098 (slow; +1.0766 at fast) | flow_setup_slack (at least 0): missed |
| hold_slack_ns | 0.0704 (fast; +0.2463 at slow) | flow_hold_slack (at least 0): met |
| route_violations | 0 | flow_route_violations (at most 0): met |
| core_area_um2 | 386533 (die 434419) | logic_area (stretch) |

The worst setup path (slow): u_prbs_check.gen_q[0] to u_prbs_check.err_cnt_o[1], arrival
13.98 ns; 197 setup endpoints violate, total -614.3 ns (docs/notes/flow-setup-prbs-check.md).
The reset's recovery at the gearbox's falling-edge registers: +0.35 ns (slow), removal +0.07 ns
(fast) (docs/notes/flow-reset-recovery.md).

Other figures of the final report: 15850 standard cells of 198965 um2 (instance utilisation
51.5 % of the core), of them 954 registers (46770 um2), 5068 timing-repair buffers (41379 um2),
268 clock buffers and 319 clock inverters; clock skew 0.210 ns (setup) and 0.300 ns (hold); no
slew, capacitance or fanout violation (fanout limit 8); 0.197 W at the flow's default
activity. Detailed routing: 5252, 2899, 2516, 62 and 0 violations after iterations 0 to 4;
480075 um of wire and 93692 vias.

## Time

Wall 2432 s (40.5 minutes); CPU 5458 s (user 5240, system 218), from `time`. By step (the
logs' own times, wall / CPU): synthesis 49 s / 49 s; floorplan 11 s / 13 s; placement 119 s /
198 s; clock tree with its repair 107 s / 242 s; global routing with its repair 310 s / 633 s;
detailed routing 1692 s / 4165 s; fill and final report 54 s / 63 s. Detailed routing is
70 % of the wall time.

## Through signoff

`time signoff sim signoff/obrix.toml flow` from the root of a clone at e3d2fb5 (flow/ and rtl/
as on 4e948e9), 2026-12-20, 16:29 to 17:08 UTC, the machine again at a load of 19 to 24: the
same four figures (setup_slack_ns -5.2098, hold_slack_ns 0.0704, route_violations 0,
core_area_um2 386533; the detailed router's counts 5252, 2899, 2516, 62, 0 again); rows
flow_hold_slack and flow_route_violations met, flow_setup_slack missed, logic_area measured.
Wall 2306 s, CPU 5276 s (user 5053, system 226).
