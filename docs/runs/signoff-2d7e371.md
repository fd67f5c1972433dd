# The whole signoff run of .ci/run on a clean clone of 2d7e371 (a failed run)

`.ci/run` on a clean clone of commit 2d7e371 in /tmp/ci2, with an empty HOME and CI=true,
started 2026-12-20 06:46 UTC on this 8-core machine (nothing else ran beside it but a few
short scratch decks of one core). ../shared was linked beside the clone, so signoff's lock
check ran (PASS). `make setup` and `make test`: 582 passed, 0 failed, about 75 s. The spec
check passed 22 of its 26 items in 2491 s; the faults 2 of 2 in 117 s; "wall time: 2683 s";
SIGNOFF FAIL, exit 1. Figures are the schematic's (ngspice on the transistors with
estimated wire loads; nothing extracted) unless marked (model). Copied from the run's own
logs (build/signoff/obrix/spec/BENCH/CORNER/command.log of that clone, not kept).

**Why it failed.** That commit capped the lane's settle runs at 400 ps (docs/notes/
ci-cost.md, attempt 11). Both typ mismatch samples stopped in a settle run with "Timestep too
small" at xlane.xsee.xqmd1: seed 2 in its cal settle run, 27.9 ns in, 3 minutes into the
spec check; seed 1 in the settle run before its clocked run, 33.2 ns in, after its
calibration scan (flips 42 44 39 46, the same as in the run on f27e4e8 with the 100 ps cap:
docs/runs/signoff-f27e4e8.md). So the row prbs_errors_mismatch had no value. The
three other failed items are the flow's rows, which signoff/pending holds. The commit after
it (f27e4e8) sets the cap back to 100 ps.

**What the run shows of the commit's other changes** (the lane trains on the committed
parameter files; bench blocks' and the sampler's cheaper operating points; the
deserialiser's 40 ps step cap):

| figure | typ | slow | slow_cold | fast |
|---|---|---|---|---|
| lane prbs_errors / prbs_bits | 0 / 272 | 0 / 272 | 0 / 272 | 0 / 272 |
| lane margin_error_pct (lane, model mV) | 19.09 (231.0, 186.9) | 11.86 (182.9, 161.2) | 17.90 (223.7, 183.7) | 10.50 (283.4, 253.6) |
| lane clock_phase_error_ui | -0.0121 | -0.0124 | -0.0114 | -0.0163 |
| lane eye_height_mv / eye_width_ui | 514.2 / 0.648 | 383.2 / 0.602 | 468.3 / 0.594 | 572.8 / 0.703 |
| lane device_overstress | 32 | 32 | 32 | 76 |
| lane CPU s: settle, clocked run (400 ps settle cap) | 50, 1215 | 58, 888 | 56, 1099 | 45, 1170 |
| blocks params_changed_lines (row model_params_current) | 0 | 0 | 0 | 0 |
| blocks ctle_boost_db / return_loss_db | 18.11 / 9.073 | 15.57 / 8.671 | 17.66 / 8.751 | 19.86 / 9.436 |
| blocks pi_monotonic / pi_inl_deg | 1 / 4.69 | 1 / 8.56 | 1 / 4.50 | 1 / 7.12 |
| blocks jtol_1mhz_uipp (model) | 0.75 | 0.625 | 0.594 | 0.8125 |
| blocks_cpu_s (one process) | 1149 | 1159 | 1277 | 1229 |
| deser bit_errors / bits | 0 / 2048 | 0 / 2048 | 0 / 2048 | 0 / 2048 |
| deser_energy_pj_per_bit (40 ps cap; 20 ps cap on 81672c6) | 0.6611 (0.6607) | 0.5679 (0.5697) | 0.5660 (0.5669) | 0.7593 (0.7515) |

The nominal lanes' figures equal those of 81672c6 to the printed digit (the same trained
codes; docs/runs/signoff-81672c6.md): they trained on the committed files, which bench
blocks of the same run reproduced line for line. The energy row (lane, typ) was 15.8626
pJ/bit (15.8622 on 81672c6). The deserialiser's energy at fast moved by 1.0 % with the 40 ps
cap (no row holds it; the energy row takes typ's).

**Where the time went.** Minutes after the spec check's start (06:47:15 UTC): the nominal
lanes ended at 17 to 21; bench blocks at typ and slow at 20, at slow_cold (started at 3, in
the slot of the failed seed-2 run) at 26, at fast (started at 17) at 38; the sampler's 36
runs between about 20 and 25; the deserialiser's four corners started at 23 to 24 and ended
at 37 to 41, the last runs of the check. With the two mismatch samples failing early (at 3
and 18 minutes), the spec check still took 41.5 minutes, and the whole `.ci/run` 44.7.
