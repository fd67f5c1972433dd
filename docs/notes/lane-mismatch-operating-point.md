# lane: the power-down operating point fails with mismatch (cause: the demultiplexers' data latches, not the CTLE)

**What failed.** The lane bench's settle deck (power-down state: the bias block's en low,
rst high, clocks still, transmitter idle) finds its `op` at typ, slow, slow_cold and fast,
but not at typ with the kit's `_mismatch` sections (seeds 1 and 2): dynamic gmin stepping,
true gmin stepping, source stepping and the transient operating point all fail. In every
failed run the transient operating point stops with "Timestep too small; trouble with
xlane.xctle.xs1.xq1", the first input HBT of the CTLE.

**Status: not fixed.** The CTLE is not the cause, and no change in the CTLE (or in rx_term)
can fix it: with the kit's mismatch drawn everywhere except in the CTLE's four HBTs
(mm_ok=0 on them), seed 1 still fails every method (scratch run ctlemm0_s1, not kept). The cause is in
the cml_demux4 cell (note "cml_demux4: the data latches break the lane's power-down
operating point under any asymmetry"); no cell was changed for this note.

## Mechanism (scratch runs of 2026-12-19, folder not kept, schematic)

Every run below is the lane bench's settle deck, written by the bench's own deck
generation with its `.control` replaced by a bare `op` (by a scratch script), on the committed
cells (commit 5f25a73, in a scratch copy), typ unless said; "fixed areas"
means nominal typ models with the CTLE stage-1 pair's emitter area set by hand (a copy of
the kit's npn13G2 subcircuit with an `area` parameter; at 1.0/1.0 it gives the nominal
currents to ten digits, qa2_11).

1. **The DC solution with mismatch exists and sits next to the nominal one.** With the
   nominal operating point as `.nodeset`, Newton converges at once (no gmin or source
   stepping) for seed 1 (s1_ns: vcc 5.731 mA, vdd 14.893 mA, against 5.742 and 14.873 mA
   nominal, n_base) and for the fixed areas 1.1/0.9 (qa_ns), 31 CPU s each. What fails is
   ngspice's path from the all-zero start. (The bench may not use a `.nodeset` for this op;
   these two runs only show that the state is well defined.)
2. **The asymmetry must reach the demultiplexers.** Fixed areas 1.1/0.9 fail in the whole
   lane (qa2_n), but converge when the chain is cut behind the CTLE: the front-end part alone
   (rx_term, CTLE, samplers, bias; qa2_fe), the samplers' inputs held by a DC source at the
   CTLE's power-down output level (qa2_cutctl), the demultiplexers' inputs held at the
   samplers' level (qa2_cutsd), or the converters' inputs held at the demultiplexers' level
   (qa2_cutmc). With nominal models and a symmetric CTLE, 1 mV between the held inputs of
   the demultiplexers fails (n_sd1m), and 1 uV or 1 mV between those of the converters fails
   too (n_mc1u, n_mc1m).
3. **The demultiplexers' data latches are what breaks.** With the cross-coupled hold pair
   (xq3/xq4) taken out of the fifteen data latches of each cml_demux4 (a diagnosis copy
   only: the latches then do not hold), the op converges for seed 1 (noxdata_s1: vcc 5.731
   mA, vdd 14.859 mA, 56 CPU s), seed 2 (noxdata_s2: 5.743 and 14.935 mA, 37 CPU s) and
   the fixed areas 1.1/0.9 (noxdata_qa, 27 CPU s; no random draw). A copy with the hold
   pairs taken out of every latch, dividers included, gives the same (nox_s1, nox_s2,
   nox_qa). Removing the data latches' hold pairs removes kit devices, so the seeds' draws
   of the devices after them differ from the bench's; noxdata_qa has no draws.
