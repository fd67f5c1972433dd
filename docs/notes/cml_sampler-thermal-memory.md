# cml_sampler: hysteresis from HBT self-heating

**What failed.** The threshold of the sampler depended on its history: after a long run of
one input polarity (the operating point and four clock edges at -50 mV), a step to the
other side 60 ps before the sampling edge needed +14.3 mV to be captured, and -14.1 mV
after a run of the other polarity (a draft of `benches/cml_sampler/offset.spice`, code 32,
typ, schematic, master data and regenerative pairs at Nx=1). A DC binary search without
that history gave thresholds that did not move monotonically with the trim code.

**Cause.** The npn13G2 model has self-heating on (selft=1) with rth = 3260*(4/Nx)^0.9 K/W
and a thermal time constant of about 5 ns. The transistor of the master's regenerative
pair that has been holding a decision (and the data transistor that has been carrying
the input) warms by several kelvin and needs less VBE, so the latch favours the decision
it has been making. With selft=0 on every device the same deck gave +-3 mV (electrical
memory only); with selft=1 it gave +-14 mV.

**Fix.** The master data and regenerative pairs are Nx=4 (rth 3.5 times lower): the same
deck gave +4.4/-5.2 mV. Nx=8 was worse (+5.9/-6.9 mV), because the larger collector
capacitance slows the master's reset. What remains after a long run of one polarity is
+-6.0 mV at typ, +-5.5 mV at fast, +-6.5 mV at slow and +-5.7 mV at slow_cold at the
middle codes (`benches/cml_sampler/offset.spice`, final cell, schematic); the offset bench
reports the mean of the two thresholds as the offset and the half difference as the
hysteresis.
With balanced data the thermal state is balanced; the calibration with the input shorted
will see the regenerative pair's part of it.
