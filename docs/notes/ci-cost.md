# CI: the whole signoff run takes well over the 60 minutes it must stay under

**What failed.** `.ci/run` on a clean clone of 8f35f31 with an empty HOME (started 10:54 UTC on
2026-12-19, 8 cores) passed its build and tests (452 passed, 0 failed) in a few minutes, and
then `signoff run signoff/obrix.toml` ran every bench at once: the load stood at 30 to 35
for half an hour. After 35 minutes the lane bench's runs at typ, fast and slow_cold had just
begun their clocked runs, and its run at slow was still in its bench-blocks phase; the two
mismatch samples had stopped at their operating point (as signoff/pending says). The run
had not ended when this note was written, so its wall time is not known; it is well over
60 minutes.

**Cause.** CPU, not wall time, sets it, and the project's benches ask for about 28 000 CPU
seconds a whole run (an estimate, summed from the costs the benches record), near what 8 cores give in an hour, and more with the time lost to contention:
- bench `blocks` costs about 950 to 1030 CPU s a corner at typ and fast and over 3000 at slow,
  where every operating point converges only by source stepping
  (docs/notes/blocks-power-down-op.md). It runs at four corners as its own bench, again
  inside each of the six lane runs (the lane trains its codes from it), and again at four
  corners for the fault ctle_top_bit_cap;
- the lane's clocked run, about 1300 CPU s a run (cpu_s_per_bit_run 2.62), six runs;
- the deserialiser bench, 18 to 23 minutes a corner, four corners; the sampler bench, 36
  runs of about 90 CPU s.

**Fix.** Not made. The next steps, in order of what they save: make the blocks bench's
operating points at slow converge without source stepping, or solve each settled state once
and reuse it across that bench's decks; a lane run needs from blocks only the model's
parameter file, whose most costly part is the interpolator curve (64 transients), which the
lane could measure in its own settled clocked run instead; shorten the deserialiser bench's
words where its rows allow (its row wants 2048 bits).
