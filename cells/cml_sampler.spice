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
*   (Nx=2); 90 ohm loads: 0.14 V single-ended swing, enough to switch the slave fully, and
*   small enough that the data transistor keeps VBC below 0.3 V with its base at vcc and
*   the whole DAC current in its collector (docs/notes/cml_sampler-vbc.md). The master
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
*   (20k/20k tap XRCM1/2) minus one VBE (XQRM) minus 0.1 V (XRDM), so the master clock pair
*   follows the input common mode over vcc-0.45..vcc-0.10 V and its VBC stays near 0.1 V.
*   The slave clock bases are biased from vcks, one VBE under a 0.872*vcc divider tap.
*  Offset DAC: six binary-weighted NMOS units (w=1.5u l=4u, 13.4 uA a unit) steered by
*   the trim bits (NMOS switches, inverters at vdd) to dacp or dacn, plus one fixed unit to
*   dacp and two to dacn: code c gives i(dacp) - i(dacn) = 2*Iu*(c-32), zero at code 32.
*   The DAC current reaches the master outputs only while the master tracks: XQGTP/XQGTN
*   (bases on the slave clock node that is high while ck is low) pass it through the
*   cascodes XQCP/XQCN to mp/mn; while the master latches, XQGHP/XQGHN dump it through XQCD
*   into vcc (docs/notes/cml_sampler-dac-gating.md). The cascodes (base vcas = 0.928*vcc)
*   keep every DAC device below 1.5 V.
*  Trim sign: a higher code pulls more current from mp, so q flips at a higher d_p - d_n.
*   Code 63 gives the most positive threshold, code 0 the most negative, code 32 none.
*
* Operating point (limits.spice case op, typ): vcc current 5.25 mA (master 1.56, slave
* 1.66, clock followers 0.91, DAC 0.89, bias taps and dividers 0.24); 5.30 mA mean while
* clocked (tran.spice, typ). The cell draws no vdd current of its own beyond the trim
* inverters' leakage (the 0.10 mA the benches show at vdd is their ibias source).
* Master tail node 0.55 V, slave tail node 0.57 V, vckm 1.39 V (input common mode
* vcc-0.25 V), vcks 1.42 V, vcas 2.32 V, DAC switch nodes 0.59 V; q high vcc-0.01 V,
* q low vcc-0.36 V.
* Headroom: at slow_cold with the input common mode at vcc-0.45 V the master tail node falls
* to 0.16 V and its NMOS leaves saturation (limits.spice case low, slow_cold); the sampler
* still samples correctly there.
* Benches run this cell with `option rshunt=1e10`; the operating point at slow_cold does
* not converge without it (docs/notes/cml_sampler-op-convergence.md).
*
* Estimated wire loads (schematic estimates for a compact layout) are the C elements at the
* end; the rppd models carry their own substrate capacitance; the cap_cmim model has none,
* so the bottom-plate capacitance of each coupling cap is counted in its node's wire load.
.subckt cml_sampler d_p d_n ck_p ck_n trim0 trim1 trim2 trim3 trim4 trim5 q_p q_n ibias vcc vdd vss
* ---- bias mirror: 100 uA into ibias, 100 uA a finger of w=2u l=0.5u
XMB ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMTM tm ibias vss vss sg13_lv_nmos w=2u l=0.5u m=16 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMTS ts ibias vss vss sg13_lv_nmos w=2u l=0.5u m=17 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* ---- master latch (rppd: R = 260*l/w + 70/w[um] ohm)
* loads 90 ohm (0.14 V swing at 1.56 mA)
XRLMP vcc mp vss rppd w=4u l=1.115u b=0
XRLMN vcc mn vss rppd w=4u l=1.115u b=0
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
* ---- master clock bias: input common mode (20k taps) minus one VBE minus 0.1 V (3.2k, 48k)
XRCM1 d_p dcm vss rppd w=0.5u l=38.19u b=0
XRCM2 d_n dcm vss rppd w=0.5u l=38.19u b=0
XQRM vcc dcm erm vss npn13G2 Nx=1
XRDM erm vckm vss rppd w=1u l=12.04u b=0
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
XQCP mp vcas cpe vss npn13G2 Nx=1
XQCN mn vcas cne vss npn13G2 Nx=1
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
