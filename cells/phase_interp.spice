* phase_interp: CML phase interpolator, 8 GHz I/Q clocks, 64 codes a period
* (npn13G2 mixing pairs at vcc 2.5 V; sg13_lv current DAC, switches and code logic at vdd)
*
* Topology
*   Four emitter-degenerated npn13G2 differential pairs share one pair of load resistors:
*     +I, -I (inputs crossed), +Q, -Q. Their tail currents are the weights of the sum
*     out = wI*(+-I) + wQ*(+-Q), with wI + wQ = the whole DAC current at every code, so the
*     load current and the output common mode stay fixed.
*   A 16-unit thermometer current DAC (about 100 uA a unit, mirrored from ibias) puts
*     units 1..k on bus A and units k+1..16 on bus B, where k = code3..code0 (0..15).
*     Unit 16 never decodes to bus A, so bus B always keeps at least one unit.
*   Eight bus switches send bus A and bus B to two of the four pair tails, chosen by the
*     quadrant (code5 code4); each tail has an always-on cascode NMOS (gate at vdd) between
*     its switches and the pair:
*       quadrant 0 (codes  0..15): A -> +Q, B -> +I   out = B*I  + A*Q
*       quadrant 1 (codes 16..31): A -> -I, B -> +Q   out = B*Q  - A*I
*       quadrant 2 (codes 32..47): A -> -Q, B -> -I   out = -B*I - A*Q
*       quadrant 3 (codes 48..63): A -> +I, B -> -Q   out = -B*Q + A*I
*     With Q lagging I by 90 degrees each code step delays the output, and 15 -> 16,
*     31 -> 32, 47 -> 48 and 63 -> 0 are one-unit steps like the others: bus A swaps its
*     role at each quadrant edge exactly when k wraps from 15 to 0. Code 0 is +I, 16 is +Q,
*     32 is -I, 48 is -Q.
*   Unequal units straighten the phase curve. Since bus A always holds units 1..k, the
*     step from code k-1 to k (in every quadrant alike) moves unit k alone, so each unit's
*     size sets one step. With equal units the phase of two mixed, nearly square clocks
*     bunches near I and Q (steps 1.8 to 15 deg without degeneration, 3.1 to 10.5 deg with
*     it, benches/phase_interp at typ); the unit sizes ws (1 = 4u/1u = 100 uA) below were
*     fitted to the measured curve (in two passes, at typ), from 0.62 in the middle of
*     the quadrant to 1.59 near its end
*     (the curve is not symmetric: the waveforms settle faster than they start).
*     Their sum is 16.
*   Degeneration: 150 ohm (rppd w=2u l=0.89u) in each emitter makes a pair's current
*     follow its input edge (about 30 ps) instead of switching in some 10 ps, which
*     roughly halves the phase curve's bunching before the unit sizes straighten the rest.
*   Keep-alive: about 5 uA into every tail (w=0.4u l=2u mirrors of the diode), so that no
*     tail or emitter node floats; the four equal bleeds cancel in the output.
*   Code logic (static CMOS of sg13_lv, at vdd): k = 4m + l, m = code3 code2, l = code1 code0.
*     G1 = m>=1 = code3+code2, G2 = code3, G3 = code3*code2 (and L1..L3 the same of l);
*     unit j = 4a+c (j = 1..15) goes to bus A when k >= j, i.e. T = G(a+1) + G(a)*L(c), with
*     G0 = L0 = 1 and G4 = 0: one AOI21 and one inverter in each unit (a regular array of
*     sixteen unit cells: gate, inverter, two switches, source).
*     The quadrant decoder is four NOR2 gates on code5, code4 and their complements.
*
* Operating point (typ; figures of the schematic from benches/phase_interp)
*   DAC 1.6 mA nominal. Loads rl = 185 ohm (w=2u l=1.16u) straight from vcc: output
*   common mode about vcc-0.14 V; single-ended swing at 8 GHz about 0.21 V at codes 0, 16,
*   32, 48 and up to 0.28 V between them (the degenerated +I pair at full current does
*   not switch completely on a 0.26 V input; between I and Q the two clocks add).
*   Pair tails at the input high level minus Vbe and the degeneration drop (1.1 to 1.6 V
*   over corners); cascode sources at vdd minus Vgs (0.4 to 0.7 V); unit sources' drains
*   at 0.3 V or more.
*   Device voltages: VBC of a pair = its input's high level (vcc-0.064 V from clk_buf)
*   minus its collector's low level, below 0.3 V. The cascodes keep every switch's drain
*   below about 0.9 V; a cascode whose tail carries only the bleed has its drain near the
*   inputs' high level minus about 0.7 V, so its |Vds| stays near 1.2 V.
*   Current from vcc: about 1.6 mA (budget 8 mA); vdd carries the gates' leakage and the
*   code edges only.
* Sizes
*   npn Nx=1 (at most 1.6 mA an emitter, fT about 300 GHz, small input capacitance).
*   unit source w=4u*ws l=1u (the diode: w=4u l=1u at 100 uA, Vgs 0.56 V fast .. 0.71 V
*   slow hot); unit switches w=4u*ws l=0.13u; bus switches 4 x 10u/0.13u, cascodes
*   6 x 10u/0.13u (lv MOS at most 10 um a device): drops small enough that the unit
*   sources stay in saturation at slow_cold (drain 0.30 V at the least).
*   logic: NMOS w=0.5u..1u, PMOS w=1u..2u, l=0.13u (static gates; speed is not needed).
* Estimated wire loads in the netlist: 5 fF on each output (eight collectors), 10 fF on
*   each bus (it runs along the sixteen units), 2 fF on each tail and cascode node.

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

