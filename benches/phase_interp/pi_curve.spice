* phase_interp design aid: phase against the weight split over one quadrant.
* The interpolator's mixer core (cells/phase_interp.spice, phase_interp_core) in quadrant 0
* (out = B*I + A*Q) with its own ibias diode (8 fingers) and two DC current sinks (bench
* parts, not IP; see below) in place of the DAC: bus A takes x*1.6 mA and bus B (1-x)*1.6 mA, for
* x = 0, 1/16 .. 1, plus 50 fF on each bus for the DAC's switch junctions (estimate).
* Front end as phase_interp_tb.spice had it before it took the lane's sine clocks (the
* trapezoid bench I/Q clocks, two clk_buf receivers, a second
* interpolator at code 8) and a clk_buf with 160 fF a side after the core (the estimated
* load that phase_interp_tb.spice had before it took the lane's data-clock load).
* Prints "curve x phase_o phase_p swing_p_se" for each x: the phase (deg) of the rising zero
* crossing after the clk_buf (o) and at the core's output (p), relative to the bench I
* clock, averaged over two periods from 2.5 periods on. The DAC's finger counts are chosen
* from these curves at the four corners (benches/phase_interp/fit_units.py).
* Run: benches/common/kit.sh run benches/phase_interp/pi_curve.spice CORNER RUNDIR
.include header.spice
.include cells/clk_buf.spice
.include cells/phase_interp.spice
.include benches/clk_buf/iq_clocks.spice

vvdd vdd 0 {vdd}
vvccr vccr 0 {vcc}
vvccpi vccpi 0 {vcc}
vvcco vcco 0 {vcc}
vvcce vcce 0 {vcc}
ibri 0 ibri 100u
ibrq 0 ibrq 100u
ibpi 0 ibpi 100u
ibpe 0 ibpe 100u
ibo 0 ibo 100u
ibe 0 ibe 100u
xclk i_p i_n q_p q_n bench_iq_clocks vcm={vcc-0.3}
xri i_p i_n ci_p ci_n ibri vccr 0 clk_buf
xrq q_p q_n cq_p cq_n ibrq vccr 0 clk_buf
cwip ci_p 0 40f
cwin ci_n 0 40f
cwqp cq_p 0 40f
cwqn cq_n 0 40f
* the core under test, quadrant 0, its diode and the two bus sinks
xmref ibpi ibpi 0 0 sg13_lv_nmos w=0.5u l=1u m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcore ci_p ci_n cq_p cq_n 0 0 busa busb p_p p_n ibpi vccpi vdd 0 phase_interp_core
* each sink is 1 mA per volt of its control source, times tanh(v(bus)/50 mV): a current source
* wherever the bus stands above 0.15 V, and no current at 0 V, so that Newton's method never
* meets a sink that its node cannot carry (plain current sources here failed the
* operating point at slow)
vsa sa 0 dc 0
vsb sb 0 dc 1.6
bia busa 0 i=1m*v(sa)*tanh(max(v(busa),0)/0.05)
bib busb 0 i=1m*v(sb)*tanh(max(v(busb),0)/0.05)
cba busa 0 50f
cbb busb 0 50f
cwpp p_p 0 20f
cwpn p_n 0 20f
xob p_p p_n o_p o_n ibo vcco 0 clk_buf
clop o_p 0 160f
clon o_n 0 160f
xpe ci_p ci_n cq_p cq_n 0 0 0 vdd 0 0 pe_p pe_n ibpe vcce vdd 0 phase_interp
cwep pe_p 0 20f
cwen pe_n 0 20f
xoe pe_p pe_n oe_p oe_n ibe vcce 0 clk_buf
cloep oe_p 0 160f
cloen oe_n 0 160f

.control
set noaskquit
let per = 125p
let t0 = 2.5*per
let tstop = 4.75*per
let itot = 1.6m
let npt = 17
let j = 0
while j < npt
  let x = j/(npt - 1)
  let ia = x*itot*1000
  let ib = itot*1000 - ia
  alter vsa dc = $&ia
  alter vsb dc = $&ib
  tran 0.25p $&tstop 0 1p
  let vdo = v(o_p) - v(o_n)
  let vdp = v(p_p) - v(p_n)
  let good = 1
  let tsum = 0
  let tsump = 0
  let k = 1
  while k < 3
    let tk = -1
    let tkp = -1
    meas tran tk when vdo=0 rise=$&k td=t0
    meas tran tkp when vdp=0 rise=$&k td=t0
    if tk < 0
      let good = 0
    end
    if tkp < 0
      let good = 0
    end
    let tsum = tsum + tk - (k - 1)*per
    let tsump = tsump + tkp - (k - 1)*per
    let k = k + 1
  end
  let tm = tsum/2
  let tmp = tsump/2
  let pho = 360*(tm/per - floor(tm/per))
  let php = 360*(tmp/per - floor(tmp/per))
  let mx = -1
  let mn = -1
  meas tran mx max v(p_p) from=t0 to=tstop
  meas tran mn min v(p_p) from=t0 to=tstop
  if mx < 0
    let good = 0
  end
  let sw = mx - mn
  if good < 1
    echo "curve_failed $&x"
  else
    echo "curve $&x $&pho $&php $&sw"
  end
  let j = j + 1
end
.endc
.end
