# The whole .ci/run on a clean clone of d6713e4

`.ci/run` on a clean clone of commit d6713e4 in /work/ci-clone, with an empty HOME and
CI=true, started 2026-12-22 16:46 UTC on this 8-core machine, ../shared beside the clone.
Nothing else simulated beside it. "wall time: 3927 s" (65.5 minutes), **exit 0: green**:
**SIGNOFF PASS obrix** (lock, spec 29 of 29 items in 3814 s, faults 3 of 3 in 89 s) and
**SIGNOFF PASS phase_interp** (lock, DRC, LVS, pex, spec 2 of 2, the layout fault; ended
1979 s after the start). `make test`: 873 passed, 0 failed, done 316 s after the start.
Figures are copied from the run's own logs and reports (build/signoff/NAME/ of that clone).

This is the first whole run with the lane started as the logic starts it (en and rst
together, the clocks and the transmitter running from then on: benches/lane/run.sh,
"Start-up timing"), the bias block's divider reset hold and the row joined_errors
(docs/notes/lane-start-divider-order.md).

Tool processes at once (tools/ci/proc_count.sh, a sample every 10 s, 390 samples): at most
9, in the sample 20 s after the sampler started (8 at 10 s, 6 at 30 s); which processes made
it was not recorded. max_load1 10.46.

The runs' ends (their command.log, UTC): bench flow 17:07; lane slow 17:24, typ 17:33,
slow_cold 17:35, fast 17:39, typ sample 1 17:41, sample 2 17:43; blocks typ 17:21, slow
17:37, slow_cold 17:37, fast 17:47; deser 17:48 to 17:50 (the last).

## signoff/obrix.toml

Every row met. The lane (every deck once; the clocked run 74.2 ns at the fixed 4 ps step cap
under KLU, the bits compared from 57.2 ns; the power-down and settle runs under the sparse
solver), trained on the committed parameter files, which bench blocks of the same run
reproduced line for line at every corner (params_changed_lines 0):

| figure | typ | slow | slow_cold | fast | typ sample 1 | typ sample 2 |
|---|---|---|---|---|---|---|
| prbs_errors, prbs_bits | 0, 272 | 0, 272 | 0, 272 | 0, 272 | 0, 272 | 0, 272 |
| joined_errors (data bits of 264, edges of 128 to 131) | 0 | 0 | 0 | 0 | 0 | 0 |
| joined_data_odd_lag_ui | 1.0006 | 0.9958 | 1.0000 | 1.0046 | 0.9559 | 1.1844 |
| joined_edge_odd_lag_ui | 1.0010 | 0.9958 | 1.0001 | 1.0044 | 1.0689 | 1.1874 |
| div_release_after_en_s (ns) | 42.77 | 53.54 | 53.15 | 33.97 | 43.42 | 43.32 |
| edge_errors, edge_bits | 0, 135 | 0, 133 | 0, 132 | 0, 135 | 0, 132 | 0, 135 |
| device_overstress (power-down, start-up, run) | 0 (0, 0, 0) | 0 | 0 | 0 | 0 | 0 |
| eye_height_mv | 519.33 | 388.11 | 472.67 | 572.46 | 522.33 | 520.49 |
| eye_width_ui | 0.6406 | 0.6016 | 0.5938 | 0.7031 | 0.6484 | 0.6172 |
| margin_error_pct (lane mV, model mV) | 11.80 (235.5, 207.7) | 13.40 (191.1, 165.5) | 17.56 (216.5, 178.5) | 7.61 (274.0, 253.1) | 14.65 (235.7, 201.2) | 6.35 (222.0, 207.9) |
| trained_code_data | 10 | 13 | 13 | 7 | 11 | 10 |
| clock_phase_error_ui | -0.0149 | -0.0157 | -0.0143 | -0.0137 | -0.0153 | -0.0042 |
| sample_offset_ui | 0.0806 | 0.0103 | 0.0450 | 0.1375 | 0.0995 | 0.0640 |
| lane_power_mw | 231.02 | 178.19 | 178.70 | 298.66 | 228.71 | 227.92 |
| settle_power_change_pct | -0.171 | -0.660 | -0.146 | 0.007 | -0.132 | -0.162 |
| cpu_s_per_bit_run | 2.016 | 1.741 | 2.287 | 2.547 | 1.998 | 2.062 |
| bench_cpu_s | 2668.3 | 2190.7 | 2789.4 | 3088.7 | 3156.8 | 3255.0 |

Energy at typ 15.3472 pJ/bit (the lane's and the deserialiser's 0.9083). Deserialiser bench
(2048 bits a corner): 0 wrong at each corner; deser_energy_pj_per_bit 0.9139, 0.7854, 0.7872,
1.0163. Flow: setup +0.0542 ns, hold +0.0995 ns, 0 route violations, core 492083 um2. Bench
blocks: ctle_boost 18.1124, 15.5651, 17.661, 19.8595 dB; pi_inl 7.2887, 10.8803, 8.7442,
2.6613 deg; return_loss 9.0731, 8.6714, 8.751, 9.4358 dB; jtol_1mhz 0.6875, 0.5625,
0.40625, 0.84375 UIpp; hmargin 0.5, 0.4375, 0.40625, 0.5625 UI; lock_time 46.9016 us (typ,
slow, slow_cold, fast). Sampler: offset_after_trim 0 to 4.25 mV over the 32 samples (the
worst fast sample 3); trim range up 61.5, 61.5, 60, 63.25 mV, down 63.75, 64, 61.5, 64.25 mV.

## signoff/phase_interp.toml

pi_inl_extracted 7.3918, 10.5443, 8.1117 and 4.4013 deg at typ, slow, slow_cold and fast (limit
16), as on 5ccf506; area 21103 um2; DRC 344 s.

## CPU seconds

`python3 benches/common/cpu_table.py build/signoff obrix phase_interp` on the clone:

| configuration | bench | runs | CPU s | on 5ccf506 |
|---|---|---:|---:|---:|
| obrix | lane | 6 | 17148.9 | 13750.4 |
| obrix | blocks | 4 | 3363.6 | 6304.6 |
| obrix | flow | 1 | 2139.5 | 4718.1 |
| obrix | deser | 4 | 2212.1 | 3491.4 |
| obrix | sampler | 36 | 517.8 | 1203.5 |
| obrix | logic | 1 | 4.9 | 9.7 |
| phase_interp | pi | 4 | 1515.0 | 2612.7 |
| all | all | 56 | 26901.8 | 32090.4 |

Bench pi, whose decks did not change, took 0.58 times its CPU seconds of 5ccf506 (1515.0
against 2612.7): this run had far more work a CPU second from the machine than that one, so
only the lane's share (64 % of the sum, against 43 %) compares. The budget of 12000 CPU s and
CI's 30 minutes are not met (signoff/pending, ci_time).
