* ctle: two-stage emitter-degenerated continuous-time linear equaliser (leaf block).
*
* Ports: in_p in_n out_p out_n boost0 boost1 boost2 ibias vcc vdd vss
*   in_p/in_n    from rx_term, whose termination holds the common mode at about 0.7*vcc
*   out_p/out_n  CML to the four cml_sampler d inputs (out_p follows in_p)
*   boost0..2    boost code, CMOS at vdd, LSB first; 0 least boost, 7 top boost; each
*                pin drives only the gates of its bit's switches in both stages
*   ibias        100 uA sourced into the port by bias; ends in a diode-connected nmos
*   vdd          no device here uses it (the switches take their gate drive from the
*                code pins); kept for the contract
*
* Topology, each stage (ctle_stage; half circuits mirrored):
*   vcc -- rcm -- x -- rc -- collector     rcm, common to both sides, sets the common-mode
*                                          drop without touching the differential gain
*   base = input, emitter e1 / e2
*   e1 -- rs -- e2                         emitter degeneration (rppd)
*   e1 -- C -- bot1 -[nmos]- bot2 -- C -- e2   three switched bits, binary 1:2:4
*        (ctle_bit): bot1 and bot2 held at vss by 10k rppd; with the switch on, the
*        two caps in series appear across the emitters and short rs at high frequency
*   e1, e2 each to an nmos current source (split tails), mirrored from ibias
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
*   tails: stage 1 1.57 mA a side (15 units), stage 2 2.15 mA a side (20 units); mirror
*   units 2u/0.5u, the diode one unit at 101 uA (Vgs 0.68 V); the tails' higher drain
*   voltage adds about 5% to the copied current.
*   stage 1: bases 1.73 V (rx_term's 1.75 V less the base currents through its 4.2 kohm
*            tap), emitters 0.87 V, collectors vcc-0.60 V: VCE 1.03 V, VBC -0.17 V
*   stage 2: bases vcc-0.60 V, emitters 1.04 V, collectors vcc-0.38 V: VCE 1.08 V,
*            VBC -0.22 V
*   output common mode vcc-0.38 V (contract: vcc-0.45 to vcc-0.10 V); a fully steered
*   stage 2 gives 2 x 2.15 mA x 88 ohm = 0.38 V peak to peak a side, which bounds the
*   output inside the contract's 400 mV
*   supply: 7.4 mA from vcc (budget 12 mA), 100 uA through ibias, nothing from vdd
* The tail current comes from bias's rppd-referenced current, so I x rc, the swing and
* the drops hold over the resistor corners.
*
* Sizes and why:
*   npn13G2: stage 1 Nx=2 (0.78 mA an emitter at typ, near the current of highest fT,
*     about 300 GHz typ and 220 GHz at slow hot); stage 2 Nx=3 (0.72 mA an emitter), so
*     that the edge currents of a fully steered side (charging its collector node
*     included) stay near 2 mA an emitter at fast, under the 3 mA limit; Nx=1 lost 1 dB
*     of gain to its emitter and base resistances.
*   stage 2: rc 88 ohm (4u x 1.10u): with the four samplers and their wire (about
*     150 fF a side at 8 GHz, typ) and about 15 fF of its own, the output pole is near
*     11 GHz; rs 153 ohm (2u x 0.92u) sets the DC gain (rc over rs/2 plus 1/gm and
*     the emitter resistances); rcm 44 ohm (10u x 1.43u) brings the output common mode
*     to vcc-0.38 V.
*   stage 1: rc 150 ohm (4u x 2.05u) into stage 2's input (about 40 fF); rs 216 ohm
*     (2u x 1.40u); rcm 115 ohm (4u x 1.51u) puts the collectors at vcc-0.60 V, which
*     keeps both stages' VCE near 1.0 to 1.1 V at DC and under 1.45 V in transient.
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
* Boost per code, eye and limits over the corners: docs/notes/ctle-design.md.
* All figures in this header are the schematic's.

.subckt ctle in_p in_n out_p out_n boost0 boost1 boost2 ibias vcc vdd vss
* bias diode: one 2u/0.5u unit at 100 uA
xdb ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xs1 in_p in_n m_p m_n boost0 boost1 boost2 ibias vcc vss ctle_stage
+ nxq=2 ntail=15 rcl=2.05u rcml=1.51u wrcm=4u rsl=1.40u cu=9.90u
xs2 m_p m_n out_p out_n boost0 boost1 boost2 ibias vcc vss ctle_stage
+ nxq=3 ntail=20 rcl=1.10u rcml=1.43u wrcm=10u rsl=0.92u cu=11.83u
cw_m_p m_p vss 5f
cw_m_n m_n vss 5f
.ends ctle

* One stage. nxq: emitters of each npn13G2 of the pair; rcl, rcml, rsl: lengths of the
* load (w 4u), common load (w wrcm) and degeneration (w 2u) rppd; ntail: mirror units
* a side; cu: side of the square unit degeneration cap (per side; bits are 1, 2 and 4
* units). The defaults are stage 2's; both instances pass every parameter.
.subckt ctle_stage inp inn outp outn b0 b1 b2 nb vcc vss
+ params: nxq=3 ntail=20 rcl=1.10u rcml=1.43u wrcm=10u rsl=0.92u cu=11.83u
xrcm vcc x vss rppd w={wrcm} l={rcml} b=0
xrc1 x outn vss rppd w=4u l={rcl} b=0
xrc2 x outp vss rppd w=4u l={rcl} b=0
xq1 outn inp e1 vss npn13G2 Nx={nxq}
xq2 outp inn e2 vss npn13G2 Nx={nxq}
xrs e1 e2 vss rppd w=2u l={rsl} b=0
xbit0 e1 e2 b0 vss ctle_bit cw={cu} cl={cu} nsw=3
xbit1 e1 e2 b1 vss ctle_bit cw={cu} cl={2*cu} nsw=6
xbit2 e1 e2 b2 vss ctle_bit cw={2*cu} cl={2*cu} nsw=12
xt1 e1 nb vss vss sg13_lv_nmos w=2u l=0.5u m={ntail} ad=0.68p as=0.68p pd=4.68u ps=4.68u
xt2 e2 nb vss vss sg13_lv_nmos w=2u l=0.5u m={ntail} ad=0.68p as=0.68p pd=4.68u ps=4.68u
cw_e1 e1 vss 5f
cw_e2 e2 vss 5f
cw_outp outp vss 5f
cw_outn outn vss 5f
.ends ctle_stage

* One switched degeneration bit: cap cw x cl from each emitter to its bottom node,
* 10k rppd from each bottom node to vss, nsw nmos fingers 5u/0.13u between the bottom
* nodes with the gate on the code pin.
.subckt ctle_bit e1 e2 g vss params: cw=11.83u cl=11.83u nsw=3
xc1 e1 bot1 cap_cmim w={cw} l={cl}
xc2 e2 bot2 cap_cmim w={cw} l={cl}
xrb1 bot1 vss vss rppd w=2u l=77u b=0
xrb2 bot2 vss vss rppd w=2u l=77u b=0
xsw bot1 g bot2 vss sg13_lv_nmos w=5u l=0.13u m={nsw} ad=1.7p as=1.7p pd=10.68u ps=10.68u
cw_bot1 bot1 vss 2f
cw_bot2 bot2 vss 2f
.ends ctle_bit
