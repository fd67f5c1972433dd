* phase_interp bench: bench I/Q clocks -> two clk_buf receivers -> two phase_interp
* (the one measured, xpi, and a second one, xpe, as the receivers' other load) -> each
* into a clk_buf loaded as after an interpolator (two samplers and two demultiplexers,
* 25 fF a side each, estimated, plus 60 fF of wire = 160 fF a side).
* For each code 0..63 it runs a short transient
* from a fresh operating point and takes the phase of the rising zero crossing of
* o_p - o_n (the clk_buf after xpi) relative to the bench I clock, averaged over four
* periods after the start-up (from 2.5 periods on; the phase settles to 0.01 deg within three
* periods), and the same at the interpolator's own output p_p - p_n.
* Then it prints the table code -> phase, the per-code step, monotonicity (63 -> 0
* included), INL (deg, mean offset removed), DNL, the swing and common mode at the
* interpolator output, the supply currents and the device limits over all codes.
* Run: benches/common/kit.sh run benches/phase_interp/phase_interp_tb.spice CORNER RUNDIR
.include header.spice
.include cells/clk_buf.spice
.include cells/phase_interp.spice
.include benches/clk_buf/iq_clocks.spice

vvdd vdd 0 {vdd}
vvddpi vddpi 0 {vdd}
vvccr vccr 0 {vcc}
vvccpi vccpi 0 {vcc}
vvcco vcco 0 {vcc}
vvcce vcce 0 {vcc}
* every ibias: 100 uA sourced into the port (the bias block's PMOS output, ideal here)
ibri 0 ibri 100u
ibrq 0 ibrq 100u
ibpi 0 ibpi 100u
ibpe 0 ibpe 100u
ibo 0 ibo 100u
ibe 0 ibe 100u

* bench clock: common mode vcc-0.3 V, 300 mV single-ended, 20 ps edges (0-100%), 50 ohm a
* side, starting balanced (benches/clk_buf/iq_clocks.spice says why); I crosses rising at
* t = n*125 ps at its sources, which is the phase reference
xclk i_p i_n q_p q_n bench_iq_clocks vcm={vcc-0.3}
* I and Q receivers; each drives the i (q) inputs of two interpolators + 40 fF wire a side
xri i_p i_n ci_p ci_n ibri vccr 0 clk_buf
xrq q_p q_n cq_p cq_n ibrq vccr 0 clk_buf
cwip ci_p 0 40f
cwin ci_n 0 40f
cwqp cq_p 0 40f
cwqn cq_n 0 40f
* the interpolator under test and its code sources (CMOS levels, 0 or vdd)
xpi ci_p ci_n cq_p cq_n c0 c1 c2 c3 c4 c5 p_p p_n ibpi vccpi vddpi 0 phase_interp
vc0 c0 0 dc 0
vc1 c1 0 dc 0
vc2 c2 0 dc 0
vc3 c3 0 dc 0
vc4 c4 0 dc 0
vc5 c5 0 dc 0
* 20 fF of estimated wire a side to its clk_buf
cwpp p_p 0 20f
cwpn p_n 0 20f
xob p_p p_n o_p o_n ibo vcco 0 clk_buf
clop o_p 0 160f
clon o_n 0 160f
* the second interpolator (fixed code 8) with its own clk_buf and load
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
let tstop = 7.5*per
let vddv = @vvdd[dc]
* codes to run: 0 .. ncode-1
let ncode = 64
let ph = vector(64)*0
let php = vector(64)*0
let swp = vector(64)*0
let swd = vector(64)*0
let cmp = vector(64)*0
let ipi = vector(64)*0
let ok = vector(64)*0
let w_vce = -9
let w_vbc = -9
let w_mos = -9
let w_usrc = 9
let c = 0
while c < ncode
  let b0 = c - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b4 = floor(c/16) - 2*floor(c/32)
  let b5 = floor(c/32) - 2*floor(c/64)
  let v0 = b0*vddv
  let v1 = b1*vddv
  let v2 = b2*vddv
  let v3 = b3*vddv
  let v4 = b4*vddv
  let v5 = b5*vddv
  alter vc0 dc = $&v0
  alter vc1 dc = $&v1
  alter vc2 dc = $&v2
  alter vc3 dc = $&v3
  alter vc4 dc = $&v4
  alter vc5 dc = $&v5
  tran 0.25p $&tstop 0 1p
  let vdo = v(o_p) - v(o_n)
  let vdp = v(p_p) - v(p_n)
  let cmpv = (v(p_p) + v(p_n))/2
* sentinels: a measure that fails keeps its old value, so each starts impossible
  let good = 1
  let tsum = 0
  let tsump = 0
  let k = 1
  while k < 5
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
  let tm = tsum/4
  let tmp = tsump/4
  let ph[c] = 360*(tm/per - floor(tm/per))
  let php[c] = 360*(tmp/per - floor(tmp/per))
  let mx = -1
  let mn = -1
  let dmx = -9
  let dmn = 9
  let cma = -1
  let ia = 1
  meas tran mx max v(p_p) from=t0 to=tstop
  meas tran mn min v(p_p) from=t0 to=tstop
  meas tran dmx max vdp from=t0 to=tstop
  meas tran dmn min vdp from=t0 to=tstop
  meas tran cma avg cmpv from=t0 to=tstop
  meas tran ia avg i(vvccpi) from=t0 to=tstop
  if mx < 0
    let good = 0
  end
  let swp[c] = mx - mn
  let swd[c] = dmx - dmn
  let cmp[c] = @vvccpi[dc] - cma
  let ipi[c] = -ia
  let ok[c] = good
* device limits of xpi over this transient (its first point is the operating point)
* (the keep-alive bleeds first, then pairs, cascodes, switches, units, diode)
  let tmp = vecmax(abs(v(xpi.xip)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - v(xpi.xip)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xin)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - v(xpi.xin)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xqp)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - v(xpi.xqp)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xqn)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - v(xpi.xqn)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(v(p_n) - v(xpi.dip1))
  if tmp > w_vce
    let w_vce = tmp
  end
  let tmp = vecmax(v(ci_p) - v(p_n))
  if tmp > w_vbc
    let w_vbc = tmp
  end
  let tmp = vecmax(v(p_p) - v(xpi.dip2))
  if tmp > w_vce
    let w_vce = tmp
  end
  let tmp = vecmax(v(ci_n) - v(p_p))
  if tmp > w_vbc
    let w_vbc = tmp
  end
  let tmp = vecmax(v(p_p) - v(xpi.din1))
  if tmp > w_vce
    let w_vce = tmp
  end
  let tmp = vecmax(v(ci_p) - v(p_p))
  if tmp > w_vbc
    let w_vbc = tmp
  end
  let tmp = vecmax(v(p_n) - v(xpi.din2))
  if tmp > w_vce
    let w_vce = tmp
  end
  let tmp = vecmax(v(ci_n) - v(p_n))
  if tmp > w_vbc
    let w_vbc = tmp
  end
  let tmp = vecmax(v(p_n) - v(xpi.dqp1))
  if tmp > w_vce
    let w_vce = tmp
  end
  let tmp = vecmax(v(cq_p) - v(p_n))
  if tmp > w_vbc
    let w_vbc = tmp
  end
  let tmp = vecmax(v(p_p) - v(xpi.dqp2))
  if tmp > w_vce
    let w_vce = tmp
  end
  let tmp = vecmax(v(cq_n) - v(p_p))
  if tmp > w_vbc
    let w_vbc = tmp
  end
  let tmp = vecmax(v(p_p) - v(xpi.dqn1))
  if tmp > w_vce
    let w_vce = tmp
  end
  let tmp = vecmax(v(cq_p) - v(p_p))
  if tmp > w_vbc
    let w_vbc = tmp
  end
  let tmp = vecmax(v(p_n) - v(xpi.dqn2))
  if tmp > w_vce
    let w_vce = tmp
  end
  let tmp = vecmax(v(cq_n) - v(p_n))
  if tmp > w_vbc
    let w_vbc = tmp
  end
  let tmp = vecmax(abs(v(xpi.eip) - v(xpi.xip)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(vddpi) - v(xpi.xip)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(vddpi) - v(xpi.eip)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.ein) - v(xpi.xin)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(vddpi) - v(xpi.xin)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(vddpi) - v(xpi.ein)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.eqp) - v(xpi.xqp)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(vddpi) - v(xpi.xqp)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(vddpi) - v(xpi.eqp)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.eqn) - v(xpi.xqn)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(vddpi) - v(xpi.xqn)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(vddpi) - v(xpi.eqn)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xqp) - v(xpi.busa)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.s0) - v(xpi.busa)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.s0) - v(xpi.xqp)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xip) - v(xpi.busb)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.s0) - v(xpi.busb)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.s0) - v(xpi.xip)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xin) - v(xpi.busa)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.s1) - v(xpi.busa)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.s1) - v(xpi.xin)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xqp) - v(xpi.busb)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.s1) - v(xpi.busb)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.s1) - v(xpi.xqp)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xqn) - v(xpi.busa)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.s2) - v(xpi.busa)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.s2) - v(xpi.xqn)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xin) - v(xpi.busb)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.s2) - v(xpi.busb)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.s2) - v(xpi.xin)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xip) - v(xpi.busa)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.s3) - v(xpi.busa)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.s3) - v(xpi.xip)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xqn) - v(xpi.busb)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.s3) - v(xpi.busb)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.s3) - v(xpi.xqn)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busa) - v(xpi.xu1.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu1.t) - v(xpi.xu1.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu1.t) - v(xpi.busa)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busb) - v(xpi.xu1.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu1.tn) - v(xpi.xu1.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu1.tn) - v(xpi.busb)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu1.u) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - v(xpi.xu1.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busa) - v(xpi.xu2.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu2.t) - v(xpi.xu2.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu2.t) - v(xpi.busa)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busb) - v(xpi.xu2.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu2.tn) - v(xpi.xu2.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu2.tn) - v(xpi.busb)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu2.u) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - v(xpi.xu2.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busa) - v(xpi.xu3.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu3.t) - v(xpi.xu3.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu3.t) - v(xpi.busa)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busb) - v(xpi.xu3.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu3.tn) - v(xpi.xu3.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu3.tn) - v(xpi.busb)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu3.u) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - v(xpi.xu3.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busa) - v(xpi.xu4.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu4.t) - v(xpi.xu4.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu4.t) - v(xpi.busa)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busb) - v(xpi.xu4.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu4.tn) - v(xpi.xu4.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu4.tn) - v(xpi.busb)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu4.u) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - v(xpi.xu4.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busa) - v(xpi.xu5.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu5.t) - v(xpi.xu5.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu5.t) - v(xpi.busa)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busb) - v(xpi.xu5.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu5.tn) - v(xpi.xu5.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu5.tn) - v(xpi.busb)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu5.u) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - v(xpi.xu5.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busa) - v(xpi.xu6.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu6.t) - v(xpi.xu6.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu6.t) - v(xpi.busa)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busb) - v(xpi.xu6.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu6.tn) - v(xpi.xu6.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu6.tn) - v(xpi.busb)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu6.u) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - v(xpi.xu6.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busa) - v(xpi.xu7.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu7.t) - v(xpi.xu7.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu7.t) - v(xpi.busa)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busb) - v(xpi.xu7.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu7.tn) - v(xpi.xu7.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu7.tn) - v(xpi.busb)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu7.u) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - v(xpi.xu7.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busa) - v(xpi.xu8.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu8.t) - v(xpi.xu8.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu8.t) - v(xpi.busa)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busb) - v(xpi.xu8.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu8.tn) - v(xpi.xu8.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu8.tn) - v(xpi.busb)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu8.u) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - v(xpi.xu8.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busa) - v(xpi.xu9.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu9.t) - v(xpi.xu9.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu9.t) - v(xpi.busa)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busb) - v(xpi.xu9.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu9.tn) - v(xpi.xu9.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu9.tn) - v(xpi.busb)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu9.u) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - v(xpi.xu9.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busa) - v(xpi.xu10.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu10.t) - v(xpi.xu10.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu10.t) - v(xpi.busa)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busb) - v(xpi.xu10.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu10.tn) - v(xpi.xu10.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu10.tn) - v(xpi.busb)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu10.u) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - v(xpi.xu10.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busa) - v(xpi.xu11.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu11.t) - v(xpi.xu11.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu11.t) - v(xpi.busa)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busb) - v(xpi.xu11.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu11.tn) - v(xpi.xu11.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu11.tn) - v(xpi.busb)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu11.u) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - v(xpi.xu11.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busa) - v(xpi.xu12.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu12.t) - v(xpi.xu12.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu12.t) - v(xpi.busa)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busb) - v(xpi.xu12.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu12.tn) - v(xpi.xu12.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu12.tn) - v(xpi.busb)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu12.u) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - v(xpi.xu12.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busa) - v(xpi.xu13.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu13.t) - v(xpi.xu13.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu13.t) - v(xpi.busa)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busb) - v(xpi.xu13.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu13.tn) - v(xpi.xu13.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu13.tn) - v(xpi.busb)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu13.u) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - v(xpi.xu13.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busa) - v(xpi.xu14.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu14.t) - v(xpi.xu14.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu14.t) - v(xpi.busa)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busb) - v(xpi.xu14.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu14.tn) - v(xpi.xu14.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu14.tn) - v(xpi.busb)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu14.u) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - v(xpi.xu14.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busa) - v(xpi.xu15.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu15.t) - v(xpi.xu15.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu15.t) - v(xpi.busa)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busb) - v(xpi.xu15.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu15.tn) - v(xpi.xu15.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu15.tn) - v(xpi.busb)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu15.u) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - v(xpi.xu15.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busa) - v(xpi.xu16.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu16.t) - v(xpi.xu16.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu16.t) - v(xpi.busa)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.busb) - v(xpi.xu16.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu16.tn) - v(xpi.xu16.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu16.tn) - v(xpi.busb)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(xpi.xu16.u) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - v(xpi.xu16.u)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - 0))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmax(abs(v(ibpi) - v(ibpi)))
  if tmp > w_mos
    let w_mos = tmp
  end
  let tmp = vecmin(v(xpi.xu1.u))
  if tmp < w_usrc
    let w_usrc = tmp
  end
  let tmp = vecmin(v(xpi.xu2.u))
  if tmp < w_usrc
    let w_usrc = tmp
  end
  let tmp = vecmin(v(xpi.xu3.u))
  if tmp < w_usrc
    let w_usrc = tmp
  end
  let tmp = vecmin(v(xpi.xu4.u))
  if tmp < w_usrc
    let w_usrc = tmp
  end
  let tmp = vecmin(v(xpi.xu5.u))
  if tmp < w_usrc
    let w_usrc = tmp
  end
  let tmp = vecmin(v(xpi.xu6.u))
  if tmp < w_usrc
    let w_usrc = tmp
  end
  let tmp = vecmin(v(xpi.xu7.u))
  if tmp < w_usrc
    let w_usrc = tmp
  end
  let tmp = vecmin(v(xpi.xu8.u))
  if tmp < w_usrc
    let w_usrc = tmp
  end
  let tmp = vecmin(v(xpi.xu9.u))
  if tmp < w_usrc
    let w_usrc = tmp
  end
  let tmp = vecmin(v(xpi.xu10.u))
  if tmp < w_usrc
    let w_usrc = tmp
  end
  let tmp = vecmin(v(xpi.xu11.u))
  if tmp < w_usrc
    let w_usrc = tmp
  end
  let tmp = vecmin(v(xpi.xu12.u))
  if tmp < w_usrc
    let w_usrc = tmp
  end
  let tmp = vecmin(v(xpi.xu13.u))
  if tmp < w_usrc
    let w_usrc = tmp
  end
  let tmp = vecmin(v(xpi.xu14.u))
  if tmp < w_usrc
    let w_usrc = tmp
  end
  let tmp = vecmin(v(xpi.xu15.u))
  if tmp < w_usrc
    let w_usrc = tmp
  end
  let tmp = vecmin(v(xpi.xu16.u))
  if tmp < w_usrc
    let w_usrc = tmp
  end
  let c = c + 1
