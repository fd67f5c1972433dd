# blocks bench: no operating point with the demultiplexers on the interpolator's clock

**What failed.** The bench `blocks` (benches/blocks/run.sh) builds its interpolator deck
from the lane's own instances: the receivers, both interpolators, the data clock driver
xcbd and what xcbd drives in the lane, the samplers xsde/xsdo and the demultiplexers
xmde/xmdo. With the two demultiplexers in, the operating point did not converge: gmin
stepping, source stepping and the transient fallback all failed ("Timestep too small",
naming the CTLE's first stage while rx_term and the CTLE were in, then the receiver
xcbi's first pair once they were left out), with KLU and with the sparse solver, with
cml_demux4's `rst` low and high, and with `.nodeset` values from parts that converged
alone (scratch decks t_op and t_pi4, folders not kept, typ, schematic, the cells of
the working tree of 2026-12-19 around 07:40 UTC). Parts that did converge alone at typ: the
clock path; the clock path with the two samplers (their data held through 88 ohm); the
clock path with the two demultiplexers (their data open); the samplers and demultiplexers
with their clocks held by DC sources; rx_term with the CTLE. What did not: any part with
the clock path, a sampler and a demultiplexer together, and rx_term and the CTLE with the
four samplers and the demultiplexers, even with the demultiplexers' data held at the
samplers' output levels. A power-down start (an `op` with the bias block's `en` low) did not
converge either for the sampler and demultiplexer part, at that state of cml_sampler.

**Cause.** Not found. The samplers' and demultiplexers' latches sit half-clocked in DC (their
clocks reach them through capacitors, and the bench clocks start at their common mode), so
the part has many DC solutions close together; the cells were being changed in the same
hours for a unique power-down state (docs/notes/lane-operating-point.md and the cells'
headers).

**What the bench does instead.** In the interpolator deck the two demultiplexers are their
clock inputs' capacitance, a plain C of 2 x 15.8 fF a side on ckd (15.8 fF a side is the
largest clock-input load of cml_demux4 over the four corners in its header, from its own
ac_cin deck, schematic); the two samplers stay as instances. In the offset deck each
sampler output carries 15.8 fF a side for its demultiplexer's data input the same way.
Both are stated in the bench's comments.

**State.** Open. When the lane's operating point comes from the power-down state at every
corner, the bench should take the demultiplexer instances back (the part's drop list in
blocks_pi_setup and blocks_offset) and drop the two plain capacitors.

## The offset deck's operating points at slow

**What failed.** In the bench's offset deck (four samplers, their data held through 88 ohm,
bench clocks on ckd/cke), each bisection step is a fresh transient from its own operating
point. At slow, with the input held at +50 mV before the step (the search after a run of
1s), the operating point failed at trim codes 1, 2 and 4 ("Timestep too small", naming the
data-even sampler's master input transistor xsde.xqmd1), so those searches ran to the top of
their range (a first run of the bench by hand, 2026-12-19 about 08:50 UTC, folder not kept;
the bench's check on undecided steps stopped it).

**Cause.** Newton's iteration from scratch on a half-clocked latch whose input holds it to
one side; the same part converged at other codes and levels.

**Fix.** The deck now first solves the same part with its input at 0 (seed deck off_seed)
and starts every step's operating point from those node voltages (.nodeset); with it the
failing searches at slow converged (codes 1 and 2 after a run of 1s: 57.2 and 55.3 mV
thresholds, a scratch run, folder not kept).
