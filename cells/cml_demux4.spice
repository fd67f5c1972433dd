* cml_demux4: CML 1:4 demultiplexer of one 8 Gb/s sampler output (npn13G2 at vcc = 2.5 V)
*
* Ports (docs/blocks.md): d_p d_n ck_p ck_n q0_p q0_n q1_p q1_n q2_p q2_n q3_p q3_n ckw_p ckw_n
*                         c4_p c4_n c4m_p c4m_n c4s_p c4s_n shr rst ibias vcc vdd vss
*   d      8 Gb/s NRZ from a cml_sampler q: CML (high level at most vcc, common mode vcc-0.10 to
*          vcc-0.45 V, 250 mV single-ended or more), changing a clock-to-q delay (20 to 35 ps
*          assumed) after the rising crossing of ck
*   ck     that sampler's 8 GHz clock, CML, 150 to 400 mV single-ended
*   q0..q3 four consecutive input bits, q0 the earliest, changing together at 2 Gb/s
*   ckw    2 GHz word clock: rises in the middle of the word; q changes just after it falls
*   c4     in: the 4 GHz clock of stage 1 and the second divider, at emitter-follower level
*          (one VBE under a CML level), from c4m of the same block or c4s of another
*   c4m    out: this block's first divider's master output m1 through the followers xe4
*   c4s    out: its slave output s1 through the followers xe4s; s1 changes half an 8 GHz
*          period after m1, at the instants at which a block on the inverted clock would
*          have its own m1 change
*   shr    static CMOS at vdd. Low: the block divides the clock itself (the even one of a
*          sampler pair in levels/lane.spice, its c4m into its own c4). High: the first
*          divider (xm1 xs1), its clock buffers and followers (xcb1 xcb2 xe8 xe4 xe4s) carry
*          no current, and the block takes c4 from another's c4s (the odd one of the pair,
*          on the inverted clock); its c4m and c4s then drive nothing
*   rst    reset, CMOS at vdd, high in reset: in the lane the bias block's rst_div, the
*          logic's div_rst_o held high until the bias has come up (cells/bias.spice,
*          "Divider reset hold"). It must stay high until ibias has settled and the clock
*          runs: released earlier, each second divider starts in whatever state it holds
*          when its current comes, and the two words of a pair are left in either of two
*          orders, 4 UI apart (docs/notes/lane-start-divider-order.md). Its load: 77 um of tail steering switches,
*          the first reset inverter's 30 um and the NOR's 11 um, about 0.1 pF (an estimate
*          from the gate widths)
*   ibias  100 uA sourced into the port; ends in the diode xmref (the port sits at one NMOS
*          gate-source voltage, 0.62 to 0.77 V over the corners with 100 uA, tran_startup.spice)
*   vdd    1.2 V: the reset's CMOS, the steering switches' drains, the keep-alives' gates, the
*          buffers' and followers' tail cascodes' gates
* Outputs are CML loaded by rppd to vcc; each is meant to drive one cml2cmos input plus wire
* (benched with 25 fF a side). Input load (ac_cin.spice, differential drive at the DC point
* in reset, 2 to 8 GHz, schematic, 2026-12-21, typ slow slow_cold fast): d 12.3 to 15.3 fF a
* side; ck 11.5 to 15.3 fF a side with shr low, 6.1 to 7.3 fF a side with shr high (its
* buffers unbiased). c4, as the odd block's input: 51 to 66 fF a side (the charge it drew a
* 4 GHz edge, a scratch deck at typ, slow and fast, docs/notes/cml_demux4-shared-divider.md).
*
* Topology (every HBT npn13G2 Nx=1; every load rppd w=2u to vcc; every tail an
* sg13_lv_nmos w=1u l=0.5u unit mirrored from xmref, 50 uA a unit nominal, its gate on ibias,
* or on nb1 for the first divider's section; the buffers' and followers' tails an rppd, an
* isolated-well cascode (gate vdd) and the mirror in series; every latch's tail through a
* series switch, below)
*   xdb          input buffer of d -> dd (vcc-referred, fixed swing)
*   xcb1 xcb2    two input buffers of ck -> k8; xe8 emitter followers -> e8
*   xm1 xs1      divider 8 -> 4 GHz, clocked by e8. xm1 is transparent while ck is low, so its
*                output m1 changes after each FALLING edge of ck; xe4 followers -> c4m. xs1
*                (transparent while ck is high) gives s1, m1 half a period later; xe4s -> c4s
*   stage 1      4 GHz 1:2 on dd, clocked by c4: xa1 xa2 capture at the rising edge of c4,
*                xb1 xb2 xb3 at the falling edge; both outputs sa, sb change after the rising
*                edge of c4; sb holds the earlier bit
*   xm2 xs2      divider 4 -> 2 GHz, clocked by c4; xm2 (transparent while c4 is low) gives c2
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
*   reset        rst -> rst_b (inverter xirp/xirn) -> rst_d (xidp/xidn); rst1_b = not (rst or
*                shr) (NOR xnrp1 xnrp2 xnrn1 xnrn2) for xm1 xs1; vb = 0.74 vcc (xrb1 xrb2,
*                xcvb) for the dividers' reset sinks
*   role         shr -> shr_b (xshp/xshn); nb1 = ibias through the transmission gate xtgn/xtgp
*                while shr is low, held at vss by xnpd while it is high
*
* Shared first divider (docs/notes/cml_demux4-shared-divider.md). The odd demultiplexer of a
* pair runs on the inverted clock, so its own m1 would be the even one's s1 but for the phase
* at which it starts; in the lane it takes the even one's s1 (through xe4s, c4s, 100 um of
* wire) as its c4, and its own first divider and the buffers that fed only it are off
* (shr high). From vcc, 1.61 / 1.61 / 1.55 / 1.63 mA less a pair (typ / slow / slow_cold /
* fast: tran_pair.spice's even and odd block against twice the cell with the tail cascodes
* and its own divider in tran_prbs.spice, 2026-12-21), 1.7 mA by the design units; the lane
* at typ drew 8.1 mW less (docs/runs/cml_demux4-2026-12-21.md). The even one's c4 comes back
* from its own c4m over 20 um.
* Both roles are inside every limit over power-down, start-up, reset, release and running
* at every corner (tran_pair.spice, below). The odd one's stage 1 captures 2.6 to 3.6 ps later
* than its own divider made it capture (c4's crossings after the ck edge, tran_pair.spice
* against tran_startup.spice on the cell before the cascodes, clock_delay.py; the even one 2.4
* to 3.8 ps later, of which the cascodes' 1.5 to 2.2 ps), and, released with their currents
* up, the two blocks' words come in order: the odd word's q(j) is the bit received right after
* the even word's q(j) (check_pair.py: offset +1 at every corner, one release instant; with
* two dividers it followed from which half of the clock period the release fell in). xe4s has m=8 (0.4 mA a side) against
* xe4's 0.3 mA for the wire: with m=6 the odd c4 crossed 2.9 ps after the even one's (typ).
*
* Reset (docs/notes/cml_demux4-reset-tail-switch.md; the history in
* docs/notes/cml_demux4-reset-power-down.md). Every latch (cml_demux4_latch, 19 of them) has
* its tail node et on its mirror through a series switch xsw (gate rst_b; rst1_b for xm1 xs1),
* and a steering switch xsd (gate rst, drain vdd) takes the mirror's current from vdd while
* rst is high: in reset no latch carries current and none can regenerate, also while the bias
* comes up with the clocks still (as in the lane's settle run), while every mirror keeps its
* current on the unmoved gate line. A reset sink on each of the four divider latches
* (cml_demux4_rlatch) pulls its q_n down through its load, by one unit of 50 uA at xm1 xs1
* (26 mV) and by half a unit at xm2 xs2 (w=0.5u, about 21 mV: below, "Sizes and why"): m1 =
* s1 = m2 = s2 = high, one state (in the odd block c4 = the even
* one's s1, high as well); the other latches' outputs sit at vcc. The buffers and followers
* stay biased. On release rst falls (the steering switches open), rst_b and rst1_b rise one
* gate later (the tails conduct) and rst_d falls after that (the sinks let go while the tails
* already hold the state). With shr high rst1_b stays low: xm1 xs1 stay as in reset (on
* rst_b, rst_b's edge lifted their tail nodes to 1.91 V with no current to take the charge,
* tran_pair.spice, typ). tran_startup.spice (schematic, 2026-12-21, whole-unit sinks at xm2
* xs2: the figures of this sentence were not derived again for the half units), the dividers' latch
* currents (clock pair collectors) against the start of rst's 50 ps fall, in % of the running
* value, xm1 / xm2, typ slow slow_cold fast: 0 to 0.10 ns 2/1, 1/1, 2/2, 2/2 %; 0.10 to 0.15 ns
* 0/0, 0/0, 0/0, 11/27 %; 0.15 to 0.20 ns 56/76, 1/10, 0/6, 104/111 %; 0.20 to 0.25 ns 101/103,
* 65/88, 61/90, 102/100 %; from 0.25 ns on within 2.8 / 5.6 / 4.1 / 1.4 % in every 125 ps, and
* within 1 % from 1.5 / 3.75 / 2.0 / 0.375 ns on (the cell before the shared divider: 0.6 /
* 0.4 / 1.6 / 1.0 ns; at slow both dividers, nb1's and ibias's, come up 3 to 5 % low and
* creep back: the gate lines are only just within 1 % at the deck's release, below).
* The words are right from the first word clock edge whose word holds only bits sent after
* the release: 1.33 / 1.36 / 1.34 / 1.30 ns after the start of rst's fall (tran_startup.spice),
* one alignment at every corner (123 from 17 ns in tran_startup.spice, 3 in tran_prbs.spice;
* the same with the half-unit sinks at xm2 xs2, 2026-12-22).
* The phase to the 8 GHz clock follows from the instant of the release; the deserialiser finds
* the word alignment as before.
* Power-down (ibias at zero, rst high, inputs at vcc; pd_op.spice, schematic, 2026-12-21, every
* npn13G2 started off as the decks do): one DC state at every corner, found by dynamic gmin
* stepping at each (the same state starts tran_startup.spice, tran_prbs.spice,
* tran_settle.spice and tran_pair.spice, whose operating points took dynamic gmin stepping or,
* after it failed, true gmin stepping at every corner; ac_cin.spice's, with rst high and
* ibias on, source stepping at typ, slow_cold and fast), vcc current 111 / 68 / 96 / 164 uA
* (typ / slow / slow_cold / fast: the keep-alives, keep-downs and the vb divider). With no
* tail current the buffers' and followers' emitter nodes sit a VBE under their bases, held
* there by the cascodes' keep-alives (xdb's 1.83 / 1.82 / 1.64 / 1.89 V), and the cascodes'
* sources at 0.90 / 0.86 / 0.73 / 0.96 V (xdb's), so that the cascodes and mirrors keep every
* figure inside. Every device of the cell is inside every limit of
* check_limits.py (docs/blocks.md and the kit's cards) in pd_op.spice, tran_startup.spice,
* tran_settle.spice and tran_prbs.spice at all four corners and in both roles of
* tran_pair.spice (pd_op.spice and tran_settle.spice on 2026-12-21, the others again on
* 2026-12-22 with the half-unit sinks at xm2 xs2); least margins over those of 2026-12-22:
* npn13G2 VBC 0.265 V of 0.3 (the odd block's xa1 in tran_pair.spice at slow_cold), VCE
* 1.12 V of 1.5, |VBE| 0.92 V of 1.6; sg13_lv Vds and Vdb 1.38 V of 1.5 and 1.6 (a keep-down
* at fast), Vgs and Vgd 1.35 V of 1.5 (xidp at fast, the edges of rst_d); sg13_hv Vdb 1.46 V
* of 1.6 (xhc at slow_cold). With the bias block's 122 uA at fast in place of the decks'
* 100 uA, the release's worst VBC is in "Sizes and why", reset sinks.
* Before the cascodes (docs/notes/cml_demux4-tail-cascodes.md) the buffers' and followers'
* tail NMOS saw up to 2.02 V there: 36 limits over at every corner. An npn13G2 cascode with
* keep-alives had made the lane's power-down operating point fail at typ and fast
* (docs/notes/cml_demux4-reset-power-down.md); with these the lane's converged (its settle
* run, typ, dynamic gmin stepping; docs/runs/cml_demux4-2026-12-21.md).

* Figures below marked (before reset) come from the cell as it was before the reset, the
* smaller mirror units, the tail cascodes and the shared divider (same latches, loads and
* currents), and were not rerun; neither were tran_window, tran_levels, tran_limits and
* tran_sampler on the present cell. The present cell's switches take 2 to 7 % off the
* latches' currents (a scratch deck), the dividers' outputs carry the 10 um sink cascode and
* its dummy (before: a 4 um switch and dummy), and the buffers' and followers' mirrors now
* sit at 0.47 to 0.69 V under their cascodes instead of 0.8 to 1.25 V, closer to the diode's
* Vds: their currents are a few % lower, nearer the design units.
*
* Capture edge and timing. The sampler launches each bit after the RISING edge of ck; this
* block captures at the FALLING edge of ck plus the delay of its clock path (xcb1, xcb2, xe8,
* xm1, xe4 and c4; in the odd block the even one's xcb1, xcb2, xe8, xs1, xe4s and the wire).
* c4's crossings after the falling ck crossing (clock_delay.py, schematic, 2026-12-21, typ /
* slow / slow_cold / fast): the block alone (tran_startup.spice) 43.4 / 55.2 / 47.7 / 34.7 ps;
* the pair (tran_pair.spice) even 43.4 / 55.1 / 47.7 / 34.7 ps, odd (after its own falling ck
* crossing, the rising ckd one) 43.4 / 54.9 / 47.7 / 34.9 ps; the committed cell before the
* cascodes and the shared divider (tran_startup.spice, its e4) 40.4 / 51.3 / 44.7 / 32.3 ps,
* the cell with the cascodes alone 42.3 / 53.5 / 46.6 / 33.8 ps. That is some 100 ps after the
* rising edge, while d reaches the stage-1 latches through xdb (6 to 9 ps, before reset).
*   Window (before reset; tran_window.spice, words checked at 12 data launch times tl over one
*   period): the captured bit switches, i.e. a data change sits on the capture instant, at
*     typ:  tl between 84 and 88 ps (all 12 launch times give right words)
*     slow: tl between 92 and 96 ps (tl = -30 ps = 95 ps less a period gives 8 wrong bits of 48;
*           the other 11 are right)
*   With the sampler's 20 to 35 ps that leaves, in launch time, about 51 ps before a late
*   change (35 ps) reaches the capture instant and 59 ps after an early one (20 ps) at typ,
*   and 60 ps and 50 ps at slow (each +-2 ps, the step of the sweep); the present cell's later
*   capture (above) takes its few ps from the first and gives them to the second (not rerun).
*   From the inner delays (tran_limits.spice), which put the slow point at 95 ps as the window
*   found, fast is near 80 ps (45 ps and 65 ps) and slow_cold near 89 ps (54 ps and 56 ps):
*   estimates. Stage 2 samples sa and sb 99 ps or more from their changes at every corner
*   (tran_limits). With the cells/cml_sampler.spice of that date as the driver
*   (tran_sampler.spice, typ), its q crossed 12 to 13 ps after the rising ck crossing, faster
*   than assumed: that left about 73 ps to the capture instant and 51 ps from the previous
*   one, and the 68 words were right.
* PRBS (tran_prbs.spice, present cell in the even role, schematic, 2026-12-21; typ / slow /
*   slow_cold / fast): 66 of 66 words right from 17 ns; smallest |q| at the word clock
*   203 / 207 / 212 / 192 mV; q changes 2.4 to 5.3 ps before the ckw falling crossing;
*   latency from a word's last bit launch to its ckw edge 545 / 580 / 558 / 519 ps. The pair
*   (tran_pair.spice, 26 words each from 17 ns): every word right on both at every corner,
*   every pair at offset +1 (check_pair.py), the odd ckw 61.3 to 62.7 ps after the even one's,
*   smallest |q| even / odd 204 / 205, 207 / 215, 214 / 215, 192 / 192 mV.
*
* Operating point (typ, tran_limits.spice / ac_cin.spice, schematic; before reset)
*   swing: tail current x load = 0.22 V nominal; differential amplitude 0.21 to 0.25 V over the
*          corners (fast lowest), high level vcc plus up to 30 mV of edge overshoot
*   levels: latch and buffer outputs vcc .. vcc-0.23 V; follower outputs e8 c4 e2 one VBE
*          (0.82 to 0.95 V) lower, driving the clock pairs. Clock-pair emitters (tail nodes)
*          0.76 to 0.84 V at typ, 0.53 to 0.62 V at slow_cold: the tails keep 0.5 V or more
*   headroom rules (docs/blocks.md): data and hold pairs see VBC = own swing + driver overshoot
*          (0.28 V worst at the bench's levels, slow; 0.286 V in xdb with d's high level 25 mV
*          above vcc, slow_cold, tran_levels.spice), hence the 0.22 V swing; clock pairs VBC
*          about 0 (follower VBE against data-pair VBE); VCE at most 1.13 V at the bench's
*          levels, 1.32 V in xdb with d at vcc-0.45 V common mode; the buffers' and followers'
*          tails: see cml_demux4_buf (the cascode takes what the rppd does not)
*   current (design units of 50 uA; the latches' series switches 2 to 7 % less):
*          xdb 0.4, xcb1 xcb2 0.3 + 0.3, xe8 2 x 0.25, xm1 xs1 2 x 0.4, xe4 2 x 0.3,
*          xe4s 2 x 0.4, xa1 xb1 2 x 0.3, xa2 xb2 xb3 3 x 0.25, xm2 xs2 2 x 0.25, xe2 2 x 0.2,
*          stage-2 inner latches 6 x 0.1, output latches 4 x 0.15, xbw0 xbw1 2 x 0.1,
*          xbw2 0.2 mA: 7.55 mA nominal with shr low; with shr high xcb1 xcb2 xe8 xm1 xs1 xe4
*          xe4s (3.3 mA) off: 4.25 mA
*   simulated vcc current with 100 uA into ibias (present cell, schematic, 2026-12-21):
*          shr low, running, averaged over 18 to 50 ns (tran_prbs.spice): 7.47 / 7.16 / 7.14 /
*          7.78 mA (typ / slow / slow_cold / fast; the committed cell before the cascodes and
*          the shared divider: 6.94, 6.67, 6.66, 7.21; with the cascodes alone: 6.66, 6.40,
*          6.37, 6.92); the pair over 18 to 30 ns (tran_pair.spice): even 7.47 / 7.13 / 7.14 /
*          7.78 mA, odd 4.24 / 4.06 / 4.05 / 4.43 mA. In reset with the clock running
*          (tran_startup.spice, 10 to 14.9 ns, 2026-12-22): 3.53 / 3.04 / 3.24 / 3.91 mA from vcc, the
*          latches' current then flowing from vdd through the steering switches.
*          The dividers' latch currents running (tran_startup.spice): xm1 xs1 382 / 366 / 364 /
*          401 uA, xm2 xs2 244 / 231 / 233 / 256 uA (typ / slow / slow_cold / fast)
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
*   followers: xe8 0.25 mA a side (2 clock bases), xe4 0.3 mA (c4m, the loop back into c4: 7
*          clock bases, 15 fF of wire in the block and 4 + 2 fF outside), xe4s 0.4 mA (c4s: the
*          odd block's c4, about 60 fF, and 20 fF of wire: at 0.3 mA the odd c4 crossed 2.9 ps
*          late, at 0.4 mA 0.0 to 0.2 ps, tran_pair.spice), xe2 0.2 mA (10 clock bases, 20 fF
*          of wire, 2 GHz); each with an rppd in series with its tail (1.33 to 2.0 kohm)
*   tail cascodes (cml_demux4_buf, cml_demux4_ef): sg13_lv_nmos 2.5 um a unit at l=0.13u (as
*          many fingers as mirror units), each in its own isolation box, gate vdd; the reasons
*          at the subcircuits
*   word clock: xbw0 xbw1 0.1 mA, 2.1 kohm (15.9u), tail rppd 4.7 kohm (36u); xbw2 0.2 mA,
*          1.05 kohm (7.83u), tail rppd 2.0 kohm (15.2u), drives ckw's 25 fF a side; the two
*          small stages are there for their delay (about 20 ps each)
*   all HBTs Nx=1: at most 0.4 mA DC (Ic limit 3 mA an emitter), least capacitance
*   mirror: w=1u l=0.5u units (Vgs 0.62 to 0.77 V at 50 uA): the W/L of the earlier 2u/1u unit
*          at a quarter of its gate area, so that the gate lines (about 90 units on ibias, 68
*          on nb1, behind the transmission gate) charge from 100 uA within 1 % of their level
*          after the release 14.5 / 14.8 / 14.7 / 12.3 ns after the current starts
*          (tran_startup.spice, typ / slow / slow_cold / fast, 2026-12-21; the committed cell,
*          all on ibias, 11.8 ns at typ and 11.4 at slow_cold by the same measure: the gate and
*          nb1's capacitor add about 0.2 pF) instead of 30 ns or more. The block decks release
*          rst at 15 ns, just after; in the lane the bias block's hold releases it 34.0 to
*          53.6 ns after en rises (cells/bias.spice). Its
*          current against Vds is within 2 % of the 2u/1u unit's from 0.3 to 1.3 V (slow_cold,
*          fast; a scratch deck) and changes about 8 % between 0.3 and 1.0 V. xcib, 294 fF
*          cap_cmim on ibias, keeps the clock kick-back off the shared gate line
*   role: the transmission gate xtgn 10u, xtgp 20u (l=0.13u) carries no DC current; its gates
*          see only 0.4 to 0.7 V of drive at the ibias level, and at 2u/4u nb1 lagged ibias by
*          6 mV at the release (typ) and xm1's current came up 5 % low at typ and 11 % at
*          slow_cold for 2 to 3 ns (tran_startup.spice, 2026-12-21); at 10u/20u with xcnb1
*          8u x 8u (about 96 fF) the lag is 1 to 2 mV; xnpd 1u, xshp 1u, xshn 0.5u
*   latch tail switches (cml_demux4_latch): xsw 2.5 um a unit at l=0.13u (xm1 xs1 2 x 10u,
*          m=6: 2 x 7.5u, m=5: 2 x 6.25u, m=3: 7.5u, m=2: 5u), xsd about 1 um a unit (8u, 6u, 5u,
*          3u, 2u), keep-alive xka w=0.15u l=10u; the reasons at the subcircuit
*   reset sinks (cml_demux4_rlatch): one unit (ms=1, w=1u l=0.5u) at xm1 xs1, half a unit
*          (w=0.5u l=0.5u) at xm2 xs2. At the release the tail comes on while the sink still
*          holds, both into q_n's load: with a whole unit at xm2 xs2 and the bias block's
*          122 uA at fast, the slave xs2's hold pair reached VBC 0.304 V at one of eight release
*          instants an eighth of the clock period apart (tran_pair.spice at fast with 122 uA
*          into each ibias, 2026-12-22), and 0.305 V in the lane at fast; with half a unit
*          0.287 V at worst over the same eight, the order +1 and every word right at four of
*          them at fast and at slow_cold (85 uA); cascode xhc and dummy xhcd
*          sg13_hv_nmos w=10u l=0.45u (the kit's least hv length) in isolation boxes (45 fF
*          each, an estimate), switch xhs and dummy xhsd w=6u l=0.45u, keep-downs w=0.15u
*          l=10u; the reasons at the subcircuit
*   vb: rppd w=0.5u, 150u over 427u: 0.740 vcc (tran_startup.spice, every corner), about
*          8.3 uA (7.2 to 9.7 uA over the resistor corners, from the sheet resistance); the
*          reason for the narrow rppd at the divider; xcvb 16u x 16u cap_cmim (about 0.38 pF)
*          to vcc: the cascodes' gates kick it by about 15 mV when the sinks switch, and it
*          recovers with 58 kohm x 0.38 pF = 22 ns
*   reset gates: xirp 2 x 10u, xirn 10u (rst_b drives 153 um of series switches and its
*          wire); the NOR for rst1_b (40 um of switches, 8 fF), its pull-up two 9u PMOS in
*          series, pull-down two 2u NMOS; xidp 2u, xidn 1u (rst_d drives the four sink
*          switches); all l=0.13u. Their edges were measured on the cell before the NOR (rst_b
*          then drove 193 um: 10-90 % rise 86 to 155 ps, rst_d falling through half of vdd 83
*          to 169 ps after rst_b rose through it, tran_startup.spice); the present cell's
*          release figures are above
*   estimated wire loads (plain C): 3 fF on each latch output, 5 fF on dd, 3 fF on buffer
*          outputs, 5 / 15 / 20 fF on e8 / c4 / e2, 2 fF on c4m, c4s and each input port,
*          20 fF on rst_b, 8 fF on rst1_b and rst_d, 10 fF on nb1; MOS junctions given as
*          ad=as=w*0.34u, pd=ps=2*(w+0.34u)

* cml_demux4_core: the HBTs and loads of a CML D latch, transparent while c_p > c_n (q
* follows d), holding by its cross-coupled pair otherwise; et is its tail node. d at
* vcc-referred CML levels, c at one VBE lower (follower outputs). lr: rppd load length
* (w=2u); cw: estimated wire on q.
.subckt cml_demux4_core d_p d_n c_p c_n q_p q_n et vcc vss lr=6.22u cw=3f
xrp vcc q_p vss rppd w=2u l={lr} b=0
xrn vcc q_n vss rppd w=2u l={lr} b=0
xq1 q_n d_p ed vss npn13G2 Nx=1
xq2 q_p d_n ed vss npn13G2 Nx=1
xq3 q_n q_p eh vss npn13G2 Nx=1
xq4 q_p q_n eh vss npn13G2 Nx=1
xq5 ed c_p et vss npn13G2 Nx=1
xq6 eh c_n et vss npn13G2 Nx=1
* estimated wire load of each output (own hold pair, next stage)
cwp q_p vss {cw}
cwn q_n vss {cw}
.ends cml_demux4_core

* cml_demux4_latch: a latch with its tail switched by the reset. m: tail units of 50 uA.
*   Tail: the tail node et reaches its mirror (xmt, m units, gate on ibias at all times)
*   through a series switch xsw (sg13_lv_nmos, gate rst_b), and a steering switch xsd (gate
*   rst, drain vdd) takes the mirror's current from vdd while rst is high: in reset the latch
*   carries no current (none can regenerate, also while the bias comes up with the clocks
*   still), the mirror keeps its current and its drain tm stays in saturation, so the gate
*   line does not move at the release and the latch has its full current as soon as rst_b is
*   up. xsd is on rst itself, which falls one inverter before rst_b rises: tm drops first,
*   so xsw conducts early in rst_b's rise and takes up the charge that rst_b's edge couples
*   into et (with xsd on a later signal et rose 0.41 to 0.54 V at the release, to 1.55 V at
*   fast; now 0.22 to 0.29 V, to 1.30 V at fast: tran_startup.spice, 2026-12-21).
*   xsw: 2.5 um per 50 uA unit at l=0.13u (msw fingers of wsw): et stands at only 0.53 to
*   0.84 V over the corners and the mirror wants 0.3 V or more, so the switch may drop
*   little; at this size it drops 40 to 160 mV at et = 0.6 V and the mirror gives 2 to 7 %
*   less than without it (a scratch deck of 2026-12-21; the switch then acts partly as a
*   cascode, so the current depends less on et). xsd: about 1 um a unit (wsd), which sets tm
*   in reset near its running level (0.35 to 0.58 V against 0.43 to 0.65 V running over the
*   corners, tran_startup.spice), so the mirror stays in saturation.
*   xka: a keep-alive on et, a long always-on sg13_lv_nmos (w=0.15u l=10u, gate at vdd, 1.4
*   to 3.5 uA): with xsw off et would float up to two leakage VBE under vcc (above 1.5 V at
*   slow); it sits a conducting VBE pair under vcc instead, and the charge of rst_b's edge
*   lifts it from there.
.subckt cml_demux4_latch d_p d_n c_p c_n q_p q_n nb rst rst_b vcc vdd vss m=5 lr=6.22u cw=3f
+ wsw=6.25u msw=2 wsd=5u
xc d_p d_n c_p c_n q_p q_n et vcc vss cml_demux4_core lr={lr} cw={cw}
xsw et rst_b tm vss sg13_lv_nmos w={wsw} l=0.13u m={msw} ad={wsw*0.34e-6} as={wsw*0.34e-6}
+ pd={2*(wsw+0.34e-6)} ps={2*(wsw+0.34e-6)}
xmt tm nb vss vss sg13_lv_nmos w=1u l=0.5u m={m} ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsd vdd rst tm vss sg13_lv_nmos w={wsd} l=0.13u ad={wsd*0.34e-6} as={wsd*0.34e-6}
+ pd={2*(wsd+0.34e-6)} ps={2*(wsd+0.34e-6)}
xka et vdd vss vss sg13_lv_nmos w=0.15u l=10u ad=0.05p as=0.05p pd=0.98u ps=0.98u
.ends cml_demux4_latch

* cml_demux4_rlatch: a divider latch: cml_demux4_latch with a reset sink.
*   With every tail cut in reset both outputs would sit at vcc, a balanced state from which
*   the release would start by chance; the sink pulls q_n down by ms units of 50 uA through
*   the load, q_p stays at vcc, one state. It is a stack from q_n: xhc, an sg13_hv_nmos
*   cascode in its own isolation box (p-well = bulk terminal tied to its source mid, n-well
*   at vcc), gate at vb = 0.74 vcc; xhs, an sg13_hv_nmos switch (gate rst_d, rst delayed by
*   two inverters, so the sink lets go after the tails conduct); xmr, ms mirror units on
*   ibias. Out of reset xhs is off and the keep-down xkd (w=0.15u l=10u, gate vdd, 1.4 to
*   3.5 uA) holds mid one subthreshold Vgs of xhc under vb: xhc's Vds (= its Vdb, the bulk
*   being its source) is q_n - mid, 1.2 to 1.4 V, and xhs's drain-to-bulk is mid, at most
*   1.37 V (fast). In reset xhc carries the sink current and mid falls by the difference of
*   the two Vgs: 0.15 to 0.27 V for 50 uA in w=10u (a scratch deck of 2026-12-21), so xhc's
*   Vds rises by that much; hence one unit at most (26 mV on 524 ohm at xm1 xs1; half a unit,
*   wmr=0.5u, about 21 mV on 839 ohm at xm2 xs2: enough, since the tails come on while the
*   sink still holds) and the wide cascode, and vb = 0.74 vcc
*   puts mid between the two limits at every corner. xhs is an hv device for its drain at
*   mid (lv: 1.5 V). xlr: a DC path for sr (1 to 3 uA) when xhs and xmr are both off.
*   cwell: the isolation well's junction to vcc, an estimate (a box of about 13.6 x 5.1 um
*   around the 10 um device; the kit's figures for the box, 0.97 fF/um2 of inner area and
*   0.44 fF/um of perimeter at zero bias, give 45 fF, an upper estimate; no diode, as in
*   docs/notes/rx_term-isolbox-op.md).
*   Dummy on q_p: the same cascode, box and keep-down and a switch held off (gate vss), so
*   the two outputs carry the same junction and overlap capacitance and the same keep-down
*   current, for the divider's duty cycle.
.subckt cml_demux4_rlatch d_p d_n c_p c_n q_p q_n nb rst rst_b rst_d vb vcc vdd vss m=5
+ lr=6.22u cw=3f ms=1 wsw=6.25u msw=2 wsd=5u wmr=1u
xl d_p d_n c_p c_n q_p q_n nb rst rst_b vcc vdd vss cml_demux4_latch m={m} lr={lr} cw={cw}
+ wsw={wsw} msw={msw} wsd={wsd}
* reset sink on q_n
xhc q_n vb mid mid sg13_hv_nmos w=10u l=0.45u ad=3.4p as=3.4p pd=20.68u ps=20.68u
cwell mid vcc 45f
xkd mid vdd vss vss sg13_lv_nmos w=0.15u l=10u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xhs mid rst_d sr vss sg13_hv_nmos w=6u l=0.45u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmr sr nb vss vss sg13_lv_nmos w={wmr} l=0.5u m={ms} ad={wmr*0.34e-6} as={wmr*0.34e-6}
+ pd={2*(wmr+0.34e-6)} ps={2*(wmr+0.34e-6)}
xlr sr vdd vss vss sg13_lv_nmos w=0.15u l=10u ad=0.05p as=0.05p pd=0.98u ps=0.98u
* dummy on q_p
xhcd q_p vb midd midd sg13_hv_nmos w=10u l=0.45u ad=3.4p as=3.4p pd=20.68u ps=20.68u
cwelld midd vcc 45f
xkdd midd vdd vss vss sg13_lv_nmos w=0.15u l=10u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xhsd midd vss vss vss sg13_hv_nmos w=6u l=0.45u ad=2.04p as=2.04p pd=12.68u ps=12.68u
.ends cml_demux4_rlatch

* cml_demux4_buf: CML buffer (non-inverting pair, rppd loads to vcc). Its tail: an rppd (lt),
* then a cascode xmc, then the mirror NMOS xmt (m units on nb).
*   xmc: an sg13_lv_nmos in its own isolated p-well (the kit's isolation box, n-well at vcc),
*   the well tied to its source s, gate at vdd. With no tail current (power-down, or the
*   block's first divider off) the pair's emitter node e sits a VBE under the higher base
*   (1.6 to 1.9 V, with xka below; without it, up to 2.0 V on leakage); xmc's source then
*   stays near vdd less a Vgs at xka's current (0.73 to 0.96 V, xdb's in pd_op.spice), so
*   xmc takes the rest (its Vds = its Vdb, the bulk being its source) and xmt sees the
*   source's level, both inside 1.5 V. Running, s sits at vdd less
*   xmc's Vgs: 2.5 um a 50 uA unit at l=0.13u (m fingers, as the mirror) puts it at 0.47 to
*   0.69 V over the corners (a scratch deck of one finger at 50 uA, 2026-12-21), and xmt
*   keeps more than the 0.3 V that the mirror wants. The rppd tail resistor stays: it keeps
*   xmc's drain, its junctions and the well off the emitter node, so that the stage's timing
*   and levels are those of the cell without the cascode but for the mirror's current at the
*   lower Vds (a few % less), and xmc keeps 0.3 V or more of Vds running.
*   xka: a keep-alive on s, a long always-on sg13_lv_nmos (w=0.15u l=10u, gate vdd, 1.4 to
*   3.5 uA, as the latches' keep-alives): with no tail current it holds s, and through xmc
*   the emitter node, at a conducting level, a VBE under the higher base, so that the node
*   follows its bases within nanoseconds instead of drifting on leakage currents. Without it
*   the emitter node of the odd block's xcb1 (shr high, its bases on the running clock) was
*   still 132 mV above its DC level at the end of the lane's 80 ns settle run, and the lane
*   bench refused the clocked run's start (typ, 2026-12-21). Running it adds its 1.4 to
*   3.5 uA to the tail (1 to 3.5 % of the word clock's 0.1 mA stages, less elsewhere).
*   cwl: the isolation well's junction to vcc, a plain C estimate (no diode, as in
*   docs/notes/rx_term-isolbox-op.md): a box of about 6.7 um by (0.5 m + 4.9) um around the
*   m fingers; the kit's figures for the box (0.97 fF/um2 of inner area, 0.44 fF/um of
*   perimeter, at zero bias) give about 20 fF + 2.5 fF a finger, an upper estimate.
.subckt cml_demux4_buf in_p in_n out_p out_n nb vcc vdd vss m=10 lr=2.99u lt=3u cw=3f
xrp vcc out_p vss rppd w=2u l={lr} b=0
xrn vcc out_n vss rppd w=2u l={lr} b=0
xq1 out_n in_p e vss npn13G2 Nx=1
xq2 out_p in_n e vss npn13G2 Nx=1
xrt e t vss rppd w=2u l={lt} b=0
xmc t vdd s s sg13_lv_nmos w=2.5u l=0.13u m={m} ad=0.85p as=0.85p pd=5.68u ps=5.68u
cwl s vcc {20e-15+m*2.5e-15}
xka s vdd vss vss sg13_lv_nmos w=0.15u l=10u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xmt s nb vss vss sg13_lv_nmos w=1u l=0.5u m={m} ad=0.34p as=0.34p pd=2.68u ps=2.68u
cwp out_p vss {cw}
cwn out_n vss {cw}
.ends cml_demux4_buf

* cml_demux4_ef: pair of emitter followers (one VBE down) for the clock pairs; each tail an
* rppd (lt), an isolated-well cascode (gate vdd) with its keep-alive and the mirror NMOS, as in
* cml_demux4_buf and for the same reasons (with no tail current the followers' outputs sit a
* VBE under their bases, 1.6 to 1.9 V, and would float to 2.0 V without the keep-alives).
.subckt cml_demux4_ef in_p in_n out_p out_n nb vcc vdd vss m=6 lt=4u cw=10f
xq1 vcc in_p out_p vss npn13G2 Nx=1
xq2 vcc in_n out_n vss npn13G2 Nx=1
xrtp out_p tp vss rppd w=2u l={lt} b=0
xrtn out_n tn vss rppd w=2u l={lt} b=0
xmcp tp vdd sp sp sg13_lv_nmos w=2.5u l=0.13u m={m} ad=0.85p as=0.85p pd=5.68u ps=5.68u
xmcn tn vdd sn sn sg13_lv_nmos w=2.5u l=0.13u m={m} ad=0.85p as=0.85p pd=5.68u ps=5.68u
cwlp sp vcc {20e-15+m*2.5e-15}
cwln sn vcc {20e-15+m*2.5e-15}
xkap sp vdd vss vss sg13_lv_nmos w=0.15u l=10u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xkan sn vdd vss vss sg13_lv_nmos w=0.15u l=10u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xmp sp nb vss vss sg13_lv_nmos w=1u l=0.5u m={m} ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn sn nb vss vss sg13_lv_nmos w=1u l=0.5u m={m} ad=0.34p as=0.34p pd=2.68u ps=2.68u
cwp out_p vss {cw}
cwn out_n vss {cw}
.ends cml_demux4_ef

.subckt cml_demux4 d_p d_n ck_p ck_n q0_p q0_n q1_p q1_n q2_p q2_n q3_p q3_n ckw_p ckw_n
+ c4_p c4_n c4m_p c4m_n c4s_p c4s_n shr rst ibias vcc vdd vss
* bias: ibias ends in a diode; every tail mirrors it (50 uA a unit), at all times; the first
* divider's section (xcb1 xcb2 xe8 xm1 xs1 xe4 xe4s) on nb1, the others on ibias
xmref ibias ibias vss vss sg13_lv_nmos w=1u l=0.5u m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcib ibias vss cap_cmim w=14u l=14u
* role: shr low, nb1 = ibias through the transmission gate xtgn/xtgp (no DC current, so no
* error); shr high, the gate is open and xnpd holds nb1 at vss: the section carries no
* current. shr_b = not shr (vdd-level inverter). xcnb1 (about 150 fF of cap_cmim) keeps
* the 8 GHz kick-back of the section's mirrors off nb1, which sees ibias through the gate's
* resistance only
xshp shr_b shr vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xshn shr_b shr vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtgn ibias shr_b nb1 vss sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xtgp ibias shr nb1 vdd sg13_lv_pmos w=20u l=0.13u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xnpd nb1 shr vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcnb1 nb1 vss cap_cmim w=8u l=8u
cwsh shr vss 2f
cwnb1 nb1 vss 10f
* reset: rst_b = not rst drives the dividers' tail switches (65 um of gate, about 0.1 pF with
* wire); rst_d = not rst_b, one inverter later, the sinks' switches, so that on release the
* tails conduct before the sinks let go (vdd-level inverters)
xirp rst_b rst vdd vdd sg13_lv_pmos w=10u l=0.13u m=2 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xirn rst_b rst vss vss sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xidp rst_d rst_b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xidn rst_d rst_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* rst1_b = not (rst or shr), the first divider's tail switches (xm1 xs1): as rst_b while the
* block divides (shr low); held low while shr is high, so that those latches stay as in reset
* (tails open, each tail node held by its keep-alive). On rst_b, with no tail current to take
* it, rst_b's edge lifted their tail nodes to 1.91 V (tran_pair.spice, typ, 2026-12-21).
* A CMOS NOR at vdd, its pull-up (two PMOS in series, 9 um each) sized to the 40 um of
* switch gate and 8 fF of wire as xirp is to rst_b's load
xnrp1 nr1 shr vdd vdd sg13_lv_pmos w=9u l=0.13u ad=3.06p as=3.06p pd=18.68u ps=18.68u
xnrp2 rst1_b rst nr1 vdd sg13_lv_pmos w=9u l=0.13u ad=3.06p as=3.06p pd=18.68u ps=18.68u
xnrn1 rst1_b rst vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnrn2 rst1_b shr vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* estimated wire of the reset lines to the divider latches
cwrb rst_b vss 20f
cwr1 rst1_b vss 8f
cwrd rst_d vss 8f
* vb: gate of the sinks' hv cascodes, 0.74 vcc from an rppd divider (about 8 uA; w=0.5u:
* vb follows from the ratio of two arms of one width, in which the sheet resistance and
* the width error cancel, and a few % of error moves the cascodes' sources by as much;
* at w=2u the 300 kohm would take 2.3 mm of rppd), decoupled to vcc by cap_cmim (about
* 0.38 pF) against the kicks of the cascodes' gates when the sinks switch
xrb1 vcc vb vss rppd w=0.5u l=150u b=0
xrb2 vb vss vss rppd w=0.5u l=427u b=0
xcvb vcc vb cap_cmim w=16u l=16u
* input buffers (estimated wire from the ports to the input pairs: 2 fF a side)
cwdp d_p vss 2f
cwdn d_n vss 2f
cwckp ck_p vss 2f
cwckn ck_n vss 2f
xdb d_p d_n dd_p dd_n ibias vcc vdd vss cml_demux4_buf m=8 lr=3.80u lt=7.5u cw=5f
xcb1 ck_p ck_n k1_p k1_n nb1 vcc vdd vss cml_demux4_buf m=6 lr=5.14u lt=10u cw=3f
xcb2 k1_p k1_n k8_p k8_n nb1 vcc vdd vss cml_demux4_buf m=6 lr=5.14u lt=10u cw=3f
xe8 k8_p k8_n e8_p e8_n nb1 vcc vdd vss cml_demux4_ef m=5 lt=12.1u cw=5f
* divider 8 -> 4 GHz: m1 changes after the falling edge of ck; reset state m1 = s1 = high
xm1 s1_n s1_p e8_n e8_p m1_p m1_n nb1 rst rst1_b rst_d vb vcc vdd vss cml_demux4_rlatch m=8
+ lr=3.80u ms=1 wsw=10u msw=2 wsd=8u
xs1 m1_p m1_n e8_p e8_n s1_p s1_n nb1 rst rst1_b rst_d vb vcc vdd vss cml_demux4_rlatch m=8
+ lr=3.80u ms=1 wsw=10u msw=2 wsd=8u
xe4 m1_p m1_n c4m_p c4m_n nb1 vcc vdd vss cml_demux4_ef m=6 lt=10u cw=2f
xe4s s1_p s1_n c4s_p c4s_n nb1 vcc vdd vss cml_demux4_ef m=8 lt=10u cw=2f
* the 4 GHz clock of stage 1 and the second divider, from the port c4 (estimated wire from
* the port to the seven clock pairs, as e4 before: 15 fF a side)
cwc4p c4_p vss 15f
cwc4n c4_n vss 15f
* stage 1 (4 GHz clock): a samples at the rising edge of c4, b at the falling edge
xa1 dd_p dd_n c4_n c4_p a1_p a1_n ibias rst rst_b vcc vdd vss cml_demux4_latch m=6
+ lr=5.14u wsw=7.5u msw=2 wsd=6u
xa2 a1_p a1_n c4_p c4_n sa_p sa_n ibias rst rst_b vcc vdd vss cml_demux4_latch m=5
+ lr=6.22u wsw=6.25u msw=2 wsd=5u
xb1 dd_p dd_n c4_p c4_n b1_p b1_n ibias rst rst_b vcc vdd vss cml_demux4_latch m=6
+ lr=5.14u wsw=7.5u msw=2 wsd=6u
xb2 b1_p b1_n c4_n c4_p b2_p b2_n ibias rst rst_b vcc vdd vss cml_demux4_latch m=5
+ lr=6.22u wsw=6.25u msw=2 wsd=5u
xb3 b2_p b2_n c4_p c4_n sb_p sb_n ibias rst rst_b vcc vdd vss cml_demux4_latch m=5
+ lr=6.22u wsw=6.25u msw=2 wsd=5u
* divider 4 -> 2 GHz: m2 changes after the falling edge of c4; reset state m2 = s2 = high
xm2 s2_n s2_p c4_n c4_p m2_p m2_n ibias rst rst_b rst_d vb vcc vdd vss cml_demux4_rlatch m=5
+ lr=6.22u ms=1 wsw=6.25u msw=2 wsd=5u wmr=0.5u
xs2 m2_p m2_n c4_p c4_n s2_p s2_n ibias rst rst_b rst_d vb vcc vdd vss cml_demux4_rlatch m=5
+ lr=6.22u ms=1 wsw=6.25u msw=2 wsd=5u wmr=0.5u
xe2 m2_p m2_n e2_p e2_n ibias vcc vdd vss cml_demux4_ef m=4 lt=15.2u cw=20f
* stage 2 (2 GHz clock) on stream sb (earlier bits) and sa
xsb1 sb_p sb_n e2_n e2_p sb1_p sb1_n ibias rst rst_b vcc vdd vss cml_demux4_latch m=2
+ lr=15.9u wsw=5u msw=1 wsd=2u
xsb2 sb1_p sb1_n e2_p e2_n q2_p q2_n ibias rst rst_b vcc vdd vss cml_demux4_latch m=3
+ lr=10.5u wsw=7.5u msw=1 wsd=3u
xsb3 sb_p sb_n e2_p e2_n sb3_p sb3_n ibias rst rst_b vcc vdd vss cml_demux4_latch m=2
+ lr=15.9u wsw=5u msw=1 wsd=2u
xsb4 sb3_p sb3_n e2_n e2_p sb4_p sb4_n ibias rst rst_b vcc vdd vss cml_demux4_latch m=2
+ lr=15.9u wsw=5u msw=1 wsd=2u
xsb5 sb4_p sb4_n e2_p e2_n q0_p q0_n ibias rst rst_b vcc vdd vss cml_demux4_latch m=3
+ lr=10.5u wsw=7.5u msw=1 wsd=3u
xsa1 sa_p sa_n e2_n e2_p sa1_p sa1_n ibias rst rst_b vcc vdd vss cml_demux4_latch m=2
+ lr=15.9u wsw=5u msw=1 wsd=2u
xsa2 sa1_p sa1_n e2_p e2_n q3_p q3_n ibias rst rst_b vcc vdd vss cml_demux4_latch m=3
+ lr=10.5u wsw=7.5u msw=1 wsd=3u
xsa3 sa_p sa_n e2_p e2_n sa3_p sa3_n ibias rst rst_b vcc vdd vss cml_demux4_latch m=2
+ lr=15.9u wsw=5u msw=1 wsd=2u
xsa4 sa3_p sa3_n e2_n e2_p sa4_p sa4_n ibias rst rst_b vcc vdd vss cml_demux4_latch m=2
+ lr=15.9u wsw=5u msw=1 wsd=2u
xsa5 sa4_p sa4_n e2_p e2_n q1_p q1_n ibias rst rst_b vcc vdd vss cml_demux4_latch m=3
+ lr=10.5u wsw=7.5u msw=1 wsd=3u
* word clock: high while c2 is low, so q changes at its falling edge
xbw0 m2_n m2_p w0_p w0_n ibias vcc vdd vss cml_demux4_buf m=2 lr=15.9u lt=36u cw=3f
xbw1 w0_p w0_n w1_p w1_n ibias vcc vdd vss cml_demux4_buf m=2 lr=15.9u lt=36u cw=3f
xbw2 w1_p w1_n ckw_p ckw_n ibias vcc vdd vss cml_demux4_buf m=4 lr=7.83u lt=15.2u cw=3f
.ends cml_demux4
