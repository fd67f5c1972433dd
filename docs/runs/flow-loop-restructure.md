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
