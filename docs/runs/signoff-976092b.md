# The whole .ci/run on a clean clone of 976092b

`.ci/run` on a clean clone of commit 976092b in /work/ci-clone, with an empty HOME and
CI=true, started 2026-12-23 02:36 UTC on this 8-core machine, ../shared beside the clone.
Nothing else simulated beside it. "wall time: 4626 s" (77.1 minutes), **green**:
**SIGNOFF PASS obrix** (lock, spec 30 of 30 items in 4475 s, faults 3 of 3 in 129 s) and
**SIGNOFF PASS phase_interp** (lock, pex, lvs, drc, spec 2 of 2, faults 1 of 1; ended 1740 s
after the start). `make test`: 881 passed, 0 failed, done 288 s after the start. Figures are
copied from the run's own logs and reports (the results tables of docs/datasheet.md and the
README were rewritten from them: each row's figures at each corner and sample, four
significant digits, and signoff's worst).

Since the whole run on 9e91e9f (docs/runs/signoff-9e91e9f.md): cml_sampler has its
preamplifier, with the trim DAC at its outputs (docs/notes/cml_sampler-search-pace.md, Fix;
docs/notes/cml_sampler-preamp.md), and bench blocks measures the offset curve at five codes.
The run on 0811c4e between them was red (docs/runs/signoff-0811c4e.md).

| figure | typ | slow | slow_cold | fast |
|---|---|---|---|---|
| offset_after_trim and offset_after_trim_paced, worst of 8 samples (mV) | 2.0 | 2.25 | 2.0 | 2.375 (sample 5) |
| the nominal run's trim range up / down (mV) | 62.75 / 65.75 | 68.5 / 71 | 66.5 / 70.25 | 58 / 60.75 |
| the lane: bits wrong of 272, joined_errors, devices over a limit (power-down, start-up, run) | 0, 0, 0 0 0 | 0, 0, 0 0 0 | 0, 0, 0 0 0 | 0, 0, 0 0 0 |
| the lane's eye at the CTLE output (mV / UI) | 537.7 / 0.656 | 412.7 / 0.602 | 501.1 / 0.602 | 583.6 / 0.711 |
| model_agreement (%) | 2.97 | 6.90 | 11.54 | 2.67 |
| jtol_1mhz (UIpp, model) | 0.5938 | 0.5312 | 0.4375 | 0.8125 |
| ctle_boost (dB) | 18.65 | 16.32 | 18.33 | 19.97 |

The lane's two mismatch samples at typ: 0 of 272 bits wrong, joined_errors 0, no device over a
limit in any of the three states, margin_error_pct 6.38 and 5.45 %. Energy 16.196 pJ/bit at
typ (lane and deserialiser; lane_power_mw 244.60, the lane alone 15.29 pJ/bit).

The runs' ends (their command.log, UTC): blocks typ 03:07, slow 03:21, slow_cold 03:29, fast
03:36; lane slow 03:13, typ 03:20, slow_cold 03:22, fast 03:27, the samples 03:28; the
sampler's 36 runs to 03:39; deser 03:47 to 03:51 (the last).

Tool processes at once (tools/ci/proc_count.sh, 460 samples every 10 s): at most 9; which
sample and which processes made it was not looked up.

## CPU seconds

`python3 benches/common/cpu_table.py build/signoff obrix phase_interp` on the clone:

| configuration | bench | runs | CPU s | on 9e91e9f |
|---|---|---:|---:|---:|
| obrix | lane | 6 | 16019.3 | 15074.4 |
| obrix | sampler | 36 | 4735.8 | 4321.7 |
| obrix | blocks | 4 | 3545.1 | 2847.7 |
| obrix | deser | 4 | 2533.0 | 2293.4 |
| obrix | flow | 1 | 2080.4 | 2215.0 |
| obrix | logic | 1 | 5.5 | 5.0 |
| phase_interp | pi | 4 | 1293.1 | 1253.2 |
| all | all | 56 | 30212.2 | 28011.0 |

(The faults' runs print no bench_cpu_s and are not in these sums.)
