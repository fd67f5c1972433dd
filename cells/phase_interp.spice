* phase_interp: CML phase interpolator, 8 GHz I/Q clocks, 64 codes a period
* (npn13G2 mixing pairs at vcc 2.5 V; sg13_hv_nmos cascodes; sg13_lv current DAC, switches
* and code logic at vdd)
*
* Topology
*   Four emitter-degenerated npn13G2 differential pairs share one pair of load resistors:
*     +I, -I (inputs crossed), +Q, -Q. Their tail currents are the weights of the sum
*     out = wI*(+-I) + wQ*(+-Q), with wI + wQ = the whole DAC current at every code, so the
*     load current and the output common mode stay fixed.
*   A 16-unit thermometer current DAC puts units 1..k on bus A and units k+1..16 on bus B,
*     where k = code3..code0 (0..15). Unit 16 never decodes to bus A, so bus B always keeps
*     at least one unit.
*   Eight bus switches send bus A and bus B to two of the four pair tails, chosen by the
*     quadrant (code5 code4); each tail has an always-on sg13_hv_nmos cascode between its
*     switches and the pair:
*       quadrant 0 (codes  0..15): A -> +Q, B -> +I   out = B*I  + A*Q
*       quadrant 1 (codes 16..31): A -> -I, B -> +Q   out = B*Q  - A*I
*       quadrant 2 (codes 32..47): A -> -Q, B -> -I   out = -B*I - A*Q
*       quadrant 3 (codes 48..63): A -> +I, B -> -Q   out = -B*Q + A*I
*     With Q lagging I by 90 degrees each code step delays the output, and 15 -> 16,
*     31 -> 32, 47 -> 48 and 63 -> 0 are one-unit steps like the others: bus A swaps its
*     role at each quadrant edge exactly when k wraps from 15 to 0. Code 0 is +I, 16 is +Q,
*     32 is -I, 48 is -Q.
*   Whole fixed fingers. Every current of the cell is a count of one finger, the sg13_lv_nmos
*     w=0.5u l=1u (12.5 uA at the diode's density): the ibias diode is 8 fingers (100 uA),
*     DAC unit j is n(j) fingers (its source, and its two switches of w=0.5u l=0.13u, are
*     n(j) identical slices of source plus switch A plus switch B), each keep-alive bleed
*     is 1 finger. Current ratios are then finger counts: the PSP model's width dependence
*     makes width ratios wrong as current ratios (the note "cml2cmos: tail current 17%
*     high from one wide mirror device"). The 16 counts sum to 128 fingers (1.6 mA).
*     Each slice's switches carry only its own finger's current, so every slice sees the
*     same switch drop whatever the size of its unit.
*   Unequal units straighten the phase curve. Since bus A always holds units 1..k, the
*     step from code k-1 to k (in every quadrant alike) moves unit k alone, so each unit's
*     count sets one step. Equal units give a phase that bunches near I and Q (the mixed
*     clocks are nearly square). The counts below are one set for every corner: they were
*     chosen by benches/phase_interp/fit_units.py against the phase-against-weight curves
*     of benches/phase_interp/pi_curve.spice at typ, slow, slow_cold and fast together
*     (the largest error over the four corners made least), nothing per corner. The
*     curves differ between corners (the receivers' edges are sharper at fast than at
*     slow), so one set leaves a few degrees of INL at the corners that differ most; the
*     note "phase_interp: INL over corners" has the figures.
*   Degeneration: 150 ohm (rppd w=2u l=0.89u) in each emitter makes a pair's current
*     follow its input edge (about 30 ps) instead of switching in some 10 ps, which
*     roughly halves the phase curve's bunching before the unit counts straighten the rest.
*   No output filter. A cap_cmim on each output smooths the sum of the two nearly square
*     currents and makes the curves of the corners more alike (50 fF a side: the least
*     worst quadrant error of one set of counts at fast and slow 3.9 to 4.1 deg, against
*     5.5 deg without), but it takes swing: with 50 fF and the DAC raised to 2.0 mA the
*     output swing fell to 0.136 V at slow (below the 0.15 V of the CML contract), and a
*     larger load to win it back lowers the output common mode and pushes the pairs' VBC
*     over 0.3 V (250 ohm with 50 fF: 0.306 V at slow_cold). The note "phase_interp: INL
*     over corners" has those runs.
*   Cascodes (sg13_hv_nmos, 10 fingers of w=10u l=0.45u each tail, each in its own
*     isolated p-well tied to its source). A pair's tail sits at its input's high level
*     minus Vbe and the degeneration drop: 1.1 to 1.6 V at full current, about 1.8 V on an
*     idle tail (bleed only), and in power-down up to its base minus the Vbe of what the
*     tail still carries (2.1 V at fast with leakage only, the version before the
*     keep-downs below), as the emitters float up. The kit's model
*     cards allow 1.6 V from drain or source to the bulk for sg13_lv and sg13_hv alike
*     (VDB_MAX = VSB_MAX = 1.6 in both cards); the hv card allows 3.0 V between its
*     terminals (VGS_MAX = VGD_MAX = VDS_MAX = VGB_MAX = 3.0). So no MOS with its bulk at
*     vss can sit on a tail: each cascode is an isolated NMOS, an sg13_hv_nmos in its own
*     p-well (the kit's isolation box: buried n-layer and n-well ring at vcc) with the
*     p-well tied to the cascode's source, so that its drain-to-bulk voltage is its Vds.
*     The thick oxide stays for the gate: vg stands up to 1.02 V above the sources
*     (figures below). Every sg13_lv device sits below a cascode's source.
*   Isolation wells: each box's p-well to n-well junction is reverse-biased by vcc minus
*     the source (at least 1.27 V in every state run, figures below). Its junction
*     capacitance is not in this netlist: the kit's isolbox model gave a non-physical
*     operating point in rx_term (the note "rx_term: the kit's isolation-box model gave a
*     non-physical operating point"), and the kit's Magic deck has no isolation-box device.
*     The extracted netlist that the benches simulate holds it: `make layout`
*     (layout/merge_parallel.py with layout/iso_wells.py) measures each box in the GDS and
*     adds its p-well junction to vcc and its well's junction to vss, from the kit's isolbox
*     diode cards at one bias each (1.5 V and 2.5 V reverse, 27 C; an estimate): about
*     100 fF from each cascode source and 31 fF from vr to vcc (note "phase_interp:
*     isolation-well junctions missing from the simulated netlist"). The version of this
*     cell before the layout held 160 fF and 60 fF as ideal capacitors, and the run record
*     "phase_interp without its ideal capacitors" gives the code-phase figures with and
*     without them.
*   Cascode gate vg: rppd (w=1u l=36u, 9.4 kohm) from vcc into a replica stack, one
*     sg13_hv_nmos finger (in its own isolated p-well tied to its source vr, as the
*     cascodes, so that its Vgs tracks theirs) over an 8-finger sg13_lv diode (76 to
*     137 uA over the corners: the power-down vcc current without the keep-downs),
*     with 600 fF of cap_cmim: vg = Vgs(hv) + Vgs(lv), so the cascode sources sit near one
*     lv Vgs at full current at every corner. The replica runs from vcc and stays on in
*     power-down: the cascodes and their keep-downs then hold every lv node under them
*     below vg - Vth(hv), at most 1.10 V (figures below).
*   Keep-alive: one finger (12.5 uA) mirrored from the diode into every tail, so that no
*     tail floats at the operating point; the four equal bleeds cancel in the output.
*   Keep-down: a long sg13_lv_nmos (w=0.15u l=10u, gate at vdd) from every cascode
*     source to vss: 1.4 to 3.5 uA each in power-down (slow to fast: a quarter of the rise
*     of the power-down vcc current over the version without them, pi_power.spice). In
*     power-down the bleeds and the DAC carry nothing, and a cascode with no body effect
*     (its p-well at its source) that carries only leakage lets its source rise to about
*     vg - Vth: 1.45 V at slow, and 1.48 V on an off bus
*     switch's gate-to-drain in the enable transient, against the 1.5 V of sg13_lv
*     (pi_power.spice at slow on the cell without the keep-downs; the note "phase_interp:
*     sg13_hv cascodes over the kit card's drain-to-bulk limit"). With a few microamperes a
*     cascode sits a subthreshold Vgs below vg (figures below). At the operating point
*     each adds a few microamperes to a tail, against the tail's 12.5 uA bleed.
*   Power-down (ibias carries no current): the diode, the DAC, the bleeds and the logic's
*     outputs are defined (the DAC gates at vss through the diode, the switches' gates at
*     CMOS levels from the code inputs); the nodes between the cascodes and the off DAC
*     sources settle where the cascodes' subthreshold current meets the keep-downs'
*     microamperes, under vg - Vth(hv); the tails sit at their bases minus the Vbe of that
*     current.
*     No latch, no loop: the DC state is unique.
*   Code logic (static CMOS of sg13_lv, at vdd): k = 4m + l, m = code3 code2, l = code1 code0.
*     G1 = m>=1 = code3+code2, G2 = code3, G3 = code3*code2 (and L1..L3 the same of l);
*     unit j = 4a+c (j = 1..15) goes to bus A when k >= j, i.e. T = G(a+1) + G(a)*L(c), with
*     G0 = L0 = 1 and G4 = 0: one AOI21 and one inverter in each unit.
*     The quadrant decoder is four NOR2 gates on code5, code4 and their complements.
*
* Floorplan (drawn: layout/phase_interp.py places the core, layout/pi_core.py, above the
* DAC, layout/pi_dac.py; their comments give the details and the reasons)
*   - DAC: one array of 9 rows x 17 columns of identical slices (finger plus its two
*     switches) inside a ring of dummy slices; the 8 diode fingers at the centre of the
*     centre row. Seventeen columns, not sixteen, so that a unit of an odd count can have
*     its centroid at the array's centre: every unit's n(j) slices are placed with their
*     centroid at the centre (the script checks it), so a linear gradient moves every
*     unit's current alike and cancels to first order in each step. Each slice keeps its
*     own node u (phase_interp_slice), since a unit's slices lie apart. Bus A and bus B run
*     as a matched, shielded pair along every row. The code logic lies below the array.
*     The keep-alive bleeds, which the earlier plan put in the array's centre row, are in
*     the core beside the cascodes (they belong to phase_interp_core).
*   - Mixing pairs: the +I, +Q, -I, -Q pairs side by side in one row (interleaved, so I and
*     Q pairs see the same surroundings), mirror symmetric about the output pair's centre
*     line; the four clock input lines of equal drawn length with shields; out_p and out_n
*     as a shielded symmetric pair over the eight collectors. The four cascodes and their
*     emitter resistors in the same order below their pairs, with the same tail wires.
*   - The cascode bias replica and its capacitor beside the cascodes; the quadrant decoder
*     in the core's corner away from the output pair.
*   - Five isolation boxes (four cascodes, the replica), each n-well ring and buried layer
*     tied to vcc and each p-well tap to its device's source.
*
* Figures (schematic, the version before the layout, with its estimated loads as ideal
*   capacitors (commit 0fd67f3); nothing extracted; no mismatch). Benches
*   benches/phase_interp/phase_interp_tb.spice (code-phase, 64 codes) and benches/phase_interp/pi_power.spice (power-down and enable), each run by
*   `benches/phase_interp/run_corners.sh RUNDIR CORNER` or `benches/common/kit.sh run DECK
*   CORNER RUNDIR`; the run record "phase_interp: schematic runs at four corners"
*   (2026-12-19/20) has the tables and says which cell version each run had.
*   Code-phase bench, phase after the clk_buf, deg of the 8 GHz period, mean removed:
*     corner     INL   DNL   steps deg     monotonic  swing se V     icc mA          cell
*     slow       7.60  4.63  2.53 .. 10.25 1          0.165 .. 0.225 1.551 .. 1.592  this one
*     typ        3.75  1.97  3.80 .. 7.59  1          0.184 .. 0.252 1.682 .. 1.700  this one
*     fast       4.09  2.38  3.46 .. 8.01  1          0.190 .. 0.259 1.758 .. 1.776  (a)
*     slow_cold  3.81  2.25  3.77 .. 7.87  1          0.196 .. 0.266 1.579 .. 1.596  (b)
*   (a) isolated wells without the keep-downs; (b) the version before, hv bulk at vss (its
*   slow and typ: INL 7.48 and 3.65 deg; (a) at typ 3.72 deg). The code-phase bench was not
*   rerun at fast and slow_cold on this cell.
*   Worst device voltages over every code's operating point and transient (same runs):
*     corner     VBC    VCE    lv |Vgs|,|Vgd|,|Vds|  lv to bulk  hv terminals  hv to bulk
*     slow       0.195  1.009  1.140 (vdd)           0.999       1.019         0.909
*     typ        0.215  1.067  1.200 (vdd)           0.962       0.953         0.891
*     fast (a)   0.217  1.100  0.950                 0.949       0.877         0.863
*   isolation wells reverse-biased by at least 1.38 V (slow); unit source drain at least
*   0.328 V (slow).
*   Power-down (pi_power.spice: every ibias at zero, operating point at all 64 codes, each
*   converged with no option or nodeset) and the enable transient (ibias 0 -> 100 uA, code
*   8, 8 ns), this cell:
*     corner     pd: lv  lv bulk  hv     hv bulk  VCE    icc uA | en: lv  lv bulk  hv     hv bulk  VCE    VBC
*     typ        1.200  1.026    0.886  0.886    0.668  112.4  | 1.200  1.026    0.934  0.934    0.910  0.154
*     slow       1.140  1.102    0.904  0.904    0.558   82.0  | 1.140  1.102    0.904  0.904    0.806  0.118
*     slow_cold  1.140  0.956    0.931  0.931    0.736   85.9  | 1.140  0.957    0.939  0.931    0.975  0.170
*     fast       1.260  0.985    0.903  0.903    0.736  150.8  | 1.260  1.013    1.014  1.014    0.988  0.179
*   lv: the largest lv |Vgs|, |Vgd|, |Vds|, which is vdd here (the keep-downs' and the
*   logic's gates); lv bulk: the cascode sources (the bleeds' and keep-downs' drains);
*   power-down VBC at most 0.001 V; isolation wells reverse-biased by at least 1.27 V
*   (slow, power-down). Without the keep-downs the lv node under a cascode reached 1.449 V
*   in power-down and 1.478 V (an off bus switch's gate to it) in the enable transient at
*   slow (the run record).
*   Least margins over the four corners and all three states, this cell:
*     sg13_lv |Vgs|,|Vgd|,|Vds| (1.5 V): 1.260 V = vdd, margin 0.240 V (fast, power-down)
*     sg13_lv |Vdb|,|Vsb| (1.6 V): 1.102 V, margin 0.498 V (slow, power-down and enable)
*     sg13_hv between terminals (3.0 V): 1.019 V, margin 1.98 V (slow, operating)
*     sg13_hv drain to bulk (1.6 V): 1.014 V, margin 0.586 V (fast, enable)
*     npn13G2 VCE (1.5 V): 1.009 V at slow; 1.100 V (fast) and 1.131 V (slow_cold) in (a), (b)
*     npn13G2 VBC (0.3 V): 0.195 V at slow; 0.231 V (slow_cold) in (b)
*   The vdd current is below 0.6 uA in magnitude at every corner run (code logic only). The
*   ibias nodes charge about 1 pF of gates from 100 uA, so at the end of the 8 ns enable
*   transient the current is still rising (1.39 mA at slow against 1.55 to 1.59 mA steady).
*   INL: one set of counts for every corner; the slow corner keeps the most (7.6 deg), see
*   the note "phase_interp: INL over corners".
*
* Sizes
*   npn Nx=1 (at most 1.6 mA an emitter, below the model's 3 mA, small input capacitance).
*   Loads rl = 185 ohm (rppd w=2u l=1.16u) straight from vcc: 0.3 V at the full 1.6 mA.
*   DAC finger w=0.5u l=1u (the unit diode's density: Vgs 0.56 V fast .. 0.71 V slow hot at
*   12.5 uA a finger), switch fingers w=0.5u l=0.13u; bus switches 4 x 10u/0.13u; cascodes
*   10 x 10u/0.45u sg13_hv_nmos (160 uA a finger at full current), each in an isolation
*   box; keep-downs w=0.15u l=10u sg13_lv_nmos.
*   logic: NMOS w=0.5u..1u, PMOS w=1u..2u, l=0.13u (static gates; speed is not needed).
* Wire loads: none in this netlist. The drawn layout's extraction (Magic, capacitance only,
*   `signoff extract signoff/phase_interp.toml`) gives them; every bench of signoff/obrix.toml
*   and signoff/phase_interp.toml simulates that extracted netlist. The version of this cell
*   before the layout held estimates (5 fF an output, 10 fF a bus, 2 fF a tail); the drawn
*   block has about 21 fF an output and some 450 fF a bus (the run record "phase_interp
*   without its ideal capacitors").

.subckt phase_interp_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends phase_interp_inv

.subckt phase_interp_nor2 a b y vdd vss
xpa m a vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpb y b m vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends phase_interp_nor2

.subckt phase_interp_nand2 a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xna y a m vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnb m b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends phase_interp_nand2

* y = not(a*b + c)
.subckt phase_interp_aoi21 a b c y vdd vss
xpa m a vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpb m b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpc y c m vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xna y a n vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnb n b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnc y c vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends phase_interp_aoi21

* One DAC slice: a source finger (w=0.5u l=1u, a copy of one diode finger, 12.5 uA) and
* its two switches (w=0.5u l=0.13u). Each slice keeps its own node u: in the layout a
* unit's slices lie apart in the array (floorplan below), so their u nodes are not joined.
.subckt phase_interp_slice busa busb t tn nb vss
xsa busa t u vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsb busb tn u vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xs u nb vss vss sg13_lv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends phase_interp_slice

* One DAC unit of n slices: T = a*b + c decides bus A (T = 1) or bus B.
.subckt phase_interp_unit a b c busa busb nb vdd vss n=8
xg a b c tn vdd vss phase_interp_aoi21
xi tn t vdd vss phase_interp_inv
xsl busa busb t tn nb vss phase_interp_slice m={n}
.ends phase_interp_unit

* The mixer core: loads, mixing pairs, cascodes and their bias, keep-alive bleeds, bus
* switches and the quadrant decoder. busa and busb take the DAC's two currents; nb is the
* diode's gate (for the bleeds).
.subckt phase_interp_core i_p i_n q_p q_n code4 code5 busa busb out_p out_n nb vcc vdd vss
* ---- loads: 185 ohm from vcc
xrlp vcc out_p vss rppd w=2u l=1.16u b=0
xrln vcc out_n vss rppd w=2u l=1.16u b=0
* ---- mixing pairs (out_p - out_n follows +I for pi_p, -I for pi_n, and so on), each
*      emitter degenerated by its own rppd (re) into the pair's tail node
xqip1 out_n i_p dip1 vss npn13G2 Nx=1
xqip2 out_p i_n dip2 vss npn13G2 Nx=1
xqin1 out_p i_p din1 vss npn13G2 Nx=1
xqin2 out_n i_n din2 vss npn13G2 Nx=1
xqqp1 out_n q_p dqp1 vss npn13G2 Nx=1
xqqp2 out_p q_n dqp2 vss npn13G2 Nx=1
xqqn1 out_p q_p dqn1 vss npn13G2 Nx=1
xqqn2 out_n q_n dqn2 vss npn13G2 Nx=1
xreip1 dip1 eip vss rppd w=2u l=0.89u b=0
xreip2 dip2 eip vss rppd w=2u l=0.89u b=0
xrein1 din1 ein vss rppd w=2u l=0.89u b=0
xrein2 din2 ein vss rppd w=2u l=0.89u b=0
xreqp1 dqp1 eqp vss rppd w=2u l=0.89u b=0
xreqp2 dqp2 eqp vss rppd w=2u l=0.89u b=0
xreqn1 dqn1 eqn vss rppd w=2u l=0.89u b=0
xreqn2 dqn2 eqn vss rppd w=2u l=0.89u b=0
* ---- cascodes (sg13_hv_nmos, gate at vg): take the tail voltage in every state
xcip eip vg xip xip sg13_hv_nmos w=10u l=0.45u m=10 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xcin ein vg xin xin sg13_hv_nmos w=10u l=0.45u m=10 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xcqp eqp vg xqp xqp sg13_hv_nmos w=10u l=0.45u m=10 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xcqn eqn vg xqn xqn sg13_hv_nmos w=10u l=0.45u m=10 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* ---- cascode gate: rppd from vcc into one hv finger over an 8-finger lv diode
xrg vcc vg vss rppd w=1u l=36u b=0
xhg vg vg vr vr sg13_hv_nmos w=10u l=0.45u m=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xlg vr vr vss vss sg13_lv_nmos w=0.5u l=1u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcg vg vss cap_cmim w=20u l=20u
* ---- supply decoupling: cap_cmim from vcc to vss in the drawn core's empty corner, about
*      450 fF (20 x 15 um at 1.5 fF/um2) beside the rails' own capacitance
xcd vcc vss cap_cmim w=20u l=15u
* ---- keep-alive bleeds: one DAC finger (12.5 uA) into every tail
xbip xip nb vss vss sg13_lv_nmos w=0.5u l=1u m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbin xin nb vss vss sg13_lv_nmos w=0.5u l=1u m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbqp xqp nb vss vss sg13_lv_nmos w=0.5u l=1u m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbqn xqn nb vss vss sg13_lv_nmos w=0.5u l=1u m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* ---- keep-downs: a long sg13_lv_nmos (gate vdd, W/L 0.015) from every cascode source to
*      vss, so that each cascode conducts in power-down (header, "Keep-down")
xkip xip vdd vss vss sg13_lv_nmos w=0.15u l=10u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xkin xin vdd vss vss sg13_lv_nmos w=0.15u l=10u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xkqp xqp vdd vss vss sg13_lv_nmos w=0.15u l=10u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xkqn xqn vdd vss vss sg13_lv_nmos w=0.15u l=10u ad=0.05p as=0.05p pd=0.98u ps=0.98u
* ---- bus switches: quadrant n (sn high) sends bus A and bus B to their tails
*   s0: A->+Q B->+I   s1: A->-I B->+Q   s2: A->-Q B->-I   s3: A->+I B->-Q
xsa0 xqp s0 busa vss sg13_lv_nmos w=10u l=0.13u m=4 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xsb0 xip s0 busb vss sg13_lv_nmos w=10u l=0.13u m=4 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xsa1 xin s1 busa vss sg13_lv_nmos w=10u l=0.13u m=4 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xsb1 xqp s1 busb vss sg13_lv_nmos w=10u l=0.13u m=4 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xsa2 xqn s2 busa vss sg13_lv_nmos w=10u l=0.13u m=4 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xsb2 xin s2 busb vss sg13_lv_nmos w=10u l=0.13u m=4 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xsa3 xip s3 busa vss sg13_lv_nmos w=10u l=0.13u m=4 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xsb3 xqn s3 busb vss sg13_lv_nmos w=10u l=0.13u m=4 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* ---- quadrant decoder
xi4 code4 c4n vdd vss phase_interp_inv
xi5 code5 c5n vdd vss phase_interp_inv
xd0 code5 code4 s0 vdd vss phase_interp_nor2
xd1 code5 c4n s1 vdd vss phase_interp_nor2
xd2 c5n code4 s2 vdd vss phase_interp_nor2
xd3 c5n c4n s3 vdd vss phase_interp_nor2
.ends phase_interp_core

* The current DAC: the bias diode, the thermometer logic and the sixteen units. busa and
* busb carry its two currents to the core; ibias is the diode's gate (the bleeds' too).
.subckt phase_interp_dac code0 code1 code2 code3 busa busb ibias vdd vss
* ---- bias: ibias ends in the diode, 8 fingers of w=0.5u l=1u (12.5 uA a finger)
xmref ibias ibias vss vss sg13_lv_nmos w=0.5u l=1u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcb ibias vss cap_cmim w=10u l=10u
* ---- thermometer row and column signals: G1..G3 of m = code3 code2, L1..L3 of l
xg1 code3 code2 g1n vdd vss phase_interp_nor2
xg1i g1n g1 vdd vss phase_interp_inv
xg3 code3 code2 g3n vdd vss phase_interp_nand2
xg3i g3n g3 vdd vss phase_interp_inv
xl1 code1 code0 l1n vdd vss phase_interp_nor2
xl1i l1n l1 vdd vss phase_interp_inv
xl3 code1 code0 l3n vdd vss phase_interp_nand2
xl3i l3n l3 vdd vss phase_interp_inv
* ---- sixteen DAC units: unit j = 4a+c takes (a b c) = (G(a) L(c) G(a+1));
*      G0 = L0 = vdd, G2 = code3, L2 = code1, G4 = vss; unit 16 is tied to bus B.
*      n = the unit's finger count (12.5 uA a finger; 128 in all)
xu1  vdd  l1   g1   busa busb ibias vdd vss phase_interp_unit n=8
xu2  vdd  code1 g1  busa busb ibias vdd vss phase_interp_unit n=12
xu3  vdd  l3   g1   busa busb ibias vdd vss phase_interp_unit n=8
xu4  g1   vdd  code3 busa busb ibias vdd vss phase_interp_unit n=8
xu5  g1   l1   code3 busa busb ibias vdd vss phase_interp_unit n=6
xu6  g1   code1 code3 busa busb ibias vdd vss phase_interp_unit n=6
xu7  g1   l3   code3 busa busb ibias vdd vss phase_interp_unit n=5
xu8  code3 vdd g3   busa busb ibias vdd vss phase_interp_unit n=4
xu9  code3 l1  g3   busa busb ibias vdd vss phase_interp_unit n=4
xu10 code3 code1 g3 busa busb ibias vdd vss phase_interp_unit n=5
xu11 code3 l3  g3   busa busb ibias vdd vss phase_interp_unit n=6
xu12 g3   vdd  vss  busa busb ibias vdd vss phase_interp_unit n=9
xu13 g3   l1   vss  busa busb ibias vdd vss phase_interp_unit n=11
xu14 g3   code1 vss busa busb ibias vdd vss phase_interp_unit n=14
xu15 g3   l3   vss  busa busb ibias vdd vss phase_interp_unit n=11
xu16 vss  vss  vss  busa busb ibias vdd vss phase_interp_unit n=11
.ends phase_interp_dac

.subckt phase_interp i_p i_n q_p q_n code0 code1 code2 code3 code4 code5 out_p out_n
+ ibias vcc vdd vss
* ---- mixer core
xcore i_p i_n q_p q_n code4 code5 busa busb out_p out_n ibias vcc vdd vss phase_interp_core
* ---- current DAC
xdac code0 code1 code2 code3 busa busb ibias vdd vss phase_interp_dac
.ends phase_interp
