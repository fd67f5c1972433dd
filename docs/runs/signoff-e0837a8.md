# The whole .ci/run on a clean clone of e0837a8

`.ci/run` on a clean clone of commit e0837a8 in /work/ci4, with an empty HOME and CI=true,
started 2026-12-21 14:58 UTC on this 8-core machine, ../shared beside the clone. Beside it ran,
for its first 15 minutes, two helpers' block decks and the deser bench by hand (three
single-process simulations), and for the whole run, at nice 19, `make power-blocks` and
`make stress-hot` of main (three processes, which took CPU only where the run left a core
free). `make test` ran beside the signoff runs: 811 passed, 0 failed, done 650 s after the start.
"wall time: 4497 s" (75.0 minutes), **exit 0: green** (SIGNOFF OPEN obrix, SIGNOFF PASS
phase_interp).
Figures are copied from the run's own logs and reports (build/signoff/NAME/ of that clone).
The commits after e0837a8 on main change comments, docs and the scaffold's stand-in only
(no cell, level or bench deck that a signoff run simulates).

## signoff/phase_interp.toml

SIGNOFF PASS phase_interp: lock, DRC (no violation), LVS (601 devices and 16 ports match),
pex (3818 fF of wiring, the isolation-well junctions among them), spec (pi_inl_extracted 7.3918,
10.5443, 8.1117 and 4.4013 deg at typ, slow, slow_cold and fast; limit 16), faults; area
21103 um2 (25957 before its code logic was drawn by hand).

## signoff/obrix.toml

SIGNOFF OPEN obrix: spec 25 of 26 items (4376 s), faults 3 of 3 (89 s), lock; the one item open
is flow_setup_slack (pending). Every other row met, prbs_errors_mismatch among them (both
samples 0 of 272 bits wrong).

The lane (every deck once: the clocked runs at the fixed 4 ps step cap under KLU, the settle
runs under the sparse solver), trained on the committed parameter files, which bench blocks of
the same run reproduced line for line at every corner (params_changed_lines 0):

| figure | typ | slow | slow_cold | fast | typ sample 1 | typ sample 2 |
|---|---|---|---|---|---|---|
| prbs_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| prbs_bits | 272 | 272 | 272 | 272 | 272 | 272 |
| edge_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| edge_bits | 133 | 133 | 133 | 133 | 133 | 133 |
| eye_height_mv | 516.24914 | 387.398329 | 470.568234 | 572.256999 | 521.477977 | 517.757018 |
| eye_width_ui | 0.6484375 | 0.6015625 | 0.59375 | 0.703125 | 0.640625 | 0.6171875 |
| margin_error_pct | 11.7901443 | 12.7970122 | 17.8273169 | 7.60132119 | 14.5795155 | 7.30981631 |
| device_overstress | 0 | 0 | 0 | 0 | 0 | 0 |
| device_overstress_powerdown | 0 | 0 | 0 | 0 | 0 | 0 |
| device_overstress_startup | 0 | 0 | 0 | 0 | 0 | 0 |
| device_overstress_run | 0 | 0 | 0 | 0 | 0 | 0 |
| settled_max_dv_mv | 19.9045067 | 46.9068224 | 20.1466843 | 8.30707534 | 22.8481395 | 22.4035358 |
| lane_power_mw | 231.29388 | 179.254756 | 179.047846 | 298.739216 | 229.03123 | 228.219865 |
| energy_pj_per_bit | 15.3593 |  |  |  |  |  |
| trained_code_data | 10 | 13 | 13 | 7 | 11 | 10 |
| sample_offset_ui | 0.0826180824 | 0.00976775122 | 0.0436189693 | 0.137354676 | 0.105612979 | 0.0661753532 |
| clock_phase_error_ui | -0.0148795509 | -0.0128838462 | -0.0152995031 | -0.0136007231 | -0.0140534254 | -0.00873669672 |
| cpu_s_per_bit_run | 3.4557 | 2.2869 | 3.1425 | 3.3254 | 2.6268 | 2.7155 |
| bench_cpu_s | 1553.0 | 1149.2 | 1436.2 | 1493.4 | 2355.3 | 2385.0 |

Typ sample 1's clocked run, which stopped at 10.67 ns at a 5 ps cap in the whole run on
efa90c4, ran to its end. device_overstress_powerdown, _startup and _run are the lane bench's
three states (benches/lane/run.sh, "Device stress"): no device over a limit in any of them, at
any corner or sample.

