# phase_interp: curve deck's operating point failed at slow with ideal current sinks

**What failed.** The first version of benches/phase_interp/pi_curve.spice replaced the DAC
by two ideal DC current sources on bus A and bus B. At slow, the operating point failed
for x = 0.625 and 0.6875 (gmin stepping, true gmin stepping and source stepping failed,
then "Transient op failed, timestep too small", with NaN on every node), while the other
fifteen points and the whole curve at typ converged (pi_curve.spice at the four corners, 2026-12-19, schematic).

**Cause.** An ideal current source forces its current whatever its node's voltage; while
Newton's method steps gmin or the sources, the bus switches and cascodes above it can be
nearly off, and the only solution then drives the bus node far below ground, from where
the iteration diverged.

**Fix (bench part only).** Each sink is a behavioural source of 1 mA per volt of a control
source times tanh(v(bus)/50 mV): a current source wherever the bus stands above 0.15 V
(the buses sit near 0.4 to 0.5 V), no current at 0 V. The rerun (the same four corners, 2026-12-19) gave the
same phases at typ to all printed digits and converged at every point of every corner.
The cell itself has no ideal source: its DAC is MOS fingers, and its own bench converged
at every code.
