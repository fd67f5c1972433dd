# The whole signoff run of .ci/run on a clean clone of f27e4e8

`.ci/run` on a clean clone of commit f27e4e8 in /tmp/ci3, with an empty HOME and CI=true,
started 2026-12-20 07:31 UTC on this 8-core machine (nothing else ran beside it). ../shared
was linked beside the clone, so signoff's lock check ran (PASS). `make setup` and `make
test`: 582 passed, 0 failed (about 2 minutes with the build). The spec check: 23 of its 26
items in 2871 s (OPEN: the three open items are the flow's rows, which signoff/pending
holds); the faults 2 of 2 in 100 s; the last line "SIGNOFF OPEN obrix", `.ci/run` exit 0,
"wall time: 3078 s" (51.3 minutes; the aim is 45). Figures are the schematic's (ngspice on
the transistors with estimated wire loads; nothing extracted) unless marked (model), copied
from the run's own logs (build/signoff/obrix/spec/BENCH/CORNER/command.log of that clone,
not kept). Against the whole run on 81672c6 (docs/runs/signoff-81672c6.md) this commit trains
the lane on the committed parameter files model/params/CORNER.params instead of running bench
blocks inside each lane run, and has the cheaper operating points of bench blocks and of the
sampler bench and the deserialiser's 40 ps step cap (docs/notes/ci-cost.md, attempts 12 to
17).

## Lane

| figure | row | typ | slow | slow_cold | fast | typ seed 1 | typ seed 2 |
|---|---|---|---|---|---|---|---|
| prbs_errors / prbs_bits | 0 / at least 254 | 0 / 272 | 0 / 272 | 0 / 272 | 0 / 272 | 0 / 272 | 0 / 272 |
| eye_height_mv / eye_width_ui (CTLE output) | at least 80 / 0.5 at slow and slow_cold | 514.2 / 0.648 | 383.2 / 0.602 | 468.3 / 0.594 | 572.8 / 0.703 | 525.9 / 0.641 | 520.4 / 0.609 |
| edge_errors / edge_bits | | 0 / 132 | 0 / 132 | 0 / 131 | 0 / 133 | 0 / 133 | 0 / 132 |
| energy_pj_per_bit | at most 24, typ | 15.863 | | | | | |
| device_overstress | | 32 | 32 | 32 | 76 | 33 | 32 |
| lane_margin_mv / model_margin_mv (model) | | 231.0 / 186.9 | 182.9 / 161.2 | 223.7 / 183.7 | 283.4 / 253.6 | 225.2 / 187.1 | 225.1 / 199.6 |
| margin_error_pct | at most 20 (nominal corners) | 19.09 | 11.86 | 17.90 | 10.50 | 16.95 | 11.33 |
| clock_phase_error_ui | | -0.0121 | -0.0124 | -0.0114 | -0.0163 | +0.0249 | -0.0350 |
| sample_offset_ui | | +0.088 | -0.032 | -0.046 | +0.097 | +0.107 | +0.038 |
| trained codes: trims de do ee eo, data, edge | | 31 (all), 13, 29 | 32 (all), 14, 30 | 32 (all), 13, 29 | 31 (all), 9, 25 | 41 43 38 45, 13, 29 | 24 27 24 32, 12, 28 |
| cal_flip de do ee eo | | | | | | 42 44 39 46 | 25 28 25 33 |
| CPU s: settle (cal settle, scan, settle), clocked run | | 113, 1315 | 124, 935 | 120, 1157 | 112, 1259 | 208, 735, 212, 1078 | 233, 596, 220, 985 |

The nominal corners' figures equal those of 81672c6 to the printed digit: the committed
parameter files give the same trained codes as the lane's own bench blocks did there. The
mismatch samples now train on the typical corner's nominal file with their own samplers'
offsets from the calibration scan (before, on a bench blocks of their own with the kit's
mismatch in its decks): seed 1's scan gave 42 44 39 46 against 42 44 38 45 on 81672c6 (the
scan ran at the data and edge codes trained on the nominal file, 13 and 29, where 81672c6's
ran at 11 and 27), seed 2's the same flips; their clock_phase_error_ui is now +0.025 and
-0.035 UI (+0.063 and -0.083 on 81672c6), and their margin_error_pct 16.95 and 11.33 (15.02
and 3.65; the samples' figures are printed, not judged).

## Blocks, sampler, deserialiser, logic

| figure | row | typ | slow | slow_cold | fast |
|---|---|---|---|---|---|
| ctle_boost_db / return_loss_db | at least 14 / 8 | 18.11 / 9.073 | 15.57 / 8.671 | 17.66 / 8.751 | 19.86 / 9.436 |
| pi_monotonic / pi_inl_deg | 1 / at most 16 | 1 / 4.69 | 1 / 8.56 | 1 / 4.50 | 1 / 7.12 |
| jtol_1mhz_uipp (model) | at least 0.3 | 0.75 | 0.625 | 0.594 | 0.8125 |
| model_rj_ui_rms (model) | at least 0.01 | 0.01077 | 0.01064 | 0.01079 | 0.01141 |
| params_changed_lines | 0 (project row model_params_current) | 0 | 0 | 0 | 0 |
| blocks_cpu_s (one process) | | 1192 | 1268 | 1273 | 1249 |
| offset_after_trim_mv, seeds 1 to 8 | at most 6 | 0 4.125 2 1.5 0.5 2 4.75 0.125 | 0.125 3.375 1.375 0.25 1.875 3.5 2.25 0.5 | 2 3.875 1.875 1.125 1.25 1.75 3.25 0.625 | 0 3.5 1.625 1.375 0.5 2.75 4.5 0.125 |
| trim_up_mv / trim_down_mv (nominal) | at least 40 each | 61.5 / 64 | 61.75 / 64.5 | 59.5 / 62 | 63.25 / 64.5 |
| deser bit_errors / bits | 0 / at least 2048 | 0 / 2048 | 0 / 2048 | 0 / 2048 | 0 / 2048 |
| deser_energy_pj_per_bit (40 ps step cap) | | 0.6611 | 0.5679 | 0.5660 | 0.7593 |

The sampler's figures equal those of 81672c6. Logic: scenarios_run 12, scenario_failures 0,
reset_unknown_outputs 0. Faults: logic_swapped_vote and ctle_top_bit_cap caught (2 of 2).

## Where the time went

Minutes after the spec check's first run started (07:32:57 UTC): the nominal lanes ended
at 19 to 25, the mismatch samples at 37 (seed 2) and 40 (seed 1); bench blocks at typ and
slow ended at 21 and 23, at slow_cold and fast (started at 19 and 21, when the first lanes
ended) at 42 and 43; the sampler's 36 runs ran from 21 to 29; the deserialiser's four
corners started at 29 and ended at 43 to 47, the last runs; the logic at 37. The CPU seconds
of the benches add up to about 20000: the lane runs' ngspice runs 9600 (their cpu.txt, above)
and the deserialiser's 4-word run at typ, bench blocks 4980 (blocks_cpu_s), the deserialiser
bench about 4000 and the sampler about 1300 (these two print no CPU figure: estimates from
their runs by hand in docs/runs/deser.md and docs/notes/ci-cost.md, attempt 13); about 87 %
of the 8 cores over the 47.9 minutes of the spec check.
