* cml_sampler: half-rate CML master-slave flip-flop (npn13G2) behind a preamplifier, with a
* 6-bit offset-trim DAC at the preamplifier's outputs
*
* Function. q takes the value of d (q_p high when d_p > d_n) at the rising edge of ck
* (ck_p - ck_n crossing up) and holds it for one clock period. The master latch tracks the
* preamplifier's output while ck is low and latches at the rising edge; the slave is
* transparent while ck is high and latches at the falling edge, so q changes a clock-to-q
* delay after the rising edge.
*
* Topology (figures are the schematic's at typ, 2.5 V, 27 C, ibias from the lane's bias
* block, from the benches in benches/cml_sampler/; the bench and corner of each is named).
*  Bias: ibias ends in XMB (w=2u l=0.5u, 100 uA; the port at 0.684 V typ, 0.723 V slow,
*   0.696 V slow_cold, 0.653 V fast with the bias block's current: stress.sh case lane).
*   Tails mirror it at the same density: XMTP m=13 (preamplifier), XMTM m=16 (master, 1.65
*   mA at typ: gain.sh itail_m) and XMTS m=17 (slave). The tails use 0.5 um channels at
*   100 uA a finger rather than long, wide devices, because the master's and the slave's
*   tail nodes are charged at twice the clock frequency by the clock pairs and turn that
*   into a tail-current ripple (docs/notes/cml_sampler-tail-ripple.md); they need about
*   0.25 V of drain voltage.
*  Preamplifier: pair XQPD1/2 (Nx=2, 0.65 mA each at typ) with 5 ohm of emitter
*   degeneration (XRPE1/2, 40 um wide rppd), 100 ohm base resistors (XRBP/N), rppd loads of
*   108 ohm from vcc on xp and xn, the master's inputs, and a 1.3 mA tail (XMTP) under an
*   isolated-NMOS cascode XMCP (its own p-well tied to its source, gate at vdd; the well's
*   junction an estimate of 45 fF to vcc, half of the CTLE's cascode's for half its
*   width: cells/ctle.spice, docs/notes/rx_term-isolbox-op.md).
*   Why it is there: the master latch's pairs heat on the side of the decision that they
*   keep making (the kit's self-heating, rth x cth a few ns), which holds the latch's
*   threshold up to its hysteresis from where its decisions left it. With the input
*   shorted for calibration nothing breaks that memory, and the trim search at the logic's
*   pace (each step's code held far longer than that time constant) stopped up to the
*   hysteresis from the true zero: 5.6 mV worst of 32 samples, 6.25 to 8.5 mV of
*   hysteresis, with the cell in which the DAC fed the master directly
*   (docs/notes/cml_sampler-search-pace.md). Here, with the input shorted, the
*   preamplifier's two halves carry equal currents whatever the latch decides, so they
*   keep one temperature, and its gain divides the latch's memory at the input.
*   Its DC gain (d_p - d_n to xp - xn at code 32, benches/cml_sampler/gain.sh, pre_gain):
*   1.76 typ, 1.30 slow, 1.74 slow_cold, 2.31 fast; its output common mode 117 mV under
*   vcc at typ (100 to 134 mV over the corners, pre_cm_drop). The loads are bounded by the
*   transistor whose base is at the contract's top (d_p at vcc) while its own tail and the
*   DAC's whole current at code 63 flow in its collector load: VBC 0.283 V at fast
*   (stress.sh case hi; 131 ohm gave 0.346 V there), so the gain is lowest where VT is
*   highest (slow, 100 C). XRPE1/2 and XRBP/N are there for the simulator as much as for
*   the circuit: without XRPE1/2 two of the eight slow samples' operating points failed
*   (gmin and source stepping, then "timestep too small" in XQPD1), and without XRBP/N
*   the sampler bench's transients stopped with
*   "timestep too small" in XQPD1 or in the demultiplexer's input stage in 1 run of 18,
*   and with 100 ohm in the tail in their place in 2 of 53, while with both bench
*   blocks' interpolator decks at fast lost their operating points
*   (docs/notes/cml_sampler-preamp.md); the 5 ohm takes 6 to 11 % of the gain. At 44 ohm
*   (this cell otherwise) 1 of 68 sampler-bench runs (seeds 1 to 16 and the nominal run)
*   still stopped so, and one operating point of the interpolator's bench failed; at 100
*   ohm each of the decks that had stopped ran through, and the sampler bench's 36 runs.
*  Master: data pair XQMD1/2 (Nx=4) on xp/xn, emitters joined at the clock pair;
*   regenerative pair XQML1/2 (Nx=4); clock pair XQMC1/2 (Nx=2); loads of rsil, the kit's
*   silicided poly (7 ohm/sq, +3100 ppm/K in its model card, against +170 ppm/K for rppd):
*   95 ohm at typ, 133 ohm at slow (100 C), 92 ohm at slow_cold, 71 ohm at fast (rl_m,
*   the load as the balanced operating point shows it: gain.sh). The rising load makes the
*   swing grow with temperature as VT does, so that the half-clocked regeneration gain
*   swing/(4 VT) holds from -20 to 100 C (Regeneration, below, and the note
*   "cml_sampler: half-clocked regeneration gain at slow"). 2.5 um wide: the largest load
*   current, the master's tail at fast (2.03 mA, gain.sh itail_m), is 0.8 mA per um of
*   width, under the 2e3 A/m of rsil_ipspec in the kit's PCell technology table (read as
*   a current per width). The master pairs are Nx=4 because the
*   model's self-heating (rth 11 kK/W at Nx=1, 5 ns) makes a latch favour the decisions
*   it has been making: +-15 mV of hysteresis at Nx=1, about +-6 mV at Nx=4
*   (docs/notes/cml_sampler-thermal-memory.md). The data pair has no emitter degeneration:
*   the 65 ohm it had made the DAC's current at the master's outputs move the offset
*   linearly; with the DAC ahead of the master it would only lower the master's tracking
*   gain. With it (the cell otherwise as here but without XRBP/N) the eight slow
*   samples ended their search up to 4.0 mV from zero, without it up to 1.9 mV (other
*   draws: the kit draws its mismatch device by device, so a cell with two resistors
*   fewer draws differently; docs/notes/cml_sampler-preamp.md).
*  Slave: data pair XQSD1/2, regenerative pair XQSL1/2 (Nx=1), clock pair XQSC1/2 (Nx=2),
*   215 ohm loads; q's smallest swing at the sampler bench's read instants is 0.38 V typ,
*   0.33 V slow, 0.33 V slow_cold, 0.42 V fast (gain.sh min_q_v). Both slave pairs take
*   their bases through 5k/72k dividers (0.15 V down, 250 fF across the 5k for speed), so
*   that a conducting transistor (base high, collector low) stays below VBC 0.3 V.
*  Clock: emitter followers XQEP/XQEN (Nx=2, 0.45 mA into 3.3k; 300 ohm collector
*   resistors keep VCE below 1.5 V) drive the four clock bases through 120 fF cap_cmim
*   couplings. The master clock bases are biased through 5k from vckm = the master's input
*   common mode (20k/20k tap XRCM1/2 on xp and xn) minus one VBE (XQRM, 48k sink), so the
*   master clock pair follows the data pair's emitters. The slave clock bases are biased
*   from vcks, one VBE under a 0.872*vcc divider tap.
*  Offset DAC: six binary-weighted NMOS units (w=1.5u l=4u, 13.4 uA a unit at 100 uA)
*   steered by the trim bits (NMOS switches, inverters at vdd) to dacp or dacn, plus one
*   fixed unit to dacp and two to dacn: code c gives i(dacp) - i(dacn) = 2*Iu*(c-32), zero
*   at code 32. Each side's current leaves a preamplifier output through two npn13G2 in
*   series, XQGTP (base vcks) under XQCP (base vcas = 0.928*vcc) into xn, XQGTN under
*   XQCN into xp, all the time: the preamplifier's outputs are continuous, so the DAC
*   needs no clock gating (the gating of docs/notes/cml_sampler-dac-gating.md served the
*   earlier cell, whose DAC fed the master's outputs). The two cascodes split the drop
*   from xn to dacp, so that no DAC device sees more than 1.5 V. The DAC's difference
*   current at code 63 is about two thirds of the preamplifier's tail, so the pair takes
*   it up compressed: the offset rises faster towards codes 0 and 63 than about code 32 (trim
*   range and offset curve, below, and benches/blocks/offset_fit.awk).
*  Trim sign (docs/logic.md Sequence, docs/model.md): a higher code pulls more current
*   from xn, the collector of the transistor whose base is d_p, so the sampler decides 1 at
*   a lower d_p - d_n: the input-referred offset vos (decision 1 when d_p - d_n + vos > 0)
*   rises with the code, zero at code 32 by design (docs/notes/cml_sampler-trim-sign.md).
*
* Sizing at the lane's levels. The CTLE drives d at its output common mode, vcc-0.380 V
* typ, vcc-0.344 V slow, vcc-0.351 V slow_cold, vcc-0.419 V fast (benches/ctle/op.spice,
* schematic); the lane's bias block feeds ibias 101 uA typ, 84 uA slow, 86 uA slow_cold,
* 123 uA fast (its current follows vdd over the rppd corner, so tail current times load
* holds). Figures of the schematic with that drive (the sampler bench's circuit), code 32,
* input at zero, 2026-12-22:
*  Tail headroom, master tail node (drain of XMTM) at the operating point: 0.778 V typ,
*   0.795 V slow, 0.567 V slow_cold, 0.807 V fast (gain.sh); lowest over the last ns of a
*   clocked transient with the lane's 0.38 V data, code 63: 0.775, 0.790, 0.564, 0.803 V
*   (stress.sh, case lane); slave tail node 0.570, 0.580, 0.368, 0.600 V. The master's
*   inputs sit at the preamplifier's output common mode, not at the CTLE's, so the master
*   tail holds 0.56 V at slow_cold also at the contract's bottom (case lo).
*  Regeneration, half-clocked master loop gain gm*RL (the regenerative pair's mean gm at
*   the balanced DC state, in which the capacitor-coupled clock splits the tail equally,
*   times the load the operating point shows; the balanced state is found for certain by
*   joining mp to mn and q_p to q_n with 0 V sources, which carry 0.4 uA at most since the
*   circuit is symmetric at code 32): `bash benches/cml_sampler/gain.sh CORNER RUNDIR`:
*   1.43 typ, 1.30 slow (100 C), 1.34 slow_cold, 1.54 fast (master_gain); the slave's
*   (with its 72/77 divider, slave_gain): 2.74 typ, 2.01 slow, 2.88 slow_cold, 3.54 fast.
*   The same command's clocked transient (constant input 0.3 mV, code 32, clock periods 4
*   to 23) gives the smallest |mp - mn| at the clock source's falling crossings, where the
*   slave takes the master's decision: 135 mV typ, 137 mV slow, 105 mV slow_cold, 126 mV
*   fast (min_master_v), and the smallest |q_p - q_n| at the read instants above.
*
* DC states. Clock held or balanced is the same DC state here: the clock reaches the
* clock pairs only through the 120 fF couplings, so their bases sit at vckm and vcks.
*  With every ibias at zero (the lane's power-down, the bias block's en low) no tail,
*   follower, DAC or tap current flows and no stage has gain: the state is unique; the
*   master tail node is held by the clock pair's base-emitter junctions from vckm
*   (1.21 V typ, 1.01 V slow_cold), xp, xn, mp, mn, q_p and q_n sit at vcc through their
*   loads, the DAC nodes under the cascodes' bases (0.67 to 0.88 V); the preamplifier's
*   emitters, under bases at vcc, are held off its tail NMOS by the isolated cascode (no
*   MOS of the cell over 1.26 V in this state; XMCP's largest |V| 1.18 V, at slow_cold in
*   start-up). Its operating point converges without rshunt at all four corners (stress.sh
*   case pd).
*  With the bias on, each latch is half-clocked: the master's and the slave's loop gains
*   are above 1 at every corner, so the DC state is not unique (the master and the
*   slave may each sit latched either way or metastable). The lane therefore reaches its
*   operating point from the power-down state. A deck that holds the clock and finds its
*   operating point by source stepping can land on the masters' balanced state and leave
*   it in its first ns (bench blocks' front-end decks at slow: the note "cml_sampler: the
*   pulse deck's start at slow"). From the power-down state the sampler's ibias port is
*   within 1 % of its final voltage 60 ns after en rises at typ and 70 ns at slow, the
*   bias block starting from its own power-down (stress.sh case up).
*
* Power-down and device stress (stress.sh, schematic, every device of the cell from its
* netlist, 2026-12-22; limits of docs/blocks.md: VBC < 0.3 V, VCE <= 1.5 V, MOS |Vgs|,
* |Vgd|, |Vds| <= 1.5 V, |Vdb|, |Vsb| <= 1.6 V). Worst over the cases pd (en low, d and ck at
* vcc), up (en rising, the CTLE and clock levels coming up, then data), hi (contract top,
* code 63), lo (contract bottom, code 0) and lane (the lane's levels, code 63):
*  VBC 0.283 V (XQPD1, hi, fast), margin 17 mV; at the lane's levels 0.266 V (XQSD1, lane,
*   fast), 0.235 V typ, 0.204 V slow, 0.196 V slow_cold;
*  VCE 1.31 V (XQEP, lo, slow_cold), margin 0.19 V;
*  MOS |V| 1.27 V (xdac5.xip, up, fast), margin 0.23 V;
*  MOS |Vdb|,|Vsb| 1.27 V (xdac5.xip, up, fast), margin 0.33 V.
*  In the power-down state the worst are VBC 0.16 V (XQEN, fast), VCE 1.14 V (XQRS, fast)
*  and the master tail NMOS XMTM at |Vds| 1.22 V (slow): the master's and the slave's
*  tails sit under the clock pairs, whose bases are one VBE under the input common mode,
*  and the preamplifier's under its isolated cascode.
*  Supply: 6.7 mA from vcc at typ, clocked (5.5 slow, 5.5 slow_cold, 8.2 fast; stress.sh
*  case lane, the last ns).
*
* Offset after trim with the kit's mismatch, the trim search of docs/logic.md at the logic's
* pace (each step's code held 24 ns before 64 decisions are counted) and the trim range:
* benches/sampler/run.sh (bench `sampler`, `signoff sim signoff/obrix.toml sampler -j 4`,
* schematic, this cell, 2026-12-22; docs/notes/cml_sampler-search-pace.md). Trim range of
* the nominal run, up / down (the specification's 40 mV each at least): 68.5 / 71 mV slow,
* 62.75 / 65.75 mV typ, 66.5 / 70.25 mV slow_cold, 58 / 60.75 mV fast (the DC curve at typ,
* tests/sampler/trim_steps.sh: -59.9 mV at code 0 to +57.5 mV at code 63, a step 1.62 mV
* about code 35 and up to 2.40 mV at the ends). Offset after trim,
* worst of 8 samples (the specification's 6 mV at most): 2.25 mV slow, 2.0 mV typ, 2.0 mV
* slow_cold, 2.375 mV fast. The bench's hysteresis at the found code, after long runs at
* +-150 mV, is 8.1 to 11.5 mV over the corners: most of it is now the preamplifier's own
* heating under a saturating input (fast, sample 2: 11.0 mV; 9.125 mV with the master's
* pairs' self-heating off, 2.25 mV with the preamplifier's off, selft=0 in scratch
* copies), which a long run of one sign leaves and the search, whose input is shorted,
* does not (docs/notes/cml_sampler-search-pace.md).
*
* Benches run this cell with `option rshunt=1e10` once the bias is on; the operating point
* at slow_cold does not converge without it (docs/notes/cml_sampler-op-convergence.md).
*
* Input capacitance (benches/cml_sampler/cin.spice, typ, a decided input of 0.2 V at
* vcc-0.25 V): d 5.3 and 10.0 fF per pin at 8 GHz (the two sides), ck 5.4 fF per pin.
*
* Estimated wire loads (schematic estimates for a compact layout) are the C elements at the
* end; the rppd and rsil models carry their own substrate capacitance; the cap_cmim model
* has none, so the bottom-plate capacitance of each coupling cap is counted in its node's
* wire load.
.subckt cml_sampler d_p d_n ck_p ck_n trim0 trim1 trim2 trim3 trim4 trim5 q_p q_n ibias vcc vdd vss
* ---- bias mirror: 100 uA into ibias, 100 uA a finger of w=2u l=0.5u
XMB ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMTM tm ibias vss vss sg13_lv_nmos w=2u l=0.5u m=16 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMTS ts ibias vss vss sg13_lv_nmos w=2u l=0.5u m=17 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* ---- preamplifier: pair XQPD1/2 (Nx=2) behind 100 ohm base resistors, 5 ohm degeneration,
* 108 ohm rppd loads from vcc, 1.3 mA tail under an isolated-NMOS cascode (gate vdd); the
* trim DAC's current leaves xn and xp
XRLPP vcc xp vss rppd w=4u l=1.392u b=0
XRLPN vcc xn vss rppd w=4u l=1.392u b=0
XRBP d_p bp vss rppd w=4u l=1.27u b=0
XRBN d_n bn vss rppd w=4u l=1.27u b=0
XQPD1 xn bp ep1 vss npn13G2 Nx=2
XQPD2 xp bn ep2 vss npn13G2 Nx=2
XRPE1 ep1 tp vss rppd w=40u l=0.5u b=0
XRPE2 ep2 tp vss rppd w=40u l=0.5u b=0
XMCP tp vdd tpc tpc sg13_lv_nmos w=30u l=0.13u ng=6 ad=5.7p as=7.37p pd=32.28u ps=42.95u
CIPC tpc vcc 45f
XMTP tpc ibias vss vss sg13_lv_nmos w=2u l=0.5u m=13 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* ---- master latch (rppd: R = 260*l/w + 70/w[um] ohm)
* loads rsil 95 ohm at typ (R = 7*l/w + 9/w[um]; 0.16 V swing at 1.65 mA), 133 ohm at slow
XRLMP vcc mp vss rsil w=2.5u l=33u b=0
XRLMN vcc mn vss rsil w=2.5u l=33u b=0
XQMD1 mn xp tmd vss npn13G2 Nx=4
XQMD2 mp xn tmd vss npn13G2 Nx=4
XQML1 mn mp tml vss npn13G2 Nx=4
XQML2 mp mn tml vss npn13G2 Nx=4
XQMC1 tmd cbm_d tm vss npn13G2 Nx=2
XQMC2 tml cbm_l tm vss npn13G2 Nx=2
* ---- slave latch
* loads 215 ohm
XRLSP vcc q_p vss rppd w=4u l=3.038u b=0
XRLSN vcc q_n vss rppd w=4u l=3.038u b=0
* input dividers 5k / 72k with 250 fF across the 5k
XRSDP mp sdp vss rppd w=0.5u l=9.346u b=0
XCSDP mp sdp cap_cmim w=12.9u l=12.9u
XRGDP sdp vss vss rppd w=0.5u l=138.2u b=0
XRSDN mn sdn vss rppd w=0.5u l=9.346u b=0
XCSDN mn sdn cap_cmim w=12.9u l=12.9u
XRGDN sdn vss vss rppd w=0.5u l=138.2u b=0
XQSD1 q_n sdp tsd vss npn13G2 Nx=1
XQSD2 q_p sdn tsd vss npn13G2 Nx=1
* feedback dividers 5k / 72k with 250 fF across the 5k
XRSLP q_p slp vss rppd w=0.5u l=9.346u b=0
XCSLP q_p slp cap_cmim w=12.9u l=12.9u
XRGLP slp vss vss rppd w=0.5u l=138.2u b=0
XRSLN q_n sln vss rppd w=0.5u l=9.346u b=0
XCSLN q_n sln cap_cmim w=12.9u l=12.9u
XRGLN sln vss vss rppd w=0.5u l=138.2u b=0
XQSL1 q_n slp tsl vss npn13G2 Nx=1
XQSL2 q_p sln tsl vss npn13G2 Nx=1
XQSC1 tsd cbs_d ts vss npn13G2 Nx=2
XQSC2 tsl cbs_l ts vss npn13G2 Nx=2
* ---- clock input followers (300 ohm collector, 3.3k emitter) and 120 fF couplings
XQEP vcp ck_p ckf_p vss npn13G2 Nx=2
XRCP vcc vcp vss rppd w=2u l=2.038u b=0
XREP ckf_p vss vss rppd w=1u l=12.42u b=0
XQEN vcn ck_n ckf_n vss npn13G2 Nx=2
XRCN vcc vcn vss rppd w=2u l=2.038u b=0
XREN ckf_n vss vss rppd w=1u l=12.42u b=0
* ck_p high: master latches (cbm_l), slave tracks (cbs_d)
XCC1 ckf_p cbm_l cap_cmim w=8.94u l=8.94u
XCC2 ckf_p cbs_d cap_cmim w=8.94u l=8.94u
* ck_n high: master tracks (cbm_d), slave latches (cbs_l)
XCC3 ckf_n cbm_d cap_cmim w=8.94u l=8.94u
XCC4 ckf_n cbs_l cap_cmim w=8.94u l=8.94u
* 5k bias resistors
XRB1 vckm cbm_l vss rppd w=0.5u l=9.346u b=0
XRB2 vckm cbm_d vss rppd w=0.5u l=9.346u b=0
XRB3 vcks cbs_d vss rppd w=0.5u l=9.346u b=0
XRB4 vcks cbs_l vss rppd w=0.5u l=9.346u b=0
* ---- master clock bias: the master's input common mode (20k taps on xp, xn) minus one
* VBE (48k sink)
XRCM1 xp dcm vss rppd w=0.5u l=38.19u b=0
XRCM2 xn dcm vss rppd w=0.5u l=38.19u b=0
XQRM vcc dcm vckm vss npn13G2 Nx=1
XRSM vckm vss vss rppd w=0.5u l=92.04u b=0
XCDM vckm vss cap_cmim w=11.55u l=11.55u
* ---- divider from vcc (3.6k, 2.8k, 43.6k): vcas = 0.928*vcc, vbs = 0.872*vcc
XRDA vcc vcas vss rppd w=0.5u l=6.654u b=0
XRDB vcas vbs vss rppd w=0.5u l=5.115u b=0
XRDC vbs vss vss rppd w=0.5u l=83.58u b=0
* slave clock bias vcks = vbs - VBE (48k sink), decoupled with 200 fF
XQRS vcc vbs vcks vss npn13G2 Nx=1
XRSS vcks vss vss rppd w=0.5u l=92.04u b=0
XCDS vcks vss cap_cmim w=11.55u l=11.55u
XCDC vcas vss cap_cmim w=11.55u l=11.55u
* ---- offset DAC: two cascodes a side from xn / xp (XQCP, XQGTP; XQCN, XQGTN)
XQCP xn vcas cpe vss npn13G2 Nx=1
XQCN xp vcas cne vss npn13G2 Nx=1
XQGTP cpe vcks dacp vss npn13G2 Nx=1
XQGTN cne vcks dacn vss npn13G2 Nx=1
* fixed units: one to dacp, two to dacn, so that code 32 adds no offset
XMFP dacp ibias vss vss sg13_lv_nmos w=1.5u l=4u m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMFN dacn ibias vss vss sg13_lv_nmos w=1.5u l=4u m=2 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XDAC0 trim0 dacp dacn ibias vdd vss cml_sampler_bit k=1
XDAC1 trim1 dacp dacn ibias vdd vss cml_sampler_bit k=2
XDAC2 trim2 dacp dacn ibias vdd vss cml_sampler_bit k=4
XDAC3 trim3 dacp dacn ibias vdd vss cml_sampler_bit k=8
XDAC4 trim4 dacp dacn ibias vdd vss cml_sampler_bit k=16
XDAC5 trim5 dacp dacn ibias vdd vss cml_sampler_bit k=32
* ---- estimated wire loads (plain C, estimates only)
CWMP mp vss 5f
CWMN mn vss 5f
CWXP xp vss 5f
CWXN xn vss 5f
CWTP tp vss 2f
CWTPC tpc vss 3f
CWQP q_p vss 3f
CWQN q_n vss 3f
CWSDP sdp vss 2f
CWSDN sdn vss 2f
CWSLP slp vss 2f
CWSLN sln vss 2f
* clock follower outputs: about 40 um of route to two couplings plus two bottom plates
CWCKP ckf_p vss 8f
CWCKN ckf_n vss 8f
CWCML cbm_l vss 3f
CWCMD cbm_d vss 3f
CWCSD cbs_d vss 3f
CWCSL cbs_l vss 3f
CWTM tm vss 3f
CWTS ts vss 3f
CWTMD tmd vss 2f
CWTML tml vss 2f
CWTSD tsd vss 2f
CWTSL tsl vss 2f
CWDP dacp vss 3f
CWDN dacn vss 3f
.ends cml_sampler

* One DAC bit: k units of w=1.5u l=4u (13.4 uA each) steered to op when t is high, to on
* when t is low.
.subckt cml_sampler_bit t op on ib vdd vss k=1
XIP tb t vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIN tb t vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS s ib vss vss sg13_lv_nmos w=1.5u l=4u m={k} ad=0.51p as=0.51p pd=3.68u ps=3.68u
XSP op t s vss sg13_lv_nmos w=0.5u l=0.13u m={k} ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSN on tb s vss sg13_lv_nmos w=0.5u l=0.13u m={k} ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends cml_sampler_bit
