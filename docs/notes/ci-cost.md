# CI: the whole signoff run takes well over the 60 minutes it must stay under

**What failed.** `.ci/run` on a clean clone of 8f35f31 with an empty HOME (started 10:54 UTC on
2026-12-19, 8 cores) passed its build and tests (452 passed, 0 failed) in a few minutes, and
then `signoff run signoff/obrix.toml` ran every bench at once: the load stood at 30 to 35
for half an hour. A later whole run of `.ci/run` on 5f25a73 (that commit, a note, a pending
row and a refactor of obrix-meas bits) passed in 5980 s; the limit is 3600 s.

**Cause.** CPU, not wall time, sets it. The project's benches ask for far more CPU seconds a
whole run than 8 cores give in an hour, and the slow corner costs most:
- bench `blocks` costs about 950 to 1030 CPU s a corner at typ and fast (machine idle) and
  4730 at slow (build/me/blk_slow, 2026-12-19, machine loaded by four other workers: fe 756,
  noise 782, pulse 552, interpolator 1920, offsets 701, saturation 20). At slow (100 C) every
  one of its operating points needs gmin or source stepping, 10 to 25 CPU s each, because
  ngspice's plain Newton iteration gives NaN in the npn13G2's thermal model above about
  73 C (docs/notes/blocks-power-down-op.md, "Why every op at slow needs stepping"). It runs
  at four corners as its own bench and again inside each of the six lane runs (the lane
  trains its codes from it);
- the fault ctle_top_bit_cap reran bench blocks whole at four corners;
- the lane's clocked run, about 1300 CPU s a run on an idle machine (cpu_s_per_bit_run
  2.62), six runs; the deserialiser bench, four corners; the sampler bench, 36 runs of about
  90 CPU s at typ.

**Attempts** (each with its run):
1. The fault ctle_top_bit_cap is checked by its row's own measurement at the top code alone
   at every corner (tests/blocks/boost_corners.sh: one settle deck and one AC deck a corner,
   54 s of wall time and 103 CPU s for the four corners on a loaded machine; it gives 18.02,
   15.63, 17.67 and 19.93 dB clean and 14.78, 13.55, 15.13 and 15.33 dB with the patch), in
   place of bench blocks whole at four corners (about 8000 to 10000 CPU s). Made.
2. The lane's training runs the front end's AC and noise decks at the lane's boost code 7
   alone (BLOCKS_TRAIN, benches/blocks/run.sh); at slow that leaves out 14 decks of about
   1250 CPU s of the 4730. At typ it gave the same codes and model figures as the full bench
   (build/me/lane_typ, blocks/figures.txt: jtol 0.75 UIpp, model_margin 197.4 mV, trims 31).
   Made.
3. Faster operating points at slow, tried on the interpolator's deck at slow, op alone
   (build/me/pi_s005): `.option itl1=400`, `noopiter`, gminfactor = 100, gmin = 1e-9 with
   rshunt = 1e7, `.ic` in place of `.nodeset`: 5.8 to 38 CPU s, every one still stepping (16
   CPU s as the bench runs it); the offset bisection's nine transients from one operating
   point with `uic` and `.ic` of every node (build/me/uic): "Timestep too small" at the first
   time point (the devices' internal nodes start at 0). Not made.

**State.** Not met. With attempts 1 and 2 the whole `.ci/run` on a clean clone of 41bf9a2
took 5509 s (2026-12-19 from 15:47 UTC, nothing else running after its first minutes; its
signoff spec check 5284 s, faults 85 s), against 5980 s on 5f25a73: bench blocks 1181, 3807,
1356 and 1317 CPU s at typ, slow, slow_cold and fast (docs/runs/signoff-41bf9a2.md), the
lane's clocked runs and the deserialiser bench (its four corners started after 56 minutes
and ran 25 to 36 minutes) set the wall time. signoff/pending keeps the key ci_time with this
figure.
