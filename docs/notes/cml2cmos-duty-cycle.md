# cml2cmos: duty cycle out of 45..55% at slow_cold

**What failed.** With one NMOS pair and PMOS mirror and two inverters after it, the 2 GHz
clock came out with 36 to 45% duty cycle at slow_cold (benches/cml2cmos/clk.spice,
schematic), 52% at typ.

**Cause.** Two parts. The mirror output rises through the mirror and falls through the
pair directly, and its balance level (vdd less a PMOS Vsg, 0.44 V at slow_cold) sits under
the next inverter's threshold, so rising edges come late. Then the last single-ended
inverters turned the remaining difference of their rise and fall with the corner (PMOS
relatively weaker at slow_cold): the differential signal at the cross-coupled nodes was
still at 49.6 to 50.1% while out was at 43.5%.

**Fix.** A second pair with swapped inputs gives the complement; the two first inverters
are tied by a weak cross-coupled pair, so each edge averages a direct and a mirrored
edge; out is taken through two inverters (each edge one pull-up and one pull-down) with a
dummy on the other side for equal loads. The same bench then gave 48.7 to 53.4% duty
cycle over typ, slow, slow_cold and fast and its five input cases.
