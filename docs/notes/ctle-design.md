# ctle: first-cut figures (schematic)

These are the first version's figures. The second version (stage 2's tails through
isolated-NMOS cascodes, shunt switches on the bottom nodes, a Schottky common shift in
stage 1; ctle-powerdown.md) changes them a little; its own figures from the same decks:
boost at code 7 18.3 dB typ, 15.6 dB slow, 17.7 dB slow_cold, 20.5 dB fast (ac.spice, with
rx_term as it now is; slow_cold and fast from the run just before the last change of the
common shift); DC gain -1.21, -2.30, -1.39, -0.40 dB; at typ stage 1's collectors at
vcc - 0.64 V, stage 2's emitters at 1.00 V and 2.16 mA a side, the output common mode
vcc - 0.38 V and 7.5 mA from vcc (op.spice). eye.spice and the rest below were not rerun.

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

Runs: eye.spice at typ (codes 2, 3, 4, 5, 7), slow, slow_cold and fast (codes 3 and 7),
each from a copy of the deck in the run folder with only its `codes` list changed; every
transient reached its end at a largest step of 0.8 ps (tran_ok=1, fold_ok=1). "Swing"
is the output's largest single-ended peak to peak, (vd_max - vd_min)/2, against the
contract's 400 mV.

| corner | code | height | width | swing a side | largest VCE / VBC / Ic an emitter in the transient |
|---|---|---|---|---|---|
| typ | 2 | 398 mVppd | 0.875 UI | 300 mV | 1.35 V / 0.18 V / 1.38 mA |
| typ | 3 | 503 mVppd | 0.844 UI | 345 mV | 1.35 V / 0.18 V / 1.48 mA |
| typ | 4 | 535 mVppd | 0.813 UI | 379 mV | 1.36 V / 0.18 V / 1.60 mA |
| typ | 5 | 540 mVppd | 0.750 UI | 398 mV | 1.36 V / 0.18 V / 1.70 mA |
| typ | 7 | 536 mVppd | 0.656 UI | 430 mV | 1.36 V / 0.21 V / 1.84 mA |
| slow | 3 | 439 mVppd | 0.844 UI | 312 mV | 1.29 V / 0.13 V / 1.25 mA |
| slow | 7 | 414 mVppd | 0.594 UI | 371 mV | 1.30 V / 0.18 V / 1.50 mA |
| slow_cold | 3 | 526 mVppd | 0.844 UI | 343 mV | 1.38 V / 0.18 V / 1.37 mA |
| slow_cold | 7 | 516 mVppd | 0.594 UI | 412 mV | 1.38 V / 0.24 V / 1.68 mA |
| fast | 3 | 507 mVppd | 0.875 UI | 363 mV | 1.42 V / 0.21 V / 1.68 mA |
| fast | 7 | 574 mVppd | 0.719 UI | 469 mV | 1.45 V / 0.21 V / 2.14 mA |

Codes 0, 1 and 6 were not run with the clocked samplers. An earlier run of every code at
typ, with the plain 90 fF estimate as the load (an earlier ctle_load, not the committed
one), gave heights 13, 209, 435, 520, 551, 556, 557 and 555 mVppd and widths 0.19,
0.72, 0.875, 0.875, 0.84, 0.75, 0.72 and 0.66 UI for codes 0 to 7: the same ordering.

With this channel, codes 5 and up overshoot: at code 7 the swing passes the contract's
400 mV a side at typ, slow_cold and fast (430, 412, 469 mV).

The specification's eye row (80 mVppd and 0.5 UI at slow and slow_cold, judged later on
the whole lane) has a wide margin here at the chosen code.

## The code that this deck favours: 3 (the lane bench runs 7)

