# deser8: no operating point at slow_cold with a static clock

**What failed.** The deser bench (benches/deser/run.sh, sixteen deser8 of levels/deser.spice,
schematic) found no operating point at slow_cold: plain Newton, dynamic gmin stepping, true
gmin stepping and source stepping all failed, and the transient operating point that
ngspice tries last had not ended after 14 minutes (scratch run op_sc, the bench's
deck cut to its `op`, 2026-12-19, folder not kept). A one-instance scratch deck (x1: one deser8, rst high,
d and ck held at DC through 1 kohm) failed the same way at slow_cold with ck high
("Timestep too small; trouble with node d"), and at typ it converged to a state drawing
36 uA from vdd with ck low: inner nodes sat between the rails, both devices of a stage
half on.

**Cause.** Every deser8 flip-flop is a TSPC flip-flop, which holds its state as charge.
With the clock static, qb floats while the clock is low, and x and y float while it is
high: their only DC paths are the off devices' leakage, which at -20 C on the ss models is
so small that Newton's method has nothing that sets them. Those floating nodes drive gates,
so the DC problem is both ill-conditioned and without a defined answer (a node at mid-level
turns on both devices of the next stage: the 36 uA at typ). rst did not help: it acted
only through the divider's first stage, synchronously, so it needed clock edges to set
anything.

**Fix** (cells/deser8.spice, "Reset and the DC state"). rst now holds every clock of the
cell at a fixed level and every flip-flop's floating nodes at a driven level, whatever ck
and d do: ckn = NAND(ck, rstb) is high in reset, ckp = !ckn low, ckwi = !Q0 low (the
divider holds Q0 = 1). The shift and output registers (clock low in reset) get one NMOS
on qb, gate rst (qb = 0, q = 1; stage 2's precharge PMOS holds y at vdd, so nothing fights
it). The divider (clock high in reset) gets one NMOS on x, gate rst, and one PMOS on y,
gate rstb (x = 0, y = vdd; stage 3 then drives qb low). d enters a NAND with rstb as ck
does, so the two inputs still see the same first stage. Every node that drives a gate is
then driven through on devices; only inner nodes of series stacks, which drive no gate,
are left to the off devices' leakage, as in any CMOS gate with stacked devices. The
divider's reset state is still 1111 and the word timing is unchanged (ckw rises at the
first falling edge of ck after the release).

**Checked** (schematic; one-instance scratch deck x1 with rst high, each of the four
combinations of d and ck static high or low): the operating point is found at typ, slow,
slow_cold and fast, and draws 4.2 nA from vdd at typ, 8 nA at slow and fast and 0.26 nA at
slow_cold (leakage only; it was 36 uA at typ before). ngspice reaches it through its own
continuation: plain Newton and gmin stepping fail in most of the sixteen cases and source
stepping then succeeds (so did the former cell at typ); no nodeset or option was used.
The sixteen-instance level's operating point at slow_cold (scratch run op_sc): 38 s, by
dynamic gmin stepping.

**A second failure met on the way.** With the new cell the deser bench at slow_cold
compared no word (2048 errors): ckw rose at 3.5 ns instead of about 2.9 ns, one ck period
late, so no falling ckw edge fell in the compared windows (runs
build/signoff/obrix.sim.deser/spec/deser/slow_cold, since emptied by a later signoff run, with rst released 160 ps before a
falling edge of ck, while ck was high, and a scratch run (folder not kept) with rst released 125 ps
after one, 2026-12-19). Cause, seen in the level's first 5 ns at slow_cold (scratch deck
lvl.spice, not kept): rst acts on ckn = NAND(ck, rstb) through rstb, which came from a
1u/2u inverter driving about 14 um of gate and rose at 2.33 ns; ckn then fell only at 2.47
ns and rose at 2.63 ns, and in those 160 ps stage 1 of Q0 charged its x, held at 0 in
reset, only to 0.26 V: Q0 missed the edge at 2.5 ns and took the next one. Fix: rstb from
a 3u/6u inverter and the bench's release 75 ps after the falling edge (rst at vdd/2 at
2.075 ns): rstb rose at 2.26 ns, ckn fell at 2.42 ns (now set by ck's own rising edge, as
in every later cycle), x reached 0.94 V by 2.55 ns and ckw rose at 3.0 ns (scratch deck
lvl2.spice, not kept). The cell's and the level's headers state the release rule.

**Bench runs with the fixed cell** (deser bench, 2048 bits, schematic, 2026-12-19):
- typ: 0 errors in 2048 bits, 0.5937 pJ/bit (a scratch copy, not kept, of
  build/signoff/obrix.sim.deser/spec/deser/typ), run before the last two changes (rstb
  from a 1u/2u inverter, rst released 125 ps after the falling edge); not rerun since.
- slow_cold: the operating point is found and all 16 words are read at the right instants
  (ckw falls at 5.08, 9.08 ns, ...), but 52 of 2048 bits are wrong, spread over all
  sixteen streams (1 to 7 each), 0.4761 pJ/bit (a run by hand, scratch folder not kept). The wrong bits
  are clear levels (one level of 2048 sat within the guard band), so data are captured at
  the wrong time somewhere; the cause was not found: THE BENCH STILL FAILS AT slow_cold.
- slow and fast: not run to the end with the fixed cell (a fast run was stopped to make
  room for slow_cold; two slow_cold runs were ended by a SIGTERM from outside this bench:
  one in build/signoff/obrix.sim.deser, whose folder the next signoff run emptied, and
  one in a scratch folder, not kept).

