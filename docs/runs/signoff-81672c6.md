# The whole signoff run of .ci/run on a clean clone of 81672c6

`.ci/run` on a clean clone of commit 81672c6 in /tmp/ci, with an empty HOME and CI=true,
started 2026-12-20 01:52 UTC on this 8-core machine (nothing else ran beside it). The
figures below are copied from the run's own logs (build/signoff/obrix/spec/BENCH/CORNER/
command.log of that clone, not kept); signoff's own record of the run is its report.json
there. Every figure is the schematic's (ngspice on the transistors with estimated wire
loads; nothing extracted) unless marked (model): the model on that corner's parameter file,
which bench blocks wrote. `make test`: 537 passed, 0 failed (about 3 minutes). The spec check passed 22 of its 29 items in 4356 s; the faults 2 of 2 in 149 s; the run ended "SIGNOFF FAIL" and `.ci/run` exited 1 after "wall time: 4615 s", because the pending list of that commit still held four rows that the run met (prbs_errors, prbs_bits, prbs_errors_mismatch, model_agreement: "nothing fails under the pending row ...: remove the row"); the other three items that failed are the flow's rows, which the list holds (the flow is not built). The commit after it removes those four rows and changes no bench, cell or script, so that the same figures give SIGNOFF OPEN.
The clone had no ../shared beside it, so signoff's lock check printed N/A there ("there is no
../shared/lock"); `signoff lock` in the project passed on the same commit.

## Lane (bench lane: trained on the model, then the transistor lane at the trained codes)