Deserialiser bench (2048 bits a corner, the deser8 with its reset retimer): 0 bits wrong at
each corner; deser_energy_pj_per_bit 0.9091, 0.7842, 0.7857 and 1.0236 at typ, slow,
slow_cold and fast.

Flow: setup slack -0.8674 ns at the slow corner (pending), hold +0.0790 ns, 0 route
violations, core 443236 um2, bench_cpu_s 2578.3.

## CPU seconds

`python3 benches/common/cpu_table.py` on the clone's build/signoff (each bench's bench_cpu_s):

| configuration | bench | corner or sample | CPU s |
|---|---|---|---:|
| obrix | blocks | fast | 1232.1 |
| obrix | blocks | slow | 1234.3 |
| obrix | blocks | slow_cold | 1296.5 |
| obrix | blocks | typ | 1733.0 |
| obrix | deser | fast | 1167.6 |
| obrix | deser | slow | 753.1 |
| obrix | deser | slow_cold | 861.3 |
| obrix | deser | typ | 980.2 |
| obrix | flow | typ | 2578.3 |
| obrix | lane | fast | 1493.4 |
| obrix | lane | slow | 1149.2 |
| obrix | lane | slow_cold | 1436.2 |
| obrix | lane | typ | 1553.0 |
| obrix | lane | typ_sample_1 | 2355.3 |
| obrix | lane | typ_sample_2 | 2385.0 |
| obrix | logic | typ | 6.5 |
| obrix | sampler | fast | 46.8 |
| obrix | sampler | fast_sample_1 | 18.0 |
| obrix | sampler | fast_sample_2 | 18.3 |
| obrix | sampler | fast_sample_3 | 18.5 |
| obrix | sampler | fast_sample_4 | 18.2 |
| obrix | sampler | fast_sample_5 | 20.7 |
| obrix | sampler | fast_sample_6 | 24.0 |
| obrix | sampler | fast_sample_7 | 24.5 |
| obrix | sampler | fast_sample_8 | 23.8 |
| obrix | sampler | slow | 51.1 |
| obrix | sampler | slow_cold | 57.9 |
| obrix | sampler | slow_cold_sample_1 | 19.9 |
| obrix | sampler | slow_cold_sample_2 | 18.8 |
| obrix | sampler | slow_cold_sample_3 | 17.5 |
| obrix | sampler | slow_cold_sample_4 | 17.5 |
| obrix | sampler | slow_cold_sample_5 | 18.1 |
| obrix | sampler | slow_cold_sample_6 | 17.6 |
| obrix | sampler | slow_cold_sample_7 | 17.0 |
| obrix | sampler | slow_cold_sample_8 | 18.4 |
| obrix | sampler | slow_sample_1 | 19.1 |
| obrix | sampler | slow_sample_2 | 19.0 |
| obrix | sampler | slow_sample_3 | 17.5 |
| obrix | sampler | slow_sample_4 | 17.7 |
| obrix | sampler | slow_sample_5 | 23.7 |
| obrix | sampler | slow_sample_6 | 19.0 |
| obrix | sampler | slow_sample_7 | 17.3 |
| obrix | sampler | slow_sample_8 | 20.9 |
| obrix | sampler | typ | 52.2 |
| obrix | sampler | typ_sample_1 | 19.4 |
| obrix | sampler | typ_sample_2 | 18.1 |
| obrix | sampler | typ_sample_3 | 16.5 |
| obrix | sampler | typ_sample_4 | 16.2 |
| obrix | sampler | typ_sample_5 | 18.9 |
| obrix | sampler | typ_sample_6 | 15.2 |
| obrix | sampler | typ_sample_7 | 16.6 |
| obrix | sampler | typ_sample_8 | 18.0 |
| phase_interp | pi | fast | 480.3 |
| phase_interp | pi | slow | 599.7 |
| phase_interp | pi | slow_cold | 478.1 |
| phase_interp | pi | typ | 436.5 |

| configuration | bench | runs | CPU s |
|---|---|---:|---:|
| obrix | blocks | 4 | 5495.9 |
| obrix | deser | 4 | 3762.2 |
| obrix | flow | 1 | 2578.3 |
| obrix | lane | 6 | 10372.1 |
| obrix | logic | 1 | 6.5 |
| obrix | sampler | 36 | 811.9 |
| phase_interp | pi | 4 | 1994.6 |
| obrix | all | 52 | 23026.9 |
| phase_interp | all | 4 | 1994.6 |
| all | all | 56 | 25021.5 |

(The faults' runs print no bench_cpu_s and are not in these sums.)

The machine had other work for the run's first 15 minutes and niced work throughout (above),
so the wall time is not that of a quiet machine.
