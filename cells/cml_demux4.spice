* cml_demux4: CML 1:4 demultiplexer of one 8 Gb/s sampler output (npn13G2 at vcc = 2.5 V)
*
* Ports (docs/blocks.md): d_p d_n ck_p ck_n q0_p q0_n q1_p q1_n q2_p q2_n q3_p q3_n ckw_p ckw_n ibias vcc vss
*   d      8 Gb/s NRZ from a cml_sampler q: CML (high level at most vcc, common mode vcc-0.10 to
*          vcc-0.45 V, 250 mV single-ended or more), changing a clock-to-q delay (20 to 35 ps
*          assumed) after the rising crossing of ck
*   ck     that sampler's 8 GHz clock, CML, 150 to 400 mV single-ended
*   q0..q3 four consecutive input bits, q0 the earliest, changing together at 2 Gb/s
*   ckw    2 GHz word clock: rises in the middle of the word; q changes just after it falls
*   ibias  100 uA sourced into the port; ends in the diode xmref (the port sits at one NMOS
*          gate-source voltage, 0.57 to 0.73 V over the corners)
* Outputs are CML loaded by rppd to vcc; each is meant to drive one cml2cmos input plus wire
* (benched with 25 fF a side). Input load (ac_cin.spice, differential drive at the DC point,
* 2 to 8 GHz, four corners): d 12.6 to 15.8 fF a side, ck 11.7 to 15.8 fF a side.
*
* Topology (every HBT npn13G2 Nx=1; every load rppd w=2u to vcc; every tail an
* sg13_lv_nmos w=2u l=1u unit mirrored from xmref, 50 uA a unit nominal)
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
* The two dividers start in whatever state noise or mismatch leaves them in; either phase of
* either divider gives right words, only at another alignment, which the deserialiser finds.
* No reset: from the balanced DC operating point (only numerical noise to break the symmetry)
* xm1 and xm2 leave the metastable state within 0.17 to 0.26 ns and 0.25 to 0.44 ns over the
* four corners (tran_limits.spice; every run here has right words from 2 ns on); with the
* kit's mismatch (seed 7) the DC point is already off balance (5.5 mV at typ, fully latched
* at slow_cold) and they toggle from the first clock edges.
*
* Capture edge and timing. The sampler launches each bit after the RISING edge of ck; this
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
* Operating point (typ, tran_limits.spice / ac_cin.spice, schematic)
*   swing: tail current x load = 0.22 V nominal; differential amplitude 0.21 to 0.25 V over the
*          corners (fast lowest), high level vcc plus up to 30 mV of edge overshoot
*   levels: latch and buffer outputs vcc .. vcc-0.23 V; follower outputs e8 e4 e2 one VBE
*          (0.82 to 0.95 V) lower, driving the clock pairs. Clock-pair emitters (tail drains)
*          0.76 to 0.84 V at typ, 0.53 to 0.62 V at slow_cold: the tails keep 0.5 V or more
*   headroom rules (docs/blocks.md): data and hold pairs see VBC = own swing + driver overshoot
*          (0.28 V worst at the bench's levels, slow; 0.286 V in xdb with d's high level 25 mV
*          above vcc, slow_cold, tran_levels.spice), hence the 0.22 V swing; clock pairs VBC
*          about 0 (follower VBE against data-pair VBE); VCE at most 1.13 V at the bench's
*          levels, 1.32 V in xdb with d at vcc-0.45 V common mode; the input buffers' rppd tail
*          resistors (lt) and the followers' rppd (lt) drop about 0.4 V so that no NMOS sees
*          more than 1.4 V of Vds at the fast corner (vcc 2.625 V) with d or ck high at vcc
*   current (design units of 50 uA; the mirror gives 3 to 8 % more at the tails' Vds):
*          xdb 0.4, xcb1 xcb2 0.3 + 0.3, xe8 2 x 0.25, xm1 xs1 2 x 0.4, xe4 2 x 0.3,
*          xa1 xb1 2 x 0.3, xa2 xb2 xb3 3 x 0.25, xm2 xs2 2 x 0.25, xe2 2 x 0.2,
*          stage-2 inner latches 6 x 0.1, output latches 4 x 0.15, xbw0 xbw1 2 x 0.1,
*          xbw2 0.2 mA: 6.75 mA nominal
*   simulated vcc current, average over 4 to 36 ns of tran_prbs.spice with 100 uA into ibias:
*          7.09 mA typ, 6.92 mA slow, 6.85 mA slow_cold, 7.29 mA fast (budget 8 mA). The
*          bias block's current follows rppd, so in the lane the fast corner (rppd 10 % low)
*          would draw about 10 % more than this fixed-100-uA bench: some 8.0 mA (estimate)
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
*          series with its tail (1.33 to 2.0 kohm) for the NMOS Vds limit
*   word clock: xbw0 xbw1 0.1 mA, 2.1 kohm (15.9u), tail rppd 4.7 kohm (36u); xbw2 0.2 mA,
*          1.05 kohm (7.83u), tail rppd 2.0 kohm (15.2u), drives ckw's 25 fF a side; the two
*          small stages are there for their delay (about 20 ps each)
*   all HBTs Nx=1: at most 0.4 mA DC (Ic limit 3 mA an emitter), least capacitance
*   mirror: w=2u l=1u units (Vgs 0.57 to 0.73 V at 50 uA); the tail current changes about 8 %
*          between 0.3 and 1.0 V of Vds, which the corners' swings include. xcib, 600 fF
*          cap_cmim on ibias, keeps the clock kick-back off the shared gate line
*   estimated wire loads (plain C): 3 fF on each latch output, 5 fF on dd, 3 fF on buffer
*          outputs, 5 / 15 / 20 fF on e8 / e4 / e2, 2 fF on each input port; MOS junctions
*          given as ad=as=w*0.34u, pd=ps=2*(w+0.34u)

* cml_demux4_latch: CML D latch, transparent while c_p > c_n (q follows d), holding by its
* cross-coupled pair otherwise. d at vcc-referred CML levels, c at one VBE lower (follower
* outputs). m: tail units of 50 uA; lr: rppd load length (w=2u); cw: estimated wire on q.
.subckt cml_demux4_latch d_p d_n c_p c_n q_p q_n nb vcc vss m=5 lr=6.22u cw=3f
xrp vcc q_p vss rppd w=2u l={lr} b=0
xrn vcc q_n vss rppd w=2u l={lr} b=0
xq1 q_n d_p ed vss npn13G2 Nx=1
xq2 q_p d_n ed vss npn13G2 Nx=1
xq3 q_n q_p eh vss npn13G2 Nx=1
xq4 q_p q_n eh vss npn13G2 Nx=1
xq5 ed c_p et vss npn13G2 Nx=1
xq6 eh c_n et vss npn13G2 Nx=1
xmt et nb vss vss sg13_lv_nmos w=2u l=1u m={m} ad=0.68p as=0.68p pd=4.68u ps=4.68u
* estimated wire load of each output (own hold pair, next stage)
cwp q_p vss {cw}
cwn q_n vss {cw}
.ends cml_demux4_latch

* cml_demux4_buf: CML buffer (non-inverting pair, rppd loads to vcc), its tail an rppd (lt)
* in series with the mirror NMOS so that the NMOS keeps Vds below 1.5 V with the input at vcc.
.subckt cml_demux4_buf in_p in_n out_p out_n nb vcc vss m=10 lr=2.99u lt=3u cw=3f
xrp vcc out_p vss rppd w=2u l={lr} b=0
xrn vcc out_n vss rppd w=2u l={lr} b=0
xq1 out_n in_p e vss npn13G2 Nx=1
xq2 out_p in_n e vss npn13G2 Nx=1
xrt e t vss rppd w=2u l={lt} b=0
xmt t nb vss vss sg13_lv_nmos w=2u l=1u m={m} ad=0.68p as=0.68p pd=4.68u ps=4.68u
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
xmp tp nb vss vss sg13_lv_nmos w=2u l=1u m={m} ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn tn nb vss vss sg13_lv_nmos w=2u l=1u m={m} ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwp out_p vss {cw}
cwn out_n vss {cw}
.ends cml_demux4_ef

.subckt cml_demux4 d_p d_n ck_p ck_n q0_p q0_n q1_p q1_n q2_p q2_n q3_p q3_n ckw_p ckw_n
+ ibias vcc vss
* bias: ibias ends in a diode; every tail mirrors it (50 uA a unit)
xmref ibias ibias vss vss sg13_lv_nmos w=2u l=1u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcib ibias vss cap_cmim w=20u l=20u
* input buffers (estimated wire from the ports to the input pairs: 2 fF a side)
cwdp d_p vss 2f
cwdn d_n vss 2f
cwckp ck_p vss 2f
cwckn ck_n vss 2f
xdb d_p d_n dd_p dd_n ibias vcc vss cml_demux4_buf m=8 lr=3.80u lt=7.5u cw=5f
xcb1 ck_p ck_n k1_p k1_n ibias vcc vss cml_demux4_buf m=6 lr=5.14u lt=10u cw=3f
xcb2 k1_p k1_n k8_p k8_n ibias vcc vss cml_demux4_buf m=6 lr=5.14u lt=10u cw=3f
xe8 k8_p k8_n e8_p e8_n ibias vcc vss cml_demux4_ef m=5 lt=12.1u cw=5f
* divider 8 -> 4 GHz: m1 changes after the falling edge of ck
xm1 s1_n s1_p e8_n e8_p m1_p m1_n ibias vcc vss cml_demux4_latch m=8 lr=3.80u
xs1 m1_p m1_n e8_p e8_n s1_p s1_n ibias vcc vss cml_demux4_latch m=8 lr=3.80u
xe4 m1_p m1_n e4_p e4_n ibias vcc vss cml_demux4_ef m=6 lt=10u cw=15f
* stage 1 (4 GHz clock): a samples at the rising edge of c4, b at the falling edge
xa1 dd_p dd_n e4_n e4_p a1_p a1_n ibias vcc vss cml_demux4_latch m=6 lr=5.14u
xa2 a1_p a1_n e4_p e4_n sa_p sa_n ibias vcc vss cml_demux4_latch m=5 lr=6.22u
xb1 dd_p dd_n e4_p e4_n b1_p b1_n ibias vcc vss cml_demux4_latch m=6 lr=5.14u
xb2 b1_p b1_n e4_n e4_p b2_p b2_n ibias vcc vss cml_demux4_latch m=5 lr=6.22u
xb3 b2_p b2_n e4_p e4_n sb_p sb_n ibias vcc vss cml_demux4_latch m=5 lr=6.22u
* divider 4 -> 2 GHz: m2 changes after the falling edge of c4
xm2 s2_n s2_p e4_n e4_p m2_p m2_n ibias vcc vss cml_demux4_latch m=5 lr=6.22u
xs2 m2_p m2_n e4_p e4_n s2_p s2_n ibias vcc vss cml_demux4_latch m=5 lr=6.22u
xe2 m2_p m2_n e2_p e2_n ibias vcc vss cml_demux4_ef m=4 lt=15.2u cw=20f
* stage 2 (2 GHz clock) on stream sb (earlier bits) and sa
xsb1 sb_p sb_n e2_n e2_p sb1_p sb1_n ibias vcc vss cml_demux4_latch m=2 lr=15.9u
xsb2 sb1_p sb1_n e2_p e2_n q2_p q2_n ibias vcc vss cml_demux4_latch m=3 lr=10.5u
xsb3 sb_p sb_n e2_p e2_n sb3_p sb3_n ibias vcc vss cml_demux4_latch m=2 lr=15.9u
xsb4 sb3_p sb3_n e2_n e2_p sb4_p sb4_n ibias vcc vss cml_demux4_latch m=2 lr=15.9u
xsb5 sb4_p sb4_n e2_p e2_n q0_p q0_n ibias vcc vss cml_demux4_latch m=3 lr=10.5u
xsa1 sa_p sa_n e2_n e2_p sa1_p sa1_n ibias vcc vss cml_demux4_latch m=2 lr=15.9u
xsa2 sa1_p sa1_n e2_p e2_n q3_p q3_n ibias vcc vss cml_demux4_latch m=3 lr=10.5u
xsa3 sa_p sa_n e2_p e2_n sa3_p sa3_n ibias vcc vss cml_demux4_latch m=2 lr=15.9u
xsa4 sa3_p sa3_n e2_n e2_p sa4_p sa4_n ibias vcc vss cml_demux4_latch m=2 lr=15.9u
xsa5 sa4_p sa4_n e2_p e2_n q1_p q1_n ibias vcc vss cml_demux4_latch m=3 lr=10.5u
* word clock: high while c2 is low, so q changes at its falling edge
xbw0 m2_n m2_p w0_p w0_n ibias vcc vss cml_demux4_buf m=2 lr=15.9u lt=36u cw=3f
xbw1 w0_p w0_n w1_p w1_n ibias vcc vss cml_demux4_buf m=2 lr=15.9u lt=36u cw=3f
xbw2 w1_p w1_n ckw_p ckw_n ibias vcc vss cml_demux4_buf m=4 lr=7.83u lt=15.2u cw=3f
.ends cml_demux4
