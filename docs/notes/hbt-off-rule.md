# Operating points: ngspice's start of the npn13G2 (VBIC) and the `off` rule

**What failed.** Operating points that start from a complete `.nodeset` of a settled state
still needed gmin or source stepping: every op of bench blocks at slow (100 C), about 10 to
90 CPU s each (docs/notes/blocks-power-down-op.md), and the lane's clocked run with the
kit's mismatch, still in source stepping after 20 minutes
(docs/notes/lane-mismatch-operating-point.md). The lane's power-down operating point (no
`.nodeset`) failed every method with the kit's mismatch (seeds 1 and 2 at typ; the signoff
run on 41bf9a2, docs/runs/signoff-41bf9a2.md).

**Cause.** ngspice 45's VBIC device (its load routine) starts the first Newton iteration of an
operating point (MODEINITJCT) of every VBIC device that is not `off` at Vbe = tVcrit,
Vbc = 0, whatever the `.nodeset` says; its temperature routine computes

    tVcrit = VT(T) ln(VT(T) / (sqrt(2) IS area m)),   VT(T) = k T / q,

with IS the card's saturation current at tnom (27 C, not scaled to T) and T the device's
temperature. For the kit's npn13G2 (IS = 4.81e-17 (Nx/4) times the corner's factor) that is
0.86 to 0.91 V at 27 C, 1.08 to 1.14 V at 100 C (the real Vbe near 0.68 to 0.71 V) and 0.72
to 0.76 V at -20 C (under the real 0.83 V). At 100 C every HBT starts far in forward bias,
its thermal node runs away and Newton fails before the `.nodeset` can help. A device that is
`off` starts at zero junction voltages and is held there while ngspice holds the `.nodeset`
nodes (MODEINITFIX); the next iterations start from the `.nodeset`'s own Vbe.

**The rule** (benches/common/hbt_off.awk; its header gives it): before an operating point
that starts from a `.nodeset`, `alter @q.PATH.qnpn13g2[off]=1` on every HBT whose `.nodeset`
Vbe (its b and e nodes, the kit subcircuit's ports) is below its own tVcrit (IS, area and m
from ngspice's flattened listing, `listing e`, so a mismatch sample's area counts); at the
power-down operating point, which starts from no `.nodeset`, every HBT off (mode all). One
rule at every corner and sample: at 100 C it put every HBT of bench blocks' parts off (96 of
96 in the front end, 78 of 78 in the interpolator part, 92 of 92 in the offset part), at 27 C
the same (76 of 78 in the interpolator part with the kit's mismatch, seed 1), and 815 of the
lane's 816 with mismatch (seed 1) for its calibration scan. At
-20 C, where tVcrit lies under a conducting HBT's Vbe, it leaves the conducting ones to the
kit's own start (no cold corner was run with it here): every HBT off regardless made the
cold corners slower in earlier one-block decks (6 to 426 iterations against 6 to 8).

**Where it is applied.** Bench blocks (benches/blocks/run.sh, blocks_settle and
blocks_hbt_off): each settle deck writes its own device list (`listing e`, no extra run), and
the alter lines of the rule go into a `.control` section of their own at the end of the
settled state's `.nodeset` files, which every deck includes before its own `.control`
(ngspice runs a deck's `.control` sections in order: checked on a one-HBT deck, whose `show`
gave `off 1` before its `op`). The lane bench (benches/lane/run.sh, settle): the power-down
settle decks with every HBT off (their device list from a parse of the deck alone, as the
stress check's; not timed in the lane, and not counted in its cpu.txt; the front-end part's
took 1 CPU s), and the rule in `settled_cal.spice` and `settled_run.spice` for the calibration scan
and the clocked run. Bench blocks' own power-down settle decks (`*_pd`) keep ngspice's own
start: they converge at every corner by dynamic gmin stepping (their cost is mostly their
80 ns transient), and every HBT off was not tried in them. The sampler bench
(benches/sampler/run.sh) has no `.nodeset`; nothing changed there.

**Runs** (schematic, 2026-12-20, commit 49ea9c7 before and with this change; commands and
every figure in docs/runs/op-cost.md):
- bench blocks at slow, one ngspice process: before, stopped by signoff at its 60 minutes
  with 32 of 46 decks done (2773.6 CPU s); after, all 46 in 1793.6 CPU s, the same row
  figures. The front-end AC decks went from 573.5 to 21.9 CPU s (every op stepped before,
  none after); the offset, interpolator and pulse decks took 34 to 50 % less, but the
  interpolator's and offset's transients still step (dynamic gmin, some source stepping):
  each changes the codes or the input before its op, so its state is not the `.nodeset`'s.
- deck fe_ac_b0 at slow alone: 88.0 CPU s and source stepping before, 2.9 CPU s after; the
  op that stepping found had the four samplers balanced (not their settled, latched state),
  the op of the rule is the settled state.
- bench blocks at typ: no change (1377.3 against 1435.1 CPU s, the same figures): at 27 C
  the front end needed no stepping before, and the interpolator's and offset's transients
  step with or without the rule.
- the lane's power-down op: with every HBT off it converged at typ with the kit's mismatch
  (seeds 1 and 2, source stepping, 100 and 116 CPU s), where ngspice's own start failed
  every method; at the nominal corners both starts converge to the same state, in 16 to 34
  CPU s each.
- the lane with the kit's mismatch, typ, seed 1: every operating point found (the clocked
  run's with no stepping), 0 of 272 bits wrong.

**What is left.** The interpolator decks' ops (16 a deck, the most CPU of bench blocks)
still need gmin stepping after each code change; a `.nodeset` a code (or a settled state a
few codes) was not tried. Bench blocks' power-down settle decks with every HBT off were not
tried; the lane with mismatch seed 2 and at the other corners with mismatch was not run.
