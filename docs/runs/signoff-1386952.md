# The whole signoff run of .ci/run on a clean clone of 1386952 (failed)

`.ci/run` on a clean clone of commit 1386952 in /tmp/ciX, with an empty HOME and CI=true,
started 2026-12-20 12:28 UTC on this 8-core machine (nothing else ran beside it; ../shared
linked beside the clone, so the lock checks ran: PASS in both configurations). `make setup`
and `make test`: 599 passed, 0 failed (with `make layout`: the interpolator drawn and
extracted). Both configurations ran side by side. "wall time: 2723 s", exit 1. Figures are
copied from the run's own logs (build/signoff/NAME/spec/BENCH/CORNER/command.log of that
clone, not kept). On this commit signoff/obrix.toml named the drawn interpolator's layout and
its merged extracted netlist, so every bench of both configurations simulated the extracted
interpolator (Magic, capacitance only) in place of its schematic; the other blocks are
schematics.

## signoff/phase_interp.toml: SIGNOFF PASS phase_interp

DRC (the kit's KLayout deck) 0 violations, LVS match, pex, the row pi_inl_extracted at the four
corners, the layout fault pi_layout_iq_swapped caught by LVS; phase_interp.area_um2 25957
(118.66 x 218.75 um). Spec check 1828 s. Bench pi (extracted, the lane's sine clocks, 2 ps
largest step):

| corner | inl_deg (at most 16) | pi_cpu_s |
|---|---|---|
| typ | 7.357 | 938.3 |
| slow | 10.735 | 1242.1 |
| slow_cold | 8.587 | 1053.7 |
| fast | 4.206 | 1025.4 |

## signoff/obrix.toml: SIGNOFF FAIL obrix

Spec 20 of 26 items (2604 s); faults 2 of 2 (56 s). Failed: prbs_errors_mismatch (both typ
samples: the lane bench stopped at its second settle run, the power-down operating point at
the trained codes, "Timestep too small" at the initial time point with every branch current
NaN, in xlane.xctle.xs1.xcore.xq1), model_agreement (26.18 % at slow_cold), model_params_current
(1 or 2 lines at every corner: the committed files were made on Magic's netlist before its
parallel fingers were merged; the lines are rj_clk_s_rms in its sixth digit and one entry of
pi_delay_s), and the three flow rows (not built, pending).

| figure (lane) | typ | slow | slow_cold | fast |
|---|---|---|---|---|
| prbs_errors / prbs_bits | 0 / 272 | 0 / 272 | 0 / 272 | 0 / 272 |
| eye_height_mv / eye_width_ui | 514.7 / 0.648 | 383.0 / 0.602 | 468.4 / 0.594 | 572.0 / 0.703 |
| energy_pj_per_bit | 15.863 | | | |
| device_overstress | 32 | 32 | 32 | 76 |
| lane_margin_mv / model_margin_mv | 238.5 / 194.7 | 178.1 / 166.0 | 232.2 / 171.4 | 278.5 / 251.3 |
| margin_error_pct (at most 20) | 18.35 | 6.81 | 26.18 | 9.76 |
| clock_phase_error_ui | -0.0123 | -0.0126 | -0.0132 | -0.0126 |
| trained data / edge code | 9 / 25 | 11 / 27 | 11 / 27 | 6 / 22 |

| figure (bench blocks, extracted interpolator) | typ | slow | slow_cold | fast |
|---|---|---|---|---|
| pi_monotonic / pi_inl_deg | 1 / 7.22 | 1 / 11.26 | 1 / 8.71 | 1 / 5.15 |
| jtol_1mhz_uipp (model) | 0.656 | 0.5 | 0.4375 | 0.8125 |
| blocks_cpu_s | 1658 | 1203 | 1251 | 1118 |

Against the schematic with its estimated loads (docs/runs/signoff-f27e4e8.md): the
interpolator's INL in the lane's load rose from 4.69, 8.56, 4.50 and 7.12 deg to the figures
above, and the jitter tolerance at 1 MHz fell from 0.75, 0.625, 0.594 and 0.8125 UIpp; the
lane's other rows at the nominal corners held. Deserialiser, sampler and logic as on f27e4e8.

`.ci/run` printed "exit missing" for obrix: the status file that its subshell writes after
the run was not there when the run had ended (the next commit takes the status from `wait`).

The next commits simulate the interpolator's schematic in the lane again (signoff/pending,
phase_interp_in_lane), keeping the drawn block and its configuration.
