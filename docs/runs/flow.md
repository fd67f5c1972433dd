# Bench flow: the logic through Yosys and the stock ORFS flow

The bench `flow` (flow/run.sh with flow/config.mk, flow/constraint.sdc, flow/make_tracks.tcl,
flow/fastroute.tcl, flow/global_route_layers.tcl and flow/corner_slack.tcl; figures by
flow/flow_figures.py) on the logic of rtl/ (top obrix_ctrl). ORFS from $FLOW_HOME (OpenROAD
26Q2, Yosys 0.69 with read_slang built in), platform ihp-sg13g2, sg13g2_stdcell; Liberty
corners slow (1.08 V, 125 C) and fast (1.32 V, -40 C) in every step; clk_i at 8 ns (125 MHz)
and clk_250_i at 4 ns; 5 % derate early and late on cells and nets; the routed design's final
timing after OpenRCX extraction (the final report of ORFS). The flow is held to 3 cores
(NUM_CORES = 3).

## 2026-12-21: the restructured loop

Two whole runs on commits 7911f2b and 02f5943, with the routed design timed again with the
kit's own Liberty: docs/runs/flow-loop-restructure.md.

## 2026-12-21: the flow's run time

Ten runs on the logic of rtl/ as committed in 6745b2f (unchanged up to the last run), on the
machine of 8 cores while other work kept it at a load of 4 to 8. Wall and CPU seconds from
`/usr/bin/time -v` around the make or flow/run.sh command (CPU = user + system); step times
from the ORFS logs. Slacks in ns from the final report (6_corner_slack.txt): setup at slow
and fast, hold at slow and fast. Runs 1, 2, 7 and 10 ran the whole flow by make into a
scratch WORK_HOME under /tmp, from copies of rtl/ and flow/ (FLOW_ROOT); run 8 is
`bash flow/run.sh` in the checkout. Runs 4 to 6 copied run 1's work home and ran from its
clock-tree result on (`make do-route do-finish`, global routing onward), with the setting
under test passed on the make command line; runs 3 and 9 ran the detailed routing step alone
from run 1's and run 8's global routes.

Settings: as flow/config.mk stood before (CORE_UTILIZATION 40, PLACE_DENSITY 0.60, every
layer held back 30 % from the global router, last gasp on), with the changes listed.

| run | changes | wall s | CPU s | setup slow / fast | hold slow / fast | route viol. | core um2 |
|---|---|---|---|---|---|---|---|
| 1 | none (whole flow) | 2154 | 5423 | -0.9669 / +1.0991 | +0.2257 / +0.0891 | 0 | 443236 |
| 2 | CORE_UTILIZATION 55, PLACE_DENSITY 0.68 (whole flow) | stopped at 1684 | - | - | - | - | 322237 |
| 3 | detailed routing of run 1, iterations 0 and 1 only, no antenna repair | 791 | 2249 | - | - | 3037 left | 443236 |
| 4 | Metal2 70 % by FASTROUTE_TCL, from run 1's clock tree | stopped in global routing | - | - | - | - | 443236 |
| 5 | Metal2 70 % at global routing (PRE_GLOBAL_ROUTE_TCL), from run 1's clock tree | 880 | 2259 | -0.8697 / +1.1054 | +0.2053 / +0.0808 | 0 | 443236 |
| 6 | Metal2 85 % at global routing, and a second antenna repair with a 20 % margin at its end (POST_GLOBAL_ROUTE_TCL), from run 1's clock tree | 877 | 2347 | -0.9006 / +1.1060 | +0.2062 / +0.0800 | 0 | 443236 |
| 7 | Metal2 85 % by FASTROUTE_TCL (whole flow) | 1076 | 2531 | -1.0572 / +1.1348 | +0.2229 / +0.0866 | 0 | 443236 |
| 8 | Metal2 85 % at global routing, SKIP_LAST_GASP 1 (`bash flow/run.sh`) | 1043 | 2514 | -0.8674 / +1.1188 | +0.2069 / +0.0790 | 0 | 443236 |
| 9 | detailed routing of run 8, iteration 0 only, no antenna repair | 217 | 621 | - | - | 2263 left | 443236 |
| 10 | as run 8, CORE_UTILIZATION 55, PLACE_DENSITY 0.62 (whole flow) | 1212 | 2966 | -0.9725 / +1.1270 | +0.2364 / +0.0988 | 0 | 322237 |

Runs 5 and 6 repeat run 1 up to the clock tree (178 s of wall time and 291 CPU s in run 1's
step logs), so as whole flows they stand at about 1060 s and 2550 to 2640 CPU s.

By step (wall s / CPU s from the ORFS logs; the floorplan and fill steps took 8 to 13 s
more):

| run | synthesis | placement | clock tree | global routing | detailed routing | final report |
|---|---|---|---|---|---|---|
| 1 | 41 / 42 | 82 / 141 | 47 / 99 | 212 / 458 | 1647 / 4531 | 40 / 53 |
| 5 | (run 1) | (run 1) | (run 1) | 193 / 450 | 620 / 1727 | 53 / 66 |
| 6 | (run 1) | (run 1) | (run 1) | 209 / 531 | 609 / 1742 | 46 / 59 |
| 7 | 42 / 43 | 105 / 201 | 48 / 113 | 179 / 437 | 553 / 1560 | 52 / 64 |
| 8 | 38 / 38 | 77 / 134 | 42 / 84 | 160 / 409 | 585 / 1678 | 57 / 72 |
| 10 | 38 / 39 | 82 / 143 | 57 / 112 | 193 / 506 | 714 / 2006 | 42 / 55 |

