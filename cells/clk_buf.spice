* clk_buf: CML clock buffer for the 8 GHz clocks (npn13G2, vcc 2.5 V)
*
* Topology: two resistively loaded npn13G2 differential pairs in cascade, each one level
* deep (no emitter followers), with NMOS tails mirrored from ibias, each tail through an
* isolated-NMOS cascode whose gate is held at 0.48*vcc.
*   stage 1: q1a/q1b Nx=1, tail 0.8 mA, loads r1 = 190 ohm, common shift rc1 = 100 ohm
*   stage 2: q2a/q2b Nx=2, tail 3.2 mA, loads r2 = 78 ohm, common shift rc2 = 20 ohm
* The cell is non-inverting: out_p - out_n follows in_p - in_n.
*
* Why no emitter follower: a follower ahead of a pair puts the pair's emitters two base-
* emitter drops below the input; the pair's off transistor then has VCE = vcc - in + 2 Vbe,
* about 1.9 V, over the 1.5 V limit. One-level pairs keep every VCE below 1.15 V. Each pair
* sees base-collector voltage VBC = (its input's high level) - (its own low level), so every
* stage keeps its swing plus common shift below 0.3 V:
*   stage 1 low level vcc-0.08-0.15 = vcc-0.23 V: VBC <= 0.23 V for an input whose high
*     level is vcc (an interpolator output; the contract's worst case). With the first
*     version's 250 ohm loads (vcc-0.28 V) the lane's drivers reached VBC 0.294 V at typ
*     (whole-lane copy, obrix-meas stress), 6 mV from the limit.
*   stage 2 input high vcc-0.08 V, own low vcc-0.064-0.25 V: VBC about 0.23 V.
*
* Power-down (ibias at zero current: the lane's operating point with the bias block's en
*   low) and why the cascodes: with the tails off the emitters float up to one weak Vbe
*   under the bases, 1.6 to 2.0 V (a driver's inputs sit at vcc when its interpolator is
*   off), and the first version's tail NMOS saw that as Vds (1.64 to 1.93 V at typ).  An
*   NMOS there can't stand it (its drain-to-bulk voltage would be the same; the kit's card
*   gives 1.6 V for sg13_lv and sg13_hv alike), so each tail has a cascode: an sg13_lv_nmos
*   in its own p-well (the kit's isolation box, n-well at vcc), the well tied to its source,
*   gate vg = 0.48*vcc.  With the tails off its source stays near vg - Vth (0.97 to 1.08 V),
*   so the cascode takes at most 0.9 V and the tail about 1.1 V; with the tails on the
*   tail NMOS sits at 0.43 to 0.66 V.  The well's junction is a capacitance estimate to
*   vcc (30 and 90 fF; docs/notes/rx_term-isolbox-op.md).  The first version's tail
*   resistors rt1 and rt2, which dropped 0.45 V to keep the tails under 1.5 V at the
*   operating point, are gone: the cascodes need that room.  vg comes from an rppd
*   divider of vcc (48 uA, drawn in power-down too), held by cg.
*
* Figures of the schematic (benches/clk_buf/clk_buf_tb.spice, the buffer after an
*   interpolator driven by one buffer from the bench clock, into the heaviest clock load of
*   the lane: two cml_sampler and two cml_demux4 clock inputs, 25 fF a side each, estimated,
*   plus 60 fF of wire, 160 fF a side), over typ, slow, slow_cold, fast:
*   single-ended swing 0.228, 0.216, 0.240, 0.228 V at 8 GHz (first version 0.255 to 0.273
*   V: its tails ran a few per cent high with their drains at 0.5 to 1.4 V, and its stage 1
*   steered stage 2 with 0.2 V instead of 0.15 V), common mode vcc-0.180 to vcc-0.195 V
*   (window vcc-0.45 .. vcc-0.10 V), 10-90% rise and fall 26 to 31 ps (differential),
*   duty cycle 50.0%, worst VCE 1.11 V, VBC 0.257 V, MOS |V| 0.71 V; 3.87 to 4.14 mA from
*   vcc (4.0 mA at typ; the first version 4.11 to 4.41 mA), plus 48 uA in the divider;
*   budget 5 mA.  Input about 9.3 to 10.6 fF a side at 8 GHz.
* Power-down and start-up (benches/clk_buf/powerdown.spice: a receiver on the bench clock
*   and a driver on that receiver, en low through the operating point, rising at 5 ns,
*   145 ns of clock; obrix-meas stress): no device over a limit; worst margins
*   (receiver / driver): 56 / 67 mV typ, 14 / 27 mV fast, slow and slow_cold in
*   docs/notes/clk_buf-powerdown.md; all of them stage 2's VBC with the clock running
*   (0.286 V at fast in the receiver), the same level plan as the first version's.
* Bias: ibias takes 100 uA into mref (w=4u l=1u, Vgs 0.56 V fast .. 0.71 V slow hot);
*   the tails are m=8 and m=32 copies of it. cb (150 fF) holds the mirror gate quiet.
*   (m=9 and 34 were tried to win back the swing: stage 2's VBC then reached 0.297 V at
*   fast in the receiver, 3 mV from the limit.)
* Device sizes: stage-2 npn Nx=2 carries up to 1.6 mA an emitter at peak (fT about 333 GHz
*   there, 95 % of the npn13G2's peak of about 349 GHz at 2.4 to 2.9 mA an emitter,
*   benches/common/hbt_ft.spice at typ); stage-1 Nx=1 carries 0.8 mA.  Cascodes: w=20u
*   (stage 1) and 80u (stage 2), l=0.13u, 5 um fingers: about 0.1 V of overdrive at their
*   currents.
* Input: one Nx=1 base a side: about 10 fF a side (small signal at 8 GHz, differential
*   drive, benches/clk_buf).
* Estimated wire loads inside the cell: 3 fF on each stage-1 output (stage 1 to stage 2).

.subckt clk_buf in_p in_n out_p out_n ibias vcc vss
* bias mirror
xmref ibias ibias vss vss sg13_lv_nmos w=4u l=1u m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcb ibias vss cap_cmim w=10u l=10u
* stage 1 (loads r1 190 ohm)
xrc1 vcc c1 vss rppd w=2u l=0.5u b=0
xr1p c1 s1_p vss rppd w=2u l=1.20u b=0
xr1n c1 s1_n vss rppd w=2u l=1.20u b=0
xq1a s1_n in_p e1 vss npn13G2 Nx=1
xq1b s1_p in_n e1 vss npn13G2 Nx=1
xmc1 e1 vg t1 t1 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
cic1 t1 vcc 30f
xmt1 t1 ibias vss vss sg13_lv_nmos w=4u l=1u m=8 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* estimated wire, stage 1 to stage 2
cw1p s1_p vss 3f
cw1n s1_n vss 3f
* stage 2
xrc2 vcc c2 vss rppd w=10u l=0.5u b=0
xr2p c2 out_p vss rppd w=4u l=0.94u b=0
xr2n c2 out_n vss rppd w=4u l=0.94u b=0
xq2a out_n s1_p e2 vss npn13G2 Nx=2
xq2b out_p s1_n e2 vss npn13G2 Nx=2
xmc2 e2 vg t2 t2 sg13_lv_nmos w=80u l=0.13u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
cic2 t2 vcc 90f
xmt2 t2 ibias vss vss sg13_lv_nmos w=4u l=1u m=32 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* cascode gate: 0.48*vcc from an rppd divider (about 48 uA), held by cg
xrg1 vcc vg vss rppd w=1u l=92u b=0
xrg2 vg vss vss rppd w=1u l=85u b=0
xcg vg vss cap_cmim w=10u l=10u
.ends clk_buf
