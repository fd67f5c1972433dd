# The whole .ci/run on a clean clone of 5ccf506

`.ci/run` on a clean clone of commit 5ccf506 in /work/ci-clone, with an empty HOME and
CI=true, started 2026-12-21 23:20 UTC on this 8-core machine, ../shared beside the clone.
Nothing else simulated beside it (editing of docs only). "wall time: 4595 s" (76.6 minutes),
**exit 0: green**: **SIGNOFF PASS obrix** (lock, spec 28 of 28 items in 4457 s, faults 3 of
3 in 95 s) and **SIGNOFF PASS phase_interp** (lock, DRC, LVS, pex, spec 2 of 2, the layout
fault). `make test`: 861 passed, 0 failed, done 629 s after the start. Figures are copied from
the run's own logs and reports (build/signoff/NAME/ of that clone). The commits after 5ccf506
on main: tools/ci/proc_count.sh counts openroad.bin and yosys.bin (below), docs, README and
the text of signoff/pending.

## The order of the parts (what this run's .ci/run did)

After the build (`make tools model layout`), `signoff run signoff/obrix.toml -j 7` started;
`make test` ran on the eighth core (one process at a time, its prerequisites the built files,
none of them rebuilt); then `signoff run signoff/phase_interp.toml -j 1` on that core (3592 s
after the start it ended: its DRC alone 2326 s on one core); every bench ran its decks one at
a time (bench blocks' interpolator curve in one deck, the lane's 4-word deserialiser run
before its first deck and its model run after it).

Tool processes at once (ngspice, openroad.bin, yosys.bin, yosys-abc, klayout, magic, netgen,
vvp, iverilog, obrix-model), a sample every 10 s: **at most 8** (431 samples from 245 s after
the start to the end, `tools/ci/proc_count.sh sample` as committed after 5ccf506, started by
hand on the run's shell; the run's own sampler, as committed in 5ccf506, did not count
openroad.bin and yosys.bin, and gave at most 8 too over its 454 samples). The load average
reached 10.21: bench flow's OpenROAD runs three threads in one process for its first 41
minutes.

When each signoff/obrix.toml run started and ended (seconds from the sampler's start, about
60 s into the run; from the run folders' times):

| run | start | end |
|---|---:|---:|
| flow | 1 | 2443 |
| lane typ, slow, slow_cold, fast | 1 | 2325, 1769, 2290, 2410 |
| lane typ sample 1, sample 2 | 1 | 3483, 3474 |
| blocks typ, slow, slow_cold, fast | 1769, 2290, 2325, 2410 | 3259, 3849, 3867, 4238 |
| sampler (36 runs) | 3322 | 3471 |
| deser typ, slow, slow_cold, fast | 3453, 3471, 3474, 3483 | 4333, 4254, 4330, 4458 |
| logic | 3849 | 3861 |

The seven slots were full from the start to about 3480 s; the deserialiser's four corners
start last (their rows stand last in the locked limits) and set the end.

## signoff/obrix.toml

Every row met. The lane (every deck once: the clocked runs at the fixed 4 ps step cap under
KLU, 22.7 ns long with the bits compared from 3.0 ns after the dividers' release; the settle
runs under the sparse solver), trained on the committed parameter files, which bench blocks of
the same run reproduced line for line at every corner (params_changed_lines 0):

| figure | typ | slow | slow_cold | fast | typ sample 1 | typ sample 2 |
|---|---|---|---|---|---|---|
| prbs_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| prbs_bits | 272 | 272 | 272 | 272 | 272 | 272 |
| edge_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| edge_bits | 136 | 136 | 133 | 136 | 136 | 136 |
| eye_height_mv | 517.167387 | 387.41834 | 470.561528 | 572.252649 | 521.634155 | 518.482834 |
| eye_width_ui | 0.640625 | 0.6015625 | 0.59375 | 0.703125 | 0.640625 | 0.6171875 |
| margin_error_pct | 11.7901443 | 13.3525719 | 17.6024696 | 7.60132119 | 14.5795155 | 7.30981631 |
| device_overstress | 0 | 0 | 0 | 0 | 0 | 0 |
| device_overstress_powerdown | 0 | 0 | 0 | 0 | 0 | 0 |
| device_overstress_startup | 0 | 0 | 0 | 0 | 0 | 0 |
| device_overstress_run | 0 | 0 | 0 | 0 | 0 | 0 |
| settled_max_dv_mv | 19.9045067 | 46.9068224 | 20.1466843 | 8.30707534 | 22.8481395 | 22.4035358 |
| lane_power_mw | 231.329951 | 179.288877 | 179.107464 | 298.803284 | 229.048931 | 228.255791 |
| energy_pj_per_bit | 15.3664 |  |  |  |  |  |
| trained_code_data | 10 | 13 | 13 | 7 | 11 | 10 |
| sample_offset_ui | 0.0794905862 | 0.0111490738 | 0.0437360651 | 0.136391811 | 0.105694326 | 0.0620660185 |
| clock_phase_error_ui | -0.0149475533 | -0.0156699346 | -0.0143421793 | -0.0136138456 | -0.0138682427 | -0.00966809338 |
| cpu_s_per_bit_run | 3.6779 | 3.2329 | 4.3947 | 4.7373 | 3.8340 | 3.5604 |
| bench_cpu_s | 1983.8 | 1548.9 | 1929.9 | 2034.9 | 3119.8 | 3133.1 |

Deserialiser bench (2048 bits a corner, reltol 3e-3): 0 bits wrong at each corner;
deser_energy_pj_per_bit 0.9139, 0.7854, 0.7872 and 1.0163 at typ, slow, slow_cold and fast.

Flow (the logic with the restructured loop; signed off with the kit's Liberty, the platform's
copies timed after it): setup slack +0.0542 ns at the slow corner with the kit's files,
+0.1210 ns with the platform's; hold +0.0995 ns (+0.1073 with the platform's); 0 route
violations; core 492083 um2; equal to the flow's run 3 on 92df6ed
(docs/runs/flow-loop-restructure.md).

