# phase_interp: isolation-well junctions missing from the simulated netlist

**What failed.** The drawn interpolator's five isolation boxes (the four cascodes' and the
replica's: buried layer nBuLay under an n-well ring at vcc, each hole an isolated p-well tied
to its hv NMOS's source) were in the GDS and nowhere else. The netlist that every bench
simulates, build/extracted/phase_interp.merged.spice (Magic's extraction through `signoff
extract`, its fingers merged), held none of their junctions, and no check read their tie to
vcc: the cell's header ("Isolation wells") says that Magic's deck of the kit has no
isolation-box device, so the extraction gives no junction and LVS has none to compare, and DRC
checks shapes, not connections (neither was run on a box with its tie cut here). And each
cascode source (xcore_xip, xin, xqp, xqn) ran in the benches with 77.8 to 77.9 fF of extracted
wiring and without the p-well junction that is larger than that (figures below; extracted,
build of aa07174).

**Cause.** The schematic of the version before the layout carried the junctions as estimated
capacitors (the cell's header: 160 fF a cascode box, 60 fF the replica's); the drawn cell's
extraction replaced the schematic in the benches, and the extraction has no device for them.

**Fix.**
1. `layout/iso_wells.py` reads the boxes from the GDS: the isolated p-well as nBuLay AND the
   holes of NWell (the derivation of the kit's KLayout LVS deck, `iso_pwell`), its area and
   perimeter, the NMOS gate area in it, the well piece around it (NWell and nBuLay merged),
   and the net of each buried layer traced through conductors only (nBuLay, NWell, n+ Activ in
   NWell, Cont, Metal1 to TopMetal2 and their cuts) to the top cell's own port labels.
2. `layout/merge_parallel.py` (run by `make layout`) adds to the merged netlist one capacitor
   a box from its p-well's net to vcc and one a well piece from vcc to vss, the depletion
   capacitance of the kit's ngspice diode card of the isolation box (device isolbox, test
   field T327: subcircuit dpwdnw, model dincaparea_mod, for the p-well junction over the inner
   area and the inner perimeter less 3 um; subcircuit ddnwpsub, models doutcaparea_mod and
   doutcapcorner_mod at no p-well block, for the well to the substrate) at one reverse bias
   each: 1.5 V for the p-wells, 2.5 V for the wells, 27 C. These are estimates at those
   biases, not the junctions' voltage dependence. A box's net is the bulk net of the NMOS of
   the netlist whose gate area matches the box's; the four cascode boxes are equal, so they
   take the four source nets in name order (the file says that which box is which net is not
   read). It stops (`make layout` fails) when a buried layer is not tied to vcc alone, a box
   has no net or a net no box, or equal-gate boxes differ in their junctions.
3. `tests/layout/test_iso_wells.py` (suite "layout isolation wells" of tests/run.sh) checks
   the drawn cell: every buried layer's net carries the label vcc and no other, and the
   number of isolated p-wells equals the number of NMOS bulk nets other than vss in the
   schematic, flattened (five). A deliberate test bug, `tests/layout/cases/cut_box_tie.py`,
   deletes the well-tie contacts of one box in a copy of the GDS; the check reports that box,
   and that box alone, as not tied (the first and the last box). A garbled, truncated, empty
   or missing GDS, one without a buried layer and one without the named cell fail. Known
   answers on a drawn box of known size (10 x 7 um p-well, 1.5 um2 of gate) and its variants
   (another label, a second label, no contacts, the label in a subcell, a missing Via1 or
   Via3, a TopVia1 over a MIM plate) pin the reader.

**The boxes as drawn** (layout/iso_wells.py on build/gds/phase_interp.gds of aa07174, sha256
3a020e6e...a98a56e):

| box | isolated p-well | NMOS gate | well piece (whole box) |
|---|---|---|---|
| four cascodes (x 9.5 to 66.1 um) | 131.805 um2, 46.30 um | 45.0 um2 each | 184.83 um2, 54.70 um |
| replica (x 71.35 to 73.98 um) | 34.322 um2, 31.36 um | 4.5 um2 | 71.66 um2, 39.76 um |

**The capacitors added** (layout/merge_parallel.py, the card's figures at 27 C):

| junction | bias | each box | in all |
|---|---|---|---|
| cascode p-well to vcc (Cwell_pw, four) | 1.5 V reverse | 99.94 fF | 399.8 fF |
| replica p-well (vr) to vcc | 1.5 V reverse | 31.17 fF | 31.2 fF |
| cascode well to vss (Cwell_nw, four) | 2.5 V reverse | 25.34 fF | 101.3 fF |
| replica well to vss | 2.5 V reverse | 17.39 fF | 17.4 fF |

At zero bias a cascode's p-well junction is 146.4 fF by the same card (the cell header's
"about 150 fF"); the card's p-well figures applied to the whole box's 184.83 um2 and 54.7 um
instead of the inner area would give about 202 fF, which the card does not do. Each cascode
source now carries 99.9 fF of junction beside its 77.8 to 77.9 fF of wiring; vr 31.2 fF
beside 7.0 fF. signoff's pex figure phase_interp.wiring_fF sums every capacitor of the file
between two nets (read in signoff's code, where it takes a project's own extraction, which
must also "hold at least half of Magic's capacitance", signoff help drawn), so from this change
that figure includes these 549.6 fF of junctions. `signoff run signoff/phase_interp.toml --only
lvs,pex` on the merged netlist with the junctions (a scratch clone of aa07174 with this change,
2026-12-21): pex and lvs each 1 of 1 items passed.

Cross-check (scratch AC run at 1 MHz, 2026-12-21, the kit's own isolbox subcircuit from its
diode section dio_tt, boxes w=12.2u l=15.15u and w=4.73u l=15.15u, p-well 1.5 V below the
n-well, n-well 2.5 V above the substrate): 99.9413 and 31.1737 fF p-well, 25.3362 and
17.3883 fF well at 27 C, the script's figures to all six digits; at -20 C 97.75, 30.49,
24.55, 16.93 fF and at 100 C 102.17, 31.86, 24.56, 17.13 fF (within 3.1% of the 27 C figures).
The test suite holds the 27 C figures as known answers.

**The bias.** The p-well sits at its device's source. Scratch operating points of the
schematic (a deck of the clk_buf receivers and the interpolator, clocks at DC vcc - 0.3 V,
100 uA into each ibias, outputs open, every npn13G2 started off as benches/common/hbt_off.awk
writes it in mode all; the same deck at every corner; 2026-12-21), vcc minus the p-well, V:

| corner | state | xip | xin | xqp | xqn | vr |
|---|---|---|---|---|---|---|
| typ | code 0 | 1.911 | 1.549 | 1.549 | 1.549 | 1.847 |
| typ | code 8 | 1.827 | 1.549 | 1.801 | 1.549 | 1.847 |
| typ | power-down, code 8 | 1.474 | 1.474 | 1.474 | 1.474 | 1.847 |
| slow | code 0 | 1.810 | 1.385 | 1.385 | 1.385 | 1.698 |
| slow | power-down, code 8 | 1.274 | 1.273 | 1.274 | 1.273 | 1.698 |
| slow_cold | code 0 | 1.817 | 1.486 | 1.486 | 1.486 | 1.723 |
| slow_cold | power-down, code 8 | 1.419 | 1.419 | 1.419 | 1.419 | 1.723 |
| fast | code 0 | 2.016 | 1.695 | 1.695 | 1.695 | 1.995 |
| fast | power-down, code 8 | 1.640 | 1.640 | 1.640 | 1.640 | 1.995 |

(The same deck's first version, without the HBTs off, failed its operating point at slow and
was not used at any corner.) The deck, run by `benches/common/kit.sh run DECK CORNER DIR`, its
sixteen `alter @q....qnpn13g2[off]=1` lines written by `awk -v mode=all -f
benches/common/hbt_off.awk` from the deck's own `listing e`:

    .include header.spice
    .include cells/clk_buf.spice
    .include cells/phase_interp.spice
    vvdd vdd 0 {vdd}
    vvcc vcc 0 {vcc}
    ibri 0 ibri dc 100u
    ibrq 0 ibrq dc 100u
    ibpi 0 ibpi dc 100u
    vip i_p 0 dc {vcc-0.3}
    vin i_n 0 dc {vcc-0.3}
    vqp q_p 0 dc {vcc-0.3}
    vqn q_n 0 dc {vcc-0.3}
    xri i_p i_n ci_p ci_n ibri vcc 0 clk_buf
    xrq q_p q_n cq_p cq_n ibrq vcc 0 clk_buf
    xpi ci_p ci_n cq_p cq_n c0 c1 c2 c3 c4 c5 p_p p_n ibpi vcc vdd 0 phase_interp
    vc0 c0 0 dc 0   (and vc1 .. vc5 the same)
    rlp p_p 0 1g
    rln p_n 0 1g
    .control
    (the alter lines)
    op                      (code 0; prints vcc - v(xpi.xcore.xip) .. vcc - v(xpi.xcore.vr))
    alter vc3 dc = 1.2
    op                      (code 8)
    alter ibpi dc = 0       (and ibri, ibrq)
    op                      (power-down, code 8)
    .endc 1.5 V is the low end of the running state at typ (the cascodes
that carry only their bleed); over 1.27 to 2.02 V a cascode's p-well junction is 3.7% above to 6.9%
below its figure at 1.5 V, and the replica's at its own 1.70 to 2.00 V is 2.8 to 6.6% below.

**Runs.** Bench pi (`signoff sim signoff/phase_interp.toml pi --corner typ`, extracted, on
the netlist with the junctions, 2026-12-21, 12:07 to 12:16 UTC): INL 7.3829, DNL 4.379, steps
2.546 to 10.004 deg, monotonic 1, pi_cpu_s 462.5. The same bench on the same GDS without the
junctions (a signoff run of efa90c4, whose bench and drawing files are those of aa07174, typ,
extracted): INL 7.3536, DNL 4.3860, steps 2.5590 to 10.0110 deg, monotonic 1. Code by code
the junctions moved the phase by -0.051 to +0.124 deg, +0.050 in common: at the cascode
sources the 100 fF more changed the curve little. Not run with
the junctions: bench pi at slow, slow_cold and fast, bench blocks and the lane.
