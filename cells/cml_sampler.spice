* cml_sampler: half-rate CML master-slave flip-flop (npn13G2) with a 6-bit offset-trim DAC
*
* Function. q takes the value of d (q_p high when d_p > d_n) at the rising edge of ck
* (ck_p - ck_n crossing up) and holds it for one clock period. The master latch tracks d
* while ck is low and latches at the rising edge; the slave is transparent while ck is high
* and latches at the falling edge, so q changes a clock-to-q delay after the rising edge.
*
* Topology (figures are the schematic's at typ, 2.5 V, 27 C, ibias = 100 uA, from the
* benches in benches/cml_sampler/; the bench and corner of each is named).
*  Bias: ibias ends in XMB (w=2u l=0.5u, 100 uA; port at 0.68 V typ, 0.62 V fast,
*   0.72 V slow_cold, 0.77 V slow: limits.spice case op). Tails mirror it at the same
*   density: XMTM m=16 (master, 1.56 mA) and XMTS m=17 (slave, 1.66 mA) (limits.spice
*   case op, typ). The tails use 0.5 um channels at 100 uA a finger rather than long,
*   wide devices, because the tail node's capacitance is charged at twice the clock
*   frequency by the clock pair and turns into a tail-current ripple
*   (docs/notes/cml_sampler-tail-ripple.md); they need about 0.25 V of drain voltage.
*  Master: data pair XQMD1/2 (Nx=4) with 65 ohm emitter degeneration (XRE1/2), so that a
*   differential current into the outputs moves the input-referred offset nearly
*   linearly (Vos ~ dI*(re+RE)); regenerative pair XQML1/2 (Nx=4); clock pair XQMC1/2
*   (Nx=2); loads of rsil, the kit's silicided poly (7 ohm/sq, +3100 ppm/K in its model
*   card, against +170 ppm/K for rppd): 96 ohm at typ, 133 ohm at slow (100 C), 92 ohm at
*   slow_cold, 71 ohm at fast (rl_m, the load as the balanced operating point shows it:
*   benches/cml_sampler/gain.sh, schematic), 0.15 V single-ended swing at typ. The rising load
*   makes the swing grow with temperature as VT does, so that the half-clocked
*   regeneration gain swing/(4 VT) holds from -20 to 100 C (Regeneration, below, and the
*   note "cml_sampler: half-clocked regeneration gain at slow"). Of the values tried (110,
*   98 and 96 ohm at typ) it is the largest that keeps VBC below 0.3 V for
*   the data transistor with its base at vcc and for the regenerative transistor with its
*   base at the high output, with the whole DAC current in the low output (the note
*   "cml_sampler: VBC of the master pairs at the largest trim current"; stress figures
*   below). 2.5 um wide: the largest load current, about 3.0 mA (fast, code 63, master
*   tracking: 1.91 mA of tail and 64 DAC units of about 16 uA), is 1.2 mA per um of width,
*   under the 2e3 A/m of rsil_ipspec in the kit's PCell technology table (read as a current
*   per width). The master
*   pairs are Nx=4 because the model's self-heating (rth 11 kK/W at Nx=1, 5 ns) makes a
*   latch favour the decisions it has been making: +-15 mV of hysteresis at Nx=1, about
*   +-6 mV at Nx=4 (docs/notes/cml_sampler-thermal-memory.md).
*  Slave: data pair XQSD1/2, regenerative pair XQSL1/2 (Nx=1), clock pair XQSC1/2 (Nx=2),
*   215 ohm loads: q swings 0.33 V single-ended on average at 1.66 mA and 0.27 V at the
*   lowest point of a residual tail ripple at twice the clock frequency (tran.spice,
*   typ). Both slave pairs take their bases through 5k/72k dividers (0.15 V down,
*   250 fF across the 5k for speed), so that a conducting transistor (base high,
*   collector low) stays below VBC 0.3 V with q above 0.25 V.
*  Clock: emitter followers XQEP/XQEN (Nx=2, 0.45 mA into 3.3k; 300 ohm collector
*   resistors keep VCE below 1.5 V) drive the four clock bases through 120 fF cap_cmim
*   couplings. The master clock bases are biased through 5k from vckm = input common mode
*   (20k/20k tap XRCM1/2) minus one VBE (XQRM, 48k sink), so the master clock pair follows
*   the input common mode over vcc-0.45..vcc-0.10 V. (A further 0.1 V drop, XRDM, held the
*   clock pair's VBC near 0.1 V but left the master tail 0.25 V at slow_cold at the lane's
*   common mode; without it the tail gains 80 mV and the clock pair's VBC stays under the
*   cell's worst, docs/notes/cml_sampler-lane-headroom.md.)
*   The slave clock bases are biased from vcks, one VBE under a 0.872*vcc divider tap.
*  Offset DAC: six binary-weighted NMOS units (w=1.5u l=4u, 13.4 uA a unit at 100 uA)
*   steered by the trim bits (NMOS switches, inverters at vdd) to dacp or dacn, plus one
*   fixed unit to dacp and two to dacn: code c gives i(dacp) - i(dacn) = 2*Iu*(c-32), zero
*   at code 32. The DAC current reaches the master outputs only while the master tracks:
*   XQGTP/XQGTN (bases on the slave clock node that is high while ck is low) pass it
*   through the cascodes XQCP (into mn) and XQCN (into mp); while the master latches,
*   XQGHP/XQGHN dump it through XQCD into vcc (docs/notes/cml_sampler-dac-gating.md). The
*   cascodes (base vcas = 0.928*vcc) keep every DAC device below 1.5 V.
*  Trim sign (docs/logic.md Sequence, docs/model.md): a higher code pulls more current
*   from mn, so the sampler decides 1 at a lower d_p - d_n: the input-referred offset vos
*   (decision 1 when d_p - d_n + vos > 0) rises with the code, zero at code 32 by design
*   (docs/notes/cml_sampler-trim-sign.md).
*
* Sizing at the lane's levels. The CTLE drives d at its output common mode, vcc-0.380 V
* typ, vcc-0.344 V slow, vcc-0.351 V slow_cold, vcc-0.419 V fast (benches/ctle/op.spice,
* schematic); the lane's bias block feeds ibias 101 uA typ, 84 uA slow, 86 uA slow_cold,
* 123 uA fast (its current follows vdd over the rppd corner, so tail current times load
* holds). Figures of the schematic with that drive (the sampler bench's circuit), code 32,
* input at zero, 2026-12-19:
*  Tail headroom, master tail node (drain of XMTM) at the operating point: 0.523 V typ,
*   0.559 V slow, 0.334 V slow_cold, 0.529 V fast (benches/cml_sampler/gain.sh); lowest
*   over the last ns of a clocked transient with the lane's 0.38 V data, code 63: 0.521,
*   0.557, 0.331, 0.526 V (benches/cml_sampler/stress.sh, case lane). Slave tail node
*   0.568, 0.576, 0.365, 0.599 V. At the contract's bottom (input common mode vcc-0.45 V,
*   case lo) the master tail falls to 0.238 V at slow_cold. (The tail figures do not
*   depend on the master loads.)
*  Regeneration, half-clocked master loop gain gm*RL (the regenerative pair's mean gm
*   at the balanced DC state, in which the capacitor-coupled clock splits the tail
*   equally, times the load the operating point shows; the balanced state is found for
*   certain by joining mp to mn and q_p to q_n with 0 V sources, which carry 0.12 uA at
*   most since the circuit is symmetric at code 32): `bash benches/cml_sampler/gain.sh
*   CORNER RUNDIR`, schematic, 2026-12-19: 1.37 typ, 1.25 slow (100 C), 1.26 slow_cold,
*   1.49 fast (master_gain). The same command on the cell with the earlier 90 ohm rppd
*   master loads (commit 49ea9c7's cell in its place) gave 1.29, 0.91, 1.32, 1.75. The slave's (with its 72/77 divider,
*   slave_gain): 2.74 typ, 2.01 slow, 2.88 slow_cold, 3.54 fast. The half-clocked gain is
*   swing/(4 VT); the swing is bounded by VBC = RL (I_tail + I_dac) of the transistor
*   whose base is high while the whole DAC current (code 63 or 0) and the tail flow into
*   the other output: the data transistor at the contract's top input, and in the lane
*   the regenerative transistor, whose base is the high output itself, so the lane's lower
*   common mode does not lift the bound. Both are worst at slow (0.296 V, 0.280 V,
*   stress.sh cases hi and lane), where the load is highest: the gain at slow is set by
*   that bound and the DAC's share of the current, not by the load's value. The same
*   command's clocked transient (constant input 0.3 mV, code 32, clock periods 4 to 23)
*   gives the smallest |mp - mn| at the clock source's falling crossings, where the slave
*   takes the master's decision: 127 mV typ, 92 mV slow, 90 mV slow_cold, 120 mV fast
*   (min_master_v; 34 mV at slow with the rppd loads), and the smallest |q_p - q_n| at
*   the sampler bench's read instants: 0.37, 0.32, 0.33, 0.42 V (min_q_v).
*
* DC states. Clock held or balanced is the same DC state here: the clock reaches the
* clock pairs only through the 120 fF couplings, so their bases sit at vckm and vcks.
*  With every ibias at zero (the lane's power-down, the bias block's en low) no tail,
*   follower, DAC or tap current flows and no latch has gain: the state is unique; the
*   master tail node is held by the clock pair's base-emitter junctions from vckm
*   (1.21 V typ, 1.01 V slow_cold), mp, mn, q_p and q_n sit at vcc through their loads,
*   the DAC nodes under the gating bases (0.68 to 0.90 V). Its operating point
*   converges without rshunt at all four corners (stress.sh case pd).
*  With the bias on, each latch is half-clocked: the master's and the slave's loop gains
*   are above 1 at every corner, so the DC state is not unique (the master and the
*   slave may each sit latched either way or metastable). The
*   lane therefore reaches its operating point from the power-down state. A deck that
*   holds the clock and finds its operating point by source stepping can land on the
*   masters' balanced state and leave it in its first ns (bench blocks' front-end decks at
*   slow: the note "cml_sampler: the pulse deck's start at slow"). From the power-down
*   state the sampler's ibias reaches 99% of its final value 60 ns after en rises at typ and 70 ns at
*   slow, the bias block starting from its own power-down (stress.sh case up).
*
* Power-down and device stress (stress.sh, schematic, every device of the cell from its
* netlist, 2026-12-19; limits of docs/blocks.md: VBC < 0.3 V, VCE <= 1.5 V, MOS |Vgs|,
* |Vgd|, |Vds| <= 1.5 V, |Vdb|, |Vsb| <= 1.6 V). Worst over the cases pd (en low, d and ck at
* vcc), up (en rising, the CTLE and clock levels coming up, then data), hi (contract top,
* code 63), lo (contract bottom, code 0) and lane (the lane's levels, code 63):
*  VBC 0.296 V (XQMD1, hi, slow), margin 4 mV; at the lane's levels 0.280 V (XQML1, lane,
*   slow), 0.256 V typ, 0.221 V slow_cold, 0.261 V fast (XQSD1), margin 20 mV;
*  VCE 1.32 V (XQMC2, lane, fast), margin 0.18 V;
*  MOS |V| 1.33 V (xdac5.xin, hi, fast), margin 0.17 V;
*  MOS |Vdb|,|Vsb| 1.28 V (xdac5.xip, hi, fast), margin 0.32 V.
*  (`bash benches/cml_sampler/stress.sh CORNER RUNDIR` on this cell, schematic,
*   2026-12-20.)
*  In the power-down state the worst are VBC 0.16 V (XQEP), VCE 1.14 V (XQRS) and the
*  master tail NMOS XMTM at |Vds| 1.21 V (typ; 1.22 V slow): the tails sit under the clock
*  pairs, whose bases are one VBE under the input common mode, not under a pair whose
*  emitters can float to vcc-0.6 V, so no tail sees more than 1.23 V with its current off.
*
* Offset after trim with the kit's mismatch, the trim search of docs/logic.md at the logic's
* pace (each step's code held 24 ns before 64 decisions are counted) and the trim range:
* benches/sampler/run.sh (bench `sampler`, schematic, this cell, with the bias block's reset
* hold, 2026-12-22; docs/notes/cml_sampler-search-pace.md). Trim range of the nominal run, up
* / down (the specification's 40 mV each at least): 61.5 / 64 mV slow, 61.5 / 63.75 mV typ,
* 60 / 61.5 mV slow_cold, 63.25 / 64.25 mV fast. Offset after trim, worst of 8 samples (the
* specification's 6 mV at most): 4.125 mV slow, 5.125 mV typ, 4.875 mV slow_cold, 5.625 mV
* fast. The hysteresis at the found code, 6.25 to 8.5 mV over the corners (7.5 to 8.5 at
* fast), is above that 6 mV: the search ends within it of the true zero, so a draw whose
* zero lies inside it can end further than these 32 did (signoff/pending,
* sampler_hysteresis).
*
* Benches run this cell with `option rshunt=1e10` once the bias is on; the operating point
* at slow_cold does not converge without it (docs/notes/cml_sampler-op-convergence.md).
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
* ---- master latch (rppd: R = 260*l/w + 70/w[um] ohm)
* loads rsil 96 ohm at typ (R = 7*l/w + 9/w[um]; 0.15 V swing at 1.56 mA), 133 ohm at slow
XRLMP vcc mp vss rsil w=2.5u l=33u b=0
XRLMN vcc mn vss rsil w=2.5u l=33u b=0
XQMD1 mn d_p em1 vss npn13G2 Nx=4
XQMD2 mp d_n em2 vss npn13G2 Nx=4
* degeneration 65 ohm
XRE1 em1 tmd vss rppd w=6u l=1.231u b=0
XRE2 em2 tmd vss rppd w=6u l=1.231u b=0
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
* ---- master clock bias: input common mode (20k taps) minus one VBE (48k sink)
XRCM1 d_p dcm vss rppd w=0.5u l=38.19u b=0
XRCM2 d_n dcm vss rppd w=0.5u l=38.19u b=0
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
* ---- offset DAC: cascodes to mp / mn / vcc and clock gating
XQCP mn vcas cpe vss npn13G2 Nx=1
XQCN mp vcas cne vss npn13G2 Nx=1
XQCD vcc vcas dme vss npn13G2 Nx=1
XQGTP cpe cbs_l dacp vss npn13G2 Nx=1
XQGHP dme cbs_d dacp vss npn13G2 Nx=1
XQGTN cne cbs_l dacn vss npn13G2 Nx=1
XQGHN dme cbs_d dacn vss npn13G2 Nx=1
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
