* ctle: two-stage emitter-degenerated continuous-time linear equaliser (leaf block).
*
* Ports: in_p in_n out_p out_n boost0 boost1 boost2 ibias vcc vdd vss
*   in_p/in_n    from rx_term, whose termination holds the common mode at about 0.7*vcc
*   out_p/out_n  CML to the four cml_sampler d inputs (out_p follows in_p)
*   boost0..2    boost code, CMOS at vdd, LSB first; 0 least boost, 7 top boost; each
*                pin drives only the gates of its bit's switches in both stages
*   ibias        100 uA sourced into the port by bias; ends in a diode-connected nmos
*   vdd          the gates of stage 2's tail cascodes (no current; the switches take
*                their gate drive from the code pins)
*
* Topology, each stage (ctle_stage1, ctle_stage2 around ctle_core; half circuits mirrored):
*   vcc -- rcm -- x -- rc -- collector     rcm, common to both sides, sets the common-mode
*                                          drop without touching the differential gain
*   base = input, emitter e1 / e2
*   e1 -- rs -- e2                         emitter degeneration (rppd)
*   e1 -- C -- bot1 -[nmos]- bot2 -- C -- e2   three switched bits, binary 1:2:4
*        (ctle_bit): bot1 and bot2 held at vss by 10k rppd; with the switch on, the
*        two caps in series appear across the emitters and short rs at high frequency
*        Each bit also has two small shunt switches from bot1 and bot2 to vss on the
*        same gate: with the bit on they hold the bottom nodes at vss while the tails
*        start (see power-down below)
*   e1, e2 each to an nmos current source (split tails), mirrored from ibias; in stage 2
*        through an isolated-NMOS cascode (gate at vdd) that takes the power-down voltage
* Stage 1's common shift is a Schottky diode (the kit's schottky_nbl1, 12 x 12 units) and
* 14 ohm in series instead of a resistor (see power-down below).
* Stage 1 takes the pads' common mode directly: 0.7*vcc at its bases puts its emitters
* near 0.87 V, ample for the tails. Its collectors sit 0.60 V below vcc and drive stage 2's
* bases directly (no followers), which splits the vertical room between the two stages.
* Both stages carry the same code: the boost is the product of two zeros.
*
* Why the switches sit between bottom nodes: the emitters are near 0.87 to 1.1 V, so an
* nmos in series at the emitter with its gate at 1.2 V would be off. The bottom nodes
* are at vss (DC), so an on switch sees Vgs = vdd (1.14 to 1.26 V) and Vds = 0; off, its
* gate is at vss and the bottom nodes move only by the coupled signal.
*
* Operating point, typical corner (benches/ctle/op.spice at typ, schematic, with the
* lane's bias block and rx_term):
*   tails: stage 1 1.57 mA a side (15 units), stage 2 2.16 mA a side (22 units); mirror
*   units 2u/0.5u, the diode one unit at 101 uA (Vgs 0.68 V); stage 1's tails run about
*   5% above the copy, their drains being higher than the diode's; stage 2's tails sit at
*   0.55 V under their cascodes, which cost about 8 % of copied current, made up by two
*   more units (20 in the first version).
*   stage 1: bases 1.73 V (rx_term's 1.75 V less the base currents through its 4.2 kohm
*            tap), emitters 0.87 V, collectors vcc-0.64 V: VCE 0.99 V, VBC -0.13 V
*   stage 2: bases vcc-0.64 V, emitters 1.00 V, collectors vcc-0.38 V: VCE 1.11 V,
*            VBC -0.25 V
*   output common mode vcc-0.38 V (contract: vcc-0.45 to vcc-0.10 V); a fully steered
*   stage 2 gives 2 x 2.16 mA x 88 ohm = 0.38 V peak to peak a side, which bounds the
*   output inside the contract's 400 mV
*   supply: 7.5 mA from vcc (budget 12 mA), 100 uA through ibias, nothing from vdd
*
* Power-down (ibias at zero current: the lane's operating point with the bias block's en
* low) and start-up, benches/ctle/powerdown.spice (rx_term ahead, the four samplers as
* load, en rising at 5 ns, then the channel's pattern):
*   With the tails off no current flows in the loads: stage 1's collectors, stage 2's
*   bases, sit at vcc, so stage 2's emitters float up to 1.90 V (1.93 V in the first
*   version's op, 2.0 V at fast). A tail NMOS from there to vss saw that as Vds, over
*   1.5 V, and no NMOS at that node can stand it, since its drain-to-bulk voltage would be
*   the same 1.9 V (the kit's card: 1.6 V for sg13_lv and sg13_hv alike). The cascode is
*   an isolated NMOS (its own p-well tied to its source, the kit's isolation box, n-well
*   at vcc; the well's junction is a 90 fF estimate to vcc, docs/notes/rx_term-isolbox-op.md)
*   with its gate at vdd: with the tails off its source stays at vdd - Vth (1.10 V at typ),
*   so it takes 0.8 V and the tail 1.1 V; with the tails on the tail NMOS sits at 0.55 V.
*   A npn13G2 cascode (base at vdd) was tried first: its VBE left the tails 0.34 V and
*   cost 15 % of the tail current, and its VBC reached 0.31 V at the first edges.
*   While the tails come up, stage 1 passes through small currents at which its emitters
*   are already near their operating level and its collectors still near vcc; with a
*   resistive common shift VCE then reached 1.57 V at fast (the drop, 0.6 V at the
*   operating point, grows only with the current). A Schottky diode's drop is there at
*   small currents too (0.2 V at tens of uA, 0.40 V at 3.1 mA with the 14 ohm): stage 1's
*   VCE now peaks at 1.44 V at fast (powerdown.spice).
*   With a bit on, the switch's gate is at vdd while the emitters fall by 0.9 V at
*   start-up; through the degeneration caps this pulled the bottom nodes to -0.5 V and
*   the switch's Vgs to 1.72 V at fast (10k to vss could not hold them). The shunt
*   switches (1, 2 and 4 um for bits 0, 1 and 2; 1 kohm to 250 ohm on) hold them; with
*   the switch on they add nothing to the differential path (in parallel with it, ten
*   times its resistance).
*   Worst margins over the run (obrix-meas stress, prefix xdut.; operating point with
*   en low, start-up, 4 ns of four ones and four zeros through the channel at boost 7;
*   no device over a limit at any corner):
*     typ 29 mV (stage 2 VBC 0.271 V with the pattern), slow 51 mV (stage 2 VBC 0.249 V),
*     slow_cold 18 mV (stage 1 VBC 0.282 V), fast 16 mV (stage 2 VCE 1.484 V).
*   In power-down: stage 2's emitters 1.77 to 1.92 V, the cascodes' sources 0.98 to 1.15 V
*   (tail NMOS Vds), stage 1's emitters 1.10 to 1.21 V.
* The tail current comes from bias's rppd-referenced current, so I x rc, the swing and
* the drops hold over the resistor corners.
*
* Sizes and why:
*   npn13G2: stage 1 Nx=2 (0.78 mA an emitter at typ, where fT is about 280 GHz: below its
*     peak of about 349 GHz at 2.4 to 2.9 mA an emitter, benches/common/hbt_ft.spice at
*     typ, for the smaller input capacitance and VBC); stage 2 Nx=3 (0.72 mA an emitter), so
*     that the edge currents of a fully steered side (charging its collector node
*     included) stay near 2 mA an emitter at fast, under the 3 mA limit; Nx=1 lost 1 dB
*     of gain to its emitter and base resistances.
*   stage 2: rc 88 ohm (4u x 1.10u): with the four samplers and their wire (about
*     150 fF a side at 8 GHz, typ) and about 15 fF of its own, the output pole is near
*     11 GHz; rs 153 ohm (2u x 0.92u) sets the DC gain (rc over rs/2 plus 1/gm and
*     the emitter resistances); rcm 44 ohm (10u x 1.43u) brings the output common mode
*     to vcc-0.38 V.
*   stage 1: rc 150 ohm (4u x 2.05u) into stage 2's input (about 40 fF); rs 216 ohm
*     (2u x 1.40u); the common shift, Schottky 12 x 12 units (0.35 to 0.40 V at 3.1 mA)
*     and 14 ohm (14u x 0.5u), puts the collectors at vcc-0.64 V (vcc-0.60 V with the
*     first version's 115 ohm rppd): 38 mV more than before, which moved stage 2's VBC
*     with the pattern at boost 7 from 0.34 V to 0.27 V (powerdown.spice at typ), for
*     stage 2's VCE up by as much (1.484 V at fast; 20 ohm gave 1.505 V there, over).
*   stage 2 cascodes: w=60u l=0.13u (12 fingers of 5u), gate at vdd, about 0.1 V of
*     overdrive at 2.2 mA, so the tail keeps 0.5 to 0.6 V.
*     DC gain of the two stages: -1.1 dB at typ (-2.1 dB slow, -1.2 dB slow_cold,
*     -0.3 dB fast), chosen a little below 0 dB to keep the equalised output of this
*     lane's channel inside the contract's 400 mV swing (docs/notes/ctle-swing.md).
*   degeneration caps, per side, binary 1:2:4: stage 1 147 fF unit (9.90u square),
*     stage 2 210 fF unit (11.83u square). The cap across the emitters is the per-side
*     cap over two, so the top code puts the zero 1/(2 pi rs C) near 1.4 GHz in both
*     stages and the peak near 9 GHz at typ; code 0 has no switched cap, only the
*     emitter nodes' own capacitance.
*   switches: 5u/0.13u fingers, 3, 6 and 12 for the three bits (about 40, 20 and 10 ohm
*     on at typ): on resistance times the bit's series cap stays within 3 to 4 ps, so a
*     switch adds no pole below about 40 GHz.
*   bottom-node resistors 10k (2u x 77u): with the unit cap their corner is near
*     100 MHz (20 MHz for bit 2), far below the zeros.
*   rppd lengths: l = (R - 67 ohm um / w) x w / 260 ohm, the 67 ohm um being the two
*     heads as the kit's model gives them at typ (2u x 2u reads 293.5 ohm).
* Estimated wire loads (plain C, estimates, not extraction): 5 fF on each emitter,
* 5 fF on each stage output, 5 fF on the stage-1 to stage-2 route, 2 fF on each switch
* bottom node (plate and route).
*
* Input capacitance presented to rx_term, per side at 8 GHz under differential drive:
* 12 fF at code 0 to 25 fF at code 7 (benches/ctle/ac.spice at typ; up to 26 fF at slow).
* Boost at code 7 (8 GHz over DC, benches/ctle/ac.spice, with rx_term as it is now):
* 18.3 dB typ, 15.6 dB slow (this netlist); 17.7 dB slow_cold, 20.5 dB fast (with the
* common shift's resistor at 20 ohm, the run before its last change, which moves only the
* common mode; 18.0 and 15.6 dB at typ and slow then); first version 18.1, 15.6, 17.9,
* 20.1 dB. DC gain -1.21 dB typ, -2.30 slow (this netlist), -1.39 slow_cold, -0.40 fast
* (first version -1.10, -2.13, -1.18, -0.33).
* Boost per code, eye and limits over the corners: docs/notes/ctle-design.md.
* All figures in this header are the schematic's.

.subckt ctle in_p in_n out_p out_n boost0 boost1 boost2 ibias vcc vdd vss
* bias diode: one 2u/0.5u unit at 100 uA
xdb ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xs1 in_p in_n m_p m_n boost0 boost1 boost2 ibias vcc vss ctle_stage1
+ nxq=2 ntail=15 rcl=2.05u rsl=1.40u cu=9.90u nsk=12
xs2 m_p m_n out_p out_n boost0 boost1 boost2 ibias vdd vcc vss ctle_stage2
+ nxq=3 ntail=22 rcl=1.10u rcml=1.43u wrcm=10u rsl=0.92u cu=11.83u
cw_m_p m_p vss 5f
cw_m_n m_n vss 5f
.ends ctle

* The two stages share their core (ctle_core: loads, pair, degeneration, the three bits)
* and differ in what feeds the common load node x and in their tails. They are two
* subcircuits, not one with .if branches on its parameters: a netlist writer that moves
* dot lines (signoff's $SIGNOFF_NETLIST does) would keep both branches.
* Stage 1: x from vcc through a Schottky diode (nsk x nsk) and 14 ohm (the common shift),
* tails straight from the mirror.
.subckt ctle_stage1 inp inn outp outn b0 b1 b2 nb vcc vss
+ params: nxq=2 ntail=15 rcl=2.05u rsl=1.40u cu=9.90u nsk=12
xsk vcc xk vss schottky_nbl1 Nx={nsk} Ny={nsk}
xrk xk x vss rppd w=14u l=0.5u b=0
xcore inp inn outp outn b0 b1 b2 x e1 e2 vcc vss ctle_core nxq={nxq} rcl={rcl} rsl={rsl} cu={cu}
xt1 e1 nb vss vss sg13_lv_nmos w=2u l=0.5u m={ntail} ad=0.68p as=0.68p pd=4.68u ps=4.68u
xt2 e2 nb vss vss sg13_lv_nmos w=2u l=0.5u m={ntail} ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends ctle_stage1

* Stage 2: x from vcc through the common rppd load (w wrcm, l rcml), tails under the
* isolated-NMOS cascodes (gate vb = vdd) that take the power-down voltage.
.subckt ctle_stage2 inp inn outp outn b0 b1 b2 nb vb vcc vss
+ params: nxq=3 ntail=22 rcl=1.10u rcml=1.43u wrcm=10u rsl=0.92u cu=11.83u
xrcm vcc x vss rppd w={wrcm} l={rcml} b=0
xcore inp inn outp outn b0 b1 b2 x e1 e2 vcc vss ctle_core nxq={nxq} rcl={rcl} rsl={rsl} cu={cu}
xc1 e1 vb te1 te1 sg13_lv_nmos w=60u l=0.13u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xc2 e2 vb te2 te2 sg13_lv_nmos w=60u l=0.13u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
ci1 te1 vcc 90f
ci2 te2 vcc 90f
xt1 te1 nb vss vss sg13_lv_nmos w=2u l=0.5u m={ntail} ad=0.68p as=0.68p pd=4.68u ps=4.68u
xt2 te2 nb vss vss sg13_lv_nmos w=2u l=0.5u m={ntail} ad=0.68p as=0.68p pd=4.68u ps=4.68u
cw_te1 te1 vss 3f
cw_te2 te2 vss 3f
.ends ctle_stage2

* The core of a stage. nxq: emitters of each npn13G2 of the pair; rcl, rsl: lengths of the
* load (w 4u) and degeneration (w 2u) rppd; cu: side of the square unit degeneration cap
* (per side; bits are 1, 2 and 4 units).
.subckt ctle_core inp inn outp outn b0 b1 b2 x e1 e2 vcc vss params: nxq=3 rcl=1.10u rsl=0.92u cu=11.83u
xrc1 x outn vss rppd w=4u l={rcl} b=0
xrc2 x outp vss rppd w=4u l={rcl} b=0
xq1 outn inp e1 vss npn13G2 Nx={nxq}
xq2 outp inn e2 vss npn13G2 Nx={nxq}
xrs e1 e2 vss rppd w=2u l={rsl} b=0
xbit0 e1 e2 b0 vss ctle_bit cw={cu} cl={cu} nsw=3 wsh=1u
xbit1 e1 e2 b1 vss ctle_bit cw={cu} cl={2*cu} nsw=6 wsh=2u
xbit2 e1 e2 b2 vss ctle_bit cw={2*cu} cl={2*cu} nsw=12 wsh=4u
cw_e1 e1 vss 5f
cw_e2 e2 vss 5f
cw_outp outp vss 5f
cw_outn outn vss 5f
.ends ctle_core

* One switched degeneration bit: cap cw x cl from each emitter to its bottom node,
* 10k rppd from each bottom node to vss, nsw nmos fingers 5u/0.13u between the bottom
* nodes with the gate on the code pin.
.subckt ctle_bit e1 e2 g vss params: cw=11.83u cl=11.83u nsw=3 wsh=1u
xc1 e1 bot1 cap_cmim w={cw} l={cl}
xc2 e2 bot2 cap_cmim w={cw} l={cl}
xrb1 bot1 vss vss rppd w=2u l=77u b=0
xrb2 bot2 vss vss rppd w=2u l=77u b=0
xsw bot1 g bot2 vss sg13_lv_nmos w=5u l=0.13u m={nsw} ad=1.7p as=1.7p pd=10.68u ps=10.68u
xsh1 bot1 g vss vss sg13_lv_nmos w={wsh} l=0.13u ad={wsh*0.34u} as={wsh*0.34u} pd={2*(wsh+0.34u)} ps={2*(wsh+0.34u)}
xsh2 bot2 g vss vss sg13_lv_nmos w={wsh} l=0.13u ad={wsh*0.34u} as={wsh*0.34u} pd={2*(wsh+0.34u)} ps={2*(wsh+0.34u)}
cw_bot1 bot1 vss 2f
cw_bot2 bot2 vss 2f
.ends ctle_bit
