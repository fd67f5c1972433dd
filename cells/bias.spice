* bias: sg13_lv bias generator of the Obrix lane (IHP SG13G2, ngspice 45)
*
* Ports: ib_ctle ib_samp0..3 ib_pi0 ib_pi1 ib_clk0..3 ib_demux0..3 ib_conv0..19
*          thirty-five outputs, each sourcing 100 uA from vdd into one block's ibias pin
*          (a diode-connected sg13_lv_nmos to vss, 0.45 to 0.85 V by the contract)
*        en   vdd-level CMOS; high turns the outputs on, low turns every output off
*        rst  vdd-level CMOS, high in reset: the logic's reset of the demultiplexers'
*             dividers (div_rst_o), which it releases at the instant it raises en
*        rst_div  vdd-level CMOS out, high in reset: the dividers' reset of the four
*             demultiplexers, rst held high from en's rise until the outputs and the
*             blocks' mirror lines have come up ("Divider reset hold", below); it drives
*             the four cml_demux4 rst inputs (about 0.1 pF each) and their line
*        vcc  not used inside (kept for the contract); vdd 1.2 V; vss 0 V
*
* Principle: I = va/R2, with va a fixed fraction of vdd (an rppd divider) and R2 an rppd.
*   A block's CML swing is its tail current times an rppd load, so
*   I x R_load = va x R_load/R2 holds over the resistor corners and over temperature
*   (same material at the same temperature); what is left is va, which follows vdd
*   (+-5 %), and the copies' drain-voltage dependence.
*
* Two parts. The core (divider, reference, amplifier, start-up) runs whenever vdd is up and
* holds the reference gate line pc; en gates only the distribution to the outputs. So the
* lane's enable waits for no loop: when en rises, a 1 mA copy of the reference charges the
* output gate line pb through a PMOS diode, and the outputs are up in about 25 ns
* (benches/bias/bias_startup.spice, below), where the first version, which started its
* loop from pb at vdd on every enable, took 290 to 574 ns.
*
* Topology
*   divider   vdd -- RD1 (20k) -- va -- RD2 (19.94k) -- MDEN (gate at vdd) -- vss:
*             va = 0.5*vdd (0.60 V at 1.2 V); MDEN's 60 ohm is counted in RD2.
*   reference MREF (PMOS, gate pc, one output unit) -- y -- R1 (2k) -- ym -- R2 (6k) -- vss.
*             The loop holds ym = va, so MREF carries va/R2 = 100 uA at typ, and y sits
*             at va x (R1+R2)/R2 = 0.667*vdd = 0.80 V, the level of a block's ibias pin.
*   amplifier NMOS-input OTA: pair M1 (gate ym, drain m) / M2 (gate va, drain pc), PMOS
*             mirror M3 (diode at m) / M4 (into pc), tail MT, self-biased through MTP
*             (gate pc, 1/10 of a unit) and the diode MTD (node nb): 10 uA.  ym up -> M1
*             more current -> M4 pushes pc up -> less current in MREF -> ym down.
*             MCC, twenty output units of PMOS gate capacitance on pc, makes the dominant
*             pole that the 35 output gates made in the first version, so the loop keeps
*             its characterised gain and phase margin.
*   start-up  MS1 (weak PMOS, always on) pulls s up while y is low; MS3 (gate s) then
*             pulls pc down until y rises and MS2 (gate y) pulls s back to vss.  With vdd
*             up the core has no zero-current state: pc at vdd leaves y at vss, so MS3 is
*             on.  In operation only MS1's small current flows (w=0.5u l=10u against MS2).
*   copy      MCP (a unit on pc) -- RCP (1.5k) -- nbn: MND, an NMOS diode (its source
*             through MDUM, the on-drop of the enable switch), makes the line nbn.  RCP
*             puts MCP's drain near MREF's (0.62 + 0.15 V against y = 0.80 V).
*   outputs   MNS (ten times MND, gate nbn) -- MNE (enable switch, gate en) -- vss sinks
*             1 mA from pb; MPD, a PMOS diode of ten output units, sets pb = its gate
*             voltage at 1 mA, i.e. an output unit's at 100 uA; the 35 outputs (one unit
*             each, gate pb) copy it.  pb is driven by MPD's 1/gm (about 70 ohm), not by the
*             amplifier, which is what makes the enable fast.
*   enable    en low: MNE off (no current into MPD), MPU pulls pb to vdd, so every output
*             and MPD sit at Vgs 0 and each ibias pin carries no current (0.23 nA typ,
*             3.2 nA slow, bias_dc.spice).  The core keeps running: 0.21 to 0.30 mA from
*             vdd with en low.  Every gate is driven in both states: no node floats.
*   reset hold rst_div = rst or not rdy.  A demultiplexer's dividers take their order from
*             the first edges of the pair's shared first divider, so their reset must stay
*             high until their tails, their reset sinks and their clock carry current
*             (cells/cml_demux4.spice, rst); the logic releases rst at the instant it
*             raises en (rtl/obrix_ctrl.sv), when none of them does.  The timer: MTI, one
*             5 um finger of an output unit on pb, charges CT from vss; it carries current
*             only as pb comes down, so the time counts from the outputs' own rise, and it
*             scales with the output current as the blocks' lines do.  MTR (gate en_b =
*             not en) holds CT at vss while en is low.  A Schmitt trigger (XSP1..3,
*             XSN1..3) turns tc's slow ramp into one edge, rdy_b falling; the NOR XRP/XRN
*             gives rel = not (rst or rdy_b), and three inverters (r1, r2, XOP/XON) drive
*             rst_div = not rel with a fast edge (the demultiplexers' reset wants one).  en
*             falling resets the timer and raises rst_div again within half a
*             nanosecond; rst rising raises it at once.
*
* Operating point (schematic; benches/bias/bias_dc.spice, all 35 outputs into w=2u l=1u
*   diode NMOS at 0.80 V): va = ym = 0.600 V, y = 0.800 V, pc = 0.683 V, pb = 0.683 V,
*   nbn = 0.62 V, 100.2 uA in each output at typ; 4.77 mA from vdd in all (3.66 mA in the
*   first version: the 1 mA of MPD and the 100 uA of the copy are the price of the fast
*   enable).
*   Output current over the corners (same deck): 100.2 uA typ, 82.1 slow, 84.7 slow_cold,
*   121.8 fast; I times a probe rppd at the same corner, normalised to typ: 1.000, 0.904,
*   0.920, 1.098 (first version 0.925, 0.944, 1.071: the copy through MCP, MND, MNS and
*   MPD adds their drain-voltage differences over the corners; still inside +-10 %).
*   Loop gain and phase margin: not rerun with MCC in place of the output gates (the
*   first version's scratch loop-break run gave 62 to 70 dB and 87 to 88 degrees with the
*   same capacitance on its gate line); the start-up runs below settle without ringing.
*
* Start-up and enable (benches/bias/bias_startup.spice: vdd and vcc ramp from 0 in 1 us
*   with en tied to vdd, en falls at 6 us and rises at 8 us with 50 ps edges; 35 diode
*   loads with 20 fF of line; within 1 % of the final current):
*     after the supply ramp ends:  41 ns typ, 147 ns slow, 33 ns slow_cold, 20 ns fast
*     after en rises (supplies up): 25 ns typ, 30 ns slow, 26 ns slow_cold, 21 ns fast
*   (the lane pays the second one in every run); peak 3 % over the final current; no
*   zero-current state at any corner.  The enable time is MNS's 1 mA slewing pb's
*   capacitance (36 output units and MPD, about 50 pF) by 0.5 V, then MPD's 1/gm settling.
*
* Divider reset hold (benches/bias/bias_startup.spice, the same run: rst the complement of
*   en through 100 ohm, 0.44 pF on rst_div for the four demultiplexers' rst and the line;
*   rst_div's fall through 0.55 V):
*     after en rises: 42.5 ns typ, 53.3 ns slow, 52.8 ns slow_cold, 33.5 ns fast (the deck's
*     0.5 ns step; in the lane's clocked runs 42.8, 53.6, 53.2 and 34.0 ns)
*     rst_div back up after en falls: 0.29, 0.40, 0.38, 0.22 ns
*   In the lane the blocks' mirror lines (the demultiplexers' ibias and nb1, the clock
*   buffers', the interpolators') came within 2 mV of their level 32.7 to 34.0 ns (typ),
*   36.1 to 44.3 ns (slow), 29.3 to 36.2 ns (slow_cold) and 23.4 to 27.4 ns (fast) after en
*   rose (the lane's deck with en rising and the clocks still, 80 ns, schematic,
*   2026-12-22; the samplers' line, which the order does not need, 48.6 to 72.3 ns).  CT
*   (12 um square, about 216 fF) sets the release 6 to 9 ns after the last of those lines
*   at typ, slow and fast and 17 ns at slow_cold.  With the supplies ramping and en and rst
*   already at their running levels (as this bench starts; the logic holds rst high until
*   the supplies are up) rst_div fell during the ramp.
*
* Device limits: every node lies between vss and vdd (at most 1.26 V at fast), so no
*   terminal pair passes 1.5 V; worst margins in the start-up deck (obrix-meas stress over
*   the whole run, with the reset hold, 2026-12-22): 70 mV at fast (XSN3, Vgs -1.43 V as en
*   falls and MTR empties CT), 158 mV typ, 225 mV slow, 228 mV slow_cold (XB2P and XB2N, Vgd
*   at rst_div's release, the output's edge coupled back into r2).
*
* Sizes and their reasons
*   Outputs, MREF, MCP, MCC units: w=80u l=1u as 16 fingers of 5 um (the kit's valid
*     finger width is 0.15 to 10 um).  An output must stay in saturation down to
*     |Vds| = 0.24 V (0.9 V at vdd 1.14 V): at 100 uA this unit keeps its current within
*     -4.6 % and +2.0 % of its value at |Vds| 0.5 V from 0.22 V to 0.84 V at slow (first
*     version's characterisation); 40u/1u loses 7.5 % at 0.22 V.
*   MPD: ten output units (800u/1u, 160 fingers) at ten times the current: pb equals a
*     unit's gate voltage at 100 uA.  MNS: ten MND units (80u/2u, 20 fingers).
*   MND: w=8u l=2u: Vgs 0.59 to 0.67 V at 100 uA over the corners, so MCP's drain (nbn plus
*     RCP's 0.15 V) sits near MREF's.  MNE 40u/0.13u and MDUM 4u/0.13u: 11 mV at their
*     currents, the same in both.  MPU w=4u l=0.13u.
*   Reset hold: MTI w=5u l=1u (1/16 of an output, 6.3 uA at typ once pb is down); CT cap_cmim
*     12u x 12u, the release time above; MTR 1u/0.13u; en_b inverter 1u/0.5u; Schmitt
*     PMOS 2u, NMOS 1u, feedback 1u (l=0.13u); NOR PMOS 4u in series, NMOS 1u; then the
*     inverters r1 (2u/1u), r2 (8u/4u) and the output XOP 4 x 10u, XON 2 x 10u (l=0.13u,
*     twice the demultiplexers' own first reset inverter) for 0.44 pF: in the lane at fast
*     rst_div falls from 1.0 to 0.15 V in 77 ps.  The demultiplexers' steering switches
*     (gate rst) let go of their mirrors' drains before their tails' series switches (gate
*     rst_b, one inverter later) conduct, so a slow fall leaves a gap: with the NOR straight
*     into a 2 x 10u / 10u output rst_div fell in about 200 ps and at the release an even
*     second divider's slave latch swung to VBC 0.309 V, over its 0.3 V; with r1 and a
*     6u/3u r2 before that output, 171 ps and 0.280 V; with this chain 0.274 V (the lane at
*     fast to 35.2 ns, docs/notes/lane-start-divider-order.md).
*   MTP: w=8u l=1u (ng=2), the output's density at 10 uA.  MTD, MT: w=8u l=2u (ng=2).
*   M1, M2: w=10u l=1u (ng=2), weak inversion at 5 uA.  M3, M4: w=4u l=1u.
*   R1, R2, RCP: w=4u (precision; heads 8.75 ohm an end).  RD1, RD2: w=2u.
*   MDEN: w=10u l=0.13u (60 ohm).  MS1 w=0.5u l=10u, MS2 w=2u l=1u, MS3 w=1u l=1u.
*   Junction areas: single-finger devices ad=as=w*0.34u, pd=ps=2*(w+0.34u); multi-finger
*     devices the kit's own stripe formula (z1 0.34u outer, z2 0.38u inner stripes).
*
* Estimated wire loads (plain C, estimates only): 100 fF on the pb line that runs past the
* 35 output devices, 5 fF on pc and nbn, 2 fF on each inner node.  The lines from the
* outputs to the blocks belong to the level (levels/lane.spice).

.subckt bias ib_ctle ib_samp0 ib_samp1 ib_samp2 ib_samp3 ib_pi0 ib_pi1 ib_clk0 ib_clk1
+ ib_clk2 ib_clk3 ib_demux0 ib_demux1 ib_demux2 ib_demux3 ib_conv0 ib_conv1 ib_conv2
+ ib_conv3 ib_conv4 ib_conv5 ib_conv6 ib_conv7 ib_conv8 ib_conv9 ib_conv10 ib_conv11
+ ib_conv12 ib_conv13 ib_conv14 ib_conv15 ib_conv16 ib_conv17 ib_conv18 ib_conv19 en rst
+ rst_div vcc vdd vss

* ---- core (on whenever vdd is up)
* divider: va = 0.5*vdd (MDEN, gate at vdd, is the 60 ohm counted in RD2)
XRD1 vdd va vss rppd w=2u l=154.04u b=0
XRD2 va nd vss rppd w=2u l=153.57u b=0
XMDEN nd vdd vss vss sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u

* reference branch: I = va/R2 in MREF, gate line pc
XMREF y pc vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XR1 y ym vss rppd w=4u l=30.55u b=0
XR2 ym vss vss rppd w=4u l=92.18u b=0

* amplifier (NMOS input, output = pc) and its self-biased tail
XM1 m ym t vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XM2 pc va t vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XM3 m m vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM4 pc m vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMT t nb vss vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMTP nb pc vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMTD nb nb vss vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* loop compensation: PMOS gate capacitance on pc, twenty output units' worth (the pole
* that the 35 output gates made on the line in the first version)
XMCC vdd pc vdd vdd sg13_lv_pmos w=80u l=1u ng=16 m=20 ad=15.2p as=16.7p pd=86.08u ps=96.68u

* start-up: MS1 (weak, always on) pulls s up while y is low; MS3 then pulls pc down
* until y rises and MS2 pulls s back to vss
XMS1 s vss vdd vdd sg13_lv_pmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS2 s y vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS3 pc s vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* copy of the reference into an NMOS line nbn (MDUM: the same switch drop as MNE)
XMCP ncp pc vdd vdd sg13_lv_pmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
XRCP ncp nbn vss rppd w=4u l=22.84u b=0
XMND nbn nbn ndum vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMDUM ndum vdd vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ---- gated distribution (en)
* ten times the reference from MNS (through the enable switch MNE) into the PMOS diode
* MPD, whose gate and drain are the output line pb: pb is driven by MPD's 1/gm
XMNS pb nbn nse vss sg13_lv_nmos w=80u l=2u ng=20 ad=15.2p as=16.4p pd=87.6u ps=96.2u
XMNE nse en vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
XMPD pb pb vdd vdd sg13_lv_pmos w=800u l=1u ng=160 ad=152p as=153.5p pd=860.8u ps=871.4u
* en low: MPU holds pb at vdd, every output off at Vgs 0
XMPU pb en vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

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

* ---- divider reset hold: rst_div = rst or not rdy
* en_b = not en
XENP en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XENN en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* timer: MTI (one 5 um finger of an output unit, gate pb: 1/16 of an output's current once pb
* has come down) charges CT from vss; MTR holds CT at vss while en is low
XMTI tc pb vdd vdd sg13_lv_pmos w=5u l=1u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XCT tc vss cap_cmim w=12u l=12u
XMTR tc en_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Schmitt trigger on tc: rdy_b falls when tc rises through its upper threshold
XSP1 sp tc vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSP2 rdy_b tc sp vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSP3 sp rdy_b vss vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSN2 rdy_b tc sn vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSN1 sn tc vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSN3 sn rdy_b vdd vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* rel = not (rst or rdy_b): high once the logic has released rst and the timer has run
XRP1 rp rst vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRP2 rel rdy_b rp vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRN1 rel rst vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRN2 rel rdy_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* the output: rst_div = not rel through three inverters tapered by about four (r1, r2, then
* the output stage, twice the demultiplexers' own first reset inverter for the four of
* them), so that rst_div falls about as fast as the logic's driver made it
XB1P r1 rel vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XB1N r1 rel vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XB2P r2 r1 vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XB2N r2 r1 vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XOP rst_div r2 vdd vdd sg13_lv_pmos w=10u l=0.13u m=4 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XON rst_div r2 vss vss sg13_lv_nmos w=10u l=0.13u m=2 ad=3.4p as=3.4p pd=20.68u ps=20.68u
CW_TC tc vss 2f
CW_REL rel vss 2f
CW_R1 r1 vss 2f
CW_R2 r2 vss 5f

* estimated wire capacitance
CW_PB pb vss 100f
CW_PC pc vss 5f
CW_NBN nbn vss 5f
CW_NCP ncp vss 2f
CW_Y y vss 2f
CW_YM ym vss 2f
CW_VA va vss 2f
CW_T t vss 2f
CW_M m vss 2f
CW_NB nb vss 2f
CW_S s vss 2f

.ends bias
