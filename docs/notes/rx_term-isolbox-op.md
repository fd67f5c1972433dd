# rx_term: the kit's isolation-box model gave a non-physical operating point

What failed: rx_term's level-shifter cascode MC was made an isolated NMOS (its p-well tied
to its source n2, so that its drain-to-bulk voltage is its Vds; rx_term-cascode-vdb.md),
with the kit's `isolbox` subcircuit (diodes.lib: the p-well to n-well diode `dpwdnw` and
the n-well to substrate diode `ddnwpsub`) as the isolation well, n-well at vcc. An `op` of
rx_term alone at typ (cal low) then converged, with no gmin or source stepping, to
g = -0.24 V, n1 = -0.84 V, n2 = -0.86 V: no current path can hold n2 below vss there, and
ngspice reported a current of -4.5e22 A in the box's `dinneredge` diode at that point. The
same op at fast, slow and slow_cold gave the expected g = 0.82*vcc, n2 = vcas - Vth; inside
benches/ctle/powerdown.spice at fast, the transient's initial point fell into the same
non-physical state and the run climbed out of it within nanoseconds (so the stress check
counted MC at Vgs 2.16 V and the switch at Vgd -2.0 V at t = 0).

Cause: not found in full. The box's diode cards are "initial model, designed for reverse
direction" (the file's header), with reverse-leakage diodes of emission coefficient 30 to
100 and temperature exponents up to 2200; a DC sweep of the box alone (isosub from -1.5
to 2 V, n-well at 2.5 V, typ) stays at picoamperes, so the trouble is the Newton iterate
that reaches the model's extreme region, not the reverse bias the circuit really applies.

Fix: the isolation well is modelled by its junction capacitance alone, a plain C from the
isolated p-well to vcc estimated from the kit's own figures for the box (`dincaparea`:
0.97 fF/um2 of inner area (w - 2.1u) x (l - 2.1u) and 0.44 fF/um of perimeter, at zero
bias, so an upper estimate): 15 fF for rx_term's 4u x 8u box, 90 fF for each 12u x 10u
box of the ctle's cascodes, 30 and 90 fF for clk_buf's, 12 fF for cml2cmos's. Every such
junction sits reverse-biased in every state (the n-well at vcc, each isolated well at
0.4 to 1.4 V), so its DC current is the model's picoamperes and is left out. With the
estimate, rx_term's op at typ, slow, slow_cold and fast gives g = 2.05, 1.95, 1.95 and
2.15 V and n2 = 1.29, 1.22, 1.20 and 1.35 V (scratch runs, schematic). A drawn layout will
carry the box itself; its extracted junctions replace the estimate.

Runs: scratch decks, folder not kept (rx_term alone, op, the four corners, with and
without the box instance; the box alone, DC sweep at typ).
