# cml_sampler: VBC of the master pairs at the largest trim current

**What failed.** With the input high at vcc (common mode vcc-0.10 V, 0.2 V a side), a
0.4 V clock and trim code 63, the data transistor whose base is high and whose collector
carries the tail current plus the whole DAC current reached VBC 0.339 V (case high of
`benches/cml_sampler/limits.spice`, typ, schematic, master loads 120 ohm); the limit is
0.3 V.

**Cause.** While the master tracks, the low master output drops by RL*(tail + DAC
current) = 120 ohm * 2.45 mA below vcc, and the input may sit at vcc.

**Fix.** Master loads 90 ohm (0.14 V swing, still enough to switch the slave fully). The
same case then gave 0.274 V at slow_cold with a 1.3 um DAC unit and 0.284 V with the
final 1.5 um unit (0.259 V typ, 0.264 V slow, 0.258 V fast; schematic). This is the
block's smallest margin to a device limit. The smaller master swing raised the hysteresis from
+-4.7 to about +-5.8 mV (offset bench, typ).
