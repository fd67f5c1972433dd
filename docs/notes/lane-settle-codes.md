# lane: the clocked run's operating point fails when its settle run held other codes

**What failed.** With the codes trained on the model, the lane bench first let the lane settle
(run "settle": power-down operating point, en rising, 80 ns with the clocks still) at the
logic's reset codes (data 0, edge 16, trims 32), and then solved the clocked run's operating
point at the trained codes (data 18, edge 34 in the trial) with the settled state as
.nodeset. That operating point failed: dynamic gmin stepping, true gmin stepping and source
stepping ("singular matrix: check node xlane.xsde.cbs_l"), in a trial of the bench at typ
with fixed codes on 2026-12-19 (a scratch run, folder not kept, schematic).

**Cause.** With the clocks still, the samplers' latches sit half-clocked in the settled
state (their clocks are capacitor-coupled), where
the DC solution is not unique. The settled state is a solution of the deck that made it;
with other interpolator codes the clock path's DC levels differ a little, the .nodeset is no
longer near a solution of the new deck, and Newton's iteration leaves it for the latches'
saddle.

**Fix.** Every settle run holds the codes of the run it settles for (`settle cal` and
`settle run` in benches/lane/run.sh): the training runs first (bench blocks and the model),
then the settle run with the trained codes, then the clocked run from its own settled state;
for a mismatch sample the calibration run "cal" gets a settle run of its own, with cal high
and the trims at the scan's first code. The same trial with the settle run at the run's codes
found the clocked run's operating point with no stepping (that trial's second run).
