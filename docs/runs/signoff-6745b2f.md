# The whole signoff run of .ci/run on a clean clone of 6745b2f

`.ci/run` on a clean clone of commit 6745b2f in /work/ci1, with an empty HOME and CI=true,
started 2026-12-21 02:34 UTC on this 8-core machine, ../shared beside the clone (so the lock
checks ran); nothing else ran beside it until its last five minutes, when only the
deserialiser's bench was left and a clone for the release check (`make setup tools model
layout`, 43 s, then `signoff run signoff/obrix.toml --release`) started. `make test`: 702
passed, 0 failed (about 11 minutes with the set-up). Both configurations side by side.
"wall time: 4195 s" (69.9 minutes), exit 0. Figures are copied from the run's own logs,
report and spec/table.md (build/signoff/NAME/ of that clone, not kept).

What this commit changed against d43ed06 is the logic alone (rtl/: the PRBS checker's
pipeline, the loop's cycle as parallel candidates, the registered loop controls and
calibration counts, the vote saturated in bbpd, the gearbox's reset release), the logic's
tests and docs; no cell, bench or parameter file. The model runs the logic (Verilated), so
every model and lane figure could have moved: none did.

## signoff/phase_interp.toml

SIGNOFF PASS phase_interp: lock, pex, LVS, DRC, spec 2 of 2 (1938 s), faults 1 of 1; area
25957 um2; inl_deg as in docs/runs/signoff-d43ed06.md.

## signoff/obrix.toml

SIGNOFF OPEN obrix: spec 25 of 26 items (3902 s), the one open being flow_setup_slack
(pending); faults 3 of 3 (96 s).

- flow (bench `flow`, flow/run.sh, ORFS exit 0 after 3204 s in the run, started first with
  the locked rows' new order): setup_slack_ns -0.9669 (slow; +1.0991 at fast), hold_slack_ns
  +0.0891 (fast; +0.2257 at slow), route_violations 0, core_area_um2 443236. The worst setup
  path: u_sequencer.loop_track_o to u_cdr_loop.phase_q[11] (the loop's cycle). With the
  routed design and its extraction read into OpenSTA at the slow corner, the worst endpoint
  of each block: cdr_loop -0.97, bbpd -0.59, sequencer +0.01, prbs_check +0.35 ns (was
  -5.21 ns in the one-cycle checker, docs/runs/flow.md).
- Every other row has the figures of docs/runs/signoff-d43ed06.md at every corner and
  sample, to the printed digit: the lane (prbs_errors 0 of 272 at typ, slow, slow_cold,
  fast and both samples; eye 514.1 mV / 0.648 UI typ, 383.2 / 0.602 slow, 468.2 / 0.594
  slow_cold, 572.2 / 0.703 fast; margin_error_pct 11.35 / 11.71 / 16.86 / 7.56, samples
  10.80 and 6.11; trained codes; energy 15.864 pJ/bit; device_overstress 32 / 32 / 32 / 76,
  33 in each sample), bench blocks (boost, return loss, pi_inl, jtol_1mhz 0.6875 / 0.53125 /
  0.375 / 0.8125, model_rj, model_params_current 0), the sampler, the deserialiser, the
  logic (12 scenarios, 0 failures, reset 0) and the stretch rows (lock time 46.902 us,
  hmargin 0.5 / 0.4375 / 0.40625 / 0.5625 UI).
- As on d43ed06, the fast lane's first clocked run stopped and ran again at a 4 ps step
  cap (lane_retries 1), and both samples' settle runs ran again with the sparse solver
  (lane_sparse_settles 2 each): the second runs that "Every figure from a run that signoff
  saw" removes.
