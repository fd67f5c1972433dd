* cml_demux4: CML 1:4 demultiplexer of one 8 Gb/s sampler output (npn13G2 at vcc = 2.5 V)
*
* Ports (docs/blocks.md): d_p d_n ck_p ck_n q0_p q0_n q1_p q1_n q2_p q2_n q3_p q3_n ckw_p ckw_n
*                         rst ibias vcc vdd vss
*   d      8 Gb/s NRZ from a cml_sampler q: CML (high level at most vcc, common mode vcc-0.10 to
*          vcc-0.45 V, 250 mV single-ended or more), changing a clock-to-q delay (20 to 35 ps
*          assumed) after the rising crossing of ck
*   ck     that sampler's 8 GHz clock, CML, 150 to 400 mV single-ended
*   q0..q3 four consecutive input bits, q0 the earliest, changing together at 2 Gb/s
*   ckw    2 GHz word clock: rises in the middle of the word; q changes just after it falls
*   rst    reset of the two dividers, CMOS at vdd, high in reset (the logic's div_rst_o); it
*          must stay high until ibias has settled and the clock runs
*   ibias  100 uA sourced into the port; ends in the diode xmref (the port sits at one NMOS
*          gate-source voltage, 0.62 to 0.77 V over the corners with 100 uA, tran_startup.spice)
*   vdd    1.2 V: the reset's CMOS switches and the gates of the reset sinks' DC paths
* Outputs are CML loaded by rppd to vcc; each is meant to drive one cml2cmos input plus wire
* (benched with 25 fF a side). Input load (ac_cin.spice, differential drive at the DC point,
* 2 to 8 GHz, four corners): d 12.6 to 15.8 fF a side, ck 11.7 to 15.8 fF a side.
*
* Topology (every HBT npn13G2 Nx=1; every load rppd w=2u to vcc; every tail an
* sg13_lv_nmos w=1u l=0.5u unit mirrored from xmref, 50 uA a unit nominal; the buffers' and
* followers' tails with an rppd in series)
*   xdb          input buffer of d -> dd (vcc-referred, fixed swing)
*   xcb1 xcb2    two input buffers of ck -> k8; xe8 emitter followers -> e8
*   xm1 xs1      divider 8 -> 4 GHz, clocked by e8. xm1 is transparent while ck is low, so its
*                output c4 (m1) changes after each FALLING edge of ck; xe4 followers -> e4
*   stage 1      4 GHz 1:2 on dd: xa1 xa2 capture at the rising edge of c4, xb1 xb2 xb3 at the
*                falling edge; both outputs sa, sb change after the rising edge of c4;
*                sb holds the earlier bit
*   xm2 xs2      divider 4 -> 2 GHz, clocked by e4; xm2 (transparent while c4 is low) gives c2
*                (m2), which changes after the falling edge of c4, half a 4 GHz period away
*                from the changes of sa and sb; xe2 followers -> e2
*   stage 2      2 GHz 1:2 on sb and on sa, as stage 1: sb -> q0 (xsb3 xsb4 xsb5, capture at
*                c2 falling) and q2 (xsb1 xsb2, c2 rising); sa -> q1 (xsa3..5) and q3 (xsa1 xsa2).
*                The last latch of every path (xsb5 xsb2 xsa5 xsa2, transparent while c2 is
*                high) is the one rank that retimes all four: q0..q3 change together after the
*                rising edge of c2
*   xbw0 xbw1 xbw2  ckw = c2 inverted, through three buffers from m2, whose delay matches the
*                output latches' clock-to-q: q changes within a few ps of the ckw falling
*                crossing, and ckw rises in the middle of the word, after the dent that the
*                output latches' track-to-hold step leaves on q
* Reset (docs/notes/cml_demux4-reset-power-down.md). While rst is high every latch of the block
* carries no tail current (their gate line nbr is switched from ibias to vss), so none can
* regenerate, and a reset sink on each of the four divider latches (cml_demux4_rlatch) pulls
* its q_n down by ms units of 50 uA through its load: m1 = s1 = m2 = s2 = high, one state; the
* other latches' outputs sit at vcc. The buffers and followers stay biased. After rst falls, xm1 toggles in the
* first clock-low half period and both dividers run at one phase to the clock: in
* tran_startup.spice (typ) the words are right from the first one after the release, at the
* same alignment in every run; in tran_prbs.spice at slow_cold (ibias on, release at 0.3 ns)
* from 1.7 ns after the release: while rst is high the latches' gate line nbr is empty, and
* it fills from the ibias line after the release. The phase to the 8 GHz clock follows from the instant of the
* release; the deserialiser finds the word alignment as before.
* Power-down (ibias at zero, rst high, inputs at vcc; pd_op.spice, build/h5/dmr): one DC state
* in the block's own deck at every corner, but NOT inside the device limits (left open, see
* docs/notes/cml_demux4-reset-power-down.md): with no tail current the buffers' and followers'
* rppd tail resistors drop nothing and their tail NMOS drains float to vcc less a leakage VBE:
* sg13_lv Vds and Vdb 2.02 V fast, 1.99 V typ and slow, 1.78 V slow_cold (worst xbw0's tail),
* Vgd up to 1.96 V; at slow the latches' tails (two leakage VBE under vcc) also pass 1.5 V.
* 36 to 74 device limits exceeded by corner; npn13G2 VCE at most 0.66 V there. An npn13G2
* cascode (base at vdd) under each of those tails, with a 1 to 3 uA keep-alive NMOS under each
* cascode, met every limit in power-down (worst Vds 1.42 V slow, VCE 1.38 V fast) and in the
* start-up deck (VCE 1.33 V typ), but with it the lane's power-down operating point failed at
* typ and fast (gmin, source stepping and the transient operating point), while the same
* lane deck with these rppd tails converges (build/h5/sop_typ_D, sop_fast_D); it was taken
* out. The version with the cascodes is kept as build/h5/cml_demux4.cascode.spice (scratch).

* Figures below marked (before reset) come from the cell as it was before the reset and
* the smaller mirror units (same latches, loads and currents), and were not
* rerun. The power-down figures are the present cell's; the start-up and PRBS figures (and
* the reset timings above) are the cascode version's, with the same reset, latches and loads.
*
* Capture edge and timing (before reset). The sampler launches each bit after the RISING edge of ck; this
* block captures at the FALLING edge of ck plus the delay of its clock path (xcb1, xcb2, xe8,
* xm1, xe4: about 39 ps at typ, 31 ps fast, 49 ps slow, from tran_limits.spice), i.e. some 100 ps
* after the rising edge, while d reaches the stage-1 latches through xdb (6 to 9 ps).
*   Window (tran_window.spice, words checked at 12 data launch times tl over one period):
*   the captured bit switches, i.e. a data change sits on the capture instant, at
*     typ:  tl between 84 and 88 ps (all 12 launch times give right words)
*     slow: tl between 92 and 96 ps (tl = -30 ps = 95 ps less a period gives 8 wrong bits of 48;
*           the other 11 are right)
*   With the sampler's 20 to 35 ps that leaves, in launch time, about 51 ps before a late
*   change (35 ps) reaches the capture instant and 59 ps after an early one (20 ps) at typ,
*   and 60 ps and 50 ps at slow (each +-2 ps, the step of the sweep). From the inner delays
*   (tran_limits.spice), which put the slow point at 95 ps as the window found, fast is
*   near 80 ps (45 ps and 65 ps) and slow_cold near 89 ps (54 ps and 56 ps): estimates.
*   Stage 2 samples sa and sb 99 ps or more from their changes at every corner (tran_limits).
*   With the cells/cml_sampler.spice of this date as the driver (tran_sampler.spice, typ), its
*   q crosses 12 to 13 ps after the rising ck crossing, faster than assumed: that leaves about
*   73 ps to the capture instant and 51 ps from the previous one, and the 68 words are right.
*
* Operating point (typ, tran_limits.spice / ac_cin.spice, schematic; before reset)
*   swing: tail current x load = 0.22 V nominal; differential amplitude 0.21 to 0.25 V over the
*          corners (fast lowest), high level vcc plus up to 30 mV of edge overshoot
*   levels: latch and buffer outputs vcc .. vcc-0.23 V; follower outputs e8 e4 e2 one VBE
*          (0.82 to 0.95 V) lower, driving the clock pairs. Clock-pair emitters (tail drains)
*          0.76 to 0.84 V at typ, 0.53 to 0.62 V at slow_cold: the tails keep 0.5 V or more
*   headroom rules (docs/blocks.md): data and hold pairs see VBC = own swing + driver overshoot
*          (0.28 V worst at the bench's levels, slow; 0.286 V in xdb with d's high level 25 mV
*          above vcc, slow_cold, tran_levels.spice), hence the 0.22 V swing; clock pairs VBC
*          about 0 (follower VBE against data-pair VBE); VCE at most 1.13 V at the bench's
*          levels, 1.32 V in xdb with d at vcc-0.45 V common mode; the buffers' and followers'
*          rppd tail resistors (lt) and the followers' rppd (lt) drop about 0.4 V so that no NMOS
*          sees more than 1.4 V of Vds at the fast corner (vcc 2.625 V) with d or ck high at vcc,
*          while biased (not in power-down: see above)
*   current (design units of 50 uA; the mirror gives 3 to 8 % more at the tails' Vds):
*          xdb 0.4, xcb1 xcb2 0.3 + 0.3, xe8 2 x 0.25, xm1 xs1 2 x 0.4, xe4 2 x 0.3,
*          xa1 xb1 2 x 0.3, xa2 xb2 xb3 3 x 0.25, xm2 xs2 2 x 0.25, xe2 2 x 0.2,
*          stage-2 inner latches 6 x 0.1, output latches 4 x 0.15, xbw0 xbw1 2 x 0.1,
*          xbw2 0.2 mA: 6.75 mA nominal
*   simulated vcc current with 100 uA into ibias (tran_prbs.spice, the present cell; before the
*          reset 7.09 typ, 6.92 slow, 6.85 slow_cold, 7.29 fast): 6.81 mA fast, 6.42 mA slow
*          (both averaged over 4 to 36 ns with the reset released at 0.3 ns), 6.11 mA slow_cold
*          (the same, all latches on nbr); typ not recorded (the deck's typ operating point
*          with ibias already on did not converge; the deck now starts from power-down, not
*          rerun). These figures are of the cascode version (see Power-down), whose tails ran at
*          lower Vds (0.2 to 0.4 V against 0.3 to 1.0 V), hence 4 to 10 % less current; the
*          present rppd tails give about the currents before the reset. In the lane at typ (the bias
*          block's current; present cell): 7.02 mA each, settled, 10 ns after the reset's
*          release (a probe copy of the lane bench's run, docs/runs/lane-power-down-typ.md)
*
* Sizes and why
*   latches 8 GHz clocked (xm1 xs1): 0.4 mA, 524 ohm (l=3.80u): the 8 -> 4 GHz toggle needs the
*          fastest latch here; stage-1 capture latches (xa1 xb1): 0.3 mA, 698 ohm (5.14u), they
*          take the 8 Gb/s data; other 4 GHz-clocked latches (xa2 xb2 xb3 xm2 xs2): 0.25 mA,
*          839 ohm (6.22u); stage-2 inner latches: 0.1 mA, 2.10 kohm (15.9u), 250 ps to settle;
*          output latches: 0.15 mA, 1.40 kohm (10.5u), they drive 25 fF a side plus their own
*          (time constant about 45 ps against a 500 ps bit)
*   input buffers: xdb 0.4 mA, 524 ohm (3.80u) so that d sees one pair (about 14 fF a side)
*          and the latches see fixed vcc-referred levels whatever the sampler's common mode;
*          its tail rppd 1.0 kohm (7.5u) takes up the 0.35 V common-mode range of d. xcb1 xcb2
*          0.3 mA, 698 ohm, tail rppd 1.33 kohm (10u): the same for ck, two stages for gain at
*          150 mV of clock and for the delay that centres the capture (see above)
*   followers: xe8 0.25 mA a side (2 clock bases), xe4 0.3 mA (7 clock bases and 15 fF of
*          wire), xe2 0.2 mA (10 clock bases, 20 fF of wire, 2 GHz); each with an rppd in
*          series with its tail (1.33 to 2.0 kohm) for the NMOS Vds limit while biased
*   word clock: xbw0 xbw1 0.1 mA, 2.1 kohm (15.9u), tail rppd 4.7 kohm (36u); xbw2 0.2 mA,
*          1.05 kohm (7.83u), tail rppd 2.0 kohm (15.2u), drives ckw's 25 fF a side; the two
*          small stages are there for their delay (about 20 ps each)
*   all HBTs Nx=1: at most 0.4 mA DC (Ic limit 3 mA an emitter), least capacitance
*   mirror: w=1u l=0.5u units (Vgs 0.62 to 0.77 V at 50 uA): the W/L of the earlier 2u/1u unit
*          at a quarter of its gate area, so that the ibias line (about 150 units) charges from
*          100 uA in 13.6 ns to 1 % (tran_startup.spice, typ) instead of 30 ns or more; its
*          current against Vds is within 2 % of the 2u/1u unit's from 0.3 to 1.3 V (slow_cold,
*          fast; a scratch deck) and changes about 8 % between 0.3 and 1.0 V. At 0.2 V (the
*          cascoded tails of the cascode version at slow_cold) it gives about 20 % less.
*          xcib, 294 fF cap_cmim on
*          ibias, keeps the clock kick-back off the shared gate line
*   reset: sinks of ms = 4 units (xm1 xs1, about 105 mV on 524 ohm) and 3 units (xm2 xs2,
*          126 mV on 839 ohm) at full current; sg13_hv_nmos switches w=4u l=0.45u (the kit's
*          least hv length), small so as to add little capacitance to the divider outputs;
*          inverter 1u/0.5u, pull-down 1u, all l=0.13u; transmission gate 4u (NMOS) and 8u
*          (PMOS) l=0.13u: with 2u/2u, whose gates see only 0.4 to 0.7 V of drive at the
*          ibias level, the dividers started 1.7 ns after the release at slow_cold
*          (tran_prbs.spice)
*   estimated wire loads (plain C): 3 fF on each latch output, 5 fF on dd, 3 fF on buffer
*          outputs, 5 / 15 / 20 fF on e8 / e4 / e2, 2 fF on each input port; MOS junctions
*          given as ad=as=w*0.34u, pd=ps=2*(w+0.34u)

* cml_demux4_latch: CML D latch, transparent while c_p > c_n (q follows d), holding by its
* cross-coupled pair otherwise. d at vcc-referred CML levels, c at one VBE lower (follower
* outputs). m: tail units of 50 uA; lr: rppd load length (w=2u); cw: estimated wire on q.
* With the tail off the tail's drain sits two VBE of leakage below vcc: 1.2 to 1.4 V at typ,
* fast and slow_cold, above 1.5 V at slow (pd_op.spice).
.subckt cml_demux4_latch d_p d_n c_p c_n q_p q_n nb vcc vss m=5 lr=6.22u cw=3f
xrp vcc q_p vss rppd w=2u l={lr} b=0
xrn vcc q_n vss rppd w=2u l={lr} b=0
xq1 q_n d_p ed vss npn13G2 Nx=1
xq2 q_p d_n ed vss npn13G2 Nx=1
xq3 q_n q_p eh vss npn13G2 Nx=1
xq4 q_p q_n eh vss npn13G2 Nx=1
xq5 ed c_p et vss npn13G2 Nx=1
xq6 eh c_n et vss npn13G2 Nx=1
xmt et nb vss vss sg13_lv_nmos w=1u l=0.5u m={m} ad=0.34p as=0.34p pd=2.68u ps=2.68u
* estimated wire load of each output (own hold pair, next stage)
cwp q_p vss {cw}
cwn q_n vss {cw}
.ends cml_demux4_latch

* cml_demux4_rlatch: a divider latch with reset. Its tail's gate line nbr is the mirror line
* while rst is low and vss while rst is high (the switches sit in cml_demux4), so in reset
* the latch carries no current and cannot regenerate; the reset sink then pulls q_n down by
* ms units of the mirror through the load (q_p at vcc, q_n at vcc - ms x 50 uA x load), a
* state that does not depend on anything else. The sink: sg13_lv_nmos mirror unit(s) on the
* always-on line nb, under an sg13_hv_nmos switch whose gate is rst (vdd-level CMOS): the
* switch's drain sits at q_n, up to vcc = 2.625 V, which no sg13_lv device may take (Vds
* 1.5 V); the hv device takes 3.3 V (the kit's hv model card, maximum drain-source voltage)
* and its source stays below vdd - Vth(hv), about 0.5 V, so the lv mirror under it never
* sees more than that. Out of reset the switch is off (Vgs 0) and carries nothing. A second
* hv device, off for good (gate and source at vss), loads q_p with the same junction and
* overlap capacitance, so the two sides stay matched for the divider's duty cycle.
.subckt cml_demux4_rlatch d_p d_n c_p c_n q_p q_n nbr nb rst vcc vss m=5 lr=6.22u cw=3f ms=2
xl d_p d_n c_p c_n q_p q_n nbr vcc vss cml_demux4_latch m={m} lr={lr} cw={cw}
xhr q_n rst sr vss sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmr sr nb vss vss sg13_lv_nmos w=1u l=0.5u m={ms} ad=0.34p as=0.34p pd=2.68u ps=2.68u
* a DC path for sr when both devices above and below it are off (power-down with rst high):
* 1 to 3 uA through a long NMOS (gate vdd); without it the lane's power-down operating
* point failed at fast, the singular-matrix warnings naming these switches
xlr sr vdd vss vss sg13_lv_nmos w=0.15u l=10u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xhd q_p vss vss vss sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends cml_demux4_rlatch

* cml_demux4_buf: CML buffer (non-inverting pair, rppd loads to vcc), its tail an rppd (lt)
* in series with the mirror NMOS so that the NMOS keeps Vds below 1.5 V with the input at vcc
* while biased. With the tail off (power-down) the rppd drops nothing and the NMOS drain sits
* at vcc less a leakage VBE, about 2.0 V: over the sg13_lv limits (see the header, left open).
.subckt cml_demux4_buf in_p in_n out_p out_n nb vcc vss m=10 lr=2.99u lt=3u cw=3f
xrp vcc out_p vss rppd w=2u l={lr} b=0
xrn vcc out_n vss rppd w=2u l={lr} b=0
xq1 out_n in_p e vss npn13G2 Nx=1
xq2 out_p in_n e vss npn13G2 Nx=1
xrt e t vss rppd w=2u l={lt} b=0
xmt t nb vss vss sg13_lv_nmos w=1u l=0.5u m={m} ad=0.34p as=0.34p pd=2.68u ps=2.68u
cwp out_p vss {cw}
cwn out_n vss {cw}
.ends cml_demux4_buf

* cml_demux4_ef: pair of emitter followers (one VBE down) for the clock pairs; each tail an
* rppd (lt) in series with the mirror NMOS, for the same Vds limit.
.subckt cml_demux4_ef in_p in_n out_p out_n nb vcc vss m=6 lt=4u cw=10f
xq1 vcc in_p out_p vss npn13G2 Nx=1
xq2 vcc in_n out_n vss npn13G2 Nx=1
xrtp out_p tp vss rppd w=2u l={lt} b=0
xrtn out_n tn vss rppd w=2u l={lt} b=0
xmp tp nb vss vss sg13_lv_nmos w=1u l=0.5u m={m} ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn tn nb vss vss sg13_lv_nmos w=1u l=0.5u m={m} ad=0.34p as=0.34p pd=2.68u ps=2.68u
cwp out_p vss {cw}
cwn out_n vss {cw}
.ends cml_demux4_ef

.subckt cml_demux4 d_p d_n ck_p ck_n q0_p q0_n q1_p q1_n q2_p q2_n q3_p q3_n ckw_p ckw_n
+ rst ibias vcc vdd vss
* bias: ibias ends in a diode; every tail mirrors it (50 uA a unit)
xmref ibias ibias vss vss sg13_lv_nmos w=1u l=0.5u m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcib ibias vss cap_cmim w=14u l=14u
* reset: rst_b = not rst (vdd-level inverter); the latches' tail line nbr is ibias through a
* transmission gate while rst is low and vss through xnrd while rst is high
xirp rst_b rst vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xirn rst_b rst vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtgn ibias rst_b nbr vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xtgp ibias rst nbr vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xnrd nbr rst vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
cwnbr nbr vss 5f
* input buffers (estimated wire from the ports to the input pairs: 2 fF a side)
cwdp d_p vss 2f
cwdn d_n vss 2f
cwckp ck_p vss 2f
cwckn ck_n vss 2f
xdb d_p d_n dd_p dd_n ibias vcc vss cml_demux4_buf m=8 lr=3.80u lt=7.5u cw=5f
xcb1 ck_p ck_n k1_p k1_n ibias vcc vss cml_demux4_buf m=6 lr=5.14u lt=10u cw=3f
xcb2 k1_p k1_n k8_p k8_n ibias vcc vss cml_demux4_buf m=6 lr=5.14u lt=10u cw=3f
xe8 k8_p k8_n e8_p e8_n ibias vcc vss cml_demux4_ef m=5 lt=12.1u cw=5f
* divider 8 -> 4 GHz: m1 changes after the falling edge of ck; reset state m1 = s1 = high
xm1 s1_n s1_p e8_n e8_p m1_p m1_n nbr ibias rst vcc vss cml_demux4_rlatch m=8 lr=3.80u ms=4
xs1 m1_p m1_n e8_p e8_n s1_p s1_n nbr ibias rst vcc vss cml_demux4_rlatch m=8 lr=3.80u ms=4
xe4 m1_p m1_n e4_p e4_n ibias vcc vss cml_demux4_ef m=6 lt=10u cw=15f
* stage 1 (4 GHz clock): a samples at the rising edge of c4, b at the falling edge
xa1 dd_p dd_n e4_n e4_p a1_p a1_n nbr vcc vss cml_demux4_latch m=6 lr=5.14u
xa2 a1_p a1_n e4_p e4_n sa_p sa_n nbr vcc vss cml_demux4_latch m=5 lr=6.22u
xb1 dd_p dd_n e4_p e4_n b1_p b1_n nbr vcc vss cml_demux4_latch m=6 lr=5.14u
xb2 b1_p b1_n e4_n e4_p b2_p b2_n nbr vcc vss cml_demux4_latch m=5 lr=6.22u
xb3 b2_p b2_n e4_p e4_n sb_p sb_n nbr vcc vss cml_demux4_latch m=5 lr=6.22u
* divider 4 -> 2 GHz: m2 changes after the falling edge of c4; reset state m2 = s2 = high
xm2 s2_n s2_p e4_n e4_p m2_p m2_n nbr ibias rst vcc vss cml_demux4_rlatch m=5 lr=6.22u ms=3
xs2 m2_p m2_n e4_p e4_n s2_p s2_n nbr ibias rst vcc vss cml_demux4_rlatch m=5 lr=6.22u ms=3
xe2 m2_p m2_n e2_p e2_n ibias vcc vss cml_demux4_ef m=4 lt=15.2u cw=20f
* stage 2 (2 GHz clock) on stream sb (earlier bits) and sa
xsb1 sb_p sb_n e2_n e2_p sb1_p sb1_n nbr vcc vss cml_demux4_latch m=2 lr=15.9u
xsb2 sb1_p sb1_n e2_p e2_n q2_p q2_n nbr vcc vss cml_demux4_latch m=3 lr=10.5u
xsb3 sb_p sb_n e2_p e2_n sb3_p sb3_n nbr vcc vss cml_demux4_latch m=2 lr=15.9u
xsb4 sb3_p sb3_n e2_n e2_p sb4_p sb4_n nbr vcc vss cml_demux4_latch m=2 lr=15.9u
xsb5 sb4_p sb4_n e2_p e2_n q0_p q0_n nbr vcc vss cml_demux4_latch m=3 lr=10.5u
xsa1 sa_p sa_n e2_n e2_p sa1_p sa1_n nbr vcc vss cml_demux4_latch m=2 lr=15.9u
xsa2 sa1_p sa1_n e2_p e2_n q3_p q3_n nbr vcc vss cml_demux4_latch m=3 lr=10.5u
xsa3 sa_p sa_n e2_p e2_n sa3_p sa3_n nbr vcc vss cml_demux4_latch m=2 lr=15.9u
xsa4 sa3_p sa3_n e2_n e2_p sa4_p sa4_n nbr vcc vss cml_demux4_latch m=2 lr=15.9u
xsa5 sa4_p sa4_n e2_p e2_n q1_p q1_n nbr vcc vss cml_demux4_latch m=3 lr=10.5u
* word clock: high while c2 is low, so q changes at its falling edge
xbw0 m2_n m2_p w0_p w0_n ibias vcc vss cml_demux4_buf m=2 lr=15.9u lt=36u cw=3f
xbw1 w0_p w0_n w1_p w1_n ibias vcc vss cml_demux4_buf m=2 lr=15.9u lt=36u cw=3f
xbw2 w1_p w1_n ckw_p ckw_n ibias vcc vss cml_demux4_buf m=4 lr=7.83u lt=15.2u cw=3f
.ends cml_demux4
