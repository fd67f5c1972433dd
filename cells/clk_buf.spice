* clk_buf: CML clock buffer for the 8 GHz clocks (npn13G2, vcc 2.5 V)
*
* Topology: two resistively loaded npn13G2 differential pairs in cascade, each one level
* deep (no emitter followers), with NMOS tails mirrored from ibias.
*   stage 1: q1a/q1b Nx=1, tail 0.8 mA, loads r1 = 250 ohm, common shift rc1 = 100 ohm
*   stage 2: q2a/q2b Nx=2, tail 3.2 mA, loads r2 = 78 ohm, common shift rc2 = 20 ohm
* The cell is non-inverting: out_p - out_n follows in_p - in_n.
*
* Why no emitter follower: a follower ahead of a pair puts the pair's emitters two base-
* emitter drops below the input; the pair's off transistor then has VCE = vcc - in + 2 Vbe,
* about 1.9 V, over the 1.5 V limit. One-level pairs keep every VCE below 1.1 V. Each pair
* sees base-collector voltage VBC = (its input's high level) - (its own low level), so every
* stage keeps its swing plus common shift below 0.3 V:
*   stage 1 low level vcc-0.28 V: VBC <= 0.28 V even for an input whose high level is vcc
*     (the contract's worst case); 0.13 V with the bench clock (high at vcc-0.15 V).
*   stage 2 input high vcc-0.08 V, own low vcc-0.064-0.25 V: VBC = 0.23 V.
*
* Operating point (typ, from the rppd formula R = 260*l/(w+0.006u) + 70e-6/w):
*   stage 1: 0.8 mA, 0.2 V single-ended swing, high level vcc-0.08 V (drives stage 2 only,
*     about 40 fF a side: tau ~ 10 ps).
*   stage 2: 3.2 mA, 0.25 V single-ended swing at DC, output common mode vcc-0.064-0.125 =
*     vcc-0.19 V (window vcc-0.45 .. vcc-0.10 V). Sized for the heaviest load, after the
*     interpolator: two cml_sampler and two cml_demux4 clock inputs (25 fF a side each,
*     estimated) plus 60 fF of wire, 160 fF a side, plus about 20 fF of its own:
*     tau = 78 ohm * 180 fF = 14 ps, so the swing at 8 GHz stays near the DC swing.
*   Tail series resistors rt1 (560 ohm) and rt2 (140 ohm) drop 0.45 V so that the tail
*     NMOS drains stay between about 0.5 and 1.4 V from the slow-cold to the fast corner
*     (the pair emitters sit at 1.0 to 1.8 V over the input window and corners; an lv NMOS
*     takes at most 1.5 V).
*   Current from vcc: 4.0 mA nominal (mirror ratios 8 and 32 of the 100 uA diode); the
*     tails run a few per cent high because their drains sit above the diode's Vgs:
*     4.25 mA at typ, 4.11 to 4.41 mA over the corners (benches/clk_buf), budget 5 mA.
* Bias: ibias takes 100 uA into mref (w=4u l=1u, Vgs 0.56 V fast .. 0.71 V slow hot);
*   the tails are m=8 and m=32 copies of it. cb (150 fF) holds the mirror gate quiet.
* Device sizes: stage-2 npn Nx=2 carries up to 1.6 mA an emitter at peak (near the
*   npn13G2's peak fT, 330 GHz at typ); stage-1 Nx=1 carries 0.8 mA.
* Input: one Nx=1 base a side: 10.8 fF a side at typ, 10.4 to 11.6 fF over the corners
*   (small signal at 8 GHz, differential drive, benches/clk_buf).
* Figures of the schematic (benches/clk_buf/clk_buf_tb.spice, the buffer after an
*   interpolator driven by one buffer from the bench clock, 160 fF a side): single-ended
*   swing 0.255 to 0.273 V at 8 GHz, common mode vcc-0.195 to vcc-0.210 V, 10-90% rise
*   and fall 26 to 31 ps (differential), duty cycle 50.0%, over typ, slow, slow_cold, fast;
*   worst VCE 1.09 V, VBC 0.275 V, MOS |V| 1.21 V.
* Estimated wire loads inside the cell: 3 fF on each stage-1 output (stage 1 to stage 2).

.subckt clk_buf in_p in_n out_p out_n ibias vcc vss
* bias mirror
xmref ibias ibias vss vss sg13_lv_nmos w=4u l=1u m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcb ibias vss cap_cmim w=10u l=10u
* stage 1
xrc1 vcc c1 vss rppd w=2u l=0.5u b=0
xr1p c1 s1_p vss rppd w=2u l=1.66u b=0
xr1n c1 s1_n vss rppd w=2u l=1.66u b=0
xq1a s1_n in_p e1 vss npn13G2 Nx=1
xq1b s1_p in_n e1 vss npn13G2 Nx=1
xrt1 e1 t1 vss rppd w=2u l=4.05u b=0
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
xrt2 e2 t2 vss rppd w=4u l=1.89u b=0
xmt2 t2 ibias vss vss sg13_lv_nmos w=4u l=1u m=32 ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends clk_buf
