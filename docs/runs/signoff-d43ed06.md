# The whole signoff run of .ci/run on a clean clone of d43ed06

`.ci/run` on a clean clone of commit d43ed06 in /tmp/ciQ, with an empty HOME and CI=true,
started 2026-12-20 17:45 UTC on this 8-core machine. Beside it ran only `make modes` (the model,
three processes at nice 10, about 4 minutes from 18:42) and nothing else. ../shared linked
beside the clone, so the lock checks ran. `make test`: 695 passed, 0 failed. Both
configurations side by side. "wall time: 4656 s" (77.6 minutes), exit 0. Figures are copied from the run's own logs and
report (build/signoff/NAME/ of that clone, not kept). On this commit signoff/obrix.toml names
the drawn interpolator's merged extracted netlist for both lane instances, so every bench of
both configurations simulated it (Magic, capacitance only); the other blocks are schematics.

## signoff/phase_interp.toml

SIGNOFF PASS phase_interp (spec check 1922 s): DRC (the kit's KLayout deck), LVS, pex and the layout fault pi_layout_iq_swapped
(caught by LVS); phase_interp.area_um2 25957. Bench pi (extracted, the lane's sine clocks):

| corner | inl_deg (at most 16) | pi_cpu_s |
|---|---|---|
| typ | 7.3569 | 994.6 |
| slow | 10.7347 | 1336.5 |
| slow_cold | 8.5868 | 1107.4 |
| fast | 4.2060 | 1077.7 |

## signoff/obrix.toml

SIGNOFF OPEN obrix: spec 25 of 26 items (4499 s), the one open being flow_setup_slack (pending); faults 3 of 3 (73 s).

| figure (lane) | typ | slow | slow_cold | fast | typ seed 1 | typ seed 2 |
|---|---|---|---|---|---|---|
| prbs_errors / prbs_bits | 0 / 272 | 0 / 272 | 0 / 272 | 0 / 272 | 0 / 272 | 0 / 272 |
| edge_errors / edge_bits | 0 / 133 | 0 / 132 | 0 / 133 | 0 / 133 | 0 / 133 | 0 / 133 |
| eye_height_mv / eye_width_ui | 514.1 / 0.648 | 383.2 / 0.602 | 468.2 / 0.594 | 572.2 / 0.703 | 525.1 / 0.641 | 522.3 / 0.617 |
| energy_pj_per_bit | 15.864 | | | | | |
| lane_power_mw | 243.3 | 188.7 | 188.2 | 313.7 | 242.3 | 242.7 |
| device_overstress | 32 | 32 | 32 | 76 | 33 | 33 |
| lane_margin_mv / model_margin_mv | 226.9 / 201.1 | 188.7 / 166.6 | 214.2 / 178.1 | 274.0 / 253.3 | 214.9 / 191.7 | 204.5 / 192.0 |
| margin_error_pct (at most 20, nominal corners) | 11.35 | 11.71 | 16.86 | 7.56 | 10.80 | 6.11 |
| clock_phase_error_ui | -0.0131 | -0.0101 | -0.0124 | -0.0126 | +0.0092 | -0.0126 |
| sample_offset_ui | +0.101 | +0.010 | +0.036 | +0.137 | +0.142 | +0.128 |
| trained data / edge code | 11 / 27 | 13 / 29 | 13 / 29 | 7 / 23 | 12 / 28 | 12 / 28 |
| lane_retries / lane_sparse_settles | 0 / 0 | 0 / 0 | 0 / 0 | 1 / 0 | 0 / 2 | 0 / 2 |

At fast the first clocked run stopped at 7.79 ns in xlane.xcweo.xq6 (373 CPU s) and its run
again at a 4 ps step cap ended (1189 CPU s). In both samples the settle runs of the
calibration scan and of the run failed their KLU operating point and ran again with the sparse
solver (about 300 CPU s each).

| figure (bench blocks, the extracted interpolator) | typ | slow | slow_cold | fast |
|---|---|---|---|---|
| ctle_boost_db (at least 14) | 18.11 | 15.57 | 17.66 | 19.86 |
| return_loss_db (at least 8) | 9.07 | 8.67 | 8.75 | 9.44 |
| pi_monotonic / pi_inl_deg (at most 16) | 1 / 7.22 | 1 / 11.26 | 1 / 8.71 | 1 / 5.15 |
| fe_delay_s, ps (fit rms, mV) | 3.46 (45.8) | 3.36 (43.0) | 4.42 (58.3) | 2.97 (45.4) |
| jtol_1mhz_uipp (model, at least 0.3) | 0.6875 | 0.53125 | 0.375 | 0.8125 |
| model_rj_ui_rms (at least 0.01) | 0.01067 | 0.01064 | 0.01072 | 0.01118 |
| model_noise_mv_rms | 1.985 | 1.592 | 1.793 | 2.400 |
| lock_time_us / hmargin_ui (model, stretch) | 46.9 / 0.5 | 46.9 / 0.4375 | 46.9 / 0.406 | 46.9 / 0.5625 |
| params_changed_lines (0) | 0 | 0 | 0 | 0 |
| blocks_cpu_s | 1818 | 1327 | 1316 | 1203 |

Sampler (schematic): offset after trim worst 4.75 mV over the 32 samples (at most 6); trim
range up / down 61.5 / 64, 61.75 / 64.5, 59.5 / 62 and 63.25 / 64.5 mV at typ, slow, slow_cold
and fast. Deserialiser: 0 of 2048 bits wrong at every corner. Logic: 12 scenarios, 0 failures,
0 unknown outputs after reset. Flow (routed logic, ORFS exit 0 after 1687 s in the run): setup slack -5.2098 ns (open, pending), hold slack +0.0704 ns, 0 route violations, core 386533 um2.

## What the extracted interpolator (and the model's delay) moved

Rows whose figures moved from the whole run on a73ee15 (the interpolator's schematic without
its estimated loads in both lane instances, the model without fe_delay_s;
docs/runs/signoff-a73ee15.md, and docs/runs/signoff-76bc796.md for the fast lane, which
stopped on a73ee15) to this one (its extracted netlist, fe_delay_s in the model):

| row | a73ee15 / 76bc796 (schematic) | d43ed06 (extracted) |
|---|---|---|
| pi_inl_deg, typ / slow / slow_cold / fast | 2.55 / 8.21 / 4.01 / 6.71 | 7.22 / 11.26 / 8.71 / 5.15 |
| jtol_1mhz_uipp (model) | 0.781 / 0.656 / 0.625 / 0.8125 | 0.6875 / 0.531 / 0.375 / 0.8125 |
| margin_error_pct | 18.61 / 7.19 / 13.60 / 10.69 | 11.35 / 11.71 / 16.86 / 7.56 |
| trained data code | 13 / 14 / 13 / 11 | 11 / 13 / 13 / 7 |
| eye_height_mv (slow, slow_cold) | 383.2, 468.2 | 383.2, 468.2 |
| prbs_errors | 0 at every corner | 0 at every corner |
| energy_pj_per_bit (typ) | 15.863 | 15.864 |

The interpolator's INL and the model's jitter tolerance moved with the extracted netlist and
the delay together (the run does not part the two); the eye at the CTLE output did not move
(the interpolator is not on the data path).