On this deck, code 3 gives the widest eye of the tall ones at typ: 503 mVppd and 0.844 UI, one
1/32-UI step narrower than code 2 (0.875 UI) but 26% taller, and 6% lower than code 4
(535 mVppd) for one step more of width. The margin that this lane needs most is in time
(a bang-bang phase detector works on the edges; the height is six times the
specification's 80 mVppd at every code from 2 up), so width is weighed first. It is
also the code where this channel plus the ctle is flattest (the cascade of the channel
and the ctle is within about 1 dB from 0.25 to 8 GHz at code 3; codes 4 and up peak at
4 to 6 GHz), and it keeps the output inside the contract's 400 mV a side at every
corner (312 to 363 mV). At the slow corners it still gives 439 and 526 mVppd and
0.844 UI. Code 4 is the close second; it would be the one to try first if the lane's
samplers or a longer channel take more of the high frequencies.

The lane bench (benches/lane/run.sh) does not run code 3: it runs the top code 7, the
code at which the lane was brought up and carried PRBS7 error-free at typ
(docs/runs/lane-typ.md). No comparison of boost codes has been run on the whole lane;
the choice of the code for a channel belongs to the boost modes, which are not built
yet (signoff/pending). Until then this section is the ctle deck's view alone.

## Operating point and limits (benches/ctle/op.spice, and eye.spice over each transient)

Runs: op.spice at typ, slow, slow_cold, fast (DC, codes 0 and 7).

| corner | ibias | tails a side, stage 1 / 2 | input CM | stage-1 collectors | output CM | emitters 1 / 2 | vcc current | VCE max / VBC max (DC) |
|---|---|---|---|---|---|---|---|---|
| typ | 101 uA | 1.57 / 2.15 mA | 1.730 V | vcc-0.599 V | vcc-0.380 V | 0.867 / 1.043 V | 7.44 mA | 1.08 / -0.17 V |
| slow | 86 uA | 1.30 / 1.79 mA | 1.614 V | vcc-0.542 V | vcc-0.344 V | 0.807 / 1.030 V | 6.19 mA | 1.03 / -0.20 V |
| slow_cold | 88 uA | 1.32 / 1.83 mA | 1.642 V | vcc-0.549 V | vcc-0.351 V | 0.737 / 0.926 V | 6.31 mA | 1.10 / -0.18 V |
| fast | 120 uA | 1.89 / 2.57 mA | 1.830 V | vcc-0.659 V | vcc-0.419 V | 0.934 / 1.075 V | 8.93 mA | 1.13 / -0.14 V |

The ctle draws nothing from vdd (its vdd pin carries no device; the code pins drive
gates only). The input common mode is rx_term's 0.7*vcc less the ctle's base currents
through its 4.2 kohm tap (20 mV at typ, 48 mV at slow, where beta is lowest). The
output common mode stays inside vcc-0.45 to vcc-0.10 V at every corner; the fast corner
is nearest its edge (vcc-0.42 V), since the bias block gives 120 uA there.

Every device is inside its limits at every corner, DC and transient (within_limits=1
in every op.spice and eye.spice run above). The least margins, all at code 7:
- VCE: 1.45 V in stage 2 at fast (eye.spice), against 1.5 V;
- VBC: 0.24 V in stage 2 at slow_cold (eye.spice), against 0.3 V;
- collector current: 2.14 mA an emitter in stage 2 at fast (the terminal current,
  charging of the collector node included), against 3 mA;
- MOS: 1.30 V |Vgs| of the stage-2 switches at fast (vdd 1.26 V, the bottom nodes a few
  tens of mV below vss), against 1.5 V.
At code 3 the largest are VCE 1.42 V, VBC 0.21 V and 1.68 mA (fast).

## Linearity

Run: eye.spice at typ, code 3, with the transmitter at half swing (400 mVppd; a copy
of the deck with the emf levels halved). Against twice the half-swing run, the full
swing's eye height is 3% low (503 against 520 mVppd) and its largest swing 15% low
(689 against 814 mVppd of vd_max - vd_min): the eye opening is linear to a few percent,
but the edge overshoots are compressed by about 1.4 dB, because stage 2 then runs near
its full steering (2 x tail x rc = 0.38 V a side at typ). That compression is what holds
the output inside the contract at this channel's 670 mVppd at the pads (more than the
500 mVppd first assumed); a more linear ctle at this input would need either less gain
(about -2.5 dB at DC) or a wider output swing than the contract allows.

## What was not run

- No mismatch runs, no noise analysis, no layout; nothing under signoff.
- The lane as a whole was not run here; the samplers' outputs drive only their wire.
- The eye fold is the deck's own (control language); its figures were checked once
  against an independent fold of the same waveform (typ, code 3, the 90 fF load:
  545.4 mV and 0.875 UI from the deck, 545.5 mV and 0.875 UI from the check, with a
  finer latency search). The project's measurement tool was not used.
- Return loss is rx_term's figure; the ctle adds the input capacitance above.
