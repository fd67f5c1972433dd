# clk_buf: tail NMOS over 1.5 V with the tails off, and stage 1's VBC at the edge

What failed: with ibias at zero current (the lane's operating point with the bias block's
en low) the tails are off, no current flows in the loads, and the emitters float up to a
weak Vbe under the bases. For a driver, whose inputs then sit at vcc (its interpolator is
off too), that is about 1.9 V; a receiver on the bench clock (common mode vcc - 0.3 V)
sees about 1.6 V. The tail NMOS xmt1 and xmt2 carried it as Vds: 1.93 and 1.91 V for a
driver, 1.64 and 1.92 V for a receiver (a scratch survey of the blocks with the bias's en
low, typ, schematic; obrix-meas stress). Second, at the operating point the lane's two
drivers reached VBC 0.294 V in stage 1 at typ (a copy of the lane bench at typ, 8 ns,
obrix-meas stress over the whole lane), 6 mV from the limit: stage 1's low level is
vcc - 0.28 V and a driver's input can reach vcc.

Cause: the first version kept the tails under 1.5 V at the operating point with series
resistors (560 and 140 ohm, 0.45 V at their currents), which drop nothing with the tails
off. No NMOS from the emitter node to vss can take 1.9 V: its drain-to-bulk voltage would
be 1.9 V as well, and the kit's model cards give VDB_MAX = 1.6 V for sg13_lv and sg13_hv.

Fix: each tail goes through a cascode, an sg13_lv_nmos in its own p-well (the kit's
isolation box, n-well at vcc) with the well tied to its source, so its drain-to-bulk
voltage is its Vds; its gate is vg = 0.48*vcc from an rppd divider (clk_buf has no vdd
pin). With the tails off the cascode's source stays at vg - Vth (0.96 to 1.15 V) and the
cascode takes the rest. The series resistors are gone. Stage 1's loads went from 250 to
190 ohm (low level vcc - 0.23 V). The price is swing: 0.216 to 0.240 V a side at 8 GHz
against 0.255 to 0.273 V (the tails no longer run a few per cent above the mirror, and
stage 1 steers stage 2 with 0.15 V). Tails of m = 9 and 34 instead of 8 and 32 won the
swing back but took stage 2's VBC in the receiver to 0.297 V at fast, so they stayed at
8 and 32.

| corner | swing a side | rise/fall | duty | vcc current | worst margin, receiver / driver (powerdown.spice) |
|---|---|---|---|---|---|
| typ | 0.228 V | 28.7 ps | 50.0 % | 4.02 mA | 56 / 67 mV (stage 2 VBC) |
| slow | 0.216 V | 31.4 ps | 50.0 % | 3.89 mA | see below |
| slow_cold | 0.240 V | 30.5 ps | 50.0 % | 3.87 mA | see below |
| fast | 0.228 V | 26.4 ps | 50.0 % | 4.14 mA | 14 / 27 mV (stage 2 VBC 0.286 V) |

The tails' NMOS in power-down: 1.07 to 1.15 V (typ and fast), against 1.64 to 1.93 V in
the first version. Stage 2's VBC with the clock running at fast (0.286 V in the receiver
on the bench clock, high level vcc - 0.15 V) is the least margin left, the same level
plan as the first version's: not fixed here.

Runs and figures after the fix: benches/clk_buf/powerdown.spice (stress over the
operating point with en low, the start-up and 145 ns of clock) and clk_buf_tb.spice (swing,
edges, duty cycle) at typ, slow, slow_cold and fast; the figures are in the cell's header
and in the table below.
