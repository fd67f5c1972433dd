# ctle: stage 2's tails, stage 1's VCE and the switches' Vgs in power-down and start-up

All figures: the schematic, benches/ctle/powerdown.spice (rx_term ahead, the four samplers
as load, the lane's bias block with en low through the operating point and rising at
5 ns, boost code 7, then 4 ns of four ones and four zeros through the lane's channel from
60 ns), obrix-meas stress on the ctle's devices (prefix xdut.) over the whole run.

## What failed, and why

1. Stage 2's tail NMOS over 1.5 V with the tails off. With ibias at zero no current flows
   in stage 1's loads, so stage 2's bases sit at vcc and its emitters float up to 1.93 V
   (typ) and 2.01 V (fast). xt1 and xt2 saw that as Vds: 1.93 V at typ (a scratch survey
   of the blocks with the bias's en low, first version). Stage 1's tails saw 1.2 V (its
   bases at rx_term's 0.7*vcc), inside the limit. No NMOS at that node can stand it: its
   drain-to-bulk voltage would be the same, and the kit's model cards give VDB_MAX = 1.6 V
   for sg13_lv and sg13_hv alike.
2. The switches' Vgs while the tails start. With a bit on, the switch's gate is at vdd;
   when the tails come up the emitters fall by about 0.9 V, the degeneration caps carry
   that step to the bottom nodes, and the 10 kohm resistors can't hold them: the bottom
   nodes went to -0.5 V and the bit-2 switches' Vgs to 1.66 V (typ) and 1.72 V (fast).
3. Stage 1's VCE at small tail currents. While the bias starts, stage 1 passes through
   currents at which its emitters are already near their operating level (the Vbe grows
   only with the log of the current) while its collectors are still near vcc (the load
   drop grows with the current): VCE = vcc - 0.7*vcc + Vbe, 1.57 V at fast at a few tens
   of uA, against 1.0 V at the operating point.
4. (The bench itself, first attempts) With the transmitter's pattern starting from a
   non-zero differential level, the channel's 100 nF coupling capacitors held the
   operating point's level and the pattern's mean sat 0.4 V off it for microseconds:
   stage 1's VBC went to 0.77 V. The transmitter now idles at 0 V differential until the
   pattern starts, as in the lane bench. And with a largest step of 20 ps the runs at typ
   and fast stopped with "timestep too small" in stage 2's npn13G2 during the pattern (the
   kit's known failure in ctle-timestep.md): the deck now takes at most 5 ps.

## Fixes

1. Stage 2's tails go through cascodes: an sg13_lv_nmos (w=60u l=0.13u) in its own p-well
   (the kit's isolation box, n-well at vcc) with the well tied to its source, so its
   drain-to-bulk voltage is its Vds, gate at vdd. With the tails off the cascode's source
   stays at vdd - Vth (1.10 V typ, 1.15 V fast), so the cascode takes about 0.8 V and the
   tail 1.1 V; with the tails on the tail sits at 0.55 V (typ). The tails lost about 8 %
   of their copy at that lower drain voltage: 22 units instead of 20 (2.16 mA a side at
   typ, against 2.15 mA before). A npn13G2 cascode with its base at vdd was tried first
   and dropped: its Vbe left the tail NMOS 0.34 V, which cost 15 % of the current, and its
   VBC reached 0.31 V at the first edges of the pattern.
2. Shunt switches: each bit has two more NMOS, from each bottom node to vss, on the bit's
   gate (1, 2 and 4 um for bits 0, 1 and 2). With the bit on they hold the bottom nodes at
   vss while the emitters fall; in the signal path they sit in parallel with the bit's
   switch at about ten times its resistance.
3. Stage 1's common shift is a Schottky diode (the kit's schottky_nbl1, 12 x 12 units) with
   14 ohm in series instead of the 115 ohm rppd: about 0.2 V at tens of uA, 0.40 V at
   3.1 mA with the resistor. Stage 1's collectors sit at vcc - 0.64 V (vcc - 0.60 V before),
   which also took stage 2's VBC with the pattern from 0.34 V to 0.27 V at typ; with 20 ohm
   (vcc - 0.66 V) stage 2's VCE reached 1.505 V at fast, so the resistor came down to 14.
4. The deck integrates with gear: with the trapezoidal rule it crawled at about 1 ps a step
   through the quiet power-down phase at fast (trapezoidal ringing; 1.9 ns in 5 minutes).

## After the fixes

No device of the ctle over a limit at any corner, over the operating point with en low,
the start-up and the pattern (obrix-meas stress, prefix xdut.):

| corner | worst margin | where | stage 2 emitters / cascode sources, en low | stage 1 emitters, en low |
|---|---|---|---|---|
| typ | 29 mV | stage 2 VBC 0.271 V, pattern | 1.92 / 1.10 V | 1.20 V |
| slow | 51 mV | stage 2 VBC 0.249 V, pattern | 1.88 / 0.99 V | 1.18 V |
| slow_cold | 18 mV | stage 1 VBC 0.282 V, pattern | 1.77 / 0.98 V | 1.10 V |
| fast | 16 mV | stage 2 VCE 1.484 V, pattern | 1.90 / 1.15 V | 1.21 V |

rx_term in the same runs (prefix xterm.): no device over, least margin 152 mV (fast, MN's
Vgd). Boost at code 7 (ac.spice): 18.3 dB typ and 15.6 dB slow with this netlist; 17.7 dB
slow_cold and 20.5 dB fast with the 20 ohm version. op.spice at typ: 2.16 mA a side in
stage 2, output common mode vcc - 0.38 V, 7.5 mA from vcc, within_limits=1.

What was not rerun: eye.spice (PRBS7 through the channel into the real samplers) and
parts.spice. The margins above are 16 to 29 mV at typ, fast and slow_cold: the two stages'
VCE and VBC still trade against each other through the common shifts.
