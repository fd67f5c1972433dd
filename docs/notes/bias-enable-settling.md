# bias: the outputs took 290 to 574 ns to settle after en rose

What failed: with the supplies up and en rising (50 ps edge), the first version of
cells/bias.spice brought its outputs within 1 % of their final current 384 ns (typ),
574 ns (slow), 297 ns (slow_cold) and 290 ns (fast) later (benches/bias/bias_startup.spice,
schematic). The lane now reaches its operating point from its power-down state (en low
through the operating point, then en rising in the transient), so every lane run at every
corner would pay that time before its tails are up.

Cause: en low held the amplifier's output, the gate line pb of MREF and the 35 outputs
(36 gates of 80u/1u, about 50 pF), at vdd, and turned the loop off. On every enable the
loop started again from that state: first the start-up device MS3 (1u/1u) pulled pb down,
then the 10 uA amplifier slewed it the rest of the way to vdd - 0.52 V and settled with its
2 to 5 MHz loop bandwidth.

Fix (second version of the cell): the core (divider, reference, amplifier, start-up) no
longer depends on en and keeps its own gate line pc, with MCC, twenty output units of gate
capacitance, in place of the output gates it used to drive; en gates only a copy. MCP (a
unit on pc) feeds an NMOS diode MND; MNS, ten times MND, sinks 1 mA through the enable
switch MNE into MPD, a PMOS diode of ten output units whose gate and drain are pb. pb is
then driven by MPD's 1/gm (about 70 ohm) instead of the amplifier; en low opens MNE and
MPU holds pb at vdd, so each output carries no current (0.23 nA at typ). After the fix, the
same deck gives 25 ns (typ), 30 ns (slow), 26 ns (slow_cold) and 21 ns (fast) after en
rises, and 20 to 147 ns after a supply ramp (the core's own start, paid once at power-up).
What is left is MNS's 1 mA slewing pb's capacitance by 0.5 V, then MPD's settling.

What it costs (benches/bias/bias_dc.spice, schematic): 1.1 mA more from vdd with en high
(4.77 mA at typ against 3.66 mA), 0.21 to 0.30 mA with en low (the core), and a wider
spread of the CML-swing product over the corners (0.904 at slow and 1.098 at fast against
typ, from 0.925 and 1.071; the target is +-10 %): the copy adds MCP, MND, MNS and MPD,
whose drain voltages differ from the outputs' by corner. RCP (1.5k) in series with MCP's
drain brought the copy to 100.2 uA at typ (101.4 uA without it); a 150 ohm resistor to raise
MPD's drain, tried as well, moved the fast corner to +10.3 % and was removed.

A faster enable is possible with a larger MNS and MPD (2 mA would halve the slew part for
1 mA more) or a start-up kick on pb; neither was tried. The blocks' own mirror gates take
their share after the bias (for example clk_buf's 41 mirror units of 4u/1u and its 150 fF,
about 2.5 pF to charge to 0.65 V with 100 uA, some 16 ns): that belongs to each block's
power-down deck, not to this one.

Runs: benches/bias/bias_startup.spice and bias_dc.spice at typ, slow, slow_cold and fast,
first and second version (schematic).
