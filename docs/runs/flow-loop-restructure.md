# Bench flow on the restructured loop (2026-12-21)

Whole runs of bench `flow`, `/usr/bin/time -v bash flow/run.sh` in the checkout
(PDK_ROOT=/opt/pdk, FLOW_HOME=/opt/orfs/flow), flow/ and the settings as committed
(flow/config.mk: CORNERS slow fast with the platform's Liberty, NUM_CORES 3), on the machine
of 8 cores shared with other work. Slacks in ns from the final report after OpenRCX
extraction (6_corner_slack.txt); then flow/kit_lib_slack.tcl on the same routed design and
parasitics, in a session of its own, with the platform's Liberty (which must repeat the
final report's slow setup and fast hold within 1 ps: it did to the 0.1 ps printed in both
runs) and with the kit's own sg13g2_stdcell files of the same conditions
($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib, revision 0.1.4, against the platform's
0.1.3). The figures are the script's own output (flow/run.sh).

## Run 1: commit 7911f2b, 21:32 to 21:55 UTC

The loop with one-hot gains and single-sum flags, bbpd's pair votes from the gearbox's
250 MHz registers (docs/logic.md, "How the cycle is built"; docs/notes/flow-setup-prbs-check.md,
attempt 5).

| figure | value |
|---|---|
| setup_slack_ns (slow) | -0.1263 |
| hold_slack_ns (fast) | +0.1467 |
| route_violations | 0 |
| core_area_um2 | 474858 |
| setup_slack_kit_lib_ns (slow) | -0.3360 |
| hold_slack_kit_lib_ns (fast) | +0.1330 |
| bench_cpu_s | 3522.0 |

