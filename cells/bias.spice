* bias: sg13_lv bias generator of the Obrix lane (IHP SG13G2, ngspice 45)
*
* Ports: ib_ctle ib_samp0..3 ib_pi0 ib_pi1 ib_clk0..3 ib_demux0..3 ib_conv0..19
*          thirty-five outputs, each sourcing 100 uA from vdd into one block's ibias pin
*          (a diode-connected sg13_lv_nmos to vss, 0.45 to 0.85 V by the contract)
*        en   vdd-level CMOS; high turns the generator on, low turns every output off
*        vcc  not used inside (kept for the contract); vdd 1.2 V; vss 0 V
*
* Principle: I = va/R2, with va a fixed fraction of vdd (an rppd divider) and R2 an rppd.
*   A block's CML swing is its tail current times an rppd load, so
*   I x R_load = va x R_load/R2 holds over the resistor corners and over temperature
*   (same material at the same temperature); what is left is va, which follows vdd
*   (+-5 %), and the output's drain-voltage dependence.
*
* Topology
*   divider   vdd -- RD1 (20k) -- va -- RD2 (19.94k) -- MDEN (gate en) -- vss:
*             va = 0.5*vdd (0.60 V at 1.2 V); MDEN's 60 ohm is counted in RD2.
*   reference MREF (PMOS, gate pb, one output unit) -- y -- R1 (2k) -- ym -- R2 (6k) -- vss.
*             The loop holds ym = va, so MREF carries va/R2 = 100 uA at typ, and y sits
*             at va x (R1+R2)/R2 = 0.667*vdd = 0.80 V, the level of a block's ibias pin:
*             MREF and the outputs see nearly the same drain voltage and copy 1:1.
*             Tapping ym below y keeps the amplifier's input at 0.5*vdd, where its NMOS
*             pair has room under pb.
*   amplifier NMOS-input OTA: pair M1 (gate ym, drain m) / M2 (gate va, drain pb), PMOS
*             mirror M3 (diode at m) / M4 (into pb), tail MT.  Its output is pb, the gate
*             line of MREF and of all 35 outputs (36 gates of 80u x 1u), which makes the
*             loop's dominant pole.  ym up -> M1 more current -> M4 pushes pb up -> less
*             current in MREF -> ym down: negative feedback.  The tail is self-biased:
*             MTP (gate pb, 1/10 of an output unit) feeds the diode MTD (node nb) that
*             MT mirrors, so the OTA runs at 10 uA, a tenth of the output current.
*   start-up  with pb at vdd (all off) the loop could stay dead.  MS1 (weak PMOS, gate
*             en_b) pulls s up while y is low; MS3 (gate s) then pulls pb down until y
*             rises and MS2 (gate y) pulls s back to vss, which turns MS3 off.  In
*             operation only MS1's small current flows (w=0.5u l=10u against MS2).
*   enable    INV (MIP/MIN) makes en_b.  en low: MPU pulls pb to vdd (every output, MREF
*             and MTP off at Vgs 0), MMPU pulls m to vdd, MNBOFF pulls nb to vss, MSOFF
*             pulls s to vss and MS1 is off, MDEN opens the divider (va rises to vdd
*             through RD1, no current); y and ym sit at vss through R1 and R2.  Every gate
*             is driven.
*
* Operating point (typ, vdd 1.2 V, schematic; benches/bias/bias_dc.spice at typ with
*   all 35 outputs into w=2u l=1u diode NMOS, which sit at 0.80 V): va = ym = 0.600 V,
*   y = 0.800 V, pb = 0.683 V (vdd - 0.52 V), 100.2 uA in MREF and in each output,
*   10 uA in the OTA and 10 uA in MTP, 30 uA in the divider; 3.66 mA from vdd in all.
*   Output current over the corners (same deck): 100.2 uA typ, 83.9 slow, 86.8 slow_cold,
*   118.8 fast; I times a probe rppd at the same corner, normalised to typ: 1.000, 0.925,
*   0.944, 1.071.  Loop gain 62 to 70 dB, unity gain 2.3 to 5.0 MHz with 87 to 88
*   degrees of phase margin (a scratch loop-break run at M1's gate, not kept as a
*   bench: the break has to sit inside the cell).
*
* Sizes and their reasons
*   Outputs and MREF: w=80u l=1u as 16 fingers of 5 um (the kit's valid finger width
*     is 0.15 to 10 um).  An output must stay in saturation down to |Vds| = 0.24 V
*     (0.9 V at vdd 1.14 V).  At 100 uA this unit keeps its current within -4.6 % and
*     +2.0 % of its value at |Vds| 0.5 V from 0.22 V to 0.84 V at slow; 40u/1u loses
*     7.5 % at 0.22 V, and 160u/2u gains about 1 % for four times the gate area.
*   MTP: w=8u l=1u (ng=2), the output's density at 10 uA.  MTD, MT: w=8u l=2u (ng=2),
*     10 uA with a saturation voltage near 0.1 V: the pair's sources sit near 0.3 V.
*   M1, M2: w=10u l=1u (ng=2), weak inversion at 5 uA, Vgs about 0.3 V.
*   M3, M4: w=4u l=1u, the output's current density at 5 uA, so m sits at pb's level
*     (no systematic offset from the mirror).
*   R1, R2: w=4u (precision; heads 8.75 ohm an end).  RD1, RD2: w=2u.
*   MDEN: w=10u l=0.13u (60 ohm).  MPU, MMPU: w=2u l=0.13u.  MS1 w=0.5u l=10u, MS2
*     w=2u l=1u, MS3 w=1u l=1u, MNBOFF and MSOFF w=0.5u l=0.13u; inverter 1u/0.13u
*     PMOS and 0.5u/0.13u NMOS.
*   Junction areas: single-finger devices ad=as=w*0.34u, pd=ps=2*(w+0.34u); multi-finger
*     devices the kit's own stripe formula (z1 0.34u outer, z2 0.38u inner stripes).
*
* Estimated wire loads (plain C, estimates only): 100 fF on the pb line that runs past the
* 35 output devices, 2 fF on each inner node.  The lines from the outputs to the blocks
* belong to the level (levels/lane.spice).

