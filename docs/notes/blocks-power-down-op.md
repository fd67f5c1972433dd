# blocks bench: every operating point from the power-down state

**What failed.** The bench `blocks` (benches/blocks/run.sh) stopped at typ in its first
deck, fe_ac: the operating point of the front-end part (rx_term, the CTLE, the four samplers
and the bias block, the samplers' clocks held) failed by gmin and source stepping and by
the transient fallback, naming the CTLE's first input transistor (xctle.xs1.xq1), on the
cells of 2026-12-19 08:59 and 09:31 (scratch runs, folders not kept; docs/runs/blocks.md, the runs before
this bench's present form). The other decks had their own seeds: the interpolator deck took
.nodeset values from two parts solved apart, the offset deck from the same part with its
input at 0, each solved from scratch with the bias on.

**Cause.** With the bias on, the part holds regenerative loops (the samplers' latches,
half-clocked through their coupling capacitors) and the DC problem has several solutions
close together; whether Newton's iteration reaches one from scratch depends on the corner
and the cells (the same cause as the lane's: lane-power-down-start.md).

**Fix.** One helper of the bench, blocks_settle, gives every deck that needs an operating
point the lane bench's start: the deck's own part and bench with the bias block's `en` held
low through the operating point (every CML tail off, so the solution is unique and ngspice's
own iteration finds it), `en` rising at 0.1 ns, the bench clocks held at their common mode
(`.param blk_ckstart`), a transient of 80 ns at a largest step of 100 ps, its last point
written (ngspice ascii raw) and turned into .nodeset lines for the lane's nodes
(benches/lane/settled.awk, then the `xlane.` nodes only); the deck with `en` high includes
them. Settle decks a corner: one a boost code for the front-end part, fe_c0_pd .. fe_c7_pd
(for fe_ac_b*, noise_fe_b*, pulse_c* and sat at boost 7), pi_op_pd (the interpolator decks
and noise_ck) and off_op_pd (the offset decks); the same times at every corner, no
per-corner setting. Deck fe_ac checks that its operating
point is the settled state: its vcc current within 1 % of the settle deck's last point
(op_ivcc_change_pct).

**The settle time.** The bias block settles in 21 to 30 ns after `en` rises
(bias-enable-settling.md), but the front-end part's vcc current comes up later: in the
settle deck of fe_ac at typ (schematic, the cells of the working tree of 2026-12-19 about
10:00 UTC, a scratch run, deck fe_long, folder not kept) it was 13.0, 26.6, 28.65, 28.81 and
28.82 mA at 20, 40, 60, 80 and 99 ns. With 50 ns of settling the operating point with `en`
high converged but its vcc current was 2.2 % above the settled one (28.82 against 28.20 mA:
the same scratch run, the check stopped the deck); with 80 ns it is within 1 % (the runs of
docs/runs/blocks.md). The bench settles for 80 ns, as the lane bench does.

**At slow: the operating points converge only by source stepping.** At slow (100 C) the op
of the front-end part with `en` high, started from the settled state, fails dynamic and true
gmin stepping and converges by source stepping (about 20 to 25 CPU s an op), to the settled
state (vcc current 23.61 mA against 23.63 mA at the end of the settle deck). Tried, each a
scratch deck (slow, schematic, the cells of about 10:20 UTC; folders not kept):
- .nodeset of the lane's nodes alone (the first form of the helper): deck fe_ac passed its
  first op (boost 7, its settled code) by dynamic gmin stepping and needed true gmin or
  source stepping at the other codes (the run at slow of 10:13, stopped; scratch folder, not kept);
- one settle deck a boost code: still source stepping at codes 0 and 1;
- the .nodeset of every node of the settle deck (bench nets too, the pads among them):
  boost 7 from its own state converged by dynamic gmin stepping (exp/op_all, 10 CPU s), boost
  0 from its own state did not (exp2/a: source stepping, 25 CPU s);
- itl1 = 1000: no better (exp2/b, 64 CPU s, source stepping);
- the settle run 200 or 400 ns long instead of 80: the same (exp2/op200, op400); its vcc
  current at 200 and 400 ns agreed to 0.001 % (23.626 mA) and lay 0.05 % from the op's, while
  at 80 ns it was 23.505 mA (0.46 % low): at slow the part is not quite settled at 80 ns, but
  the longer settling did not help the op;
- device-internal nodes in the .nodeset: ngspice ignores them ("Nodeset on non-existent
  node").
The ops print "singular matrix: check node xlane.xsee.cbm_l" and "q.xlane.xsee.xqsd1.
qnpn13g2#base" on the way: an edge sampler's master, whose clocks the front-end part holds
balanced at DC. Cause not found; a half-clocked latch near a bifurcation (a nearly singular
Jacobian at the solution) is the likeliest, not proven. Holding the samplers' clocks apart
(each latch then in one definite phase) was tried once at boost 0 (scratch, folder not kept: a settle
deck and an op each): with the clock pairs 0.1 V apart (+-0.05 V about vcc - 0.19 V) the op
converged by dynamic gmin stepping, with 0.3 V apart it needed source stepping again; the
bench does not do it (it would change the samplers' load on the CTLE, and one trial proves
nothing). The bench keeps
one settle deck a boost code and the whole .nodeset (the decks on other bench lines, pulse
and sat, take the lane's nodes alone), which at typ and fast converge without stepping
beyond dynamic gmin.

**Why every op at slow needs stepping: one npn13G2 at 100 C.** A deck of one npn13G2
(Nx=2, base held at 0.9 V, 1 kohm from emitter to ground, collector at 2.375 V; the kit's
typ sections with `.temp` set, no other device; scratch deck t1d.cir, 2026-12-19, not kept) fails
ngspice's plain Newton iteration with "The temperature limiting function received NaN" at
80, 90 and 100 C and at 73 and 75 C, not at 74 C nor at 27, 40 to 72 C or -20 C (slow_cold
and fast sections); dynamic gmin stepping then converges. A differential pair of two
npn13G2 on a MOS tail (scratch deck t3.cir, 100 C) does the same from scratch, and converges
by plain Newton when a .nodeset gives every node its solved value, the HBTs' thermal nodes
`t` included (t3n.cir; t1n.cir for the single device). In the interpolator's deck at slow,
whose .nodeset holds all 842 nodes of the settled part (thermal nodes included; the nodes of
ngspice's table and of the .nodeset agree), plain Newton still gives NaN at its first
iteration, and dynamic gmin stepping takes 680 to 780 iterations, 16 CPU s of the 22 that a
code costs (scratch deck op_only.cir, not kept; with itl1 = 400, `noopiter`, gminfactor = 100,
gmin = 1e-9 with rshunt = 1e7, or `.ic` in place of `.nodeset`, 5.8 to 38 CPU s, always
stepping). The device that gives the first NaN in the large decks is not found. This is the
slow corner's cost: every one of the bench's 230 or so operating points at slow steps,
about 10 to 25 CPU s each (docs/notes/ci-cost.md).

**Runs.** typ, slow, slow_cold and fast through `signoff sim signoff/obrix.toml blocks`:
docs/runs/blocks.md.
