* cml_sampler bench: operating point and device limits
*
* Swings are peak to peak on each side (d_p - d_n = +-swing at a bit centre).
* Case op: DC operating point at the nominal inputs (input common mode vcc-0.25 V with
*   d_p - d_n = +0.3 V, clock pins both at vcc-0.2 V, trim code 32).
* Case nom: 2 ns transient, 16 Gb/s PRBS7 (b0..b31) of 0.3 V at vcc-0.25 V, 8 GHz sine
*   clock of 0.3 V at vcc-0.2 V, code 32.
* Case high: input common mode vcc-0.10 V with 0.2 V (d high at vcc), clock 0.4 V at
*   vcc-0.2 V (ck high at vcc), code 63 (largest DAC current into mp).
* Case low: input common mode vcc-0.45 V with 80 mV, clock 0.15 V at vcc-0.45 V,
*   code 0 (least headroom).
* Data and clock through 50 ohm a side, q loaded with 35 fF a side, ibias 100 uA.
* For every device of the cell (23 npn13G2, 35 sg13_lv MOS) the deck prints the largest
* VBC and VCE (npn) or |Vgs|, |Vgd|, |Vds| (MOS) over the analysis, then the worst of each.
* Limits (docs/blocks.md): VBC < 0.3 V, VCE <= 1.5 V, MOS |V| <= 1.5 V.
* The device list here is written by hand; benches/cml_sampler/stress.sh generates its
* list from the cell, adds |Vdb| and |Vsb|, the power-down state and the lane's levels.
* Run: benches/common/kit.sh run benches/cml_sampler/limits.spice CORNER RUNDIR
.include header.spice
.include cells/cml_sampler.spice
.param vcm={vcc-0.25} sw=0.3 ckcm={vcc-0.2} ack=0.3
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}
IB vdd ibias 100u
VDP sdp 0 PWL(0.00p {vcm+0.5*sw} 396.25p {vcm+0.5*sw} 416.25p {vcm-0.5*sw} 771.25p {vcm-0.5*sw} 791.25p {vcm+0.5*sw} 833.75p {vcm+0.5*sw} 853.75p {vcm-0.5*sw} 1146.25p {vcm-0.5*sw} 1166.25p {vcm+0.5*sw} 1271.25p {vcm+0.5*sw} 1291.25p {vcm-0.5*sw} 1521.25p {vcm-0.5*sw} 1541.25p {vcm+0.5*sw} 1583.75p {vcm+0.5*sw} 1603.75p {vcm-0.5*sw} 1646.25p {vcm-0.5*sw} 1666.25p {vcm+0.5*sw} 1708.75p {vcm+0.5*sw} 1728.75p {vcm-0.5*sw} 1896.25p {vcm-0.5*sw} 1916.25p {vcm+0.5*sw})
VDN sdn 0 PWL(0.00p {vcm-0.5*sw} 396.25p {vcm-0.5*sw} 416.25p {vcm+0.5*sw} 771.25p {vcm+0.5*sw} 791.25p {vcm-0.5*sw} 833.75p {vcm-0.5*sw} 853.75p {vcm+0.5*sw} 1146.25p {vcm+0.5*sw} 1166.25p {vcm-0.5*sw} 1271.25p {vcm-0.5*sw} 1291.25p {vcm+0.5*sw} 1521.25p {vcm+0.5*sw} 1541.25p {vcm-0.5*sw} 1583.75p {vcm-0.5*sw} 1603.75p {vcm+0.5*sw} 1646.25p {vcm+0.5*sw} 1666.25p {vcm-0.5*sw} 1708.75p {vcm-0.5*sw} 1728.75p {vcm+0.5*sw} 1896.25p {vcm+0.5*sw} 1916.25p {vcm-0.5*sw})
RDP sdp d_p 50
RDN sdn d_n 50
VCP sckp 0 SIN({ckcm} {ack/2} 8G 0 0 0)
VCN sckn 0 SIN({ckcm} {ack/2} 8G 0 0 180)
RCP sckp ck_p 50
RCN sckn ck_n 50
VT0 trim0 0 DC 0
VT1 trim1 0 DC 0
VT2 trim2 0 DC 0
VT3 trim3 0 DC 0
VT4 trim4 0 DC 0
VT5 trim5 0 DC 0
XS d_p d_n ck_p ck_n trim0 trim1 trim2 trim3 trim4 trim5 q_p q_n ibias vcc vdd 0 cml_sampler
CLP q_p 0 35f
CLN q_n 0 35f
.control
option rshunt=1e10
* case 1 op, 2 nom, 3 high, 4 low
foreach case 1 2 3 4
  if $case = 3
    alterparam vcm={vcc-0.10}
    alterparam sw=0.2
    alterparam ckcm={vcc-0.2}
    alterparam ack=0.4
    set code = 63
  end
  if $case = 4
    alterparam vcm={vcc-0.45}
    alterparam sw=0.08
    alterparam ckcm={vcc-0.45}
    alterparam ack=0.15
    set code = 0
  end
  if $case < 3
    set code = 32
  end
  reset
  op
  let vddv = v(vdd)
  set c = $code
  foreach b 0 1 2 3 4 5
    let lvl = ($c - 2 * floor($c / 2)) * vddv
    alter vt$b dc = $&lvl
    let cn = floor($c / 2)
    set c = "$&cn"
  end
  if $case = 1
    op
    echo "RESULT op: supply currents (A), tails, followers, DAC (collector currents, A)"
    print i(vcc) i(vdd)
    print @n.xs.xmtm.nsg13_lv_nmos[ids] @n.xs.xmts.nsg13_lv_nmos[ids] @n.xs.xmb.nsg13_lv_nmos[ids]
    print @q.xs.xqep.qnpn13g2[ic] @q.xs.xqen.qnpn13g2[ic] @q.xs.xqrm.qnpn13g2[ic] @q.xs.xqrs.qnpn13g2[ic]
    print @q.xs.xqcp.qnpn13g2[ic] @q.xs.xqcn.qnpn13g2[ic] @q.xs.xqcd.qnpn13g2[ic]
    echo "RESULT op: node voltages (V)"
    print v(ibias) v(d_p) v(d_n) v(xs.dcm) v(xs.vckm) v(xs.vcks) v(xs.vcas) v(xs.vbs)
    print v(xs.mp) v(xs.mn) v(q_p) v(q_n) v(xs.sdp) v(xs.sdn) v(xs.slp) v(xs.sln)
    print v(xs.tmd) v(xs.tml) v(xs.tsd) v(xs.tsl) v(xs.tm) v(xs.ts)
    print v(xs.ckf_p) v(xs.ckf_n) v(xs.cbm_d) v(xs.cbm_l) v(xs.cbs_d) v(xs.cbs_l) v(xs.dacp) v(xs.dacn) v(xs.cpe) v(xs.cne) v(xs.dme)
  else
    tran 0.5p 2n
  end
  let wbc = -10
  let wce = -10
  let wmos = -10
  let x1 = vecmax(abs(v(ibias) - 0))
  let x2 = vecmax(abs(v(ibias) - v(ibias)))
  let x3 = vecmax(abs(v(ibias) - 0))
  echo "xs.xmb mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(ibias) - 0))
  let x2 = vecmax(abs(v(ibias) - v(xs.tm)))
  let x3 = vecmax(abs(v(xs.tm) - 0))
  echo "xs.xmtm mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(ibias) - 0))
  let x2 = vecmax(abs(v(ibias) - v(xs.ts)))
  let x3 = vecmax(abs(v(xs.ts) - 0))
  echo "xs.xmts mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(v(d_p) - v(xs.mn))
  let x2 = vecmax(v(xs.mn) - v(xs.em1))
  echo "xs.xqmd1 npn: max VBC $&x1 max VCE $&x2"
  let wbc = wbc + (x1 - wbc) * (x1 gt wbc)
  let wce = wce + (x2 - wce) * (x2 gt wce)
  let x1 = vecmax(v(d_n) - v(xs.mp))
  let x2 = vecmax(v(xs.mp) - v(xs.em2))
  echo "xs.xqmd2 npn: max VBC $&x1 max VCE $&x2"
  let wbc = wbc + (x1 - wbc) * (x1 gt wbc)
  let wce = wce + (x2 - wce) * (x2 gt wce)
  let x1 = vecmax(v(xs.mp) - v(xs.mn))
  let x2 = vecmax(v(xs.mn) - v(xs.tml))
  echo "xs.xqml1 npn: max VBC $&x1 max VCE $&x2"
  let wbc = wbc + (x1 - wbc) * (x1 gt wbc)
  let wce = wce + (x2 - wce) * (x2 gt wce)
  let x1 = vecmax(v(xs.mn) - v(xs.mp))
  let x2 = vecmax(v(xs.mp) - v(xs.tml))
  echo "xs.xqml2 npn: max VBC $&x1 max VCE $&x2"
  let wbc = wbc + (x1 - wbc) * (x1 gt wbc)
  let wce = wce + (x2 - wce) * (x2 gt wce)
  let x1 = vecmax(v(xs.cbm_d) - v(xs.tmd))
  let x2 = vecmax(v(xs.tmd) - v(xs.tm))
  echo "xs.xqmc1 npn: max VBC $&x1 max VCE $&x2"
  let wbc = wbc + (x1 - wbc) * (x1 gt wbc)
  let wce = wce + (x2 - wce) * (x2 gt wce)
  let x1 = vecmax(v(xs.cbm_l) - v(xs.tml))
  let x2 = vecmax(v(xs.tml) - v(xs.tm))
  echo "xs.xqmc2 npn: max VBC $&x1 max VCE $&x2"
  let wbc = wbc + (x1 - wbc) * (x1 gt wbc)
  let wce = wce + (x2 - wce) * (x2 gt wce)
  let x1 = vecmax(v(xs.sdp) - v(q_n))
  let x2 = vecmax(v(q_n) - v(xs.tsd))
  echo "xs.xqsd1 npn: max VBC $&x1 max VCE $&x2"
  let wbc = wbc + (x1 - wbc) * (x1 gt wbc)
  let wce = wce + (x2 - wce) * (x2 gt wce)
  let x1 = vecmax(v(xs.sdn) - v(q_p))
  let x2 = vecmax(v(q_p) - v(xs.tsd))
  echo "xs.xqsd2 npn: max VBC $&x1 max VCE $&x2"
  let wbc = wbc + (x1 - wbc) * (x1 gt wbc)
  let wce = wce + (x2 - wce) * (x2 gt wce)
  let x1 = vecmax(v(xs.slp) - v(q_n))
  let x2 = vecmax(v(q_n) - v(xs.tsl))
  echo "xs.xqsl1 npn: max VBC $&x1 max VCE $&x2"
  let wbc = wbc + (x1 - wbc) * (x1 gt wbc)
  let wce = wce + (x2 - wce) * (x2 gt wce)
  let x1 = vecmax(v(xs.sln) - v(q_p))
  let x2 = vecmax(v(q_p) - v(xs.tsl))
  echo "xs.xqsl2 npn: max VBC $&x1 max VCE $&x2"
  let wbc = wbc + (x1 - wbc) * (x1 gt wbc)
  let wce = wce + (x2 - wce) * (x2 gt wce)
  let x1 = vecmax(v(xs.cbs_d) - v(xs.tsd))
  let x2 = vecmax(v(xs.tsd) - v(xs.ts))
  echo "xs.xqsc1 npn: max VBC $&x1 max VCE $&x2"
  let wbc = wbc + (x1 - wbc) * (x1 gt wbc)
  let wce = wce + (x2 - wce) * (x2 gt wce)
  let x1 = vecmax(v(xs.cbs_l) - v(xs.tsl))
  let x2 = vecmax(v(xs.tsl) - v(xs.ts))
  echo "xs.xqsc2 npn: max VBC $&x1 max VCE $&x2"
  let wbc = wbc + (x1 - wbc) * (x1 gt wbc)
  let wce = wce + (x2 - wce) * (x2 gt wce)
  let x1 = vecmax(v(ck_p) - v(xs.vcp))
  let x2 = vecmax(v(xs.vcp) - v(xs.ckf_p))
  echo "xs.xqep npn: max VBC $&x1 max VCE $&x2"
  let wbc = wbc + (x1 - wbc) * (x1 gt wbc)
  let wce = wce + (x2 - wce) * (x2 gt wce)
  let x1 = vecmax(v(ck_n) - v(xs.vcn))
  let x2 = vecmax(v(xs.vcn) - v(xs.ckf_n))
  echo "xs.xqen npn: max VBC $&x1 max VCE $&x2"
  let wbc = wbc + (x1 - wbc) * (x1 gt wbc)
  let wce = wce + (x2 - wce) * (x2 gt wce)
  let x1 = vecmax(v(xs.dcm) - v(vcc))
  let x2 = vecmax(v(vcc) - v(xs.vckm))
  echo "xs.xqrm npn: max VBC $&x1 max VCE $&x2"
  let wbc = wbc + (x1 - wbc) * (x1 gt wbc)
  let wce = wce + (x2 - wce) * (x2 gt wce)
  let x1 = vecmax(v(xs.vbs) - v(vcc))
  let x2 = vecmax(v(vcc) - v(xs.vcks))
  echo "xs.xqrs npn: max VBC $&x1 max VCE $&x2"
  let wbc = wbc + (x1 - wbc) * (x1 gt wbc)
  let wce = wce + (x2 - wce) * (x2 gt wce)
  let x1 = vecmax(v(xs.vcas) - v(xs.mn))
  let x2 = vecmax(v(xs.mn) - v(xs.cpe))
  echo "xs.xqcp npn: max VBC $&x1 max VCE $&x2"
  let wbc = wbc + (x1 - wbc) * (x1 gt wbc)
  let wce = wce + (x2 - wce) * (x2 gt wce)
  let x1 = vecmax(v(xs.vcas) - v(xs.mp))
  let x2 = vecmax(v(xs.mp) - v(xs.cne))
  echo "xs.xqcn npn: max VBC $&x1 max VCE $&x2"
  let wbc = wbc + (x1 - wbc) * (x1 gt wbc)
  let wce = wce + (x2 - wce) * (x2 gt wce)
  let x1 = vecmax(v(xs.vcas) - v(vcc))
  let x2 = vecmax(v(vcc) - v(xs.dme))
  echo "xs.xqcd npn: max VBC $&x1 max VCE $&x2"
  let wbc = wbc + (x1 - wbc) * (x1 gt wbc)
  let wce = wce + (x2 - wce) * (x2 gt wce)
  let x1 = vecmax(v(xs.cbs_l) - v(xs.cpe))
  let x2 = vecmax(v(xs.cpe) - v(xs.dacp))
  echo "xs.xqgtp npn: max VBC $&x1 max VCE $&x2"
  let wbc = wbc + (x1 - wbc) * (x1 gt wbc)
  let wce = wce + (x2 - wce) * (x2 gt wce)
  let x1 = vecmax(v(xs.cbs_d) - v(xs.dme))
  let x2 = vecmax(v(xs.dme) - v(xs.dacp))
  echo "xs.xqghp npn: max VBC $&x1 max VCE $&x2"
  let wbc = wbc + (x1 - wbc) * (x1 gt wbc)
  let wce = wce + (x2 - wce) * (x2 gt wce)
  let x1 = vecmax(v(xs.cbs_l) - v(xs.cne))
  let x2 = vecmax(v(xs.cne) - v(xs.dacn))
  echo "xs.xqgtn npn: max VBC $&x1 max VCE $&x2"
  let wbc = wbc + (x1 - wbc) * (x1 gt wbc)
  let wce = wce + (x2 - wce) * (x2 gt wce)
  let x1 = vecmax(v(xs.cbs_d) - v(xs.dme))
  let x2 = vecmax(v(xs.dme) - v(xs.dacn))
  echo "xs.xqghn npn: max VBC $&x1 max VCE $&x2"
  let wbc = wbc + (x1 - wbc) * (x1 gt wbc)
  let wce = wce + (x2 - wce) * (x2 gt wce)
  let x1 = vecmax(abs(v(ibias) - 0))
  let x2 = vecmax(abs(v(ibias) - v(xs.dacp)))
  let x3 = vecmax(abs(v(xs.dacp) - 0))
  echo "xs.xmfp mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(ibias) - 0))
  let x2 = vecmax(abs(v(ibias) - v(xs.dacn)))
  let x3 = vecmax(abs(v(xs.dacn) - 0))
  echo "xs.xmfn mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(trim0) - v(vdd)))
  let x2 = vecmax(abs(v(trim0) - v(xs.xdac0.tb)))
  let x3 = vecmax(abs(v(xs.xdac0.tb) - v(vdd)))
  echo "xs.xdac0.xip mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(trim0) - 0))
  let x2 = vecmax(abs(v(trim0) - v(xs.xdac0.tb)))
  let x3 = vecmax(abs(v(xs.xdac0.tb) - 0))
  echo "xs.xdac0.xin mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(ibias) - 0))
  let x2 = vecmax(abs(v(ibias) - v(xs.xdac0.s)))
  let x3 = vecmax(abs(v(xs.xdac0.s) - 0))
  echo "xs.xdac0.xms mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(trim0) - v(xs.xdac0.s)))
  let x2 = vecmax(abs(v(trim0) - v(xs.dacp)))
  let x3 = vecmax(abs(v(xs.dacp) - v(xs.xdac0.s)))
  echo "xs.xdac0.xsp mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(xs.xdac0.tb) - v(xs.xdac0.s)))
  let x2 = vecmax(abs(v(xs.xdac0.tb) - v(xs.dacn)))
  let x3 = vecmax(abs(v(xs.dacn) - v(xs.xdac0.s)))
  echo "xs.xdac0.xsn mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(trim1) - v(vdd)))
  let x2 = vecmax(abs(v(trim1) - v(xs.xdac1.tb)))
  let x3 = vecmax(abs(v(xs.xdac1.tb) - v(vdd)))
  echo "xs.xdac1.xip mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(trim1) - 0))
  let x2 = vecmax(abs(v(trim1) - v(xs.xdac1.tb)))
  let x3 = vecmax(abs(v(xs.xdac1.tb) - 0))
  echo "xs.xdac1.xin mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(ibias) - 0))
  let x2 = vecmax(abs(v(ibias) - v(xs.xdac1.s)))
  let x3 = vecmax(abs(v(xs.xdac1.s) - 0))
  echo "xs.xdac1.xms mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(trim1) - v(xs.xdac1.s)))
  let x2 = vecmax(abs(v(trim1) - v(xs.dacp)))
  let x3 = vecmax(abs(v(xs.dacp) - v(xs.xdac1.s)))
  echo "xs.xdac1.xsp mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(xs.xdac1.tb) - v(xs.xdac1.s)))
  let x2 = vecmax(abs(v(xs.xdac1.tb) - v(xs.dacn)))
  let x3 = vecmax(abs(v(xs.dacn) - v(xs.xdac1.s)))
  echo "xs.xdac1.xsn mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(trim2) - v(vdd)))
  let x2 = vecmax(abs(v(trim2) - v(xs.xdac2.tb)))
  let x3 = vecmax(abs(v(xs.xdac2.tb) - v(vdd)))
  echo "xs.xdac2.xip mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(trim2) - 0))
  let x2 = vecmax(abs(v(trim2) - v(xs.xdac2.tb)))
  let x3 = vecmax(abs(v(xs.xdac2.tb) - 0))
  echo "xs.xdac2.xin mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(ibias) - 0))
  let x2 = vecmax(abs(v(ibias) - v(xs.xdac2.s)))
  let x3 = vecmax(abs(v(xs.xdac2.s) - 0))
  echo "xs.xdac2.xms mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(trim2) - v(xs.xdac2.s)))
  let x2 = vecmax(abs(v(trim2) - v(xs.dacp)))
  let x3 = vecmax(abs(v(xs.dacp) - v(xs.xdac2.s)))
  echo "xs.xdac2.xsp mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(xs.xdac2.tb) - v(xs.xdac2.s)))
  let x2 = vecmax(abs(v(xs.xdac2.tb) - v(xs.dacn)))
  let x3 = vecmax(abs(v(xs.dacn) - v(xs.xdac2.s)))
  echo "xs.xdac2.xsn mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(trim3) - v(vdd)))
  let x2 = vecmax(abs(v(trim3) - v(xs.xdac3.tb)))
  let x3 = vecmax(abs(v(xs.xdac3.tb) - v(vdd)))
  echo "xs.xdac3.xip mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(trim3) - 0))
  let x2 = vecmax(abs(v(trim3) - v(xs.xdac3.tb)))
  let x3 = vecmax(abs(v(xs.xdac3.tb) - 0))
  echo "xs.xdac3.xin mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(ibias) - 0))
  let x2 = vecmax(abs(v(ibias) - v(xs.xdac3.s)))
  let x3 = vecmax(abs(v(xs.xdac3.s) - 0))
  echo "xs.xdac3.xms mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(trim3) - v(xs.xdac3.s)))
  let x2 = vecmax(abs(v(trim3) - v(xs.dacp)))
  let x3 = vecmax(abs(v(xs.dacp) - v(xs.xdac3.s)))
  echo "xs.xdac3.xsp mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(xs.xdac3.tb) - v(xs.xdac3.s)))
  let x2 = vecmax(abs(v(xs.xdac3.tb) - v(xs.dacn)))
  let x3 = vecmax(abs(v(xs.dacn) - v(xs.xdac3.s)))
  echo "xs.xdac3.xsn mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(trim4) - v(vdd)))
  let x2 = vecmax(abs(v(trim4) - v(xs.xdac4.tb)))
  let x3 = vecmax(abs(v(xs.xdac4.tb) - v(vdd)))
  echo "xs.xdac4.xip mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(trim4) - 0))
  let x2 = vecmax(abs(v(trim4) - v(xs.xdac4.tb)))
  let x3 = vecmax(abs(v(xs.xdac4.tb) - 0))
  echo "xs.xdac4.xin mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(ibias) - 0))
  let x2 = vecmax(abs(v(ibias) - v(xs.xdac4.s)))
  let x3 = vecmax(abs(v(xs.xdac4.s) - 0))
  echo "xs.xdac4.xms mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(trim4) - v(xs.xdac4.s)))
  let x2 = vecmax(abs(v(trim4) - v(xs.dacp)))
  let x3 = vecmax(abs(v(xs.dacp) - v(xs.xdac4.s)))
  echo "xs.xdac4.xsp mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(xs.xdac4.tb) - v(xs.xdac4.s)))
  let x2 = vecmax(abs(v(xs.xdac4.tb) - v(xs.dacn)))
  let x3 = vecmax(abs(v(xs.dacn) - v(xs.xdac4.s)))
  echo "xs.xdac4.xsn mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(trim5) - v(vdd)))
  let x2 = vecmax(abs(v(trim5) - v(xs.xdac5.tb)))
  let x3 = vecmax(abs(v(xs.xdac5.tb) - v(vdd)))
  echo "xs.xdac5.xip mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(trim5) - 0))
  let x2 = vecmax(abs(v(trim5) - v(xs.xdac5.tb)))
  let x3 = vecmax(abs(v(xs.xdac5.tb) - 0))
  echo "xs.xdac5.xin mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(ibias) - 0))
  let x2 = vecmax(abs(v(ibias) - v(xs.xdac5.s)))
  let x3 = vecmax(abs(v(xs.xdac5.s) - 0))
  echo "xs.xdac5.xms mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(trim5) - v(xs.xdac5.s)))
  let x2 = vecmax(abs(v(trim5) - v(xs.dacp)))
  let x3 = vecmax(abs(v(xs.dacp) - v(xs.xdac5.s)))
  echo "xs.xdac5.xsp mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  let x1 = vecmax(abs(v(xs.xdac5.tb) - v(xs.xdac5.s)))
  let x2 = vecmax(abs(v(xs.xdac5.tb) - v(xs.dacn)))
  let x3 = vecmax(abs(v(xs.dacn) - v(xs.xdac5.s)))
  echo "xs.xdac5.xsn mos: max |Vgs| $&x1 |Vgd| $&x2 |Vds| $&x3"
  let x4 = x1 + (x2 - x1) * (x2 gt x1)
  let x4 = x4 + (x3 - x4) * (x3 gt x4)
  let wmos = wmos + (x4 - wmos) * (x4 gt wmos)
  if $case > 1
    meas tran ivcc avg i(vcc) from=0.5n to=2n
    let ivcc = -1000 * ivcc
    meas tran tmmin min v(xs.tm) from=0.5n to=2n
    meas tran tsmin min v(xs.ts) from=0.5n to=2n
    echo "RESULT case $case: i(vcc) mean $&ivcc mA; lowest master tail node $&tmmin V, slave $&tsmin V"
  end
  echo "RESULT case $case: worst npn VBC $&wbc V (limit < 0.3), worst npn VCE $&wce V (limit <= 1.5), worst MOS |V| $&wmos V (limit <= 1.5)"
end
.endc
.end
