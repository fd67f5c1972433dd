# rx_term: the level shifter's cascode over the kit's drain-to-bulk limit, and the switch's gate drive at the edge

What failed: with cal low, the calibration switch's gate g sits at 0.82*vcc (2.05 V at typ,
2.15 V at fast), and so does n1, the drain of the cascode MC below RCS, since no current
flows. MC's bulk was at vss, so its drain-to-bulk voltage was 2.05 to 2.15 V, over the
1.6 V of the sg13_lv model card (VDB_MAX). obrix-meas stress flagged it in every run that
holds rx_term: benches/ctle/powerdown.spice at typ (Vdb 2.05 V), fast (2.15 V), slow and
slow_cold (1.95 V), and the whole lane at typ (2.05 V, a copy of the lane bench, 8 ns).
This is the operating point, not only the power-down state: rx_term has no ibias, and
cal is low in both. Second, with cal high the switch's Vgs was -0.53*vcc, -1.39 V at fast
in DC and -1.46 V in the transient of benches/rx_term/short.spice, 40 mV from 1.5 V.

Cause: any sg13_lv NMOS whose drain sees g with its bulk at vss carries g as Vdb; the
cascode split Vds between MC and MN but not the junction. A resistor from n1 to vss (to
hold n1 lower with cal low) can't work with the same two resistor ratios: the on level
needs RCS small against RA, the off level then leaves n1 near g (worked out for RCS, RN1
and RB: no set of values gives g_on = 0.17*vcc, g_off = 0.82*vcc and n1_off <= 0.55*vcc).
An hv NMOS does not help: the kit's sg13_hv model card sets VDB_MAX at 1.6 V too.

Fix: MC is an isolated NMOS, in its own p-well (the kit's isolation box, n-well at vcc)
with the p-well tied to its source n2, so Vdb = Vds = n1 - n2 = 0.77 V at typ and 0.80 V
at fast with cal low (scratch op runs of rx_term alone; the box's junction is a
capacitance estimate, rx_term-isolbox-op.md). The on level of g moved from 0.17*vcc to
0.185*vcc (RCS 1.9 to 2.15 kohm), for Vgs -0.515*vcc (-1.35 V at fast in DC), and the
switch halves grew from 48 to 50 um to keep the on resistance. Figures after the fix:
benches/rx_term/short.spice and rl_ctle.spice at the four corners (cells/rx_term.spice
header).
