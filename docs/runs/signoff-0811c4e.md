# The whole .ci/run on a clean clone of 0811c4e (red)

`.ci/run` on a clean clone of commit 0811c4e in /work/ci-clone, with an empty HOME and
CI=true, started 2026-12-23 01:00 UTC on this 8-core machine, ../shared beside the clone.
"wall time: 4497 s", **exit 1: red**. From about 01:45 other simulations ran beside it on
the same machine (scratch runs of the next candidate cell), so its times and its process
count (max_tools 13 in 446 samples) are not CI's alone. Figures are copied from the run's
log; the clone's build folder was removed before the next run, so the lane's figures below
are those read from its command logs while the run was in progress.

The commit: cml_sampler with its preamplifier and 44 ohm base resistors
(docs/notes/cml_sampler-preamp.md, sixth row), its model parameters remade.

- `make test`: 881 passed, 0 failed, 310 s after the start.
- **SIGNOFF FAIL phase_interp**: lock, pex, lvs, drc (832 s) and faults passed; spec 1 of 2:
  pi_inl_extracted had no value at slow_cold, where bench pi's deck pi_cin (the clock pins'
  capacitance of the two data samplers at an operating point found from scratch, then AC)
  lost its operating point: "Error: Transient op failed, timestep too small", after gmin and
  source stepping, "trouble with xsde.xqpd1". Ended 1482 s after the start.
- **SIGNOFF FAIL obrix**: lock passed, faults 3 of 3 (126 s), spec 28 of 30 (4347 s):
  prbs_errors_mismatch and device_overstress_mismatch had no value at typ sample 2, whose
  lane bench lost its power-down operating point (deck settle_cal, every one of the 780
  HBTs started off; gmin and source stepping, then the transient op, "trouble with
  xlane.xctle.xs1.xcore.xq1"). Every other row was met.

The lane's figures of that run (schematic lane, the interpolator extracted):

| lane run | prbs_errors | joined_errors | device_overstress | margin_error_pct | eye_height_mv / eye_width_ui |
|---|---|---|---|---|---|
| typ | 0 | 0 | 0 | 3.14 | 537.96 / 0.656 |
| slow | 0 | 0 | 0 | 6.28 | 417.40 / 0.609 |
| slow_cold | 0 | 0 | 0 | 9.12 | 505.84 / 0.602 |
| fast | 0 | 0 | 0 | 1.46 | (not copied) |
| typ sample 1 | 0 | 0 | 0 | 5.26 | (not copied) |
| typ sample 2 | no value: settle_cal failed | | | | |

What followed: docs/notes/cml_sampler-preamp.md (the screen of candidates, seventh row):
both failing decks, run by hand on this run's netlists with the candidate cell in place,
converge with 100 ohm base resistors; the lane's settle_cal of sample 2 converged with 44
ohm too when the seed was 3 to 8 in place of 2.