Bench blocks: pi_inl 7.2887, 10.88, 8.7442 and 2.6639 deg; jtol_1mhz 0.6875, 0.5625, 0.40625
and 0.84375 UIpp; hmargin 0.5, 0.4375, 0.40625 and 0.5625 UI; lock_time 46.9016 us at each
corner (typ, slow, slow_cold, fast; the model on the parameter files of
docs/runs/blocks.md, "The interpolator's crossings read as bench pi reads them").

## signoff/phase_interp.toml

pi_inl_extracted 7.3918, 10.5443, 8.1117 and 4.4013 deg at typ, slow, slow_cold and fast (limit
16), as on e0837a8; area 21103 um2.

## CPU seconds

`python3 benches/common/cpu_table.py build/signoff obrix phase_interp` on the clone (each
bench's bench_cpu_s; the sampler's 36 runs summed):

| configuration | bench | runs | CPU s | on e0837a8 |
|---|---|---:|---:|---:|
| obrix | lane | 6 | 13750.4 | 10372 |
| obrix | blocks | 4 | 6304.6 | 5496 |
| obrix | flow | 1 | 4718.1 | 2578 |
| obrix | deser | 4 | 3491.4 | 3762 |
| obrix | sampler | 36 | 1203.5 | 812 |
| obrix | logic | 1 | 9.7 | 6.5 |
| phase_interp | pi | 4 | 2612.7 | 1995 |
| all | all | 56 | 32090.4 | about 25020 |

Not comparable with e0837a8's figures as they stand: bench pi, whose decks did not change,
took 1.31 times its CPU seconds of e0837a8 (2612.7 against 1994.6), so this machine gave
less work a CPU second in this run (with every core busy its virtual cores slow: "Known
here: signoff, ngspice and the kit", section "Build and CI"). Taken at the same ratio, the sum is about 24500, and
the cuts made since (bench blocks' curve, the deserialiser's tolerance, the sampler's start,
the samples' scan and the lane's shorter run) were each measured against the slower way at
one corner under like load (docs/notes/ci-cost.md, attempts 28 to 32). The routed logic's core
is 11 % larger (492083 against 443236 um2), and its CPU rose most (bench flow 4718 against
2578; 3110 to 4161 in the flow's runs of docs/runs/flow-loop-restructure.md). The budget of 12000
CPU s is not met; nor is CI's 30 minutes (76.6 minutes here).
