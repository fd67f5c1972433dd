* phase_interp power-down and enable bench: the front end that phase_interp_tb.spice had
* before it took the lane's sine clocks (the trapezoid bench I/Q clocks, two clk_buf
* receivers, the interpolator xpi, a second interpolator at code 8)
* and a clk_buf with 160 fF a side after each (the estimated load that phase_interp_tb.spice
* had before it took the lane's data-clock load), with every
* ibias port of the deck at zero current in the operating point (the bias block's en low).
* 1. Power-down operating point at each of the 64 codes of xpi: it must converge with no
*    help (no option, no nodeset, no initial condition), and every device of xpi must sit
*    inside its limits (benches/phase_interp/pi_limits.ctl).
* 2. One transient at code 8 from that power-down state: every ibias ramps from
*    0 to 100 uA (0.2 to 1.2 ns), the clocks run from t = 0, to 8 ns; the same limits over
*    the whole transient, and the interpolator's output must be running at the end (its
*    single-ended swing and vcc current over the last two periods). Each ibias node charges
*    its diode's and mirrors' gates from its 100 uA (the interpolator's 140 fingers and
*    150 fF: v(ibias) reaches 0.54 V at 4 ns at slow), so the lane's clocks take some 5 ns
*    to come up.
* Prints "lim NAME WORST LIMIT WHERE" for the power-down operating points, then again for
* the enable transient, and "fig" lines (pi_summary.py reads both).
* Run: benches/common/kit.sh run benches/phase_interp/pi_power.spice CORNER RUNDIR
.include header.spice
.include cells/clk_buf.spice
.include cells/phase_interp.spice
.include benches/clk_buf/iq_clocks.spice
.param ten=0.2n tramp=1n

vvdd vdd 0 {vdd}
vvddpi vddpi 0 {vdd}
vvccr vccr 0 {vcc}
vvccpi vccpi 0 {vcc}
vvcco vcco 0 {vcc}
vvcce vcce 0 {vcc}
* every ibias: no current in the operating point (en low), then 0 to 100 uA from 0.2 ns to
* 1.2 ns (en rises and the bias settles; the bias block's PMOS outputs, ideal here)
ibri 0 ibri pwl(0 0 {ten} 0 {ten+tramp} 100u)
ibrq 0 ibrq pwl(0 0 {ten} 0 {ten+tramp} 100u)
ibpi 0 ibpi pwl(0 0 {ten} 0 {ten+tramp} 100u)
ibpe 0 ibpe pwl(0 0 {ten} 0 {ten+tramp} 100u)
ibo 0 ibo pwl(0 0 {ten} 0 {ten+tramp} 100u)
ibe 0 ibe pwl(0 0 {ten} 0 {ten+tramp} 100u)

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
let vddv = @vvdd[dc]
let nop = 0
let nconv = 0
let w_lv = -9
let w_lvb = -9
let w_hv = -9
let w_hvb = -9
let w_iso = -9
let w_vce = -9
let w_vbc = -9
let w_lgc = -9
let w_usrc = 9
set n_lv = none
set n_lvb = none
set n_hv = none
set n_hvb = none
set n_iso = none
set n_vce = none
set n_vbc = none
set n_lgc = none
set n_usrc = none
let nbad = 0
let c = 0
while c < 64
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
  let nop = nop + 1
  op
  if length(v(p_p)) > 0
    let nconv = nconv + 1
* ---- begin pi_limits (copied from pi_limits.ctl by inline_limits.py)
* pi_limits.ctl: device limits of the interpolator xpi over the last analysis (sourced by
* phase_interp_tb.spice and pi_power.spice after each analysis; their node names).
* Keeps running worsts, each with the expression that set it:
*   w_lv   largest |Vgs|, |Vgd|, |Vds| of an sg13_lv MOS            (limit 1.5 V)
*   w_lvb  largest |Vdb|, |Vsb| of an sg13_lv MOS, bulk at vss      (limit 1.6 V)
*   w_hv   largest |Vgs|, |Vgd|, |Vds| of an sg13_hv MOS (limit 3.0 V: VGS_MAX, VGD_MAX and
*          VDS_MAX of the kit's hv model card; its VGB_MAX of 3.0 V is |Vgs| here, since
*          every hv device's bulk is tied to its source)
*   w_hvb  largest |Vdb|, |Vsb| of an sg13_hv MOS (limit 1.6 V: VDB_MAX and VSB_MAX of the
*          same card); the bulk of each is its own isolated p-well, tied to its source, so
*          Vsb is 0 by construction and Vdb is the drain to that node
*   w_iso  largest forward bias of an isolation well's p-well to n-well junction, p-well
*          (an hv device's source) minus vcc (the n-well): below 0, since the cell models
*          the junction by its capacitance alone
*   w_vce  largest VCE of an npn13G2                                 (limit 1.5 V)
*   w_vbc  largest VBC of an npn13G2                                 (below 0.3 V)
*   w_usrc least drain voltage of a DAC unit source (saturation headroom)
*   w_lgc  largest excursion of a logic node outside 0 .. vdd (the static gates' devices
*          then stay inside the lv limits, since vdd is at most 1.26 V)
* The deck sets each w_ to -9 (w_usrc to 9), each n_ to "none" and nbad to 0 before its first
* analysis. A check whose vector does not exist leaves tmp at its sentinel -99 (99 for the
* least-drain check): it is counted in nbad and named on an "unchecked" line, and the
* summary (pi_summary.py) fails any log with nbad above 0.
* ngspice's `source` would replace the circuit, so the decks carry this block inline
* between the lines "* ---- begin pi_limits" and "* ---- end pi_limits";
* benches/phase_interp/inline_limits.py copies it there.
* Nodes: xpi ports ci_p ci_n cq_p cq_n (inputs), p_p p_n (outputs), ibpi (ibias, the diode
* and every DAC gate), vccpi, vddpi; vss is node 0. Inner nodes as the schematic names them:
* the core's xpi.xcore.*, the buses xpi.busa and xpi.busb, the DAC's xpi.xdac.* (a unit's
* gate outputs xpi.xdac.xuJ.t and .tn, its slices' source node xpi.xdac.xuJ.xsl.u, one node
* for the unit's m = n slices in ngspice).
* ---- sg13_lv, terminal pairs: diode, replica diode, bleeds, bus switches, keep-downs (gate
*      at vdd: Vgs is v(vddpi), Vgd vdd minus a cascode source, Vds that source)
foreach d v(vddpi) v(vddpi)-v(xpi.xcore.xip) v(vddpi)-v(xpi.xcore.xin) v(vddpi)-v(xpi.xcore.xqp) v(vddpi)-v(xpi.xcore.xqn) v(ibpi) v(xpi.xcore.vr) v(xpi.xcore.xip) v(xpi.xcore.xip)-v(ibpi) v(xpi.xcore.xin) v(xpi.xcore.xin)-v(ibpi) v(xpi.xcore.xqp) v(xpi.xcore.xqp)-v(ibpi) v(xpi.xcore.xqn) v(xpi.xcore.xqn)-v(ibpi) v(xpi.xcore.xqp)-v(xpi.busa) v(xpi.xcore.s0)-v(xpi.busa) v(xpi.xcore.s0)-v(xpi.xcore.xqp) v(xpi.xcore.xip)-v(xpi.busb) v(xpi.xcore.s0)-v(xpi.busb) v(xpi.xcore.s0)-v(xpi.xcore.xip) v(xpi.xcore.xin)-v(xpi.busa) v(xpi.xcore.s1)-v(xpi.busa) v(xpi.xcore.s1)-v(xpi.xcore.xin) v(xpi.xcore.xqp)-v(xpi.busb) v(xpi.xcore.s1)-v(xpi.busb) v(xpi.xcore.s1)-v(xpi.xcore.xqp) v(xpi.xcore.xqn)-v(xpi.busa) v(xpi.xcore.s2)-v(xpi.busa) v(xpi.xcore.s2)-v(xpi.xcore.xqn) v(xpi.xcore.xin)-v(xpi.busb) v(xpi.xcore.s2)-v(xpi.busb) v(xpi.xcore.s2)-v(xpi.xcore.xin) v(xpi.xcore.xip)-v(xpi.busa) v(xpi.xcore.s3)-v(xpi.busa) v(xpi.xcore.s3)-v(xpi.xcore.xip) v(xpi.xcore.xqn)-v(xpi.busb) v(xpi.xcore.s3)-v(xpi.busb) v(xpi.xcore.s3)-v(xpi.xcore.xqn)
  let tmp = -99
  let tmp = vecmax(abs($d))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked abs($d)"
  end
  if tmp > w_lv
    let w_lv = tmp
    set n_lv = "$d"
  end
end
* ---- sg13_lv, drain and source to bulk (vss): every lv analog node
foreach d v(ibpi) v(xpi.xcore.vr) v(xpi.xcore.xip) v(xpi.xcore.xin) v(xpi.xcore.xqp) v(xpi.xcore.xqn) v(xpi.busa) v(xpi.busb)
  let tmp = -99
  let tmp = vecmax(abs($d))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked abs($d)"
  end
  if tmp > w_lvb
    let w_lvb = tmp
    set n_lvb = "$d"
  end
end
* ---- the sixteen DAC units: switches A and B and the source (one let a check: ngspice
*      expands {$u} in a let line, not in a foreach word list)
foreach u 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let tmp = -99
  let tmp = vecmax(abs(v(xpi.busa)-v(xpi.xdac.xu{$u}.xsl.u)))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked abs(v(xpi.busa)-v(xpi.xdac.xu{$u}.xsl.u))"
  end
  if tmp > w_lv
    let w_lv = tmp
    set n_lv = "abs(v(xpi.busa)-v(xpi.xdac.xu{$u}.xsl.u))"
  end
  let tmp = -99
  let tmp = vecmax(abs(v(xpi.xdac.xu{$u}.t)-v(xpi.xdac.xu{$u}.xsl.u)))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked abs(v(xpi.xdac.xu{$u}.t)-v(xpi.xdac.xu{$u}.xsl.u))"
  end
  if tmp > w_lv
    let w_lv = tmp
    set n_lv = "abs(v(xpi.xdac.xu{$u}.t)-v(xpi.xdac.xu{$u}.xsl.u))"
  end
  let tmp = -99
  let tmp = vecmax(abs(v(xpi.xdac.xu{$u}.t)-v(xpi.busa)))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked abs(v(xpi.xdac.xu{$u}.t)-v(xpi.busa))"
  end
  if tmp > w_lv
    let w_lv = tmp
    set n_lv = "abs(v(xpi.xdac.xu{$u}.t)-v(xpi.busa))"
  end
  let tmp = -99
  let tmp = vecmax(abs(v(xpi.busb)-v(xpi.xdac.xu{$u}.xsl.u)))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked abs(v(xpi.busb)-v(xpi.xdac.xu{$u}.xsl.u))"
  end
  if tmp > w_lv
    let w_lv = tmp
    set n_lv = "abs(v(xpi.busb)-v(xpi.xdac.xu{$u}.xsl.u))"
  end
  let tmp = -99
  let tmp = vecmax(abs(v(xpi.xdac.xu{$u}.tn)-v(xpi.xdac.xu{$u}.xsl.u)))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked abs(v(xpi.xdac.xu{$u}.tn)-v(xpi.xdac.xu{$u}.xsl.u))"
  end
  if tmp > w_lv
    let w_lv = tmp
    set n_lv = "abs(v(xpi.xdac.xu{$u}.tn)-v(xpi.xdac.xu{$u}.xsl.u))"
  end
  let tmp = -99
  let tmp = vecmax(abs(v(xpi.xdac.xu{$u}.tn)-v(xpi.busb)))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked abs(v(xpi.xdac.xu{$u}.tn)-v(xpi.busb))"
  end
  if tmp > w_lv
    let w_lv = tmp
    set n_lv = "abs(v(xpi.xdac.xu{$u}.tn)-v(xpi.busb))"
  end
  let tmp = -99
  let tmp = vecmax(abs(v(xpi.xdac.xu{$u}.xsl.u)))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked abs(v(xpi.xdac.xu{$u}.xsl.u))"
  end
  if tmp > w_lv
    let w_lv = tmp
    set n_lv = "abs(v(xpi.xdac.xu{$u}.xsl.u))"
  end
  let tmp = -99
  let tmp = vecmax(abs(v(xpi.xdac.xu{$u}.xsl.u)-v(ibpi)))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked abs(v(xpi.xdac.xu{$u}.xsl.u)-v(ibpi))"
  end
  if tmp > w_lv
    let w_lv = tmp
    set n_lv = "abs(v(xpi.xdac.xu{$u}.xsl.u)-v(ibpi))"
  end
  let tmp = -99
  let tmp = vecmax(abs(v(xpi.xdac.xu{$u}.xsl.u)))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked abs(v(xpi.xdac.xu{$u}.xsl.u))"
  end
  if tmp > w_lvb
    let w_lvb = tmp
    set n_lvb = "abs(v(xpi.xdac.xu{$u}.xsl.u))"
  end
  let tmp = 99
  let tmp = vecmin(v(xpi.xdac.xu{$u}.xsl.u))
  if tmp > 50
    let nbad = nbad + 1
    echo "unchecked v(xpi.xdac.xu{$u}.xsl.u)"
  end
  if tmp < w_usrc
    let w_usrc = tmp
    set n_usrc = "v(xpi.xdac.xu{$u}.xsl.u)"
  end
  let tmp = -99
  let tmp = vecmax(v(xpi.xdac.xu{$u}.t) - v(vddpi))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked v(xpi.xdac.xu{$u}.t)"
  end
  if tmp > w_lgc
    let w_lgc = tmp
    set n_lgc = "v(xpi.xdac.xu{$u}.t)"
  end
  let tmp = -99
  let tmp = vecmax(-v(xpi.xdac.xu{$u}.t))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked v(xpi.xdac.xu{$u}.t)"
  end
  if tmp > w_lgc
    let w_lgc = tmp
    set n_lgc = "v(xpi.xdac.xu{$u}.t)"
  end
  let tmp = -99
  let tmp = vecmax(v(xpi.xdac.xu{$u}.tn) - v(vddpi))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked v(xpi.xdac.xu{$u}.tn)"
  end
  if tmp > w_lgc
    let w_lgc = tmp
    set n_lgc = "v(xpi.xdac.xu{$u}.tn)"
  end
  let tmp = -99
  let tmp = vecmax(-v(xpi.xdac.xu{$u}.tn))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked v(xpi.xdac.xu{$u}.tn)"
  end
  if tmp > w_lgc
    let w_lgc = tmp
    set n_lgc = "v(xpi.xdac.xu{$u}.tn)"
  end
end
* ---- sg13_hv, terminal pairs: the four cascodes (Vgs, Vgd, Vds) and the replica (drain at
*      its gate: Vgs = Vds, Vgd = 0)
foreach d v(xpi.xcore.eip)-v(xpi.xcore.vg) v(xpi.xcore.vg)-v(xpi.xcore.xip) v(xpi.xcore.eip)-v(xpi.xcore.xip) v(xpi.xcore.ein)-v(xpi.xcore.vg) v(xpi.xcore.vg)-v(xpi.xcore.xin) v(xpi.xcore.ein)-v(xpi.xcore.xin) v(xpi.xcore.eqp)-v(xpi.xcore.vg) v(xpi.xcore.vg)-v(xpi.xcore.xqp) v(xpi.xcore.eqp)-v(xpi.xcore.xqp) v(xpi.xcore.eqn)-v(xpi.xcore.vg) v(xpi.xcore.vg)-v(xpi.xcore.xqn) v(xpi.xcore.eqn)-v(xpi.xcore.xqn) v(xpi.xcore.vg)-v(xpi.xcore.vr)
  let tmp = -99
  let tmp = vecmax(abs($d))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked abs($d)"
  end
  if tmp > w_hv
    let w_hv = tmp
    set n_hv = "$d"
  end
end
* ---- sg13_hv, drain to bulk: each bulk is the device's isolated p-well at its source
*      (xip, xin, xqp, xqn; vr for the replica)
foreach d v(xpi.xcore.eip)-v(xpi.xcore.xip) v(xpi.xcore.ein)-v(xpi.xcore.xin) v(xpi.xcore.eqp)-v(xpi.xcore.xqp) v(xpi.xcore.eqn)-v(xpi.xcore.xqn) v(xpi.xcore.vg)-v(xpi.xcore.vr)
  let tmp = -99
  let tmp = vecmax(abs($d))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked abs($d)"
  end
  if tmp > w_hvb
    let w_hvb = tmp
    set n_hvb = "$d"
  end
end
* ---- isolation wells: p-well (the hv sources) against the n-well at vcc
foreach d v(xpi.xcore.xip) v(xpi.xcore.xin) v(xpi.xcore.xqp) v(xpi.xcore.xqn) v(xpi.xcore.vr)
  let tmp = -99
  let tmp = vecmax($d - v(vccpi))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked $d - v(vccpi)"
  end
  if tmp > w_iso
    let w_iso = tmp
    set n_iso = "$d"
  end
end
* ---- npn13G2: VCE (collector - emitter), VBC (base - collector)
foreach d v(p_n)-v(xpi.xcore.dip1) v(p_p)-v(xpi.xcore.dip2) v(p_p)-v(xpi.xcore.din1) v(p_n)-v(xpi.xcore.din2) v(p_n)-v(xpi.xcore.dqp1) v(p_p)-v(xpi.xcore.dqp2) v(p_p)-v(xpi.xcore.dqn1) v(p_n)-v(xpi.xcore.dqn2)
  let tmp = -99
  let tmp = vecmax($d)
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked $d"
  end
  if tmp > w_vce
    let w_vce = tmp
    set n_vce = "$d"
  end
end
foreach d v(ci_p)-v(p_n) v(ci_n)-v(p_p) v(ci_p)-v(p_p) v(ci_n)-v(p_n) v(cq_p)-v(p_n) v(cq_n)-v(p_p) v(cq_p)-v(p_p) v(cq_n)-v(p_n)
  let tmp = -99
  let tmp = vecmax($d)
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked $d"
  end
  if tmp > w_vbc
    let w_vbc = tmp
    set n_vbc = "$d"
  end
end
* ---- logic nodes of the core and the thermometer decoder
foreach d v(xpi.xcore.s0) v(xpi.xcore.s1) v(xpi.xcore.s2) v(xpi.xcore.s3) v(xpi.xcore.c4n) v(xpi.xcore.c5n) v(xpi.xdac.g1) v(xpi.xdac.g1n) v(xpi.xdac.g3) v(xpi.xdac.g3n) v(xpi.xdac.l1) v(xpi.xdac.l1n) v(xpi.xdac.l3) v(xpi.xdac.l3n)
  let tmp = -99
  let tmp = vecmax($d - v(vddpi))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked $d - v(vddpi)"
  end
  if tmp > w_lgc
    let w_lgc = tmp
    set n_lgc = "$d"
  end
  let tmp = -99
  let tmp = vecmax(-$d)
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked -$d"
  end
  if tmp > w_lgc
    let w_lgc = tmp
    set n_lgc = "$d"
  end
end
* ---- end pi_limits
  else
    echo "power-down operating point failed at code $&c"
  end
  destroy all
  let c = c + 1
end
echo "fig pd_codes $&nop"
echo "fig pd_converged $&nconv"
echo "---- device limits of xpi in power-down (operating points at all 64 codes)"
echo "lim pd_lv_vgs_vgd_vds $&w_lv 1.5 $n_lv"
echo "lim pd_lv_vdb_vsb $&w_lvb 1.6 $n_lvb"
echo "lim pd_hv_vgs_vgd_vds $&w_hv 3.0 $n_hv"
echo "lim pd_hv_vdb_vsb $&w_hvb 1.6 $n_hvb"
echo "lim pd_iso_well_forward $&w_iso 0 $n_iso"
echo "lim pd_npn_vce $&w_vce 1.5 $n_vce"
echo "lim pd_npn_vbc $&w_vbc 0.3 $n_vbc"
echo "lim pd_logic_outside_rails $&w_lgc 0.1 $n_lgc"
* ---- the enable transient
let w_lv = -9
let w_lvb = -9
let w_hv = -9
let w_hvb = -9
let w_iso = -9
let w_vce = -9
let w_vbc = -9
let w_lgc = -9
let w_usrc = 9
set n_lv = none
set n_lvb = none
set n_hv = none
set n_hvb = none
set n_iso = none
set n_vce = none
set n_vbc = none
set n_lgc = none
set n_usrc = none
let c = 8
echo "fig en_code $&c"
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = $&vddv
alter vc4 dc = 0
alter vc5 dc = 0
tran 0.5p 8n 0 1p
* ---- begin pi_limits (copied from pi_limits.ctl by inline_limits.py)
* pi_limits.ctl: device limits of the interpolator xpi over the last analysis (sourced by
* phase_interp_tb.spice and pi_power.spice after each analysis; their node names).
* Keeps running worsts, each with the expression that set it:
*   w_lv   largest |Vgs|, |Vgd|, |Vds| of an sg13_lv MOS            (limit 1.5 V)
*   w_lvb  largest |Vdb|, |Vsb| of an sg13_lv MOS, bulk at vss      (limit 1.6 V)
*   w_hv   largest |Vgs|, |Vgd|, |Vds| of an sg13_hv MOS (limit 3.0 V: VGS_MAX, VGD_MAX and
*          VDS_MAX of the kit's hv model card; its VGB_MAX of 3.0 V is |Vgs| here, since
*          every hv device's bulk is tied to its source)
*   w_hvb  largest |Vdb|, |Vsb| of an sg13_hv MOS (limit 1.6 V: VDB_MAX and VSB_MAX of the
*          same card); the bulk of each is its own isolated p-well, tied to its source, so
*          Vsb is 0 by construction and Vdb is the drain to that node
*   w_iso  largest forward bias of an isolation well's p-well to n-well junction, p-well
*          (an hv device's source) minus vcc (the n-well): below 0, since the cell models
*          the junction by its capacitance alone
*   w_vce  largest VCE of an npn13G2                                 (limit 1.5 V)
*   w_vbc  largest VBC of an npn13G2                                 (below 0.3 V)
*   w_usrc least drain voltage of a DAC unit source (saturation headroom)
*   w_lgc  largest excursion of a logic node outside 0 .. vdd (the static gates' devices
*          then stay inside the lv limits, since vdd is at most 1.26 V)
* The deck sets each w_ to -9 (w_usrc to 9), each n_ to "none" and nbad to 0 before its first
* analysis. A check whose vector does not exist leaves tmp at its sentinel -99 (99 for the
* least-drain check): it is counted in nbad and named on an "unchecked" line, and the
* summary (pi_summary.py) fails any log with nbad above 0.
* ngspice's `source` would replace the circuit, so the decks carry this block inline
* between the lines "* ---- begin pi_limits" and "* ---- end pi_limits";
* benches/phase_interp/inline_limits.py copies it there.
* Nodes: xpi ports ci_p ci_n cq_p cq_n (inputs), p_p p_n (outputs), ibpi (ibias, the diode
* and every DAC gate), vccpi, vddpi; vss is node 0. Inner nodes as the schematic names them:
* the core's xpi.xcore.*, the buses xpi.busa and xpi.busb, the DAC's xpi.xdac.* (a unit's
* gate outputs xpi.xdac.xuJ.t and .tn, its slices' source node xpi.xdac.xuJ.xsl.u, one node
* for the unit's m = n slices in ngspice).
* ---- sg13_lv, terminal pairs: diode, replica diode, bleeds, bus switches, keep-downs (gate
*      at vdd: Vgs is v(vddpi), Vgd vdd minus a cascode source, Vds that source)
foreach d v(vddpi) v(vddpi)-v(xpi.xcore.xip) v(vddpi)-v(xpi.xcore.xin) v(vddpi)-v(xpi.xcore.xqp) v(vddpi)-v(xpi.xcore.xqn) v(ibpi) v(xpi.xcore.vr) v(xpi.xcore.xip) v(xpi.xcore.xip)-v(ibpi) v(xpi.xcore.xin) v(xpi.xcore.xin)-v(ibpi) v(xpi.xcore.xqp) v(xpi.xcore.xqp)-v(ibpi) v(xpi.xcore.xqn) v(xpi.xcore.xqn)-v(ibpi) v(xpi.xcore.xqp)-v(xpi.busa) v(xpi.xcore.s0)-v(xpi.busa) v(xpi.xcore.s0)-v(xpi.xcore.xqp) v(xpi.xcore.xip)-v(xpi.busb) v(xpi.xcore.s0)-v(xpi.busb) v(xpi.xcore.s0)-v(xpi.xcore.xip) v(xpi.xcore.xin)-v(xpi.busa) v(xpi.xcore.s1)-v(xpi.busa) v(xpi.xcore.s1)-v(xpi.xcore.xin) v(xpi.xcore.xqp)-v(xpi.busb) v(xpi.xcore.s1)-v(xpi.busb) v(xpi.xcore.s1)-v(xpi.xcore.xqp) v(xpi.xcore.xqn)-v(xpi.busa) v(xpi.xcore.s2)-v(xpi.busa) v(xpi.xcore.s2)-v(xpi.xcore.xqn) v(xpi.xcore.xin)-v(xpi.busb) v(xpi.xcore.s2)-v(xpi.busb) v(xpi.xcore.s2)-v(xpi.xcore.xin) v(xpi.xcore.xip)-v(xpi.busa) v(xpi.xcore.s3)-v(xpi.busa) v(xpi.xcore.s3)-v(xpi.xcore.xip) v(xpi.xcore.xqn)-v(xpi.busb) v(xpi.xcore.s3)-v(xpi.busb) v(xpi.xcore.s3)-v(xpi.xcore.xqn)
  let tmp = -99
  let tmp = vecmax(abs($d))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked abs($d)"
  end
  if tmp > w_lv
    let w_lv = tmp
    set n_lv = "$d"
  end
end
* ---- sg13_lv, drain and source to bulk (vss): every lv analog node
foreach d v(ibpi) v(xpi.xcore.vr) v(xpi.xcore.xip) v(xpi.xcore.xin) v(xpi.xcore.xqp) v(xpi.xcore.xqn) v(xpi.busa) v(xpi.busb)
  let tmp = -99
  let tmp = vecmax(abs($d))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked abs($d)"
  end
  if tmp > w_lvb
    let w_lvb = tmp
    set n_lvb = "$d"
  end
end
* ---- the sixteen DAC units: switches A and B and the source (one let a check: ngspice
*      expands {$u} in a let line, not in a foreach word list)
foreach u 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let tmp = -99
  let tmp = vecmax(abs(v(xpi.busa)-v(xpi.xdac.xu{$u}.xsl.u)))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked abs(v(xpi.busa)-v(xpi.xdac.xu{$u}.xsl.u))"
  end
  if tmp > w_lv
    let w_lv = tmp
    set n_lv = "abs(v(xpi.busa)-v(xpi.xdac.xu{$u}.xsl.u))"
  end
  let tmp = -99
  let tmp = vecmax(abs(v(xpi.xdac.xu{$u}.t)-v(xpi.xdac.xu{$u}.xsl.u)))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked abs(v(xpi.xdac.xu{$u}.t)-v(xpi.xdac.xu{$u}.xsl.u))"
  end
  if tmp > w_lv
    let w_lv = tmp
    set n_lv = "abs(v(xpi.xdac.xu{$u}.t)-v(xpi.xdac.xu{$u}.xsl.u))"
  end
  let tmp = -99
  let tmp = vecmax(abs(v(xpi.xdac.xu{$u}.t)-v(xpi.busa)))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked abs(v(xpi.xdac.xu{$u}.t)-v(xpi.busa))"
  end
  if tmp > w_lv
    let w_lv = tmp
    set n_lv = "abs(v(xpi.xdac.xu{$u}.t)-v(xpi.busa))"
  end
  let tmp = -99
  let tmp = vecmax(abs(v(xpi.busb)-v(xpi.xdac.xu{$u}.xsl.u)))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked abs(v(xpi.busb)-v(xpi.xdac.xu{$u}.xsl.u))"
  end
  if tmp > w_lv
    let w_lv = tmp
    set n_lv = "abs(v(xpi.busb)-v(xpi.xdac.xu{$u}.xsl.u))"
  end
  let tmp = -99
  let tmp = vecmax(abs(v(xpi.xdac.xu{$u}.tn)-v(xpi.xdac.xu{$u}.xsl.u)))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked abs(v(xpi.xdac.xu{$u}.tn)-v(xpi.xdac.xu{$u}.xsl.u))"
  end
  if tmp > w_lv
    let w_lv = tmp
    set n_lv = "abs(v(xpi.xdac.xu{$u}.tn)-v(xpi.xdac.xu{$u}.xsl.u))"
  end
  let tmp = -99
  let tmp = vecmax(abs(v(xpi.xdac.xu{$u}.tn)-v(xpi.busb)))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked abs(v(xpi.xdac.xu{$u}.tn)-v(xpi.busb))"
  end
  if tmp > w_lv
    let w_lv = tmp
    set n_lv = "abs(v(xpi.xdac.xu{$u}.tn)-v(xpi.busb))"
  end
  let tmp = -99
  let tmp = vecmax(abs(v(xpi.xdac.xu{$u}.xsl.u)))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked abs(v(xpi.xdac.xu{$u}.xsl.u))"
  end
  if tmp > w_lv
    let w_lv = tmp
    set n_lv = "abs(v(xpi.xdac.xu{$u}.xsl.u))"
  end
  let tmp = -99
  let tmp = vecmax(abs(v(xpi.xdac.xu{$u}.xsl.u)-v(ibpi)))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked abs(v(xpi.xdac.xu{$u}.xsl.u)-v(ibpi))"
  end
  if tmp > w_lv
    let w_lv = tmp
    set n_lv = "abs(v(xpi.xdac.xu{$u}.xsl.u)-v(ibpi))"
  end
  let tmp = -99
  let tmp = vecmax(abs(v(xpi.xdac.xu{$u}.xsl.u)))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked abs(v(xpi.xdac.xu{$u}.xsl.u))"
  end
  if tmp > w_lvb
    let w_lvb = tmp
    set n_lvb = "abs(v(xpi.xdac.xu{$u}.xsl.u))"
  end
  let tmp = 99
  let tmp = vecmin(v(xpi.xdac.xu{$u}.xsl.u))
  if tmp > 50
    let nbad = nbad + 1
    echo "unchecked v(xpi.xdac.xu{$u}.xsl.u)"
  end
  if tmp < w_usrc
    let w_usrc = tmp
    set n_usrc = "v(xpi.xdac.xu{$u}.xsl.u)"
  end
  let tmp = -99
  let tmp = vecmax(v(xpi.xdac.xu{$u}.t) - v(vddpi))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked v(xpi.xdac.xu{$u}.t)"
  end
  if tmp > w_lgc
    let w_lgc = tmp
    set n_lgc = "v(xpi.xdac.xu{$u}.t)"
  end
  let tmp = -99
  let tmp = vecmax(-v(xpi.xdac.xu{$u}.t))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked v(xpi.xdac.xu{$u}.t)"
  end
  if tmp > w_lgc
    let w_lgc = tmp
    set n_lgc = "v(xpi.xdac.xu{$u}.t)"
  end
  let tmp = -99
  let tmp = vecmax(v(xpi.xdac.xu{$u}.tn) - v(vddpi))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked v(xpi.xdac.xu{$u}.tn)"
  end
  if tmp > w_lgc
    let w_lgc = tmp
    set n_lgc = "v(xpi.xdac.xu{$u}.tn)"
  end
  let tmp = -99
  let tmp = vecmax(-v(xpi.xdac.xu{$u}.tn))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked v(xpi.xdac.xu{$u}.tn)"
  end
  if tmp > w_lgc
    let w_lgc = tmp
    set n_lgc = "v(xpi.xdac.xu{$u}.tn)"
  end
end
* ---- sg13_hv, terminal pairs: the four cascodes (Vgs, Vgd, Vds) and the replica (drain at
*      its gate: Vgs = Vds, Vgd = 0)
foreach d v(xpi.xcore.eip)-v(xpi.xcore.vg) v(xpi.xcore.vg)-v(xpi.xcore.xip) v(xpi.xcore.eip)-v(xpi.xcore.xip) v(xpi.xcore.ein)-v(xpi.xcore.vg) v(xpi.xcore.vg)-v(xpi.xcore.xin) v(xpi.xcore.ein)-v(xpi.xcore.xin) v(xpi.xcore.eqp)-v(xpi.xcore.vg) v(xpi.xcore.vg)-v(xpi.xcore.xqp) v(xpi.xcore.eqp)-v(xpi.xcore.xqp) v(xpi.xcore.eqn)-v(xpi.xcore.vg) v(xpi.xcore.vg)-v(xpi.xcore.xqn) v(xpi.xcore.eqn)-v(xpi.xcore.xqn) v(xpi.xcore.vg)-v(xpi.xcore.vr)
  let tmp = -99
  let tmp = vecmax(abs($d))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked abs($d)"
  end
  if tmp > w_hv
    let w_hv = tmp
    set n_hv = "$d"
  end
end
* ---- sg13_hv, drain to bulk: each bulk is the device's isolated p-well at its source
*      (xip, xin, xqp, xqn; vr for the replica)
foreach d v(xpi.xcore.eip)-v(xpi.xcore.xip) v(xpi.xcore.ein)-v(xpi.xcore.xin) v(xpi.xcore.eqp)-v(xpi.xcore.xqp) v(xpi.xcore.eqn)-v(xpi.xcore.xqn) v(xpi.xcore.vg)-v(xpi.xcore.vr)
  let tmp = -99
  let tmp = vecmax(abs($d))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked abs($d)"
  end
  if tmp > w_hvb
    let w_hvb = tmp
    set n_hvb = "$d"
  end
end
* ---- isolation wells: p-well (the hv sources) against the n-well at vcc
foreach d v(xpi.xcore.xip) v(xpi.xcore.xin) v(xpi.xcore.xqp) v(xpi.xcore.xqn) v(xpi.xcore.vr)
  let tmp = -99
  let tmp = vecmax($d - v(vccpi))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked $d - v(vccpi)"
  end
  if tmp > w_iso
    let w_iso = tmp
    set n_iso = "$d"
  end
end
* ---- npn13G2: VCE (collector - emitter), VBC (base - collector)
foreach d v(p_n)-v(xpi.xcore.dip1) v(p_p)-v(xpi.xcore.dip2) v(p_p)-v(xpi.xcore.din1) v(p_n)-v(xpi.xcore.din2) v(p_n)-v(xpi.xcore.dqp1) v(p_p)-v(xpi.xcore.dqp2) v(p_p)-v(xpi.xcore.dqn1) v(p_n)-v(xpi.xcore.dqn2)
  let tmp = -99
  let tmp = vecmax($d)
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked $d"
  end
  if tmp > w_vce
    let w_vce = tmp
    set n_vce = "$d"
  end
end
foreach d v(ci_p)-v(p_n) v(ci_n)-v(p_p) v(ci_p)-v(p_p) v(ci_n)-v(p_n) v(cq_p)-v(p_n) v(cq_n)-v(p_p) v(cq_p)-v(p_p) v(cq_n)-v(p_n)
  let tmp = -99
  let tmp = vecmax($d)
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked $d"
  end
  if tmp > w_vbc
    let w_vbc = tmp
    set n_vbc = "$d"
  end
end
* ---- logic nodes of the core and the thermometer decoder
foreach d v(xpi.xcore.s0) v(xpi.xcore.s1) v(xpi.xcore.s2) v(xpi.xcore.s3) v(xpi.xcore.c4n) v(xpi.xcore.c5n) v(xpi.xdac.g1) v(xpi.xdac.g1n) v(xpi.xdac.g3) v(xpi.xdac.g3n) v(xpi.xdac.l1) v(xpi.xdac.l1n) v(xpi.xdac.l3) v(xpi.xdac.l3n)
  let tmp = -99
  let tmp = vecmax($d - v(vddpi))
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked $d - v(vddpi)"
  end
  if tmp > w_lgc
    let w_lgc = tmp
    set n_lgc = "$d"
  end
  let tmp = -99
  let tmp = vecmax(-$d)
  if tmp < -50
    let nbad = nbad + 1
    echo "unchecked -$d"
  end
  if tmp > w_lgc
    let w_lgc = tmp
    set n_lgc = "$d"
  end
end
* ---- end pi_limits
let mx = -1
let mn = -1
let ia = 1
meas tran mx max v(p_p) from=7.75n to=8n
meas tran mn min v(p_p) from=7.75n to=8n
meas tran ia avg i(vvccpi) from=7.75n to=8n
let sw_end = mx - mn
if mx < 0
  let sw_end = -1
end
let icc_end = -ia
let icc_pd = -i(vvccpi)[0]
echo "fig en_swing_end_v $&sw_end"
echo "fig en_icc_end_a $&icc_end"
echo "fig pd_icc_a $&icc_pd"
echo "fig lim_unchecked $&nbad"
echo "---- device limits of xpi over the enable transient (code 8)"
echo "lim en_lv_vgs_vgd_vds $&w_lv 1.5 $n_lv"
echo "lim en_lv_vdb_vsb $&w_lvb 1.6 $n_lvb"
echo "lim en_hv_vgs_vgd_vds $&w_hv 3.0 $n_hv"
echo "lim en_hv_vdb_vsb $&w_hvb 1.6 $n_hvb"
echo "lim en_iso_well_forward $&w_iso 0 $n_iso"
echo "lim en_npn_vce $&w_vce 1.5 $n_vce"
echo "lim en_npn_vbc $&w_vbc 0.3 $n_vbc"
echo "lim en_logic_outside_rails $&w_lgc 0.1 $n_lgc"
.endc
.end
