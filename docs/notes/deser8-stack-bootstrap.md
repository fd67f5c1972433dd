# deser8: inner stack nodes of the TSPC flip-flops pushed past the rails

**What failed.** deser8's own stress deck (benches/deser/stress.sh: one deser8, its
power-down state and 12 ns of running, every device checked by obrix-meas stress;
schematic) at fast (a scratch run of 2026-12-19, folder not kept) found 16 of its 268 devices over
a limit: |Vds| up to 1.550 V (margin -49.6 mV) on the stage-1 clock PMOS (xp2) of the
divider flip-flops, and 1.52 to 1.54 V on the same device of other flip-flops, with vdd at
1.26 V. At typ (a scratch run, folder not kept) no device was over, with a worst margin of
14.7 mV: |Vds| = 1.485 V on the same device, with vdd at 1.2 V. The node between stage 1's data PMOS and clock
PMOS (a) rose to 1.49 V, 0.29 V above vdd, while x sat at 0 V; and the node between
stage 2's two NMOS (b) fell to -0.27 V (shift register stage 0), giving 1.47 V across the
stage-2 data NMOS (typ figures).

**Cause.** Both are inner nodes of series stacks that float when both devices of the
stack are off (a: d high and ck high; b: x low and ck low). They hold a few tenths of a
femtofarad, and the overlap capacitance of the two gates that switch them off couples
each gate's edge into them: d and ck rising push a above vdd (its PMOS junctions to the
n-well at vdd clamp it only at a few tenths of a volt), x and ck falling push b below
ground. The cell has had these stacks from its first version; the stress check is new.

**A fix proposed first, not made.** A capacitor of the kit on each such node (the minimum
cap_cmim, about 2 fF) from a to vdd and from b to vss in every flip-flop. It was never
simulated; it would have slowed stages 1 and 2 and added 56 capacitors.

**Run that showed it again** (2026-12-21, benches/deser/stress.sh on the cell of main at
aa07174, schematic, run folders scratch, not kept): 16 of 280 devices over a limit at fast,
worst |Vds| = 1.5538 V on xs0's xp2 at 1.55 ns (start-up) and 1.5486 V on xc0's xp2 at
7.20 ns (running), the other fourteen the xp2 of other flip-flops (1.510 to 1.539 V) and
xs0's stage-2 data NMOS xn2 (1.5172 V, node b at -0.26 V at 2.36 ns, since d's edge met
ckp's falling edge at 2.2 ns); 1 of 280 at typ (1.5010 V, xs0's xp2); 0 at slow (worst
margin 104.4 mV) and slow_cold (48.9 mV).

**Fix (made, cells/deser8.spice, "TSPC flip-flop").** Two devices in every flip-flop, so
that neither node floats:
- xn6, an NMOS (0.3u, gate d) from a to vss: while d is high, when the data PMOS is off, a
  is held at vss; the data PMOS and xn6 form an inverter a = !d, and the clock PMOS passes a
  to x while ck is low, as before.
- xp5, a PMOS (0.15u, gate ck) from vdd to b: while ck is low, when N ck is off, b is
  precharged with y.

A first try tied a to x instead (an NMOS from a to x, gate d): a no longer went past vdd,
but d's falling edge, now coupled into x through that NMOS too, pushed x of the divider's
flip-flops to -0.24 V while ck was high, and five devices were over at fast (the divider's
xn2 at |Vgd| = 1.511 V, xo0's xp3 and xp4 at 1.5001 V; scratch variant, stress deck,
2026-12-21). Tied to vss, a takes d's edges only through xn6's own gate. xp5 is the kit's
least width: at 0.3u its gate on ckn and ckp (sixteen on ckp) and the reset retimer's
clock inverter on the port cut ckn's high level to 1.02 V in a group deck at slow_cold
(note "deser8: shift register's clock cut short at slow_cold by the retimer's clock load").

**Runs with the fix** (benches/deser/stress.sh with its four power-down operating points,
the cell of this change with its reset retimer, schematic, 2026-12-21; record
docs/runs/deser-retimer.md): 0 devices over a limit at every corner; at fast node a of
every flip-flop now stays between -0.11 and 1.38 V (it reached 1.556 V) and b between -0.10
and 1.35 V (it reached -0.26 V), with vdd at 1.26 V (read from the run's rawfile by a
scratch script, not kept). The largest |Vds| at each corner is in docs/runs/deser-retimer.md,
"Device limits".
