# The whole signoff run of .ci/run on a clean clone of a73ee15 (failed at fast)

`.ci/run` on a clean clone of commit a73ee15 in /tmp/ciY, with an empty HOME and CI=true,
started 2026-12-20 13:16 UTC on this 8-core machine (nothing else ran beside it; ../shared
linked beside the clone: lock PASS in both configurations). `make test`: 599 passed, 0 failed.
Both configurations side by side; "wall time: 2359 s" (39.3 minutes), exit 1. Figures copied
from the run's own logs (build/signoff/NAME/spec/BENCH/CORNER/command.log of that clone, not
kept). On this commit the lane's configuration simulates the interpolator's schematic, now
without its ideal capacitors (estimated wire loads and isolation-well estimates), on the
parameter files that bench blocks made on it; the interpolator's own configuration simulates
its extracted netlist.

## signoff/phase_interp.toml: SIGNOFF PASS phase_interp

DRC 0, LVS match, pex, pi_inl_extracted at every corner (inl_deg 7.357, 10.735, 8.587 and
4.206 at typ, slow, slow_cold and fast, the same as on 1386952), the layout fault caught by
LVS; spec check 1801 s.

## signoff/obrix.toml: SIGNOFF FAIL obrix

Spec 20 of 26 items in 2236 s; faults 2 of 2 (58 s). The lane at fast stopped in its clocked
run at 3.345 ns, "Timestep too small" at xlane.xcweo.xq6 (the word-clock converter whose npn13G2
stops every clocked run above a 5 ps step cap, docs/notes/ci-cost.md attempt 10; here at the
5 ps cap), so prbs_errors, prbs_bits and model_agreement had no value at fast. With the
interpolator's earlier schematic (its ideal capacitors in) and with its extracted netlist the
fast lane ran to its end (docs/runs/signoff-f27e4e8.md, docs/runs/signoff-1386952.md). The three
flow rows are not built (pending).

| figure (lane) | typ | slow | slow_cold | fast | typ seed 1 | typ seed 2 |
|---|---|---|---|---|---|---|
| prbs_errors / prbs_bits | 0 / 272 | 0 / 272 | 0 / 272 | stopped | 0 / 272 | 0 / 272 |
| eye_height_mv / eye_width_ui | 514.4 / 0.648 | 383.2 / 0.602 | 468.2 / 0.594 | | | |
| energy_pj_per_bit | 15.863 | | | | | |
| device_overstress | 32 | 32 | 32 | | 33 | 32 |
| lane_margin_mv / model_margin_mv | 234.1 / 190.5 | 178.7 / 165.8 | 218.5 / 188.8 | | 233.4 / 190.7 | 222.9 / 213.4 |
| margin_error_pct (at most 20, nominal corners) | 18.61 | 7.19 | 13.60 | | 18.32 | 4.29 |
| clock_phase_error_ui | -0.0115 | -0.0123 | -0.0119 | | +0.0166 | -0.0572 |
| trained data / edge code | 13 / 29 | 14 / 30 | 13 / 29 | | 13 | 11 |

| figure (bench blocks, the interpolator's schematic) | typ | slow | slow_cold | fast |
|---|---|---|---|---|
| pi_monotonic / pi_inl_deg | 1 / 2.55 | 1 / 8.21 | 1 / 4.01 | 1 / 6.71 |
| jtol_1mhz_uipp (model) | 0.781 | 0.656 | 0.625 | 0.8125 |
| params_changed_lines | 0 | 0 | 0 | 0 |
| blocks_cpu_s | 680 | 696 | 783 | 772 |

Deserialiser (0 of 2048 at every corner), sampler and logic rows met.
