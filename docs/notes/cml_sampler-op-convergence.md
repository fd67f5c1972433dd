# cml_sampler: operating point at slow_cold

**What failed.** The DC operating point of a bench around the cell did not converge at
slow_cold ("Timestep too small; trouble with xs.xqmd1") while it converged at typ, slow
and fast (an operating-point deck in the form of `benches/cml_sampler/limits.spice`, case
op, schematic).

**Cause.** Not analysed further: two latches with positive feedback and self-heating make
the Newton iteration hard from a cold start.

**Fix.** Every bench of the block sets `option rshunt=1e10` (1e10 ohm from each node to
ground, 0.25 nA at 2.5 V), with which all four corners converge. A deck of a level above
that instantiates the cell may need the same option.
