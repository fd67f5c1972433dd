# The whole signoff run of .ci/run on a clean clone of 76bc796 (failed: time-outs)

`.ci/run` on a clean clone of commit 76bc796 in /tmp/ciZ, with an empty HOME and CI=true,
started 2026-12-20 15:54 UTC. The machine was **not** quiet: beside the run, bench blocks at
four corners (`make model-params` of the next commits, four processes, later eight), the
interpolator's configuration with --release (four processes, stopped after 40 minutes), a
lane run (`make power-blocks`, two processes) and the flow (three threads) ran from other
folders, a load average of 12 to 24 on 8 cores. `make test`: 625 passed, 0 failed. "wall
time: 6333 s", exit 1. The run is no measure of CI's time and its failures are time-outs of
that load, not of the design:

- signoff/obrix.toml: SIGNOFF FAIL. Bench blocks at typ and slow did not end within their
  60 minutes (so ctle_boost, return_loss, pi_monotonic, pi_inl, jtol_1mhz, model_rj and
  model_params_current had no value at two corners); at slow_cold and fast it ended
  (params_changed_lines 0 at both; 910 and 953 CPU s). The three flow rows were pending (no
  bench flow on this commit). Faults 3 of 3.
- signoff/phase_interp.toml: SIGNOFF FAIL. DRC, LVS, pex and the layout fault passed; bench pi
  did not end within its 60 minutes at any corner.

The lane bench ran at every corner and sample to its end (schematic; the interpolator's
schematic without its estimated loads; the parameter files of 1423573's making):

| figure | typ | slow | slow_cold | fast | typ seed 1 | typ seed 2 |
|---|---|---|---|---|---|---|
| prbs_errors / prbs_bits | 0 / 272 | 0 / 272 | 0 / 272 | 0 / 272 | 0 / 272 | 0 / 272 |
| eye_height_mv / eye_width_ui | 514.4 / 0.648 | 383.2 / 0.602 | 468.2 / 0.594 | 571.5 / 0.703 | 526.4 / 0.641 | 520.9 / 0.609 |
| margin_error_pct (lane mV, model mV) | 18.61 (234.1, 190.5) | 7.19 (178.7, 165.8) | 13.60 (218.5, 188.8) | 10.69 (267.8, 239.2) | 18.32 (233.4, 190.7) | 4.29 (222.9, 213.4) |
| clock_phase_error_ui | -0.0115 | -0.0123 | -0.0119 | -0.0122 | +0.0166 | -0.0572 |
| trained data code | 13 | 14 | 13 | 11 | 13 | 11 |
| lane_retries | 0 | 0 | 0 | 1 | 0 | 0 |
| device_overstress | 32 | 32 | 32 | 76 | 33 | 32 |
| energy_pj_per_bit | 15.863 | | | | | |

At fast the first clocked run stopped at 3.345 ns in xlane.xcweo.xq6, as on a73ee15 and
1a8ee5c, and the run again at a 4 ps step cap ran to its end (note "lane: the clocked run
stops in the eo word-clock converter, and the retry at 4 ps"). The deserialiser bench: 0 bits
wrong at every corner.
