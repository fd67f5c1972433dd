# The whole signoff run of .ci/run on a clean clone of 41bf9a2

`.ci/run` on a clean clone of commit 41bf9a2 in /tmp/ci, with an empty HOME, started
2026-12-19 15:47 UTC on this 8-core machine (nothing else ran after the first minutes). The
figures below are copied from the run's own logs (build/signoff/obrix/spec/BENCH/CORNER/
command.log of that clone, not kept); signoff's own record of the run is its report.json
there. Every figure is the schematic's (ngspice on the transistors with estimated wire loads;
nothing extracted) unless marked (model): the model on that corner's parameter file, which
bench blocks wrote. `make test`: 463 passed, 0 failed. The run ended "SIGNOFF OPEN obrix (not signed off)": spec 18 of 25 items passed, every one that failed on the pending list; faults 2 of 2 (85 s); `.ci/run` exited 0 and printed "wall time: 5509 s".

## Lane (bench lane: trained on the model, then the transistor lane at the trained codes)

| figure | row | typ | slow | slow_cold | fast |
|---|---|---|---|---|---|
| prbs_errors / prbs_bits | 0 / at least 254 | 0 / 272 | 2 / 272 (streams 1 and 4, one each) | 0 / 272 | no figure: the clocked run stopped at 14.2 ns, "Timestep too small", trouble with xlane.xcweo.xq6 (an npn13G2 of the eo word clock's converter), after "The temperature limiting function received NaN" |
| eye_height_mv / eye_width_ui (CTLE output) | at least 80 / 0.5 at slow and slow_cold | 512.6 / 0.648 | 383.3 / 0.602 | 464.4 / 0.594 | |
| edge_errors / edge_bits | | 0 / 134 | 0 / 134 | 0 / 134 | |
| energy_pj_per_bit | at most 24, typ | 15.87 (lane 15.22, deserialiser 0.65) | | | |
| lane_power_mw | | 243.5 | 189.1 | 188.5 | |
| device_overstress | | 38 | 38 | 34 | |
| lane_margin_mv / model_margin_mv (model) | | 114.0 / 197.4 | 85.8 / 165.9 | 123.2 / 182.7 | |
| margin_error_pct | at most 20 | 73.1 | 93.3 | 48.3 | |
| trained codes: trims de do ee eo, data, edge, boost | | 31 31 31 31, 51, 3, 7 | 32 (all), 51 | 32 (all), 51 | |
| eye_phase_ui (the eye's best phase against the data clock) | | 0.809 | 0.025 | 0.966 | |
| cpu_s_per_bit / cpu_s_per_bit_run | | 0.945 / 2.18 | 1.22 / 4.22 | 0.748 / 2.52 | |

The two mismatch samples (typ, seeds 1 and 2) stopped at their first operating point, the
settle run for the calibration scan: "Timestep too small; initial timepoint: trouble with
xlane.xctle.xs1.xcore.xq1" after every method had failed, as docs/notes/lane-mismatch-
operating-point.md describes.

## Blocks (bench blocks)

| figure | row | typ | slow | slow_cold | fast |
|---|---|---|---|---|---|
| ctle_boost_db | at least 14 | 18.02 | 15.63 | 17.67 | 19.93 |
| return_loss_db | at least 8 | 9.07 | 8.67 | 8.75 | 9.44 |
| pi_monotonic / pi_inl_deg | 1 / at most 16 | 1 / 5.51 | 1 / 7.93 | 1 / 4.34 | 1 / 7.88 |
| jtol_1mhz_uipp (model) | at least 0.3 | 0.750 | 0.656 | 0.656 | 0.8125 |
| model_rj_ui_rms (model) | at least 0.01 | 0.01074 | 0.01060 | 0.01076 | 0.01133 |
| model_noise_mv_rms (model) | | 1.974 | 1.596 | 1.792 | 2.401 |
| lock_time_us (model) | | 46.9 | 46.9 | 46.9 | 46.9 |
| hmargin_ui (model) | | 0.469 | 0.375 | 0.375 | 0.531 |
| blocks_cpu_s | | 1181 | 3807 | 1356 | 1317 |

## Sampler (bench sampler: eight mismatch samples a corner, and the nominal run)

| figure | row | typ | slow | slow_cold | fast |
|---|---|---|---|---|---|
| offset_after_trim_mv, the eight samples | at most 6 | 0.25 2 0.75 0.75 1.25 1.25 4.75 0.5 | 2.125 3 2.625 0.875 1.375 1 0.625 1.125 | 1.25 2.75 1.5 0.125 1.375 2.25 1 0.75 | 1.625 4.125 1.75 0.75 0.375 1.625 0.25 0.875 |
| trim_up_mv / trim_down_mv (nominal) | at least 40 each | 60 / 62.5 | 55 / 57.5 | 60.5 / 62.5 | 65.5 / 67 |

## Deserialiser (bench deser)

| figure | row | typ | slow | slow_cold | fast |
|---|---|---|---|---|---|
| bit_errors / bits | 0 / at least 2048 | 0 / 2048 | 0 / 2048 | 0 / 2048 | 0 / 2048 |
| deser_energy_pj_per_bit | | 0.661 | 0.570 | 0.567 | 0.752 |

## Logic (bench logic, no corners)

scenarios_run 12, scenario_failures 0, reset_unknown_outputs 0.
