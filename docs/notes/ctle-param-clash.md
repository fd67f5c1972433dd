# ctle: a subcircuit parameter that shadowed its own caller's

What failed: the boost of codes 4 to 7 came out 2.5 dB above the prototype's
(17.9, 18.3, 18.7 and 19.0 dB instead of 15.4 to 18.0 dB at typ), while codes 0 to 3
matched. Seen in benches/ctle/ac.spice at typ (schematic).

Cause: `ctle_stage` had a parameter `cw` (side of the unit degeneration cap) and passed
`cw={2*cw} cl={2*cw}` to the bit-2 `ctle_bit`, whose own parameters are also `cw` and
`cl`. ngspice evaluated `cl` after the new `cw`, so `cl` became four units of side and
bit 2 was eight units instead of four.

Fix: the stage's parameter is now `cu`, a name that no inner subcircuit uses; the
bits get `cw={cu} cl={cu}`, `cw={cu} cl={2*cu}` and `cw={2*cu} cl={2*cu}`. After it,
codes 4 to 7 gave 15.4, 16.5, 17.4 and 18.0 dB at typ, as the prototype did (that
cell has since been resized; the current figures are in ctle-design.md).
