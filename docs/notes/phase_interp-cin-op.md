# phase_interp: operating point of the input-capacitance deck fails at slow

**What failed.** `benches/phase_interp/phase_interp_cin.spice` (ideal sources straight on
the interpolator's bases, one clk_buf as its load) found no operating point at slow:
gmin stepping, true gmin stepping and source stepping failed, then "Transient op failed,
timestep too small", with "trouble with xp.xqip1" (an npn13G2 of the +I pair). The same
deck converged at typ, slow_cold and fast, and the interpolator's main bench, where the
inputs come through clk_buf receivers, converged at every corner.

**Cause.** Not found. Series resistors of 1 ohm on the ideal sources and the keep-alive
bleeds in the tails did not help.

**Fix (bench).** `option rshunt=1e12` (1 Tohm from every node to ground) in that deck;
it then converged at slow and the figures at the other corners did not change in their
first three digits. A lane deck that meets the same failure may try the same option.
