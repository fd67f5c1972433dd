# lane: the power-down operating point fails with mismatch (cause traced to the CTLE's first pair)

**What failed.** The lane bench's settle deck (power-down state: the bias block's en low,
rst high, clocks still, transmitter idle) finds its `op` at typ, slow, slow_cold and fast,
but not at typ with the kit's `_mismatch` sections (seeds 1 and 2): dynamic gmin stepping,
true gmin stepping, source stepping and the transient operating point all fail. In every
failed run the transient operating point stops with "Timestep too small; trouble with
xlane.xctle.xs1.xq1", the first input HBT of the CTLE.

**Suspected cause, tested and ruled out: cml2cmos in power-down.** In power-down the
converter's output latch had three DC solutions, not one. In the nominal op (typ, no
mismatch) the twenty identical converters sat at o3/o3b = 1.19/0.55 V, 0.55/1.19 V and
0.993/0.993 V (the saddle), whichever Newton met (build/h10/n_typ). That breaks the rule
that every latch has one DC state, and cells/cml2cmos.spice now gives the latch a side
(note "cml2cmos: the output latch had three DC states in power-down"). But that was not what stopped the op with mismatch:
- with the kit's mismatch drawn only in the twenty converters (mm_ok=0 on every kit device
  of the other blocks, seed 1), the op converges (bis_A); with it drawn in no block it
  converges too (bis_0, the check of the method);
- with the new cml2cmos and full mismatch, seeds 1 and 2 still fail the same way
  (s1_typ_f2, s2_typ_f2); a weak leak that pulls fp below fn made no difference either
  (s1_typ_fix).

**Where it is: the CTLE's first stage, its input pair xlane.xctle.xs1.xq1 / xq2**
(the ctle cell, its ctle_stage as xs1; nodes e1, e2 and the pair's bases on rin_p/rin_n).
Each step below is the lane's settle op, typ, seed 1, with mismatch drawn only in the
blocks or devices named (mm_ok=0 on all others), runs in build/h10/:
| mismatch drawn in | op |
|---|---|
| the 20 cml2cmos (bis_A) | converges (dynamic gmin) |
| the 4 cml_demux4 (bis_B1) | fails every method |
| the 4 cml_sampler (bis_B2) | fails every method |
| rx_term, ctle, bias, clk_buf, phase_interp (bis_C) | fails every method |
| ctle alone (bis_C1) | fails every method |
| the ctle's four HBTs alone (bis_C1h) | fails gmin and source stepping |
| the ctle's stage-1 pair alone, 2 devices (q1_s1) | fails every method |
| no block (bis_0) | converges |

The demultiplexer and sampler rows fail too: the same seed draws other values in other
devices (the kit's random draws follow the deck's elements), so these rows show that many
draws break the op, not which devices do. The step that needs no random draw:
- nominal typ models, the kit's HBT card with its area fixed by hand: stage-1 pair at
  emitter area 1.1 and 0.9 (a 10 % difference, one sigma of the kit's area mismatch each):
  the op **fails** every method (qa_n); at 1.1 and 1.1 it **converges** in 16 CPU s (qas_n).
  A 2 % difference (1.01 and 0.99, qa1pc_n) and the swapped sign (0.9 and 1.1, qasw_n)
  fail the same way: any difference between the two halves does, not only a large one.

So a difference between the two stage-1 input HBTs of the CTLE alone stops the
lane's power-down op. The same pair with the same areas in the CTLE's own power-down deck
(its power-down bench with rx_term, bias and channel; op only) converges (blk/ctle_qa),
so the lane around it matters too. In power-down the pair's tails are off (ibias at zero),
its bases sit at rx_term's common mode (1.75 V at typ), its emitters e1/e2 float at
1.20 V on leakage only, and its collectors sit at vcc.

Tried without effect (typ, seed 1 unless said): 1 Mohm from e1 and from e2 to vss, about
1.2 uA each in power-down (bl_s1, bl_s2 seed 2, and with the fixed areas 1.1/0.9 and no kit
mismatch, qabl_n); the channel replaced by its two 100 nF coupling capacitors alone, fixed
areas 1.1/0.9 (qanc_n: every method fails there too);
self-heating off (selft=0) on the CTLE's HBTs (st_s1); 2 uA into every ibias line of the
lane from 300 kohm to vdd, so no tail is at
zero current (tr_s1, tr_s2); rshunt 1e7 (rs7_s1); itl1=1000 with gminsteps=50 (it_s1).
All of these are diagnosis changes in copies under build/h10; the bench and the cells use
none of them.

**Not found:** why this pair's asymmetry defeats Newton in the lane when the same pair
converges in the CTLE's own deck. The ctle is not changed here. The two remedies of the
obvious kind, a bleed on the pair's emitters and a small current in every tail, did not
help, so a fix needs the mechanism first. The rows with mismatch samples stay without a
figure.

**Runs** (all in build/h10/, schematic, the settle deck written by the lane bench's own
deck generation with its `.control` replaced by `op`; snap/ holds the cells of the working
tree at 09:52, fix2/ the new cml2cmos; mm_ok=0 is the kit's own switch that sets a
device's mismatch draw to zero: with it on every device, seed 1, the op converged with
15.06 mA from vdd against 15.02 mA with the nominal sections, bis_0 and n_typ):
- nominal, new cml2cmos: typ (n_typ_f2), slow (n_slow_f2), slow_cold (n_slow_cold_f2),
  fast (n_fast_f2): each converges by dynamic gmin stepping, 16 to 25 CPU s, with all
  twenty converters at the same side (o3b at vdd); vdd current with en low 14.87 mA at typ
  (15.02 mA with the committed cml2cmos, n_typ);
- with mismatch, new cml2cmos: typ seed 1 (s1_typ_f2) and seed 2 (s2_typ_f2), slow_cold
  seed 1 (s1_slow_cold_f2) and fast seed 1 (s1_fast_f2) all fail every method, each
  stopping at xlane.xctle.xs1.xq1. No full lane run with mismatch could be made.
