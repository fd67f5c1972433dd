# The whole .ci/run on a clean clone of 9e91e9f

`.ci/run` on a clean clone of commit 9e91e9f in /work/ci-clone, with an empty HOME and
CI=true, started 2026-12-22 19:21 UTC on this 8-core machine, ../shared beside the clone.
Nothing else simulated beside it. "wall time: 4230 s" (70.5 minutes), **exit 0: green**:
**SIGNOFF PASS obrix** (lock, spec 30 of 30 items in 4106 s, faults 3 of 3 in 100 s) and
**SIGNOFF PASS phase_interp** (ended 1677 s after the start). `make test`: 877 passed, 0
failed, done 283 s after the start. Figures are copied from the run's own logs and reports.

Since d6713e4 (docs/runs/signoff-d6713e4.md): the sampler bench's trim search runs at the
logic's pace (docs/notes/cml_sampler-search-pace.md) and the row offset_after_trim_paced is
new; the rest are docs. Every other row's figures, as the results table of docs/datasheet.md
prints them (four significant digits, each corner and sample), equal d6713e4's.

| figure (32 mismatch samples, 8 a corner) | typ | slow | slow_cold | fast |
|---|---|---|---|---|
| offset_after_trim and offset_after_trim_paced, worst sample (mV) | 5.125 | 4.125 | 4.875 | 5.625 (sample 7) |
| the nominal run's trim range up / down (mV) | 61.5 / 63.75 | 61.5 / 64 | 60 / 61.5 | 63.25 / 64.25 |
| hysteresis at the found code, the samples (mV) | 6.25 to 8.5 over all corners | | | |
| the nominal run's hysteresis (mV) | 7 | 7.25 | 6.875 | 8.25 |

The runs' ends (their command.log, UTC): flow 19:43; lane slow 19:56, typ 20:03, slow_cold
20:05, fast 20:09, typ samples 20:09 and 20:10; blocks 19:55 to 20:15; the sampler's 36 runs
20:06 to 20:20; deser 20:27 to 20:30 (the last).

Tool processes at once (tools/ci/proc_count.sh, 420 samples every 10 s): at most 9, in the
samples 20 and 30 s after the sampler started; which processes made them was not recorded.

## CPU seconds

`python3 benches/common/cpu_table.py build/signoff obrix phase_interp` on the clone:

| configuration | bench | runs | CPU s | on d6713e4 |
|---|---|---:|---:|---:|
| obrix | lane | 6 | 15074.4 | 17148.9 |
| obrix | sampler | 36 | 4321.7 | 517.8 |
| obrix | blocks | 4 | 2847.7 | 3363.6 |
| obrix | deser | 4 | 2293.4 | 2212.1 |
| obrix | flow | 1 | 2215.0 | 2139.5 |
| obrix | logic | 1 | 5.0 | 4.9 |
| phase_interp | pi | 4 | 1253.2 | 1515.0 |
| all | all | 56 | 28011.0 | 26901.8 |

The sampler bench's paced search costs 117 CPU s a sample on average (about 14 before).
