# deser8: the first shift stage's clock PMOS 1 mV over 1.5 V at typ, at start-up

**What failed.** deser8's own stress deck (benches/deser/stress.sh: one deser8, its
power-down state and 12 ns of running, obrix-meas stress against the kit's limits;
schematic, 2026-12-19) on the cell with ckp's three-inverter chain (note "deser8: bits
wrong at slow and slow_cold after the reset change") found at typ 1 of 280 devices over a
limit: |Vds| = 1.501 V (margin -0.96 mV) on xs0's xp2, the stage-1 clock PMOS of the first
shift stage, at 1.65 ns, 0.35 ns after rst fell (scratch runs, folders not kept, here and below). The same deck on
the cell before, run the same day (a scratch copy of the script pointed
at that cell), gave 0 of 268 with the same device worst, 1.489 V (margin 11.1 mV) at
1.59 ns. The other corners on the new cell: slow 0 of 280, worst margin 104.4 mV;
slow_cold 0 of 280, 48.9 mV; fast 16 of
280, worst -53.8 mV on xs0's xp2 at 1.55 ns and -48.6 mV on the divider's xc0 xp2 in the
running state (the cell before gave 16 of 268 and -49.6 mV there).

**Cause.** The mechanism of note "deser8: inner stack nodes of the TSPC flip-flops pushed
past the rails": node a between stage 1's data PMOS and clock PMOS floats while both are
off, and the rising gates couple it above vdd (a reached 1.501 V with x at 0 V). In the
stress deck rst falls while ck is high, so d's path (held by rstb) and ckp's first rising
edge come out of the reset together: in the new cell ckp crossed vdd/2 rising at 1.555 ns
and di at 1.58 ns, and both edges pushed a at once. The new chain also gives ckn a lighter
load and faster edges (the divider's xc0 xp2: margin 4.5 mV in the running state at typ).

**Fix** (made 2026-12-21, cells/deser8.spice): the fix of note "deser8: inner stack nodes of
the TSPC flip-flops pushed past the rails": node a is now held at vss by an NMOS (gate d)
whenever the data PMOS is off, so it no longer floats at vdd when d and ckp rise together.
The cell's reset retimer (cells/deser8.spice, "Reset retimer") also changed this start-up:
the release now always comes just after a falling edge of ck, and d's path is no longer
held by the reset, so di and ckp no longer come out of the reset on the same edge.
Before the fix, the same stress deck on the cell of main at aa07174 gave again 1 of 280
devices over at typ (|Vds| = 1.5010 V on xs0's xp2 at 1.65 ns; scratch run, 2026-12-21).
With the fix, benches/deser/stress.sh gives 0 devices over at typ, slow, slow_cold and fast
(record docs/runs/deser-retimer.md, "Device limits").