| figure | row | typ | slow | slow_cold | fast | typ seed 1 | typ seed 2 |
|---|---|---|---|---|---|---|---|
| prbs_errors / prbs_bits | 0 / at least 254 | 0 / 272 | 0 / 272 | 0 / 272 | 0 / 272 | 0 / 272 | 0 / 272 |
| eye_height_mv / eye_width_ui (CTLE output) | at least 80 / 0.5 at slow and slow_cold | 514.2 / 0.648 | 383.2 / 0.602 | 468.3 / 0.594 | 572.8 / 0.703 | 527.9 / 0.641 | 520.5 / 0.609 |
| edge_errors / edge_bits | | 0 / 132 | 0 / 132 | 0 / 131 | 0 / 133 | 0 / 133 | 0 / 132 |
| energy_pj_per_bit | at most 24, typ | 15.862 (lane 15.208, deserialiser 0.6545) | | | | | |
| lane_power_mw | | 243.3 | 188.7 | 188.3 | 313.6 | 243.2 | 241.4 |
| device_overstress (of 2638) | | 32 | 32 | 32 | 76 | 33 | 32 |
| lane_margin_mv / model_margin_mv (model) | | 231.0 / 186.9 | 182.9 / 161.2 | 223.7 / 183.7 | 283.4 / 253.6 | 247.5 / 210.3 | 233.9 / 225.4 |
| margin_error_pct | at most 20 (nominal corners) | 19.09 | 11.86 | 17.90 | 10.50 | 15.02 | 3.65 |
| clock_phase_error_ui (lane, model) | | -0.0121 (0.8867, 0.8988) | -0.0124 (1.0010, 1.0134) | -0.0114 (0.9303, 0.9417) | -0.0163 (0.6776, 0.6939) | +0.0631 (0.8635, 0.8004) | -0.0833 (0.7858, 0.8691) |
| sample_offset_ui (after the eye's best phase) | | +0.088 | -0.032 | -0.046 | +0.097 | +0.035 | +0.005 |
| eye_best_phase_ui (on the transmitter's bit grid) | | 0.803 | 0.033 | 0.968 | 0.580 | 0.789 | 0.817 |
| trained codes: trims de do ee eo, data, edge, boost | | 31 31 31 31, 13, 29, 7 | 32 (all), 14, 30, 7 | 32 (all), 13, 29, 7 | 31 (all), 9, 25, 7 | 41 43 37 44, 11, 27, 7 | 24 27 24 32, 11, 27, 7 |
| cal_flip de do ee eo (the sample's calibration scan) | | | | | | 42 44 38 45 | 25 28 25 33 |
| cpu_s_per_bit / cpu_s_per_bit_run | | 0.640 / 2.45 | 0.616 / 2.32 | 0.710 / 2.74 | 0.767 / 2.99 | 0.617 / 2.47 | 0.614 / 2.50 |
| CPU s: training (its bench blocks), settle, cal settle and cal, clocked run | | 1485, 118, -, 949 | 1502, 127, -, 899 | 1615, 122, -, 1062 | 1561, 122, -, 1157 | 1576, 250, 554 + 211, 956 | 1639, 249, 540 + 204, 970 |

The worst devices of device_overstress at fast (obrix-meas stress, its top 20) are all the
demultiplexers' reset switches (sg13_hv_nmos, drain to bulk 2.64 V against the card's 1.6 V);
the 32 at the other corners are those switches too (docs/notes/cml_demux4-reset-power-down.md).

## Blocks (bench blocks)

| figure | row | typ | slow | slow_cold | fast |
|---|---|---|---|---|---|
| ctle_boost_db | at least 14 | 18.11 | 15.57 | 17.66 | 19.86 |
| return_loss_db | at least 8 | 9.073 | 8.671 | 8.751 | 9.436 |
| pi_monotonic / pi_inl_deg | 1 / at most 16 | 1 / 4.69 | 1 / 8.56 | 1 / 4.50 | 1 / 7.12 |
| pi_dnl_deg | | 2.95 | 4.65 | 2.98 | 4.77 |
| clk_t0_s | | 0.408 ps | 0.414 ps | | |
| jtol_1mhz_uipp (model) | at least 0.3 | 0.75 | 0.625 | 0.594 | 0.8125 |
| model_rj_ui_rms (model) | at least 0.01 | 0.01077 | 0.01064 | 0.01079 | 0.01141 |
| model_noise_mv_rms (model) | | 1.985 | 1.592 | 1.793 | 2.400 |
| lock_time_us (model) | | 46.9 | 46.9 | 46.9 | 46.9 |
| hmargin_ui (model) | | 0.469 | 0.406 | 0.406 | 0.625 |
| offset_hys_mv_c32 | | 9.18 | 7.62 | 7.81 | 10.35 |
| bits_per_cpu_s (model) | | 0.48 to 0.54 million (the four corners) | | | |
| blocks_cpu_s (one ngspice process) | | 1468 | 1456 | 1425 | 1379 |

## Sampler (bench sampler: eight mismatch samples a corner, at the found code alone, and the nominal run)

| figure | row | typ | slow | slow_cold | fast |
|---|---|---|---|---|---|
| offset_after_trim_mv, seeds 1 to 8 | at most 6 | 0 4.125 2 1.5 0.5 2 4.75 0.125 | 0.125 3.375 1.375 0.25 1.875 3.5 2.25 0.5 | 2 3.875 1.875 1.125 1.25 1.75 3.25 0.625 | 0 3.5 1.625 1.375 0.5 2.75 4.5 0.125 |
| hysteresis_after_trim_mv, seeds 1 to 8 | | 7.0 to 7.4 | 6.9 to 7.8 | 6.9 to 7.3 | 8.3 to 8.8 |
| trim_up_mv / trim_down_mv (nominal) | at least 40 each | 61.5 / 64 | 61.75 / 64.5 | 59.5 / 62 | 63.25 / 64.5 |

## Deserialiser (bench deser)

| figure | row | typ | slow | slow_cold | fast |
|---|---|---|---|---|---|
| bit_errors / bits | 0 / at least 2048 | 0 / 2048 | 0 / 2048 | 0 / 2048 | 0 / 2048 |
| deser_energy_pj_per_bit | | 0.6607 | 0.5697 | 0.5669 | 0.7515 |

(on KLU, `.option klu noopiter`: the same errors and energies as the default solver's run of
docs/runs/deser.md)

## Logic (bench logic, no corners)

scenarios_run 12, scenario_failures 0, reset_unknown_outputs 0.

## Faults

2 of 2 in 149 s: logic_swapped_vote (the logic bench's scenarios fail) and ctle_top_bit_cap
(tests/blocks/boost_steps.sh: the boost at 8 GHz falls from code 3 to code 4 with the patch,
and rises with every code step on the clean copy).

## Where the time went

`.ci/run` printed "wall time: 4615 s" (77 minutes; the aim is 45). The spec check's runs
started at 01:54:38 UTC and its last run ended at 03:07:13. Signoff hands out the runs in the order of the locked limits' rows, eight at a
time: the six lane runs and bench blocks at typ and slow first (the load stood at 14 to 15
for the first half hour: each lane's training runs two ngspice processes), then bench blocks
at slow_cold and fast, the sampler's 36 runs, the deserialiser's four corners and the logic.
The nominal lanes ended 42 to 47 minutes after the start, the two mismatch samples at 60
(their calibration scans), bench blocks at typ and slow at 36, at slow_cold and fast at 60;
the deserialiser's four corners started 52 to 53 minutes in and ran alone on four cores to
the end, 73 minutes in; then the faults (docs/notes/ci-cost.md).
