* rx_term: receiver pad side of the Obrix lane (IHP SG13G2, ngspice 45)
*
* Ports: pad_p pad_n   bond pads, fed AC-coupled from the channel (board capacitors)
*        out_p out_n   to the CTLE input bases; sit at the termination's common mode
*        cal           vdd-level CMOS; high shorts out_p to out_n for offset calibration
*        vcc vdd vss   2.5 V, 1.2 V, 0 V (vdd is not used inside; kept for the contract)
*
* Topology
*   pad_x: diodevdd_2kv to vcc (the pad sits near 1.75 V, so the up-diode goes to vcc),
*          diodevss_2kv to vss, and CPAD_x, the pad's estimated capacitance.
*   pad_x -- RT_x (50 ohm rppd) -- cm: 100 ohm differential termination with a centre tap.
*   pad_x -- RS_x (10 ohm rppd strap) -- out_x: the CTLE bases and the calibration switch
*          hang behind a short strap, so that with cal high the strap and the switch form
*          a divider that lowers the residual at out (see below).
*   cm:    rppd divider vcc -- RC1 (6k) -- cm -- RC2 (3.6k) -- vcas -- RC3 (10.4k) -- vss,
*          cm = 0.70*vcc (1.75 V at 2.5 V), vcas = 0.52*vcc (1.30 V), 125 uA at typ.
*          CCM (cap_cmim 36u x 36u, 1.94 pF) makes the common mode low-impedance at
*          high frequency (82 ohm at 1 GHz in series with the 25 ohm of the two halves;
*          4.2 kohm divider resistance at DC).
*   switch: two sg13_lv_pmos halves in parallel, drain and source swapped between them so
*          that out_p and out_n see the same junction area; n-well (bulk) tied to cm, so
*          the bulk sits at the channel's potential and |Vgb| equals |Vgs|.
*          Gate g from a level shifter made only of rppd and lv NMOS:
*            vcc -- RA (10k) -- g -- RB (45.6k) -- vss         g = 0.82*vcc = cm+0.30 V: off
*            g -- RCS (1.9k) -- n1 -- MC (cascode, gate vcas) -- n2 -- MN (gate cal) -- vss
*          cal high: RCS (plus the two NMOS, 0.24 kohm) in parallel with RB gives
*          g = 0.185*vcc = cm-1.29 V: on, Vgs = -0.515*vcc (-1.29 V typ, -1.35 V at
*          2.625 V; the first version's 0.17*vcc gave -1.39 V at 2.625 V DC and -1.46 V
*          in transient at fast, too near 1.5 V).  Both levels are resistor ratios, so
*          they follow vcc with cm and do not move with the rppd corner.  MC keeps MN
*          below 1.5 V: with cal low n1 sits at g (2.05 V typ, 2.15 V fast) and n2 at
*          vcas-Vth (1.29 V typ), so MC sees Vds 0.77 V and Vgd -0.75 V, MN Vds 1.29 V.
*   MC is an isolated NMOS: an sg13_lv_nmos in its own p-well (the kit's isolation box,
*          n-well ring and buried layer tied to vcc), the p-well tied to MC's source n2.
*          With its bulk at vss, as in the first version, MC's drain-to-bulk voltage was
*          n1 = 2.05 V (2.15 V at fast) with cal low, over the kit's 1.6 V (VDB_MAX of the
*          sg13_lv model card); with the bulk at n2 it is MC's Vds.  The isolation well's
*          junction (p-well to n-well, reverse-biased by vcc - n2 >= 1.1 V in every state)
*          is an estimate here, 15 fF from n2 to vcc (the kit's cj of 0.97 fF/um2 and
*          0.44 fF/um over a 4u x 8u box): the kit's isolbox model gave a non-physical
*          operating point in this cell (docs/notes/rx_term-isolbox-op.md).
*
* Operating point (typ, vcc 2.5 V; schematic, benches/rx_term/rl.spice at typ)
*   cm = out = 1.750 V with no load current; the tap's DC source resistance is 4.2 kohm
*   (RC1 against RC2+RC3), so the CTLE's two base currents IB lower it by IB x 4.2 kohm.
*   vcc current 171 uA with cal low (divider 125 uA, level shifter 45 uA), 335 uA with
*   cal high; nothing from vdd.
*   Switch on: Vgs -1.29 V (first version -1.33 V, Ron 18.8 ohm; 24.8 slow, 21.5
*   slow_cold, 13.7 fast; the halves are 4 % wider now for the 3 % lower drive).
*   Switch off: Vgs +0.30 V.
*   Input: about 298 fF per side at 8 GHz with the 35 fF CTLE estimate behind it,
*   return loss 9.1 dB at 8 GHz (least value; 8.7 dB at slow; first version, rl.spice,
*   not rerun); with cells/ctle.spice behind it 9.39 dB typ, 8.89 dB slow, 9.03 dB
*   slow_cold, 9.77 dB fast (benches/rx_term/rl_ctle.spice; first version 9.45 and
*   8.95 dB at typ and slow).
*   With the ctle the common mode at out is 1.731 V at typ (1.605 V at slow).
*   Cal high with 800 mVppd into 100 ohm at the pads: 170 mVppd left at out at typ
*   (215 slow, 190 slow_cold, 129 fast), settled 1 ns after cal rises; full swing back
*   2 to 2.5 ns after it falls (benches/rx_term/short.spice).
*
* Device limits (obrix-meas stress over benches/rx_term/short.spice, cal low, cal high
*   and both edges, 800 mVppd at the pads): no device over a limit; worst margins 77 mV
*   at fast (the switch's Vgs -1.42 V just after cal rises), 121 mV typ, 168 mV slow,
*   174 mV slow_cold; MC's Vdb (= its Vds) at most 1.18 V (slow).  rx_term has no
*   ibias, so its power-down state is its cal-low operating point.
*
* Sizes and their reasons
*   RT: rppd w=10u l=1.655u: 43 ohm of body + 2 x 3.5 ohm of heads = 50 ohm at typ
*       (45 bcs, 54 wcs).  Wide and short so the resistor adds almost no capacitance
*       (about 2 fF).
*   RS: rppd w=20u l=0.5u, about 10 ohm (the shortest rppd); far above any frequency
*       of interest with the 35 fF of CTLE bases plus the switch behind it.
*   Switch: 2 x w=50u l=0.13u (ng=8, 6.25 um fingers), 100 um in all (first version
*       2 x 48u at 0.17*vcc of gate drive).  Ron x W of this PMOS
*       is about 1.8 kohm.um at Vgs -1.33 V (typ) and 2.4 kohm.um at slow, so 96 um gives
*       19 ohm at typ and 25 ohm at slow (the 25 ohm target at every corner).  Its off
*       capacitance is about 0.6 fF/um per side (differential drive, shared diffusions),
*       about 58 fF per side: the 8 dB return-loss budget (about 345 fF per side at 8 GHz
*       against 50 ohm) leaves that after 200 fF of pad and ESD and 35 fF of CTLE input,
*       with 0.7 dB to spare at slow.  2 x 40 um would give 0.25 dB more return loss and
*       30 ohm at slow.
*   Junction areas of the switch: each half has ng=8 fingers of 6.25 um; its drain is the
*       4 inner stripes (4 x 6.25u x 0.34u = 8.5 pm2, perimeter 4 x 2 x (6.25u+0.34u)),
*       its source the 5 stripes (10.63 pm2, perimeter 5 x 2 x (6.25u+0.34u)).
*   ESD: diodevdd_2kv + diodevss_2kv measure 46 fF together at the 1.75 V operating point
*       (benches/rx_term/esd_cap.spice, ac at 1 to 8 GHz, typ; 44.5 to 47.8 fF over the
*       corners).  The kit's bondpad model is
*       empty, so CPAD = 154 fF is the pad's estimate that brings pad plus ESD to 200 fF.
*   MC, MN: w=6u l=0.13u, about 100 ohm each at Vgs 1.2 V, small against RCS.
*   RA, RB, RCS: w=1u (ratios only matter here; heads are 35 ohm, negligible);
*       RCS 2.15 kohm (l=8.01u) sets the on level 0.185*vcc.
*       RA sets the gate time constant: about 8.2 kohm x 0.15 pF when turning off.
*   CCAS: cap_cmim 10u x 10u (150 fF) keeps vcas still while cal switches.
*
* Estimated wire loads (plain C, estimates only): 3 fF on out_p, out_n and g.

.subckt rx_term pad_p pad_n out_p out_n cal vcc vdd vss

* ESD and pad
XDUP vcc pad_p vss diodevdd_2kv m=1
XDDP vcc pad_p vss diodevss_2kv m=1
XDUN vcc pad_n vss diodevdd_2kv m=1
XDDN vcc pad_n vss diodevss_2kv m=1
* pad capacitance estimate (the kit's bondpad model is empty): 154 fF per pad
CPAD_P pad_p vss 154f
CPAD_N pad_n vss 154f

* 100 ohm termination, centre tap cm
XRT_P pad_p cm vss rppd w=10u l=1.655u b=0
XRT_N pad_n cm vss rppd w=10u l=1.655u b=0

* straps to the CTLE inputs
XRS_P pad_p out_p vss rppd w=20u l=0.5u b=0
XRS_N pad_n out_n vss rppd w=20u l=0.5u b=0

* common-mode divider and its decoupling
XRC1 vcc cm vss rppd w=2u l=46.0u b=0
XRC2 cm vcas vss rppd w=2u l=27.5u b=0
XRC3 vcas vss vss rppd w=2u l=80.0u b=0
XCCM cm vss cap_cmim w=36u l=36u
XCCAS vcas vss cap_cmim w=10u l=10u

* calibration switch, n-well at cm
XSWA out_p g out_n cm sg13_lv_pmos w=50u l=0.13u ng=8 ad=8.5p as=10.63p pd=52.72u ps=65.9u
XSWB out_n g out_p cm sg13_lv_pmos w=50u l=0.13u ng=8 ad=8.5p as=10.63p pd=52.72u ps=65.9u

* gate level shifter
XRA vcc g vss rppd w=1u l=38.42u b=0
XRB g vss vss rppd w=1u l=176.2u b=0
XRCS g n1 vss rppd w=1u l=8.01u b=0
XMC n1 vcas n2 n2 sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
CIMC n2 vcc 15f
XMN n2 cal vss vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u

* estimated wire capacitance
CW_OP out_p vss 3f
CW_ON out_n vss 3f
CW_G g vss 3f

.ends rx_term
