# bias: first-cut figures (schematic)

Every figure is the schematic's, from ngspice 45 runs of the decks in `benches/bias/`
through `benches/common/kit.sh run DECK CORNER` (a seed where stated). Loads: each of the
35 outputs drives a diode-connected sg13_lv_nmos w=2u l=1u (the bench's stand-in for a
block's reference) through a 0 V probe and 20 fF of line.

## Output current and the CML-swing product (bias_dc.spice)

| corner | vdd | I per output | spread between outputs | I x R(probe rppd), to typ | I x rsh/260 ohm, to typ | load voltage | vdd current |
|---|---|---|---|---|---|---|---|
| typ | 1.20 V | 100.2 uA | 0 (no mismatch) | 1.000 (55.27 mV) | 1.000 | 0.799 V | 3.658 mA |
| slow | 1.14 V | 83.9 uA | 0 | 0.925 | 0.921 | 0.867 V | 3.066 mA |
| slow_cold | 1.14 V | 86.8 uA | 0 | 0.944 | 0.953 | 0.782 V | 3.170 mA |
| fast | 1.26 V | 118.8 uA | 0 | 1.071 | 1.067 | 0.751 V | 4.337 mA |

The probe rppd (w=2u l=4u, 552 ohm at typ) sits in the same run at the same corner and
temperature, so "I x R" is the swing a tail of this current would give in such a load.
Aim: 100 uA +-10 % at typ (met: 100.2 uA) and the product within +-10 % over corners
(met: -7.5 % at slow, +7.1 % at fast). What is left is the reference's own
dependence on vdd (va = 0.5*vdd: -5 % at slow, +5 % at fast) plus the outputs' drain
voltage against MREF's: the remaining -2.6 % at slow is mostly that, the diode load
sitting at 0.87 V (|Vds| 0.27 V) against MREF's 0.38 V.

Mismatch (the kit's mismatch sections; bias_dc.spice at typ): seed 1 gives outputs from
99.20 to 100.28 uA (spread 1.1 %, mean 99.78 uA), seed 2 from 98.99 to 100.32 uA (1.3 %,
mean 99.69 uA). Two seeds only: no statistics are claimed.

## Compliance (bias_compliance.spice): one output forced from 0.3 to 0.9 V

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

vdd ramps 0 to its corner value in 1 us with en tied to it; en falls at 6 us and rises
at 8 us (50 ps edges, 100 ohm).

| corner | within 1 % after the ramp ends | within 1 % after en rises | peak (overshoot) | output 1 us after en falls |
|---|---|---|---|---|
| typ | 58 ns | 384 ns | 102.0 uA (+1.8 %) | -4.9 nA |
| slow | 273 ns | 574 ns | 85.1 uA (+1.4 %) | 7.5 nA |
| slow_cold | 33 ns | 297 ns | 88.2 uA (+1.6 %) | 1.6 nA |
| fast | 4 ns | 290 ns | 121.4 uA (+2.2 %) | -32 nA |

(The few nA of either sign 1 us after en falls are the 20 fF lines and the diodes
settling; bias_dc.spice gives the DC off state.)

## en low (bias_dc.spice, DC)

| corner | largest output current | vdd current |
|---|---|---|
| typ | 0.23 nA | 12 nA |
| slow | 3.2 nA | 135 nA |
| slow_cold | 0.013 nA | 0.5 nA |
| fast | 0.23 nA | 10 nA |

Every gate is held: pb at vdd, va at vdd (divider open), m at vdd, nb and s at vss,
y and ym at vss (printed in the same runs).

## Loop (scratch run, not kept as a bench)

A loop-break copy of the cell (M1's gate fed from ym through 1 kH and injected through
1 F) at the four corners: loop gain 62 to 70 dB at 10 Hz, unity gain at 2.3 (slow) to
5.0 MHz (fast), phase at unity -92 to -93 degrees, i.e. 87 to 88 degrees of margin.

## Device limits

Every node lies between vss and vdd (at most 1.26 V at fast), so no sg13_lv terminal
voltage can pass 1.5 V; in the start-up transient pb peaks 0.2 mV above vdd.

## Not run

No supply-noise (PSRR) run, no load-step run on one output, mismatch at two seeds at typ
only, no layout.