The detailed router (5_2_route.log): violations after each iteration, the time of the first
detailed_route command, the antenna repair after it, and the rest of the step's wall time
(the repair's rounds, each with pin access and routing again, and loading and writing the
design, which alone took 12 to 16 s in runs 5 and 7).

| run | violations after iterations 0, 1, 2, 3, 4 | detailed_route | antenna repair after routing | rest of the step |
|---|---|---|---|---|
| 1 | 5659, 3037, 2689, 62, 0 | 1315 s | 4 nets, 8 diodes, routed again (55, 8, 0); 1 net, 1 diode, again (9, 2, 0) | 332 s |
| 2 | 6161, 3188, 3253 (stopped in iteration 3) | - | - | - |
| 5 | 2741, 735, 568, 33, 0 | 608 s | none needed | 12 s |
| 6 | 2284, 450, 311, 0 | 441 s | 4 nets, 4 diodes, routed again (16, 1, 0) | 168 s |
| 7 | 2376, 420, 363, 3, 0 | 537 s | none needed | 16 s |
| 8 | 2263, 416, 330, 0 | 425 s | 2 nets, 2 diodes, routed again (2, 0) | 160 s |
| 10 | 2617, 392, 352, 7, 0 | 520 s | 1 net, 1 diode, routed again (5, 0) | 194 s |

Global routing's use of each layer's capacity (its final congestion report), Metal2 / Metal3 /
Metal4 / Metal5: run 1 36 / 31 / 5 / 1 %; run 5 52 / 31 / 20 / 3 % (of a Metal2 capacity of
34873 in place of 86070); run 6 60 / 33 / 29 / 5 % (Metal2 capacity 16684). Routed wire: run 1
509885 um and 96582 vias; run 5 512521 um; run 6 534785 um; run 8 535506 um and 97019 vias.

Notes on single runs:
- Run 2 (die 603.6 um on a side in place of 701.7): its first three detailed-routing passes
  took 6:19, 5:50 and 6:16 against run 1's 6:34, 6:52 and 5:28; stopped in iteration 3, so no
  slack and no CPU count.
- Run 3's report of the router's markers after iteration 1: 3037, of them 1717 shorts on
  Metal2 (every one between two nets; 1129 in boxes of 0.2 um by 0.2 um, a via's pad on a
  track) and 1247 spacing violations on Metal2 (704 between two shapes of one net).
- Run 4: FASTROUTE_TCL is sourced in the floorplan step and the layers keep its values in the
  design's database, so a run from the clock tree's result kept 30 % on Metal2 (the global
  router's resource table said so); stopped after a few minutes. Runs 5 and 6 set the value by
  PRE_GLOBAL_ROUTE_TCL instead.
- Run 6's margin repair found no net to repair; it was not kept (docs/notes/flow-run-time.md).
- Run 7: the global placer's congestion estimate reads the layer values; it reported a
  weighted congestion of 1.04 against its target of 1.01 (run 1: 0.94) and spread the cells.
- Run 8: the placed design's database has the same checksum as run 1's; flow/run.sh printed
  setup_slack_ns = -0.8674, hold_slack_ns = 0.0790, route_violations = 0,
  core_area_um2 = 443236, after "ORFS exit 0 after 1043 s". The comments of flow/config.mk
  were edited after it, none of its settings.
- Run 9: the markers after iteration 0: 745 spacing violations on Metal2 (578 of them
  between two shapes of one net; most of the 745 boxes 0.2 um wide and 0.17 to 0.18 um
  tall), 429 rechecks on Metal2, 403 on Metal3, 290 on Metal4, 151 and 146 shorts on Metal3
  and Metal2.
- Run 10 (die 603.6 um): instance utilisation 64 %; the whole flow 169 s longer than run 8.

Final configuration: run 8's. Against run 1: wall time 1043 s in place of 2154 s (-52 %),
CPU 2514 s in place of 5423 s (-54 %), setup at slow -0.8674 ns in place of -0.9669 ns, hold
at fast +0.0790 ns in place of +0.0891 ns, no route violation, the same core. The runs were
made on a machine with other work on it; on the CI's loaded machine run 1's configuration
took 3204 s, so the times there will be longer than these. Not run: the whole `.ci/run` and
`signoff run` with this configuration.

## 2026-12-20: bench flow on 4e948e9

The bench run as `time bash flow/run.sh` from the root of a clone at commit 4e948e9 on
2026-12-20 (15:48 to 16:29 UTC), on a machine of 8 cores that other work kept at a load of 20
to 22 over the run. This configuration came before flow/global_route_layers.tcl and
SKIP_LAST_GASP, and before the logic's changes of 6745b2f.

### Figures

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

### Time

Wall 2432 s (40.5 minutes); CPU 5458 s (user 5240, system 218), from `time`. By step (the
logs' own times, wall / CPU): synthesis 49 s / 49 s; floorplan 11 s / 13 s; placement 119 s /
198 s; clock tree with its repair 107 s / 242 s; global routing with its repair 310 s / 633 s;
detailed routing 1692 s / 4165 s; fill and final report 54 s / 63 s. Detailed routing is
70 % of the wall time.

### Through signoff

`time signoff sim signoff/obrix.toml flow` from the root of a clone at e3d2fb5 (flow/ and rtl/
as on 4e948e9), 2026-12-20, 16:29 to 17:08 UTC, the machine again at a load of 19 to 24: the
same four figures (setup_slack_ns -5.2098, hold_slack_ns 0.0704, route_violations 0,
core_area_um2 386533; the detailed router's counts 5252, 2899, 2516, 62, 0 again); rows
flow_hold_slack and flow_route_violations met, flow_setup_slack missed, logic_area measured.
Wall 2306 s, CPU 5276 s (user 5053, system 226).
