# bias: first-cut figures (schematic)

Every figure is the schematic's, from ngspice 45 runs of the decks in `benches/bias/`
through `benches/common/kit.sh run DECK CORNER` (a seed where stated). Loads: each of the
35 outputs drives a diode-connected sg13_lv_nmos w=2u l=1u (the bench's stand-in for a
block's reference) through a 0 V probe and 20 fF of line.

## Output current and the CML-swing product (bias_dc.spice)

Second version (enable-gated outputs, core always on; bias-enable-settling.md):

| corner | vdd | I per output | spread between outputs | I x R(probe rppd), to typ | I x rsh/260 ohm, to typ | load voltage | vdd current |
|---|---|---|---|---|---|---|---|
| typ | 1.20 V | 100.2 uA | 0 (no mismatch) | 1.000 (55.30 mV) | 1.000 | 0.799 V | 4.774 mA |
| slow | 1.14 V | 82.1 uA | 0 | 0.904 | 0.901 | 0.860 V | 3.930 mA |
| slow_cold | 1.14 V | 84.7 uA | 0 | 0.920 | 0.930 | 0.776 V | 4.049 mA |
| fast | 1.26 V | 121.8 uA | 0 | 1.098 | 1.094 | 0.758 V | 5.780 mA |

Aim: 100 uA +-10 % at typ (met) and the product within +-10 % over corners (met, with
less room than the first version: -9.6 % at slow, +9.8 % at fast). The first version
gave 100.2, 83.9, 86.8 and 118.8 uA and products 0.925 and 1.071 at slow and fast: the
copy of the reference through MCP, MND, MNS and MPD adds the differences of their drain
voltages over the corners, mostly at fast (MCP and MND nearer their own drain voltages
there). The vdd current grows by 1.1 mA: MPD's 1 mA and the copy's 100 uA.

First version (outputs on the amplifier's gate line, for comparison):

| corner | vdd | I per output | I x R(probe rppd), to typ | vdd current |
|---|---|---|---|---|
| typ | 1.20 V | 100.2 uA | 1.000 (55.27 mV) | 3.658 mA |
| slow | 1.14 V | 83.9 uA | 0.925 | 3.066 mA |
| slow_cold | 1.14 V | 86.8 uA | 0.944 | 3.170 mA |
| fast | 1.26 V | 118.8 uA | 1.071 | 4.337 mA |

The probe rppd (w=2u l=4u, 552 ohm at typ) sits in the same run at the same corner and
temperature, so "I x R" is the swing a tail of this current would give in such a load.

Mismatch (the kit's mismatch sections; bias_dc.spice at typ, first version only): seed 1
gave outputs from 99.20 to 100.28 uA, seed 2 from 98.99 to 100.32 uA. Not rerun with the
second version, whose outputs share one more mirror (MPD) and so the same spread between
outputs, but whose mean also moves with MCP, MND and MNS.

## Compliance (bias_compliance.spice): one output forced from 0.3 to 0.9 V (first version; not rerun)

| corner | at vdd | I at 0.3 V | I at 0.6 V | I at 0.9 V | diode-loaded output |
|---|---|---|---|---|---|
| typ | 1.14 V | 98.6 uA | 96.7 uA | 92.7 uA | 94.8 uA |
| slow | 1.14 V | 88.0 uA | 86.6 uA | 83.2 uA | 83.9 uA |
| slow_cold | 1.14 V | 90.6 uA | 88.7 uA | 84.7 uA | 86.8 uA |
| fast | 1.14 V | 110.7 uA | 108.4 uA | 103.5 uA | 106.9 uA |
| typ | 1.20 V | 103.8 uA | 102.0 uA | 98.7 uA | 100.2 uA |
| fast | 1.26 V | 122.4 uA | 120.3 uA | 116.7 uA | 118.8 uA |

Over 0.3 to 0.9 V at vdd = 1.14 V each output stays within +2.2 % and -4.5 % of its
current at 0.6 V: no output leaves saturation inside the contract's window.

## Start-up and enable (bias_startup.spice)

vdd and vcc ramp from 0 to their corner values in 1 us with en tied to vdd (through
100 ohm); en falls at 6 us and rises at 8 us (50 ps edges). Second version:

| corner | within 1 % after the ramp ends | within 1 % after en rises | peak (overshoot) | output 1 us after en falls |
|---|---|---|---|---|
| typ | 41 ns | 25 ns | 103.3 uA (+3.1 %) | 56 nA |
| slow | 147 ns | 30 ns | 84.6 uA (+3.1 %) | 41 nA |
| slow_cold | 33 ns | 26 ns | 87.2 uA (+3.0 %) | 4.7 nA |
| fast | 20 ns | 21 ns | 126.1 uA (+3.5 %) | -1.7 nA |

The output reaches its operating point from the supply ramp at every corner: the bias
has no zero-current state with en high (the core's start-up excludes it and the core does
not depend on en). The time after en rises is the one the lane pays in every run: 21 to
30 ns, against 290 to 574 ns in the first version (below), whose loop started again from
its gate line at vdd on every enable. (The tens of nA 1 us after en falls are the loads'
20 fF lines and diodes still discharging; bias_dc.spice gives the DC off state.)

First version, same deck (vdd only ramped, vcc held):

| corner | within 1 % after the ramp ends | within 1 % after en rises | peak (overshoot) |
|---|---|---|---|
| typ | 58 ns | 384 ns | 102.0 uA (+1.8 %) |
| slow | 273 ns | 574 ns | 85.1 uA (+1.4 %) |
| slow_cold | 33 ns | 297 ns | 88.2 uA (+1.6 %) |
| fast | 4 ns | 290 ns | 121.4 uA (+2.2 %) |

## en low (bias_dc.spice, DC)

| corner | largest output current | vdd current (core) |
|---|---|---|
| typ | 0.23 nA | 0.253 mA |
| slow | 3.2 nA | 0.215 mA |
| slow_cold | 0.013 nA | 0.219 mA |
| fast | 0.23 nA | 0.299 mA |

Every gate is held: pb at vdd (MPU), MNE off, the core at its operating point (printed in
the same runs). The first version drew 10 to 135 nA from vdd with en low (its core off).

## Loop (scratch run, not kept as a bench)

A loop-break copy of the cell (M1's gate fed from ym through 1 kH and injected through
1 F) at the four corners: loop gain 62 to 70 dB at 10 Hz, unity gain at 2.3 (slow) to
5.0 MHz (fast), phase at unity -92 to -93 degrees, i.e. 87 to 88 degrees of margin.

## Device limits

Every node lies between vss and vdd (at most 1.26 V at fast), so no sg13_lv terminal
voltage can pass 1.5 V. obrix-meas stress over the whole bias_startup.spice run (supply
ramp, en low, en high): no device over a limit at any corner; the least margins 154 mV
at fast (MDUM, Vgd 1.35 V while en rises), 204 mV typ, 248 mV slow, 277 mV slow_cold.

## Not run

No supply-noise (PSRR) run, no load-step run on one output, mismatch at two seeds at typ
and the compliance deck with the first version only, no loop-break run of the second
version, no layout.
