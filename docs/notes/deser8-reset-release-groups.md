# deser8: the reset's release had no window common to the four clock groups

**What failed.** deser8 (the cell of main at aa07174) started its divider at the first
falling edge of ck after rst fell only if rst fell while ck was low at the cell, early in
that phase: released 160 ps before a falling edge or 125 ps after one, the divider started
one period late at slow_cold (note "deser8: no operating point at slow_cold with a static
clock"). levels/deser.spice feeds one rst to sixteen cells in four clock groups whose 2 GHz
clocks are offset (the deser bench's `--phases lane`: 0, 31.25, 62.5 and 93.75 ps), and the
bench's release, 75 ps after the data-even clock's falling edges, falls 19 ps before the
edge-odd clock's falling edge, while that clock is still high. The case was never run;
within a 250 ps low phase less a margin at each end, a window common to clocks 94 ps apart
is narrow at best, and none was shown at any corner.

**Cause.** rst acted on each cell's clock gate and set devices directly, with no retimer:
the first low phase of ckn (the divider's clock) began when rstb rose or when ck rose,
whichever came later, so a release late in ck's low phase or in its high phase cut that
phase short, and stage 1 of the divider's first flip-flop could not charge x in time.

**Fix** (cells/deser8.spice, "Reset retimer"). Each deser8 retimes rst's fall on its own ck
with a static master-slave flip-flop on the falling edges of ck (every node a complementary
static gate's output; rst's rise sets it at once, so reset and power-down keep one DC
state). The cell leaves reset just after that falling edge and its divider starts at the
next one: one ck period (500 ps) of latency more than before for the same instant of the
fall. In the cell's release deck (benches/deser/release.sh, one deser8, rst's fall swept
in 25 ps steps from 1350 to 1600 ps, ck's falling edge at 1500 ps at its source; schematic,
2026-12-21; record docs/runs/deser-retimer.md, "Release window") a fall 50 ps or more before
the edge was taken at that edge and one at or after it at the next, at typ, slow, slow_cold
and fast, every start with ckw's second rise 4 ns after its first. With the lane's offsets
the fall can then be anywhere in 356 ps of each 500 ps period; the deser bench now releases
rst 275 ps after the data-even clock's falling edges (181 ps after the edge-odd clock's),
and its word mapping moved by one bit (`--bit-offset nrel - 6`, read instants one ui later).

**Left open.** What the logic counts on after the release is written in
docs/runs/deser-retimer.md, "Logic and model" (rtl/ and model/ are not changed here).
