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