end
* ---- table and figures
let u = vector(64)*0
let step = vector(64)*0
let err = vector(64)*0
let lsb = 360/64
let u[0] = ph[0]
let c = 1
while c < ncode
  let d = ph[c] - ph[c-1]
  let d = d - 360*floor((d + 180)/360)
  let step[c] = d
  let u[c] = u[c-1] + d
  let c = c + 1
end
let d = ph[0] - ph[ncode-1]
let d = d - 360*floor((d + 180)/360)
let step[0] = d
let c = 0
let esum = 0
while c < ncode
  let err[c] = u[c] - u[0] - lsb*c
  let esum = esum + err[c]
  let c = c + 1
end
let emean = esum/ncode
let inl = 0
let dnl = 0
let minstep = 999
let maxstep = -999
let allok = 1
let c = 0
while c < ncode
  let err[c] = err[c] - emean
  if abs(err[c]) > inl
    let inl = abs(err[c])
  end
  if c > 0
    if abs(step[c] - lsb) > dnl
      let dnl = abs(step[c] - lsb)
    end
    if step[c] < minstep
      let minstep = step[c]
    end
    if step[c] > maxstep
      let maxstep = step[c]
    end
  end
  if ok[c] < 1
    let allok = 0
  end
  let c = c + 1
end
* the 63 -> 0 step counts only when every code ran
let wrap_step = step[0]
if ncode = 64
  if abs(step[0] - lsb) > dnl
    let dnl = abs(step[0] - lsb)
  end
  if step[0] < minstep
    let minstep = step[0]
  end
  if step[0] > maxstep
    let maxstep = step[0]
  end
end
let monotonic = 0
if minstep > 0
  let monotonic = 1
end
let total = u[ncode-1] - u[0] + wrap_step
echo "---- code table: phase of o (after clk_buf) and of the interpolator output p, deg"
echo "---- code phase_o step_o err_o(mean removed) phase_p swing_p_se swing_pd cm_p_below_vcc icc_pi ok"
let c = 0
while c < ncode
  let a1 = ph[c]
  let a2 = step[c]
  let a3 = err[c]
  let a4 = php[c]
  let a5 = swp[c]
  let a6 = swd[c]
  let a7 = cmp[c]
  let a8 = ipi[c]
  let a9 = ok[c]
  echo "row $&c $&a1 $&a2 $&a3 $&a4 $&a5 $&a6 $&a7 $&a8 $&a9"
  let c = c + 1
end
echo "---- figures (deg of the 8 GHz period; LSB = 5.625 deg)"
print ncode allok monotonic inl dnl minstep maxstep wrap_step total
let swmin = vecmin(swp)
let swmax = vecmax(swp)
print swmin swmax
echo "---- device limits of the interpolator over all codes run"
print w_vce w_vbc w_mos w_usrc
* ---- input capacitance of an interpolator's i input, small signal at 8 GHz
.endc
.end