.subckt bias ib_ctle ib_samp0 ib_samp1 ib_samp2 ib_samp3 ib_pi0 ib_pi1 ib_clk0 ib_clk1
+ ib_clk2 ib_clk3 ib_demux0 ib_demux1 ib_demux2 ib_demux3 ib_conv0 ib_conv1 ib_conv2
+ ib_conv3 ib_conv4 ib_conv5 ib_conv6 ib_conv7 ib_conv8 ib_conv9 ib_conv10 ib_conv11
+ ib_conv12 ib_conv13 ib_conv14 ib_conv15 ib_conv16 ib_conv17 ib_conv18 ib_conv19 en vcc
+ vdd vss

* enable inverter
XMIP en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIN en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* divider: va = 0.5*vdd
XRD1 vdd va vss rppd w=2u l=154.04u b=0
XRD2 va nd vss rppd w=2u l=153.57u b=0
XMDEN nd en vss vss sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u

* reference branch: I = va/R2
XMREF y pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XR1 y ym vss rppd w=4u l=30.55u b=0
XR2 ym vss vss rppd w=4u l=92.18u b=0

* amplifier (NMOS input, output = pb) and its self-biased tail
XM1 m ym t vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XM2 pb va t vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XM3 m m vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM4 pb m vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMT t nb vss vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMTP nb pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMTD nb nb vss vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* start-up
XMS1 s en_b vdd vdd sg13_lv_pmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS2 s y vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS3 pb s vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* enable: off state
XMPU pb en vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMMPU m en vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMNBOFF nb en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMSOFF s en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* outputs: one unit each
XO_CTLE ib_ctle pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_SAMP0 ib_samp0 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_SAMP1 ib_samp1 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_SAMP2 ib_samp2 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_SAMP3 ib_samp3 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_PI0 ib_pi0 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_PI1 ib_pi1 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_CLK0 ib_clk0 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_CLK1 ib_clk1 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_CLK2 ib_clk2 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_CLK3 ib_clk3 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_DEMUX0 ib_demux0 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_DEMUX1 ib_demux1 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_DEMUX2 ib_demux2 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_DEMUX3 ib_demux3 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_CONV0 ib_conv0 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_CONV1 ib_conv1 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_CONV2 ib_conv2 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_CONV3 ib_conv3 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_CONV4 ib_conv4 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_CONV5 ib_conv5 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_CONV6 ib_conv6 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_CONV7 ib_conv7 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_CONV8 ib_conv8 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_CONV9 ib_conv9 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_CONV10 ib_conv10 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_CONV11 ib_conv11 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_CONV12 ib_conv12 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_CONV13 ib_conv13 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_CONV14 ib_conv14 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_CONV15 ib_conv15 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_CONV16 ib_conv16 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_CONV17 ib_conv17 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_CONV18 ib_conv18 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XO_CONV19 ib_conv19 pb vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u

* estimated wire capacitance
CW_PB pb vss 100f
CW_Y y vss 2f
CW_YM ym vss 2f
CW_VA va vss 2f
CW_T t vss 2f
CW_M m vss 2f
CW_NB nb vss 2f
CW_S s vss 2f

.ends bias
