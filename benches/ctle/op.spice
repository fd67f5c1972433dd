* ctle operating point and device limits, at code 0 (switches off) and code 7 (on).
*   benches/common/kit.sh run benches/ctle/op.spice CORNER RUNDIR
* Drive: rx_term (cal at vss) with its pads open, so the inputs sit at its 0.7*vcc
* common mode; bias from the lane's bias block; load: the four samplers with their
* clocks held at DC (ctle_bench_bias and ctle_load in parts.spice).
* ivcc_ma and ivdd_ma are the currents into the ctle's own vcc and vdd pins.
* Prints ctle_op (common modes, drops, currents), then for each code a ctle_dev line a
* device and a ctle_limits summary: within_limits=1 when every npn13G2 has VCE <= 1.5 V,
* VBC < 0.3 V and under 3 mA an emitter, and every sg13_lv MOS |Vgs|,|Vgd|,|Vds| <= 1.5 V.
* The same limit lines run over the whole transient in eye.spice.
.include header.spice
.include cells/ctle.spice
.include cells/rx_term.spice
.include cells/cml_sampler.spice
.include cells/bias.spice
.include benches/ctle/parts.spice
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
xbias ibias is0 is1 is2 is3 vcc vdd 0 ctle_bench_bias
vcal cal 0 0
xterm pad_p pad_n in_p in_n cal vcc vdd 0 rx_term
* route from rx_term to the ctle, the estimate of levels/lane.spice (50 um)
cw_in_p in_p 0 10f
cw_in_n in_n 0 10f
* 0 V probes in the ctle's own supply leads
vmcc vcc vcc_ctle 0
vmdd vdd vdd_ctle 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
xdut in_p in_n out_p out_n b0 b1 b2 ibias vcc_ctle vdd_ctle 0 ctle
vck ck 0 {vcc-0.3}
xload out_p out_n ck ck ck ck is0 is1 is2 is3 vcc vdd 0 ctle_load
.control
op
let vccv = v(vcc)
let vddv = v(vdd)
set vddval = "$&vddv"
let ivcc = i(vmcc)*1e3
let ivdd = i(vmdd)*1e3
let iib = i(v.xbias.vam_ib)*1e6
let cm_in = v(in_p)
let d1 = vccv - v(xdut.m_p)
let d2 = vccv - v(out_p)
let ve1 = v(xdut.xs1.e1)
let ve2 = v(xdut.xs2.e1)
let vib = v(ibias)
let ic1 = @q.xdut.xs1.xq1.qnpn13g2[ic]*1e3
let ic2 = @q.xdut.xs2.xq1.qnpn13g2[ic]*1e3
echo "ctle_op vcc=$&vccv in_cm=$&cm_in stage1_drop=$&d1 out_drop=$&d2 e1=$&ve1 e2=$&ve2 ibias_v=$&vib"
echo "ctle_op ibias_ua=$&iib ic_stage1_ma=$&ic1 ic_stage2_ma=$&ic2 ctle_ivcc_ma=$&ivcc ctle_ivdd_ma=$&ivdd"
foreach code 0 7
  if $code = 7
    alter vb0 dc = $vddval
    alter vb1 dc = $vddval
    alter vb2 dc = $vddval
  end
  op
  echo "ctle_code $code"
  * --- device limits (same lines in op.spice and eye.spice) ---
  let w_vce = -1e3
  let w_vbc = -1e3
  let w_ic = 0
  let w_mos = 0
  let t_vce = vecmax(v(xdut.m_n)-v(xdut.xs1.e1))
  let t_vbc = vecmax(v(in_p)-v(xdut.m_n))
  let t_ic = vecmax(@q.xdut.xs1.xq1.qnpn13g2[ic])/2
  echo "ctle_dev s1q1 vce_max=$&t_vce vbc_max=$&t_vbc ic_per_emitter_max=$&t_ic"
  if t_vce > w_vce
    let w_vce = t_vce
  end
  if t_vbc > w_vbc
    let w_vbc = t_vbc
  end
  if t_ic > w_ic
    let w_ic = t_ic
  end
  let t_vce = vecmax(v(xdut.m_p)-v(xdut.xs1.e2))
  let t_vbc = vecmax(v(in_n)-v(xdut.m_p))
  let t_ic = vecmax(@q.xdut.xs1.xq2.qnpn13g2[ic])/2
  echo "ctle_dev s1q2 vce_max=$&t_vce vbc_max=$&t_vbc ic_per_emitter_max=$&t_ic"
  if t_vce > w_vce
    let w_vce = t_vce
  end
  if t_vbc > w_vbc
    let w_vbc = t_vbc
  end
  if t_ic > w_ic
    let w_ic = t_ic
  end
  let t_vce = vecmax(v(out_n)-v(xdut.xs2.e1))
  let t_vbc = vecmax(v(xdut.m_p)-v(out_n))
  let t_ic = vecmax(@q.xdut.xs2.xq1.qnpn13g2[ic])/3
  echo "ctle_dev s2q1 vce_max=$&t_vce vbc_max=$&t_vbc ic_per_emitter_max=$&t_ic"
  if t_vce > w_vce
    let w_vce = t_vce
  end
  if t_vbc > w_vbc
    let w_vbc = t_vbc
  end
  if t_ic > w_ic
    let w_ic = t_ic
  end
  let t_vce = vecmax(v(out_p)-v(xdut.xs2.e2))
  let t_vbc = vecmax(v(xdut.m_n)-v(out_p))
  let t_ic = vecmax(@q.xdut.xs2.xq2.qnpn13g2[ic])/3
  echo "ctle_dev s2q2 vce_max=$&t_vce vbc_max=$&t_vbc ic_per_emitter_max=$&t_ic"
  if t_vce > w_vce
    let w_vce = t_vce
  end
  if t_vbc > w_vbc
    let w_vbc = t_vbc
  end
  if t_ic > w_ic
    let w_ic = t_ic
  end
  let t_gs = vecmax(abs(v(ibias)))
  let t_gd = vecmax(abs(v(ibias)-v(ibias)))
  let t_ds = vecmax(abs(v(ibias)))
  echo "ctle_dev db vgs_abs_max=$&t_gs vgd_abs_max=$&t_gd vds_abs_max=$&t_ds"
  if t_gs > w_mos
    let w_mos = t_gs
  end
  if t_gd > w_mos
    let w_mos = t_gd
  end
  if t_ds > w_mos
    let w_mos = t_ds
  end
  let t_gs = vecmax(abs(v(ibias)))
  let t_gd = vecmax(abs(v(ibias)-v(xdut.xs1.e1)))
  let t_ds = vecmax(abs(v(xdut.xs1.e1)))
  echo "ctle_dev s1t1 vgs_abs_max=$&t_gs vgd_abs_max=$&t_gd vds_abs_max=$&t_ds"
  if t_gs > w_mos
    let w_mos = t_gs
  end
  if t_gd > w_mos
    let w_mos = t_gd
  end
  if t_ds > w_mos
    let w_mos = t_ds
  end
  let t_gs = vecmax(abs(v(ibias)))
  let t_gd = vecmax(abs(v(ibias)-v(xdut.xs1.e2)))
  let t_ds = vecmax(abs(v(xdut.xs1.e2)))
  echo "ctle_dev s1t2 vgs_abs_max=$&t_gs vgd_abs_max=$&t_gd vds_abs_max=$&t_ds"
  if t_gs > w_mos
    let w_mos = t_gs
  end
  if t_gd > w_mos
    let w_mos = t_gd
  end
  if t_ds > w_mos
    let w_mos = t_ds
  end
  let t_gs = vecmax(abs(v(b0)-v(xdut.xs1.xbit0.bot2)))
  let t_gd = vecmax(abs(v(b0)-v(xdut.xs1.xbit0.bot1)))
  let t_ds = vecmax(abs(v(xdut.xs1.xbit0.bot1)-v(xdut.xs1.xbit0.bot2)))
  echo "ctle_dev s1sw0 vgs_abs_max=$&t_gs vgd_abs_max=$&t_gd vds_abs_max=$&t_ds"
  if t_gs > w_mos
    let w_mos = t_gs
  end
  if t_gd > w_mos
    let w_mos = t_gd
  end
  if t_ds > w_mos
    let w_mos = t_ds
  end
  let t_gs = vecmax(abs(v(b1)-v(xdut.xs1.xbit1.bot2)))
  let t_gd = vecmax(abs(v(b1)-v(xdut.xs1.xbit1.bot1)))
  let t_ds = vecmax(abs(v(xdut.xs1.xbit1.bot1)-v(xdut.xs1.xbit1.bot2)))
  echo "ctle_dev s1sw1 vgs_abs_max=$&t_gs vgd_abs_max=$&t_gd vds_abs_max=$&t_ds"
  if t_gs > w_mos
    let w_mos = t_gs
  end
  if t_gd > w_mos
    let w_mos = t_gd
  end
  if t_ds > w_mos
    let w_mos = t_ds
  end
  let t_gs = vecmax(abs(v(b2)-v(xdut.xs1.xbit2.bot2)))
  let t_gd = vecmax(abs(v(b2)-v(xdut.xs1.xbit2.bot1)))
  let t_ds = vecmax(abs(v(xdut.xs1.xbit2.bot1)-v(xdut.xs1.xbit2.bot2)))
  echo "ctle_dev s1sw2 vgs_abs_max=$&t_gs vgd_abs_max=$&t_gd vds_abs_max=$&t_ds"
  if t_gs > w_mos
    let w_mos = t_gs
  end
  if t_gd > w_mos
    let w_mos = t_gd
  end
  if t_ds > w_mos
    let w_mos = t_ds
  end
  let t_gs = vecmax(abs(v(ibias)))
  let t_gd = vecmax(abs(v(ibias)-v(xdut.xs2.e1)))
  let t_ds = vecmax(abs(v(xdut.xs2.e1)))
  echo "ctle_dev s2t1 vgs_abs_max=$&t_gs vgd_abs_max=$&t_gd vds_abs_max=$&t_ds"
  if t_gs > w_mos
    let w_mos = t_gs
  end
  if t_gd > w_mos
    let w_mos = t_gd
  end
  if t_ds > w_mos
    let w_mos = t_ds
  end
  let t_gs = vecmax(abs(v(ibias)))
  let t_gd = vecmax(abs(v(ibias)-v(xdut.xs2.e2)))
  let t_ds = vecmax(abs(v(xdut.xs2.e2)))
  echo "ctle_dev s2t2 vgs_abs_max=$&t_gs vgd_abs_max=$&t_gd vds_abs_max=$&t_ds"
  if t_gs > w_mos
    let w_mos = t_gs
  end
  if t_gd > w_mos
    let w_mos = t_gd
  end
  if t_ds > w_mos
    let w_mos = t_ds
  end
  let t_gs = vecmax(abs(v(b0)-v(xdut.xs2.xbit0.bot2)))
  let t_gd = vecmax(abs(v(b0)-v(xdut.xs2.xbit0.bot1)))
  let t_ds = vecmax(abs(v(xdut.xs2.xbit0.bot1)-v(xdut.xs2.xbit0.bot2)))
  echo "ctle_dev s2sw0 vgs_abs_max=$&t_gs vgd_abs_max=$&t_gd vds_abs_max=$&t_ds"
  if t_gs > w_mos
    let w_mos = t_gs
  end
  if t_gd > w_mos
    let w_mos = t_gd
  end
  if t_ds > w_mos
    let w_mos = t_ds
  end
  let t_gs = vecmax(abs(v(b1)-v(xdut.xs2.xbit1.bot2)))
  let t_gd = vecmax(abs(v(b1)-v(xdut.xs2.xbit1.bot1)))
  let t_ds = vecmax(abs(v(xdut.xs2.xbit1.bot1)-v(xdut.xs2.xbit1.bot2)))
  echo "ctle_dev s2sw1 vgs_abs_max=$&t_gs vgd_abs_max=$&t_gd vds_abs_max=$&t_ds"
  if t_gs > w_mos
    let w_mos = t_gs
  end
  if t_gd > w_mos
    let w_mos = t_gd
  end
  if t_ds > w_mos
    let w_mos = t_ds
  end
  let t_gs = vecmax(abs(v(b2)-v(xdut.xs2.xbit2.bot2)))
  let t_gd = vecmax(abs(v(b2)-v(xdut.xs2.xbit2.bot1)))
  let t_ds = vecmax(abs(v(xdut.xs2.xbit2.bot1)-v(xdut.xs2.xbit2.bot2)))
  echo "ctle_dev s2sw2 vgs_abs_max=$&t_gs vgd_abs_max=$&t_gd vds_abs_max=$&t_ds"
  if t_gs > w_mos
    let w_mos = t_gs
  end
  if t_gd > w_mos
    let w_mos = t_gd
  end
  if t_ds > w_mos
    let w_mos = t_ds
  end
  let ok = 1
  if w_vce > 1.5
    let ok = 0
  end
  if w_vbc >= 0.3
    let ok = 0
  end
  if w_mos > 1.5
    let ok = 0
  end
  if w_ic >= 3e-3
    let ok = 0
  end
  echo "ctle_limits vce_max=$&w_vce vbc_max=$&w_vbc ic_per_emitter_max=$&w_ic mos_abs_max=$&w_mos within_limits=$&ok"
  * --- end of device limits ---
end
.endc
.end