Setup at fast +1.0522, hold at slow +0.3686. Wall 1410 s (23.5 minutes); CPU 3522 s (user
3390, system 132) from `time`. By step (the logs' own times, wall / CPU): synthesis 43 s /
44 s (13715 cells, 190814 um2 before placement); floorplan 12 s / 16 s; global placement
50 s / 93 s; placement's repair 20 s / 31 s; clock tree 44 s / 81 s; global routing 208 s /
549 s; detailed routing 868 s / 2501 s; final report 48 s / 58 s. Detailed routing: 2573,
377, 325, 1 and 0 violations after iterations 0 to 4 (its first detailed_route command 646 s
of wall, 1545 CPU s); then 2 antenna violations, one repair round with pin access again
(97 s / 291 s) and routing again (7, then 0 violations; about 300 CPU s).

Worst setup endpoints at slow (OpenSTA on 6_final.odb with 6_final.spef, the platform's
Liberty): u_cdr_loop.code_edge_o[5] -0.126, code_data_o[4] -0.020, code_edge_o[4] -0.020,
code_data_o[3] -0.014, all from u_regs.ki_sel_o[15]; no other endpoint below 0. The
worst path: 1.9 ns from the gain register to the adders' inputs (the shifted vote: an OR4 of
select bits for the sign's share of a bit, then the AND-OR and buffers), 3.2 ns of the sum's
carry chain, 1.6 ns of the code's pick and selection, and 0.23 ns for the edge code's + 16.
Block by block (worst D-pin slack): bbpd's vote register +0.80, its pair registers +0.42,
the one-hot gains +0.48, the loop's phase +0.43, its frequency +0.94, the sequencer +0.60,
prbs_check +0.67, the gearbox +0.72; reg_rdata_o (the combinational read, to its output
budget) +0.10.

## Run 2: commit 02f5943, 22:11 to 22:33 UTC

As run 1, with the gains also as thermometer registers and the edge code's own one-hot pick
(docs/notes/flow-setup-prbs-check.md, attempt 6). The flow still repairs and reports with the
platform's Liberty.

| figure | value |
|---|---|
| setup_slack_ns (slow) | +0.0342 |
| hold_slack_ns (fast) | +0.1307 |
| route_violations | 0 |
| core_area_um2 | 492083 |
| setup_slack_kit_lib_ns (slow) | -0.0096 |
| hold_slack_kit_lib_ns (fast) | +0.1260 |
| bench_cpu_s | 3110.2 |

Setup at fast +1.0170, hold at slow +0.3032. Wall 1300 s (21.7 minutes); CPU 3110 s (user
2987, system 123). By step (wall / CPU): synthesis 48 s / 49 s (198425 um2 before placement);
floorplan 11 s / 14 s; global placement 55 s / 105 s; placement's repair 27 s / 41 s; clock
tree 37 s / 67 s; global routing 233 s / 593 s; detailed routing 699 s / 2004 s (2879, 416,
270 and 0 violations after iterations 0 to 3; no antenna violation after it, so no repair
round); final report 59 s / 73 s. The worst slack after each step (the flow's metrics, slow):
floorplan -6.23 (no buffers yet: the reset's and the words' fan-out), global placement +0.09,
clock tree +0.03, global routing -0.17 (-0.127 after its repair).

With the kit's Liberty (OpenSTA on the routed design, as flow/kit_lib_slack.tcl) the worst
endpoint is no longer the loop's: reg_rdata_o[4] from reg_addr_i[3], -0.010 ns, the
combinational register read between the port budgets (2.4 ns of input and of output delay,
3.2 ns between them). 1.24 ns of that path are two hold-repair delay cells
(sg13g2_dlygate4sd3_1) on reg_addr_i[3] and after its decode, which the input's hold to the
registers that the address writes needs (its minimum input delay is 0, the clock tree's
insertion delay about 1 ns). The next endpoints: reg_rdata_o[9] +0.091, reg_rdata_o[5]
+0.128, then the calibration's u_sequencer.ones_q[19] +0.262; every loop endpoint above
+0.29 ns.

## Run 3: commit 92df6ed, 22:36 to 23:04 UTC

The logic of 02f5943; flow/config.mk signs off with the kit's own Liberty at both corners
(SLOW_LIB_FILES and FAST_LIB_FILES from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib), so
every repair and the final report use it, and flow/run.sh's check is that the separate
session with the kit's files repeats the report; the platform's copies are the second
timing.

| figure | value |
|---|---|
| setup_slack_ns (slow, the kit's Liberty) | +0.0542 |
| hold_slack_ns (fast, the kit's Liberty) | +0.0995 |
| route_violations | 0 |
| core_area_um2 | 492083 |
| setup_slack_kit_lib_ns (slow) | +0.0542 |
| hold_slack_kit_lib_ns (fast) | +0.0995 |
| setup_slack_platform_lib_ns (slow) | +0.1210 |
| hold_slack_platform_lib_ns (fast) | +0.1073 |
| bench_cpu_s | 4161.0 |

Setup at fast +1.0892, hold at slow +0.2772. The final report's worst setup path at slow:
reg_addr_i[1] to reg_rdata_o[15], +0.05 ns (the combinational register read); after global
routing's repair the worst endpoint had been u_regs.kp_ge_o[14] (-0.299 ns), which
detailed routing and extraction left above the final worst. Wall 1695 s (28.2 minutes); CPU
4161 s (user 3915, system 246) on a busier machine than runs 1 and 2 (global routing 350 s /
931 s against 233 s / 593 s in run 2). By step (wall / CPU): synthesis 56 s / 57 s; floorplan
17 s / 20 s; global placement 76 s / 133 s; placement's repair 27 s / 39 s; clock tree 53 s /
107 s; global routing 350 s / 931 s; detailed routing 905 s / 2599 s (2744, 448, 326, 1 and 0
violations after iterations 0 to 4, its first detailed_route command 653 s; then 1 antenna
violation, a repair round with pin access and routing again: 9, 1, 1 and 0 violations);
final report 58 s / 78 s.

## Detailed routing's CPU

Detailed routing is 64 to 71 % of the runs' CPU (2501, 2004 and 2599 of 3522, 3110 and
4161 s). Of it (the step logs' DRT-0267 lines): pin access before routing 300, 311 and 336
CPU s in runs 1, 2 and 3; the first detailed_route command 1545, 1639 and 1529 CPU s; and,
in runs 1 and 3, a repair round for 2 and 1 antenna violations found after routing, which
runs pin access again (291 and 310 CPU s) and routes again (about 300 and 350 CPU s): some
600 CPU s for one or two nets. Run 2 had no such violation and no round. Global routing's own antenna
repair had left 0 violations each time (13, then 9, then 0 in run 1), so the violations
appear only on the detailed routes. A cut that changes no timing target: diodes on the
nets that the global router's check finds close to the limit (a margin in its antenna
repair), so that the detailed routes do not cross it; not tried, no run spent on it.
