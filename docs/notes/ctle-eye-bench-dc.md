# ctle eye bench: the transmitter's DC level charged the AC-coupling capacitors wrongly

What failed: in the first eye runs the pads swung one way only (pad_p from 1.73 V up
to 2.10 V, pad_n down), stage 1 was driven out of its range, the HBTs saturated (VBC
up to 0.60 V) and the transient stopped with 'Timestep too small' at 8.19 ns. Seen in
the first version of benches/ctle/eye.spice at typ (schematic, on an early copy of the
channel).

Cause: the PWL emf began at the first bit's level (-0.4 V). The operating point then
charged the channel's 100 nF AC-coupling capacitors to that level, so the whole
pattern sat 0.4 V (open circuit) off its mean; with a 16 kHz coupling corner it would
take microseconds to settle.

Fix: the emf sits at 0 V, the pattern's mean, until t0 and starts the first bit there
(eye.spice writes `pwl(0 0 t0 0 t0+20p v0 ...)`). The pads then swing about the
termination's common mode (1.56 to 1.90 V at typ) and the limits hold.
