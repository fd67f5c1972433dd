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

**Fix (proposed, not made).** A capacitor of the kit on each such node, so that the
coupled charge moves it less: the minimum cap_cmim (1.14 um square, about 2 fF, against
about 0.5 fF of junctions now) from a to vdd and from b to vss in every flip-flop (a scratch
cell, not kept). It has not been simulated: no stress deck and no deser
bench ran on it. The caps slow stage 1 (x discharges a's 2 fF through the clock PMOS while
ck is low) and stage 2, so the 2048-bit deser bench must be rerun at every corner with
it. Another way is a flip-flop whose stacks have no node that floats while it drives
nothing (a static master-slave flip-flop with the set state of the rst input).