4. A small deck shows it in seconds (scratch deck dmx_pd: one cml_demux4 with the lane's bias
   block, en low, rst high, d held at the samplers' power-down level, the clock still):
   converges with 0 and 1 uV between d_p and d_n, fails with 1 mV ("singular matrix" at
   the input buffer's tail); converges at 1 mV with the data latches' hold pairs taken out,
   not with the dividers' taken out, not with self-heating off in all its HBTs, not with
   1 Mohm from the buffers' emitters to vss.

Reading of it (not shown step by step): in power-down every latch of the demultiplexer
has its tail off, so nothing but leakage sets its state. The homotopies that ngspice uses
from the zero start (gmin stepping puts conductance on every node, source stepping ramps the
supplies) pass through states in which the latches carry current and their hold pairs
regenerate. In an exactly symmetric deck Newton's iterates stay symmetric and never see
that; any asymmetry in front of a latch or inside it (the CTLE's pair, a sampler's or the
latch's own mismatch) makes the branch turn back, and the stepping fails. The CTLE's pair
was named only because the last fallback, the transient operating point, stops there: it
names xlane.xctle.xs1.xcore.xq1 also in the runs where the CTLE is exactly symmetric and the
only asymmetry is a held 1 mV at the demultiplexers' or the converters' inputs (n_sd1m,
n_mc1m), and in the run without mismatch in the CTLE (ctlemm0_s1).

The converters (cml2cmos) are fragile in the same way but are not needed to explain seeds
1 and 2 (note "cml2cmos: the power-down operating point fails with an input offset").

## Attempts without effect, each with its run (scratch, folders not kept)

- A keep-alive on the CTLE's stage-1 emitters (sg13_lv_nmos w=0.15u l=10u, gate at vdd,
  from e1 and from e2 to vss, a defined microampere bias of the pair in power-down): fails
  with the fixed areas 1.1/0.9 (a1_qa) and with seed 1 (a1_s1).
- No mismatch in the CTLE's HBTs, seed 1: fails (ctlemm0_s1).
- The default sparse solver instead of KLU, seed 1: gmin and source stepping fail (s1_noklu,
  stopped during the transient operating point).
- Self-heating off (selft=0, diagnosis only) in the converters' input followers (st12_s1,
  st12_qa), in all the converters' HBTs (st0_qa), or in every HBT of the lane (st0every_s1):
  all fail. A 1 Mohm bleed on the converters' follower emitters, seed 1: fails (bl_s1).
- The cml_demux4 and cml2cmos of the working tree at 13:58 (uncommitted, in
  a scratch copy): seed 1 and the fixed areas 1.1/0.9 fail (wt_s1, wt_qa, wtbl_s1); the
  small deck fails with 1 uV and 1 mV. The working tree's cells at 14:33 (cml_demux4,
  cml2cmos, cml_sampler and deser8 uncommitted; a second scratch copy): seeds 1 and 2 fail
  (wt2_s1, wt2_s2).
- Earlier (scratch runs, no longer on this machine): 1 Mohm from e1 and e2 to vss, 2 uA in
  every ibias line, selft=0 on the CTLE's HBTs, rshunt 1e7, itl1=1000 with gminsteps=50, the
  channel replaced by its coupling capacitors: no effect. Those runs also found that
  mismatch drawn in the four demultiplexers alone fails while mismatch drawn in the twenty
  converters alone (with the converter cell of that day) converges, which fits the above.

## What is left

A DC state of the demultiplexers' data latches in power-down that does not rest on
symmetry (a constant microampere pull on each latch's q_n was not enough, in the small
deck of that note), then the seeds rerun; the converters' fragility
of the other note. Until then the lane bench reaches the mismatch samples' operating point
from the nominal seed (the section below). Not run: slow, slow_cold or fast with mismatch.

## Tried in the lane bench: the nominal solution as the seed where ngspice's own start fails

Since the solution with mismatch lies next to the nominal one (item 1 above), the lane bench
was given (commit 1b4ded0) one procedure for every settle run: ngspice's own start first; where
ngspice found no solution (its log showing the transient operating point), the same deck
again from the .nodeset of a run "seed", the same deck on the corner's nominal kit sections.
Runs (typ, the committed cells of eab17f3, 2026-12-19, schematic; scratch
folders, not kept):
- mm3 (seed 1, fixed codes): first try failed (134 CPU s), seed 27 CPU s, the
  settle deck from the seed converged with no stepping (132 CPU s with its 80 ns);
- mm2 (seed 1, trained) and mm4 (seed 2), with an earlier form that always
  seeded or with the fallback: the settle run for the calibration scan converged, the scan ran
  (flips at trims 34, 35, 42 and 43 for de, do, ee and eo, seed 1) and the model retrained
  (trims 31, 34, 41, 42; code 52; model margin 161.5 mV); then the clocked run's own operating
  point (en high, its settled state as .nodeset) failed dynamic and true gmin stepping and
  was still in source stepping after 20 minutes (mm2, lane.log);
- the seed for every run was dropped first: at slow (nominal) its .nodeset made the settle
  op take about 800 CPU s against about 25 from ngspice's own start (run ns_slow).
A mismatch sample so reaches its clocked run only after about two hours of CPU on a loaded
machine, over the lane bench's 90 minutes, so in a whole signoff run it would end in a
time-out after holding a core for the whole run. The bench therefore keeps its earlier form
(it stops at the first operating point that ngspice does not find), and the procedure is in
1b4ded0 for when the demultiplexers' latches are fixed. The row stays without a figure.

**State (2026-12-20).** Mended by the npn13G2 start of docs/notes/hbt-off-rule.md: the
lane's power-down operating point with every npn13G2 off converged for seeds 1 and 2 (source
stepping, 100 to 116 CPU s: docs/runs/op-cost.md), and each later operating point from a
settled state converged with the rule's HBTs off. In the whole signoff run on 81672c6 both
samples ran to their end: calibration scan, retraining, clocked run, 0 of 272 bits wrong in
each (docs/runs/signoff-81672c6.md). The row prbs_errors_mismatch is met.
