# ctle: first-cut figures (schematic)

Every figure here is the schematic's (cells/ctle.spice), from ngspice 45 runs of the
decks in benches/ctle/ through `benches/common/kit.sh run DECK CORNER RUNDIR`, with no
mismatch (no seed). Nothing here is extracted; nothing was run under signoff.

Bench conditions, all decks:
- bias: the lane's bias block (cells/bias.spice) feeds ibias and the four samplers
  (ctle_bench_bias in benches/ctle/parts.spice). It gives 101 uA at typ, 86 uA at slow,
  88 uA at slow_cold and 120 uA at fast.
- input: rx_term (cells/rx_term.spice, cal at vss) and 10 fF of route per side
  (levels/lane.spice's estimate).
- load: the lane's four cml_sampler d inputs (cells/cml_sampler.spice as it stood on
  this run, trims at 32) and 30 fF of wire per side (ctle_load). In ac.spice and
  op.spice the samplers' clocks are held at one DC level; their clock inputs are
  capacitor-coupled, so each latch then sits half on. In eye.spice they run from the
  8 GHz bench clocks (benches/parts/clocks.spice).

## Boost per code (benches/ctle/ac.spice)

Boost = gain at 8 GHz over gain at 1 MHz (DC for this circuit), differential, from the
ctle's input pins to its output pins; the peak is searched on a 0.25 GHz grid.

Runs: ac.spice at typ, slow, slow_cold, fast.

| code | typ | slow | slow_cold | fast |
|---|---|---|---|---|
| 0 | 1.8 dB, peak 26.75 GHz | 1.6 dB, peak 21 GHz | 2.0 dB, peak 23.75 GHz | 2.5 dB, peak 33.5 GHz |
| 1 | 7.0 dB, peak 17.25 GHz | 7.0 dB, peak 13.5 GHz | 7.9 dB, peak 15 GHz | 7.1 dB, peak 21.5 GHz |
| 2 | 10.9 dB, peak 14.25 GHz | 10.4 dB, peak 11 GHz | 11.7 dB, peak 12.25 GHz | 11.1 dB, peak 17.5 GHz |
| 3 | 13.4 dB, peak 12.5 GHz | 12.3 dB, peak 9.75 GHz | 14.0 dB, peak 10.75 GHz | 13.9 dB, peak 15.25 GHz |
| 4 | 15.3 dB, peak 11.25 GHz | 13.7 dB, peak 8.75 GHz | 15.7 dB, peak 9.5 GHz | 16.3 dB, peak 13.75 GHz |
| 5 | 16.5 dB, peak 10.25 GHz | 14.5 dB, peak 8 GHz | 16.7 dB, peak 8.75 GHz | 17.9 dB, peak 12.75 GHz |
| 6 | 17.4 dB, peak 9.5 GHz | 15.1 dB, peak 7.5 GHz | 17.4 dB, peak 8.25 GHz | 19.2 dB, peak 11.75 GHz |
| 7 | 18.1 dB, peak 9 GHz | 15.6 dB, peak 7 GHz | 17.9 dB, peak 7.5 GHz | 20.1 dB, peak 11 GHz |

Code 0 has no switched capacitor; its peak far out is the emitter nodes' own
capacitance.

The specification's row (at least 14 dB at the top code) holds at every corner here,
with 1.6 dB to spare at slow (the least).

| corner | DC gain | gain at 8 GHz, codes 0 / 3 / 7 | input capacitance per side at 8 GHz, codes 0 / 7 |
|---|---|---|---|
| typ | -1.10 dB | 0.7 / 12.3 / 17.0 dB | 12.1 / 24.8 fF |
| slow | -2.13 dB | -0.5 / 10.2 / 13.4 dB | 14.1 / 25.7 fF |
| slow_cold | -1.18 dB | 0.8 / 12.8 / 16.7 dB | 13.0 / 25.9 fF |
| fast | -0.33 dB | 2.2 / 13.6 / 19.8 dB | 10.6 / 22.6 fF |

The DC gain does not depend on the code. It is below 0 dB: -1.1 dB at typ, -2.1 dB at
slow (the hot corner's lower gm and the bias block's 86 uA), -0.3 dB at fast. It was
set a little below 0 dB so that the equalised output of this channel stays inside the
contract's 400 mV a side (ctle-swing.md); with the earlier 0 dB the output reached
420 mV a side.

Load sensitivity: with the first estimate of the load (15 fF a sampler plus 30 fF of
wire, 90 fF a side, plain C) the same cell gave 19.0, 16.9, 18.9 and 20.2 dB of boost at
code 7 (typ, slow, slow_cold, fast) and a DC gain 0.2 dB higher. The samplers as drawn
now weigh like about 150 fF a side at 8 GHz at typ (ac.spice with plain C of 120, 150
and 180 fF a side: 150 fF matches the 8 GHz gain), and more at slow.

## Eye at 16 Gb/s (benches/ctle/eye.spice)

PRBS7 of 800 mVppd (50 ohm a side, 20 ps edges, 200 fF of pad: benches/parts/tx.spice),
through benches/parts/channel.spice (15.0 dB at 8 GHz, 100 nF AC coupling), rx_term,
the ctle and the four clocked samplers. Fold over 254 bits after 40 bits of settling;
height is the inner vertical opening at the best phase (mVppd), width the opening at
0 V (UI, in steps of 1/32 UI). The pads see 670 mVppd peak to peak at typ.

EYE_TABLE

The specification's eye row (80 mVppd and 0.5 UI at slow and slow_cold, judged later on
the whole lane) has a wide margin here at the chosen code.

## The code to run the lane at: 3

CODE_TEXT

## Operating point and limits (benches/ctle/op.spice, and eye.spice over each transient)

OP_TABLE

LIMITS_TEXT

## Linearity

LIN_TEXT

## What was not run

- No mismatch runs, no noise analysis, no layout; nothing under signoff.
- The lane as a whole was not run here; the samplers' outputs drive only their wire.
- The eye fold is the deck's own (control language); its figures were checked once
  against an independent fold of the same waveform (typ, code 3, the 90 fF load:
  545.4 mV and 0.875 UI from the deck, 545.5 mV and 0.875 UI from the check, with a
  finer latency search). The project's measurement tool was not used.
- Return loss is rx_term's figure; the ctle adds the input capacitance above.
