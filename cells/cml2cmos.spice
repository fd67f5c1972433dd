* cml2cmos: CML to 1.2 V CMOS converter (first cut)
*
* Ports: in_p in_n out ibias vcc vdd vss
*   in_p in_n  one output pair of a cml_demux4 (q0..q3 or ckw) and its wire, nothing else;
*              the contract is what that block gives in each state (docs/runs/cml2cmos.md,
*              "The input contract"; the demultiplexer's own decks, schematic, 2026-12-21):
*              running: high level vcc-0.01 .. vcc+0.01 V, single-ended swing 0.18 .. 0.26 V
*                (common mode vcc-0.14 .. vcc-0.08 V); over the four corners the demultiplexer
*                gives a high level 2.4 to 9.6 mV under vcc (the median of its high stretches)
*                and up to 6.6 mV over it (its edges' overshoot), a low level 0.19 to 0.23 V
*                under vcc (the median; 0.243 V at its lowest point) (tran_prbs.spice and
*                tran_startup.spice);
*              in reset with the clocks still (rst high, bias on): q0..q3 both sides at vcc
*                (within 2.2 mV), ckw split with ckw_p 0.19 to 0.22 V under vcc and ckw_n
*                at vcc (tran_settle.spice; 0.21 to 0.24 V with the dividers clocked in reset,
*                tran_startup.spice); here in_p low;
*              in power-down (ibias at zero): both sides at vcc (within 2.2 mV, pd_op.spice).
*              The source impedance is the demultiplexer's rppd load (1.39 kohm on q0..q3, 1.05
*              kohm on ckw at typ). The window of docs/blocks.md (CML signals between blocks:
*              common mode vcc-0.45 .. vcc-0.10 V, 150 .. 400 mV) is not this cell's: at its
*              low corner Q3/Q4 went past VCE 1.5 V (note "cml2cmos: the input contract was
*              the general CML window, which no demultiplexer drives").
*   out        CMOS at vdd, high when in_p > in_n; drives one deser8 input (d or ck)
*   ibias      100 uA sourced into it (bias); ends in a diode-connected sg13_lv_nmos and is
*              mirrored to every current source here (port at 0.630 V at typ, 0.598 V fast,
*              0.671 V slow, 0.633 V slow_cold: wordclk.spice with the lane's bias block)
*
* Figures: schematic, ngspice 45 on the transistors, runs of 2026-12-21 on this cell at typ,
* slow, slow_cold and fast, each deck by benches/common/kit.sh run DECK CORNER RUNDIR
* (docs/runs/cml2cmos.md, "Runs of 2026-12-21: the input contract narrowed"); clk.spice and
* prbs.spice give the five input cases of the contract's window above, powerdown.spice the
* lane's sequence, wordclk.spice the demultiplexer's own word-clock stage as the driver.
* A figure marked (an earlier cell, not rerun) was not reproduced on this cell.
*
* Topology
*   1. Emitter followers Q1/Q2 (npn13G2 Nx=1), 100 uA each. Their collectors vc1 sit under
*      vcc by Rce (rppd w=2u l=2.85u) times the followers' two currents: 81 mV at typ, 78 mV
*      slow and slow_cold, 84 mV fast (clk.spice, mean over 4 to 8 ns), 82, 73, 74 and 92 mV
*      with the lane's bias block (powerdown.spice, 45 to 60 ns). Rce by the kit's card
*      (resistors_mod.lib, subcircuit rppd, with b=0): the body rsh*l/W, rsh 260 ohm/sq at
*      typ, l = 2.85 um and W = w + 0.006 um (the subcircuit's weff) + 0.006 um (the r3_cmc
*      card's xw) = 2.012 um, 368.3 ohm; plus the head resistance rc = rzspec/w = 35e-6/2 =
*      17.5 ohm at each of its two ends: 403.3 ohm. An operating point of the resistor alone
*      gives 403.3 ohm at typ, 443.6 slow, 438.8 slow_cold and 365.7 fast (a scratch deck on
*      the corners' headers of benches/common/kit.sh). With the contract's high level at most
*      vcc+0.01 V, Q1/Q2's VBC is at most 0.093 V in clk.spice (fast) and 0.154 V in
*      powerdown.spice (fast, at 16.8 ns while the bias comes up, the inputs at vcc); VCE at
*      most 1.040 V (clk.spice, slow_cold, low level vcc-0.27 V). The collectors were put
*      under vcc for the general CML window's high level of vcc+0.1 V, where 500 ohm took
*      VBC past 0.3 V (an earlier cell, not rerun).
*      vc1 is decoupled to vcc by a cap_cmim of 202 fF (XCVC1, with its perimeter; Rce times
*      it is 81 ps at typ): the followers' collector current moves with every input edge;
*      with the word clock (wordclk.spice, 20 to 30 ns) vc1 moves 11.2 (slow) to 15.6 mV
*      (fast) peak to peak, against 60.5 mV undecoupled at fast (the cell before,
*      docs/runs/cml2cmos.md, runs of 2026-12-20).
*      Each sink is an NMOS mirror under an isolated-NMOS cascode (K1P/K1N: an sg13_lv_nmos
*      in its own p-well, the kit's isolation box with its n-well at vcc, the well tied to
*      the cascode's source; gate at vdd).  With ibias at zero (the lane's power-down) the
*      power-down sinks of step 7 hold the followers' emitters a conducting VBE under the
*      inputs (1.539 V at slow_cold to 1.789 V at fast with the inputs at vcc,
*      powerdown.spice's power-down op); the cascode's source stays near vdd - Vth, so
*      neither device sees more than 1.105 V there (K1P's Vds, fast) and 1.146 V while the
*      bias comes up (fast, 5 to 40 ns).  The first version's 5 kohm rppd above the mirror,
*      which kept the NMOS under 1.5 V at the operating point only, is gone (the cascode
*      needs its room).  The isolation well's junction is a 12 fF estimate to vcc
*      (docs/notes/rx_term-isolbox-op.md).
*   2. HBT pair Q3/Q4 (Nx=6, for a low Vbe; Nx=10 slowed the first followers' falling
*      edges into its bases and pushed the duty cycle to 56 % at slow, Nx=8 raised VBC in
*      transient to 0.31 V at slow: scratch variants of an earlier cell with the general
*      window's inputs, not rerun), 300 uA tail (NMOS mirror XMT, m=3 of the unit; with ibias
*      at zero the tail node t1 is held by the power-down sink XPDT of step 7). Running, t1
*      is 0.618 V (clk.spice, slow_cold, high level vcc-0.01 V) to 0.987 V (clk.spice, fast,
*      high level vcc+0.01 V); in power-down 0.828 V (slow_cold) to 1.151 V (slow).
*      rppd loads to vtop (w=2u l=4.82u, 658 ohm at typ): 0.20 V of swing at DC, 0.22 to
*      0.26 V peak to peak on c3 with the edges (clk.spice); a common rppd Rc holds vtop
*      0.632 V (slow_cold) to 0.671 V (fast) under vcc (clk.spice, its bias source; 0.656
*      to 0.658 V at typ; with the lane's bias block 0.596 V at slow_cold to 0.734 V at
*      fast, 0.667 V at typ, wordclk.spice), in two parts with the collector tap vq of step
*      3 between them: RCA (vcc to vq, w=4u l=13.1u, 866 ohm at typ, the pair's 300 uA and
*      step 3's 150 uA) and RCB (vq to vtop, l=12.6u, 834 ohm, the pair's 300 uA alone), so
*      that vtop and the vcc current are those of the single rppd of 1.42 kohm that carried
*      all 450 uA before.  vq and vtop are decoupled to vcc by cap_cmim of 202 fF each
*      (XCVQ, XCVTOP): on the cell before (one Rc, no decoupling) vtop moved 47 mV peak to
*      peak with the word clock at fast (runs of 2026-12-20), now 13.8 mV and vq 10.5 mV
*      (wordclk.spice, fast, 20 to 30 ns). The pair gives a common mode referred to vcc
*      whatever the input's. Its window: VCE + VBC is about the swing plus a Vbe, so the
*      two margins trade against each other through vtop (drop + swing must stay under
*      about 0.9 V, drop over about 0.62 V). Over this contract Q3/Q4's VCE is at most
*      1.146 V running (clk.spice, slow_cold, high level vcc-0.01 V) and 1.312 V while the
*      bias comes up (powerdown.spice, slow_cold, x4); their VBC at most 0.159 V running
*      (clk.spice, slow, high level vcc+0.01 V) and 0.178 V at the release (powerdown.spice,
*      fast, x1). Over the general window's five cases, which this cell no longer takes,
*      they were 1.493 V (slow_cold, vcc-0.45 V and 150 mV) and 0.264 V (slow, vcc-0.10 V
*      and 400 mV; clk.spice as it stood at aa07174, the same day).
*   3. Emitter followers Q5/Q6 (Nx=1, 75 uA each) shift the pair's outputs into the vdd
*      domain: fp follows c4 (high when in_p > in_n), fn follows c3.  Their collectors sit
*      at the tap vq of Rc, 0.266 V above vtop at typ, 0.292 V at fast, 0.242 V at slow and
*      0.238 V at slow_cold (wordclk.spice, mean over 20 to 30 ns): on vtop itself, the top
*      of their bases' own loads, their VBC was 0 whenever their side of the pair carried no
*      current and went to +15 mV on the word clock's edges at fast (wordclk.spice on the
*      cell before, runs of 2026-12-20; the lane's clocked run at fast stopped in Q6 of a
*      word-clock converter, note "cml2cmos: the lane's clocked run at fast stopped in a
*      word-clock converter"); at vq it is at most -0.221 V (clk.spice, Q5, slow_cold;
*      wordclk.spice: -0.219 V, slow_cold), and VCE is at most 1.323 V (clk.spice, fast) and
*      1.382 V (powerdown.spice, fast: x1's Q6 at the release, 40.09 ns), the least HBT
*      margin of the cell over its four decks.  Their common mode, the mean of fp and fn over
*      45 to 60 ns of powerdown.spice, is 0.862 V (slow_cold) to 0.972 V (slow), fp and fn
*      lying between 0.742 and 1.082 V.  Their sinks sit under isolated-NMOS cascodes
*      K5P/K5N with the gate at vk = 0.85*vdd (an rppd divider, 10 uA; w=6u): at the
*      operating point fp is that low, so a gate at vdd would leave no room; with ibias at
*      zero the power-down sinks of step 7 hold fp at 1.240 V (slow_cold) to 1.442 V (slow)
*      (powerdown.spice's power-down op; without them it floated to about 2.0 V).  At 0.75*vdd
*      the sinks lost about 5 % of their current at their lower Vds, which raised vtop by
*      40 mV and Q3/Q4's VCE with it (1.535 V at slow_cold with the general window's lowest
*      input, against the first version's 1.495 V; earlier cells, not rerun).  fp and fn
*      reach the gates of the NMOS pairs of step 4, whose bulk is at vss: with ibias at zero
*      and no step 7 they floated to 2.0 V (Vgb over the kit card's 1.6 V,
*      docs/notes/cml2cmos-powerdown.md); step 7 holds them at 1.24 to 1.44 V (1.444 V at
*      most, slow, while the bias comes up: the least margin of the power-down state, 156 mV).
*   4. Two NMOS pairs (W 2u, L 0.13u), each with an rppd tail resistor (w=2u l=9.2u, 1.22
*      kohm at typ; no transistor tail, which had no headroom at that common mode) and a
*      PMOS mirror load (W 3u): one gives o2 (high when in_p > in_n), the other, with its
*      inputs swapped, the complement o2b. A mirror output rises through the mirror and falls
*      directly, so each alone skews the duty cycle; the pair of them does not.
*   5. Inverters o3 = !o2 and o3b = !o2b, tied by a weak cross-coupled pair (0.6u/0.3u),
*      so that each edge is the average of a direct and a mirrored edge; out comes from
*      o3b through two inverters (1u/2u, then 4u/8u for four deser8 ck inputs and 30 fF),
*      so that every edge of out passes one pull-up and one pull-down; a dummy first
*      inverter on o3 keeps o3 and o3b equally loaded.
*   6. Power-down side of the output latch. With ibias at zero and no step 7 both pairs of
*      step 4 conducted alike (fp = fn, about 2.0 V), o2 = o2b = 0.41 V, and the latch of
*      step 5 had three DC solutions: in the lane's nominal power-down op at typ the twenty
*      converters sat at o3/o3b = 1.19/0.55 V, 0.55/1.19 V and 0.99/0.99 V (the saddle),
*      whichever Newton met (an earlier cell, not rerun).
*      XMDET (w=0.6u l=4u, 1/27 of the ibias diode by its W/L; 0.3u before step 7, see
*      there) against XMDL (a
*      weak PMOS load, w=0.15u l=10u, gate at vss) makes pdk: low with the bias on, vdd with
*      ibias at zero; XMDIP/XMDIN invert it to pdb.  pdb low turns on XMPD (w=0.5u), which
*      holds o3b at vdd; o3 then falls through the cross-coupled pair.
*      XMPD only fights the weak pull-downs of o3b (xmi1bn, xmxbn), a few uA.  XMPDD, the
*      same PMOS held off, loads o3 as XMPD loads o3b.  With the bias on pdb is at vdd and
*      XMPD is off.  In powerdown.spice's power-down op o3 is 0.391 V (fast) to 0.701 V
*      (slow) and o3b 1.120 V (slow) to 1.250 V (fast), within 20 mV of vdd, over the four
*      corners: one side; out is then at vdd (the two inverters after o3b), not low.  A
*      scratch operating-point deck started from o3 high and t1 at 1.45 V, and from o3 low and
*      t1 at 0.2 V, met the same power-down solution at each corner (docs/runs/cml2cmos.md,
*      runs of 2026-12-21, "Operating points from several starts"; not rerun here).
*   7. Power-down sinks (docs/notes/cml2cmos-powerdown.md; note "cml2cmos: the power-down
*      sinks' handover while the bias starts").
*      pds (pdk again, through one more inverter XPDSP/XPDSN from pdb) drives five NMOS: four
*      from the cascodes' sources to vss, XPD1P/XPD1N (w=0.7u l=1u) under K1P/K1N and
*      XPD5P/XPD5N (w=1.6u l=1u) under K5P/K5N, and XPDT from the tail node t1 to vss.
*      With ibias at zero XPD5P/XPD5N draw their current through the followers of step 3 and
*      RCA (RCB then carries only XPDT's few microamperes, through Q3/Q4), so vtop and vq drop
*      to 2.094 and 2.098 V (slow_cold) to 2.220 and 2.226 V (fast), fp/fn sit a conducting
*      VBE under vtop (1.24 to 1.44 V) and e1p/e1n one VBE under the inputs (powerdown.spice's
*      power-down op); with the bias on pds is at vss and they carry nothing.
*      XPD5P/XPD5N's current flows in RCA alone (866 ohm against the 1.42 kohm of the
*      single Rc when Q5/Q6's collectors were on vtop), so they are 1.6 times the 1u that
*      suited the single Rc: the same drop.  The handover while the bias starts: until pds
*      falls both the mirror and these sinks pull on vtop, which takes Q3/Q4's collectors down
*      while their bases still sit near vcc - VBE; a converter whose inputs stand apart (a
*      word-clock converter while the demultiplexer's dividers are held in reset) has one
*      collector lower still.  The earlier pds falls and the less the sinks draw, the smaller
*      that dip; the less they draw, the higher fp sits in power-down.  XMDET at 0.6u (the
*      detector of step 6) and this size meet both (powerdown.spice, four corners): in the
*      handover (5 to 40 ns) Q3/Q4's VBC is at most 0.173 V at fast for the split input (x4,
*      0.26 V apart; 0.086 V typ, 0.073 V slow, -0.055 V slow_cold), and the step-4 NMOS's Vgb
*      at most 1.444 V (slow).  pdk itself, which only XMDET's microamperes pull down, is too
*      slow a gate for them: hence pds.
*      XPDT (w=0.15u l=5u; 2.7 uA at slow to 6.8 uA at fast in power-down, a scratch
*      operating-point deck, docs/runs/cml2cmos.md) takes the place of a clamp of two
*      diode-connected npn13G2 in series from t1 to vss (D1/D2; note "cml2cmos: the tail
*      clamp's near-floating midpoint"), which held t1 in power-down with only 62 pA
*      (slow_cold) to 1.6 uA (slow) and with the bias on carried femtoamperes to picoamperes
*      at -20 C (the same scratch deck), its midpoint a nearly floating node.  With pds high
*      XPDT's current flows through Q3/Q4 from the followers, so t1 sits a conducting VBE
*      under e1p/e1n: 0.828 V (slow_cold) to 1.151 V (slow) in powerdown.spice's power-down
*      op, where Q3/Q4's VCE is at most 1.264 V (slow_cold); XMT and XPDT see Vds 1.157 V at
*      most (slow, 0 to 40 ns).  With pds at vss XPDT leaks 0.1 to 90 pA against XMT's 250 to
*      390 uA (the scratch deck) and leaves no node of its own.  It is long and narrow so
*      that its gate adds only 0.75 um2 to pds, a sixth of the four other sinks' gates: at
*      w=0.3u l=10u (3 um2, the same current) pds fell later and the split input's Q3 reached
*      VBC 0.197 V in the handover at fast (a scratch copy of an earlier powerdown.spice, with
*      0.25 V of split).
*
* Figures of the four decks (docs/runs/cml2cmos.md has every run, its CPU time and the worst
* margin of every device limit in each state):
*   clk.spice (bias 1 V over an rppd of 10 kohm into ibias; the five input cases of the
*   contract; 2 GHz through the demultiplexer's word-clock loads into one deser8 ck input,
*   30 fF for three more and 30 fF of wire): delay (input crossing to out at vdd/2) 0.2945
*   to 0.2992 ns typ, 0.2203 to 0.2273 ns fast, 0.3886 to 0.4036 ns slow, 0.3909 to 0.4105 ns
*   slow_cold; duty cycle 49.46 to 49.58 % typ, 48.84 to 48.89 % fast, 51.82 to 52.42 % slow,
*   53.27 to 53.83 % slow_cold; vcc current 0.656 to 0.657 mA typ (0.748 to 0.749 mA fast),
*   vdd current 0.723 to 0.725 mA typ (0.886 to 0.889 mA fast).
*   wordclk.spice (one converter as the lane's word-clock converters are: the demultiplexer's
*   word-clock stage as its driver, the lane's bias block, 66 fF, the lane's clocked-run
*   solver settings, 30 ns with TMAX 5 ps): the transient completes at all four corners;
*   delay rise / fall 0.300 / 0.298 ns typ, 0.227 / 0.221 ns fast, 0.391 / 0.421 ns slow,
*   0.389 / 0.405 ns slow_cold; duty cycle 49.5 % typ, 48.8 % fast, 56.0 % slow, 53.2 %
*   slow_cold, while the driver's differential output crosses at 49.99 % at every corner
*   (clk.spice gives 52.4 % at most at slow; the difference was not looked into: note
*   "cml2cmos: the word clock's duty cycle at slow"); Q5/Q6's VBC at most -0.246 V typ,
*   -0.229 V slow, -0.219 V slow_cold, -0.267 V fast and VCE at most 1.270, 1.148, 1.270
*   and 1.367 V. These runs
*   drove it with the working tree's cml_demux4_buf of that day (its tail cascode xmc, not
*   committed when they ran); with the committed stage (aa07174) the same deck gave 55.6 %
*   at slow and Q5/Q6 within 4 mV of these figures.
*   prbs.spice (2 Gb/s PRBS7 through the demultiplexer's data loads into one deser8 d input
*   and 10 fF; the five cases): delay 0.2705 to 0.2756 ns typ, 0.2020 to 0.2089 ns fast,
*   0.3705 to 0.3800 ns slow and 0.3763 to 0.3857 ns slow_cold; spread over the pattern at
*   most 0.09 ps typ, 0.10 ps fast, 0.10 ps slow and 0.36 ps slow_cold.
*   In the lane's power-down op every converter's latch sat on one side (note "cml2cmos:
*   the output latch had three DC states in power-down"; a cell before XPDT, not rerun).
* Device limits (benches/cml2cmos/limits.py on every run, each state of powerdown.spice
*   apart: power-down 0 to 5 ns, start-up 5 to 40 ns, release 40 to 45 ns, running 45 to 60
*   ns; obrix-meas stress on the whole of each run): no device over a limit in any state at
*   typ, slow, slow_cold or fast in the four decks. The least margins: Q6's VCE 1.382 V
*   (fast, powerdown.spice at the release; 1.367 V in wordclk.spice), Q3's VBC 0.178 V
*   (fast, powerdown.spice at the release), the step-4 NMOS's Vgb 1.444 V (slow, power-down
*   and start-up); every CMOS device at vdd sees vdd (1.26 V at fast) between its terminals
*   and up to 1.31 V on the edges.
*
* Sizes: NMOS current sources L = 1 um, unit W = 4 um per 100 uA, repeated with m (a
* single wide device gave a 17% higher current than m copies); the ibias diode is one
* unit. Junction areas as in the kit's standard cells: ad = as = w*0.34u,
* pd = ps = 2*(w+0.34u). Estimated wire loads of the inner nets are plain C, commented.

.subckt cml2cmos in_p in_n out ibias vcc vdd vss
* bias diode (100 uA)
xmb ibias ibias vss vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 1. emitter followers (collectors 73 to 92 mV under vcc) and their sinks (100 uA each)
xq1 vc1 in_p e1p vss npn13G2 Nx=1
xq2 vc1 in_n e1n vss npn13G2 Nx=1
xrce vcc vc1 vss rppd w=2u l=2.85u b=0
xk1p e1p vdd s1p s1p sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xk1n e1n vdd s1n s1n sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
cik1p s1p vcc 12f
cik1n s1n vcc 12f
xm1p s1p ibias vss vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm1n s1n ibias vss vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 2. HBT pair, tail 300 uA, loads to vtop
xq3 c3 e1p t1 vss npn13G2 Nx=6
xq4 c4 e1n t1 vss npn13G2 Nx=6
xmt t1 ibias vss vss sg13_lv_nmos w=4u l=1u m=3 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* (the tail's power-down sink XPDT, from t1 to vss on pds, is in step 7)
xrl3 vtop c3 vss rppd w=2u l=4.82u b=0
xrl4 vtop c4 vss rppd w=2u l=4.82u b=0
* Rc in two parts: xrca (vcc to vq, all 450 uA) and xrcb (vq to vtop, the pair's 300 uA);
* vq is the collector tap of step 3
xrca vcc vq vss rppd w=4u l=13.1u b=0
xrcb vq vtop vss rppd w=4u l=12.6u b=0
* decoupling of the collector lines to vcc (cap_cmim, 1.5 fF/um2)
xcvc1 vcc vc1 cap_cmim w=11.55u l=11.55u
xcvq vcc vq cap_cmim w=11.55u l=11.55u
xcvtop vcc vtop cap_cmim w=11.55u l=11.55u
* 3. second emitter followers into the vdd domain (collectors at vq), 75 uA each
*    (sinks W 3u, three quarters of the unit):
*    fp follows c4 (high when in_p > in_n), fn follows c3
xq5 vq c4 fp vss npn13G2 Nx=1
xq6 vq c3 fn vss npn13G2 Nx=1
xk5p fp vk s5p s5p sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xk5n fn vk s5n s5n sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
cik5p s5p vcc 12f
cik5n s5n vcc 12f
xm5p s5p ibias vss vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm5n s5n ibias vss vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* gate of the two cascodes: 0.85*vdd from an rppd divider (10 uA), held by cvk
xrk1 vdd vk vss rppd w=1u l=69u b=0
xrk2 vk vss vss rppd w=1u l=392u b=0
xcvk vk vss cap_cmim w=8u l=8u
* 4. two NMOS pairs with rppd tail resistors and PMOS mirror loads, at vdd, the second with
*    its inputs swapped: o2 is high when in_p > in_n, o2b the complement
xm1 o1 fp t2 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm2 o2 fn t2 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrs t2 vss vss rppd w=2u l=9.2u b=0
xm3 o1 o1 vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm4 o2 o1 vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm1b o1b fn t2b vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm2b o2b fp t2b vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrsb t2b vss vss rppd w=2u l=9.2u b=0
xm3b o1b o1b vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm4b o2b o1b vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* 5. inverters: o3 = !o2 and o3b = !o2b, tied by a weak cross-coupled pair so that each
*    edge of out is the average of a fast (direct) and a slow (mirrored) edge; then out
xmi1p o3 o2 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmi1n o3 o2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmi1bp o3b o2b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmi1bn o3b o2b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmxp o3 o3b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmxn o3 o3b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmxbp o3b o3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmxbn o3b o3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* output: two inverters from o3b (one pull-up and one pull-down in each edge), and the
* same first inverter on o3 as a dummy, so that o3 and o3b carry equal loads
xmi2p o4 o3b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmi2n o4 o3b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmi2bp o4b o3 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmi2bn o4b o3 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmi3p out o4 vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmi3n out o4 vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 6. power-down side of the output latch: pdk high when ibias carries no current, pdb its
*    inverse; pdb low turns on XMPD, which holds o3b high (out low); XMPDD loads o3 alike
xmdet pdk ibias vss vss sg13_lv_nmos w=0.6u l=4u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmdl pdk vss vdd vdd sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmdip pdb pdk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdin pdb pdk vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmpd o3b pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpdd o3 vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 7. power-down sinks: while pdk is high (ibias at zero) they draw current through the two
*    followers of step 1 (s1p s1n) and of step 3 (s5p s5n), under the same cascodes as the
*    mirror sinks, so that vtop drops by the step-3 current in Rc and fp/fn sit a conducting
*    VBE under c4/c3 instead of floating towards vcc; with the bias on pdk is low and they
*    are off. Their gate pds is pdk again after the inverter of step 6 and one more (pdk alone
*    is too weak to switch their gates in time)
xpdsp pds pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpdsn pds pdb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpd1p s1p pds vss vss sg13_lv_nmos w=0.7u l=1u ad=0.24p as=0.24p pd=2.08u ps=2.08u
xpd1n s1n pds vss vss sg13_lv_nmos w=0.7u l=1u ad=0.24p as=0.24p pd=2.08u ps=2.08u
xpd5p s5p pds vss vss sg13_lv_nmos w=1.6u l=1u ad=0.544p as=0.544p pd=3.88u ps=3.88u
xpd5n s5n pds vss vss sg13_lv_nmos w=1.6u l=1u ad=0.544p as=0.544p pd=3.88u ps=3.88u
* the pair's tail in power-down: a long, weak NMOS from t1 to vss (2.7 to 6.8 uA at Vgs = vdd
* over the corners), so that t1 sits a conducting VBE under e1p/e1n instead of floating up;
* narrow so that its gate adds little to pds (header, step 7); off with the bias on
xpdt t1 pds vss vss sg13_lv_nmos w=0.15u l=5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* estimated wire loads of the inner nets (plain C, estimates)
cwe1p e1p vss 2f
cwe1n e1n vss 2f
cwc3 c3 vss 3f
cwc4 c4 vss 3f
cwfp fp vss 2f
cwfn fn vss 2f
cwt2 t2 vss 1f
cwt2b t2b vss 1f
cwo1b o1b vss 2f
cwo2b o2b vss 2f
cwo3b o3b vss 2f
cwo4 o4 vss 2f
cwo1 o1 vss 2f
cwo2 o2 vss 2f
cwo3 o3 vss 2f
.ends cml2cmos
