# bias: amplifier pair out of saturation (first version)

What failed: in the first version of cells/bias.spice the loop amplifier was a
PMOS-input OTA whose pair compared ym with va = 0.25*vdd (0.30 V) and whose output was
the gate line pb. benches/bias/bias_dc.spice at typ showed ym = 0.325 V against
va = 0.300 V, i.e. the loop left a 25 mV error and the outputs ran 8 % high (108 uA);
the pair's sources sat at t = 0.751 V and pb at 0.693 V, so the output-side pair device
had |Vds| = 0.06 V.

Cause: a PMOS-input pair can only pull its output up to about its source voltage minus
a saturation voltage, t - 0.1 V. Here t = va + Vsg (about 0.75 V) while pb must sit at
vdd - Vsg(output unit). With the output unit as wide as it has to be for the 0.24 V of
output headroom, its Vsg is only 0.5 to 0.6 V, so pb (0.6 to 0.75 V) lands above the
pair's room; at fast it would sit above t altogether.

Fix: an NMOS-input OTA (pair at the bottom, PMOS mirror load, output pb) whose input sits
at 0.5*vdd. The reference resistor is split (R1 2k over R2 6k) and the amplifier reads
the tap ym, so that ym = 0.5*vdd while MREF's drain y sits at 0.667*vdd, the level of a
block's ibias pin. The pair's sources now sit at 0.22 to 0.34 V, well under
pb (0.58 to 0.77 V). After the fix (bias_dc.spice, typ) ym equals va to 0.02 mV
and each output carries 100.2 uA.

Run that showed it: benches/bias/bias_dc.spice at typ, first version of the cell (not
kept).