* One DAC unit: T = a*b + c decides bus A (T = 1) or bus B; the source is a copy of the
* ibias diode (w=4u l=1u), scaled by ws (1 = 100 uA).
.subckt phase_interp_unit a b c busa busb nb vdd vss ws=1
xg a b c tn vdd vss phase_interp_aoi21
xi tn t vdd vss phase_interp_inv
xsa busa t u vss sg13_lv_nmos w={4u*ws} l=0.13u ad={4u*ws*0.34u} as={4u*ws*0.34u}
+ pd={2*(4u*ws+0.34u)} ps={2*(4u*ws+0.34u)}
xsb busb tn u vss sg13_lv_nmos w={4u*ws} l=0.13u ad={4u*ws*0.34u} as={4u*ws*0.34u}
+ pd={2*(4u*ws+0.34u)} ps={2*(4u*ws+0.34u)}
xs u nb vss vss sg13_lv_nmos w={4u*ws} l=1u ad={4u*ws*0.34u} as={4u*ws*0.34u}
+ pd={2*(4u*ws+0.34u)} ps={2*(4u*ws+0.34u)}
.ends phase_interp_unit

.subckt phase_interp i_p i_n q_p q_n code0 code1 code2 code3 code4 code5 out_p out_n
+ ibias vcc vdd vss
* ---- bias: ibias ends in the diode; each unit mirrors it in the ratio ws
xmref ibias ibias vss vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcb ibias vss cap_cmim w=10u l=10u
* ---- loads: 185 ohm from vcc (0.3 V at the full 1.6 mA, about 0.21..0.28 V at 8 GHz)
xrlp vcc out_p vss rppd w=2u l=1.16u b=0
xrln vcc out_n vss rppd w=2u l=1.16u b=0
cwop out_p vss 5f
cwon out_n vss 5f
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
* ---- cascodes (gate at vdd): keep the switches' drains low
xcip eip vdd xip vss sg13_lv_nmos w=10u l=0.13u m=6 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xcin ein vdd xin vss sg13_lv_nmos w=10u l=0.13u m=6 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xcqp eqp vdd xqp vss sg13_lv_nmos w=10u l=0.13u m=6 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xcqn eqn vdd xqn vss sg13_lv_nmos w=10u l=0.13u m=6 ad=3.4p as=3.4p pd=20.68u ps=20.68u
cwip eip vss 2f
cwin ein vss 2f
cwqp eqp vss 2f
cwqn eqn vss 2f
* keep-alive bleeds, about 5 uA into every tail from the ibias mirror (w/l 1/20 of the
* diode's): no tail ever floats, and the four equal bleeds cancel in the output
xbip xip ibias vss vss sg13_lv_nmos w=0.4u l=2u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xbin xin ibias vss vss sg13_lv_nmos w=0.4u l=2u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xbqp xqp ibias vss vss sg13_lv_nmos w=0.4u l=2u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xbqn xqn ibias vss vss sg13_lv_nmos w=0.4u l=2u ad=0.136p as=0.136p pd=1.48u ps=1.48u
cwxip xip vss 2f
cwxin xin vss 2f
cwxqp xqp vss 2f
cwxqn xqn vss 2f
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
cwba busa vss 10f
cwbb busb vss 10f
* ---- quadrant decoder
xi4 code4 c4n vdd vss phase_interp_inv
xi5 code5 c5n vdd vss phase_interp_inv
xd0 code5 code4 s0 vdd vss phase_interp_nor2
xd1 code5 c4n s1 vdd vss phase_interp_nor2
xd2 c5n code4 s2 vdd vss phase_interp_nor2
xd3 c5n c4n s3 vdd vss phase_interp_nor2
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
*      G0 = L0 = vdd, G2 = code3, L2 = code1, G4 = vss; unit 16 is tied to bus B
xu1  vdd  l1   g1   busa busb ibias vdd vss phase_interp_unit ws=1.2900
xu2  vdd  code1 g1  busa busb ibias vdd vss phase_interp_unit ws=1.2125
xu3  vdd  l3   g1   busa busb ibias vdd vss phase_interp_unit ws=1.0500
xu4  g1   vdd  code3 busa busb ibias vdd vss phase_interp_unit ws=0.8850
xu5  g1   l1   code3 busa busb ibias vdd vss phase_interp_unit ws=0.7500
xu6  g1   code1 code3 busa busb ibias vdd vss phase_interp_unit ws=0.6625
xu7  g1   l3   code3 busa busb ibias vdd vss phase_interp_unit ws=0.6175
xu8  code3 vdd g3   busa busb ibias vdd vss phase_interp_unit ws=0.6175
xu9  code3 l1  g3   busa busb ibias vdd vss phase_interp_unit ws=0.6425
xu10 code3 code1 g3 busa busb ibias vdd vss phase_interp_unit ws=0.7075
xu11 code3 l3  g3   busa busb ibias vdd vss phase_interp_unit ws=0.8125
xu12 g3   vdd  vss  busa busb ibias vdd vss phase_interp_unit ws=0.9900
xu13 g3   l1   vss  busa busb ibias vdd vss phase_interp_unit ws=1.2400
xu14 g3   code1 vss busa busb ibias vdd vss phase_interp_unit ws=1.4750
xu15 g3   l3   vss  busa busb ibias vdd vss phase_interp_unit ws=1.5900
xu16 vss  vss  vss  busa busb ibias vdd vss phase_interp_unit ws=1.4575
.ends phase_interp
