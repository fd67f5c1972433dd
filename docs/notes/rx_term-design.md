# rx_term: first-cut figures (schematic)

Every figure here is the schematic's, from ngspice 45 runs of the decks in
`benches/rx_term/` through `benches/common/kit.sh run DECK CORNER`; no layout exists.
Two loads were used: the estimate (35 fF per side for the CTLE bases plus wire: `rl.spice`,
`short.spice`) and the real `cells/ctle.spice` (boost at vss, ibias fed 100 uA by the
bench, 10 fF of wire, 90 fF on each CTLE output: `rl_ctle.spice`, `short_ctle.spice`).

## (a) Differential return loss, 10 MHz to 8 GHz, cal low

The least value falls at 8 GHz at every corner (the curve falls monotonically with
frequency: the pad, ESD, switch and CTLE capacitance across the 50 ohm halves).

| corner | RL min, estimate load (rl.spice) | RL min, ctle load (rl_ctle.spice) | RL at 1 GHz (ctle) | C per side at 8 GHz (estimate / ctle) |
|---|---|---|---|---|
| typ | 9.15 dB at 8 GHz | 9.45 dB at 8 GHz | 27.0 dB | 298 / 285 fF |
| slow | 8.71 dB at 8 GHz | 8.95 dB at 8 GHz | 24.0 dB | 301 / 290 fF |
| slow_cold | 8.83 dB at 8 GHz | 9.09 dB at 8 GHz | 24.2 dB | 297 / 285 fF |
| fast | 9.48 dB at 8 GHz | 9.84 dB at 8 GHz | 24.2 dB | 295 / 281 fF |

The specification asks for at least 8 dB: the smallest margin is 0.71 dB (slow, estimate
load). The termination reads 100.0 ohm at typ, 109.0 at slow, 108.5 at slow_cold and
91.4 at fast (10 MHz, rl.spice), i.e. the rppd corners; at slow the resistor's +9 % and
the capacitance together set the least value.

Budget per side at 8 GHz (typ): pad estimate 154 fF + ESD 46 fF + switch (off) about
58 fF + CTLE input + wire. With 50 ohm, 8 dB allows about 345 fF in all.

## ESD capacitance (esd_cap.spice, diodevdd_2kv + diodevss_2kv at cm = 0.7*vcc)

| corner | typ | slow | slow_cold | fast |
|---|---|---|---|---|
| ESD pair | 46.2 fF | 47.8 fF | 45.4 fF | 44.5 fF |

CPAD = 154 fF (the pad's estimate) makes pad plus ESD 200 fF at typ (199 to 202 fF over
the corners).

## (b) The calibration short (short.spice, short_ctle.spice)

Source: 800 mVppd into 100 ohm (EMF +-0.4 V a side, 50 ohm a side, 20 ps edges), a 2 GHz
square (4 UI high, 4 UI low at 16 Gb/s), through 100 nF board capacitors straight to the
pads (no channel). Swing sampled in the middle of each half period.

| corner | out, cal low | out, cal high (residual) | pads, cal high | Ron (rl.spice / rl_ctle.spice) | settle after cal rises | after cal falls |
|---|---|---|---|---|---|---|
| typ | 800 mVppd | 171 mVppd (173 with ctle) | 351 mVppd | 18.8 / 19.1 ohm | 1.0 ns | 2.0 ns |
| slow | 834 | 216 (225) | 393 | 24.8 / 26.2 ohm | 1.0 ns | 2.5 ns (2.0 with ctle) |
| slow_cold | 833 | 190 (194) | 378 | 21.5 / 22.0 ohm | 1.0 ns | 2.0 ns |
| fast | 764 | 131 (131) | 310 | 13.7 / 13.7 ohm | 0.5 ns | 2.0 ns |

Settling: the swing within 10 % of its final value after cal rises, back within 2 % of
the open swing after cal falls, at 0.5 ns resolution; the common mode at out moves by at
most 12 mV when cal switches and is back within 5 mV by the first sample (0.5 ns).

The residual is large because a 50 ohm source drives a short of about 20 ohm: the pads
fall only to 100 || (2 x 10 + Ron) of the source's 100 ohm. The 10 ohm straps between
pads and out, with the switch behind them, halve it once more. For an offset
calibration by binary search the transmitter should therefore be idle (or the channel
quiet) while cal is high: with 800 mVppd of data at the pads, 170 mVppd would reach the
CTLE. Ron is at the target (25 ohm or less) at every corner with the estimate load; with
the real CTLE at slow it is 26.2 ohm, because the CTLE's base current lowers the common
mode by 58 mV, which takes the same out of the switch's |Vgs|.

## (c) DC common mode at out (rl.spice, rl_ctle.spice)

| corner | vcc | out, no load current | out, with ctle |
|---|---|---|---|
| typ | 2.500 V | 1.750 V (0.700*vcc) | 1.731 V |
| slow | 2.375 V | 1.663 V | 1.605 V |
| slow_cold | 2.375 V | 1.663 V | 1.639 V |
| fast | 2.625 V | 1.838 V | 1.831 V |

The tap's source resistance is 4.2 kohm, so the CTLE's two base currents (about 14 uA
at slow, 100 C) pull the common mode down by IB x 4.2 kohm.

## Device limits

DC with cal low and high (rl.spice, rl_ctle.spice) and the whole transient (short.spice,
short_ctle.spice), all four corners. The largest values met:

| device | worst value | where |
|---|---|---|
| switch PMOS Vgs | -1.463 V | fast, cal high, estimate load (transient, with the residual swing on top of the DC -1.40 V) |
| switch PMOS Vds | 0.83 V | slow, cal low (the signal swing between out_p and out_n) |
| MC (cascode) Vds | 1.415 V | slow_cold, transient just after cal falls, ctle load |
| MC Vgs | 1.354 V | fast, cal high (transient; 1.344 V in DC) |
| MN Vds | 1.375 V | fast, transient after cal falls |

All stay at or below 1.5 V. The smallest margin is the switch's Vgs at fast (37 mV):
g = 0.17*vcc and cm = 0.70*vcc put the DC Vgs at -0.53*vcc; raising the on-level
ratio would widen the margin and cost Ron.

## Supplies (typ)

vcc: 171 uA with cal low, 335 uA with cal high (rl.spice, typ). vdd: none.

## Not run

No mismatch run, no channel in (b), no layout extraction, no common-mode return loss.
