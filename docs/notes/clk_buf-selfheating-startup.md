# clk_buf: duty cycle skewed by the npn13G2's self-heating at start-up

**What failed.** The first run of `benches/clk_buf/clk_buf_tb.spice` at typ, with the
clock of `benches/parts/clocks.spice`, gave a duty cycle of 48.4% at the output of the
second buffer (measured on one period, 1.5 ns after the start), and each buffer stage
shortened the high time by about 1 ps (input 62.5 ps, first stage 62.3, first buffer
61.5, second buffer 60.4 ps; scratch deck of the same circuit, typ). The circuit is
symmetric and its input antisymmetric, so the steady state must have a 50% duty cycle.

**Cause.** The npn13G2 model heats itself (thermal node `t`, time constant
rth*cth of about 5 ns for Nx = 1 and 2, from the kit's model card). A clock that starts at
a full level makes one transistor of every pair carry the whole tail current in the
operating point: it starts about 7 K (stage 1) or 14 K (stage 2) hotter than its partner,
a base-emitter offset of tens of millivolts that decays only over some 10 ns and skews
every zero crossing.

**Fix (bench).** `benches/clk_buf/iq_clocks.spice` starts every side of the I and Q
clocks at the common mode (I enters its period at the middle of a rising edge at t = 0;
Q holds the common mode until the middle of its first rising edge at t = 31.25 ps), so
every pair starts balanced, at its running average temperature. With it the same deck
gives 50.0% at typ, slow, slow_cold and fast, and the interpolator's phase settles to
0.01 deg within three periods (scratch run of `benches/phase_interp/phase_interp_tb.spice`'s
circuit at typ, code 5).

**For the lane.** A bench that drives these blocks with `benches/parts/clocks.spice` starts
unbalanced, and its clock phases and duty cycles drift during the first 10 to 20 ns.
