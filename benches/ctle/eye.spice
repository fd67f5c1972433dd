* ctle eye at 16 Gb/s: PRBS7 through the channel, folded at the ctle output.
*   benches/common/kit.sh run benches/ctle/eye.spice CORNER RUNDIR
* The codes run are those in `codes` below (edit the list to scan others).
*
* 1. Writes prbs7.inc in the run folder: a PWL emf for the transmitter's p side (the
*    n side is its negative, in eye_ckt.spice), PRBS7 x^7+x^6+1 from the all-ones state,
*    one bit every 62.5 ps from t0 = 250 ps, 20 ps linear edges (0 to 100%) starting at
*    each bit boundary, +-0.4 V open circuit a side (1.6 Vppd, 800 mVppd into 100 ohm);
*    0 V, the pattern's mean, before t0.
* 2. Sources eye_ckt.spice (tx, channel, rx_term, ctle, load) and runs a transient for
*    each code, the output interpolated every UI/32.
* 3. Folds v(out_p)-v(out_n) on the known bits: bit j is sampled at
*    t0 + j*UI + s*UI/32. The shift s0 (searched in steps of UI/4 up to lmax UIs) is the
*    one whose samples correlate best with the bits (64 bits); then, over the 64 phases
*    s0-32 to s0+31, for each phase: ones = least sample of the bits that are 1,
*    zeros = largest sample of the bits that are 0.
*    Eye height = the largest (ones - zeros) over the phases, in mVppd (the inner
*    vertical opening at the best phase); eye width = the number of phases at which
*    ones > 0 and zeros < 0, over 32 (UI: the opening at 0 V). Bits j from nskip on,
*    nbits of them (254, two PRBS7 periods); the first nskip bits let the lane settle.
*    fold_ok=0 when the best correlation is not positive, and tran_ok=0 when the
*    transient did not reach its end: no figure is then valid.
* 4. Checks the device limits over the whole transient (the same lines as op.spice).
* Prints ctle_eye code=K height_mvppd width_ui latency_ui (s0 in UI) best_phase_from_s0
* (in UI/32) vd_max vd_min (the differential extremes after settling)
* fold_ok, then the ctle_dev and ctle_limits lines for that transient.
.control
set codes = ( 3 )
* vectors made here live in the const plot, which later plots can read
let ui = 62.5e-12
let t0 = 4*ui
let nsub = 32
let nskip = 40
let nbits = 254
let ntot = nskip + nbits + 60
let lmax = 56
* ---- PRBS7 and the PWL emf
let bits = vector(ntot)
let st = 127
let j = 0
while j < ntot
  let b6 = floor(st/64) - 2*floor(st/128)
  let b5 = floor(st/32) - 2*floor(st/64)
  let nb = b6 + b5 - 2*floor((b6 + b5)/2)
  let st = 2*st - 128*floor(2*st/128) + nb
  let bits[j] = nb
  let j = j + 1
end
echo "* PRBS7 emf, written by benches/ctle/eye.spice" > prbs7.inc
* the emf sits at 0 V (the pattern's mean) until t0, so that the channel's AC-coupling
* capacitors start at the charge that the pattern keeps on them
let tb = t0 + 20e-12
let vb = 0.4*(2*bits[0] - 1)
echo "vemf_p emf_p 0 pwl(0 0 $&t0 0 $&tb $&vb" >> prbs7.inc
let j = 1
while j < ntot
  if bits[j] <> bits[j-1]
    let ta = t0 + j*ui
    let tb = ta + 20e-12
    let va = 0.4*(2*bits[j-1] - 1)
    let vb = 0.4*(2*bits[j] - 1)
    echo "+ $&ta $&va $&tb $&vb" >> prbs7.inc
  end
  let j = j + 1
end
echo "+ )" >> prbs7.inc
let tstop = t0 + ntot*ui
set tstops = "$&tstop"
let dt = ui/nsub
set dts = "$&dt"
* ---- circuit
source benches/ctle/eye_ckt.spice
save all @q.xdut.xs1.xq1.qnpn13g2[ic] @q.xdut.xs1.xq2.qnpn13g2[ic] @q.xdut.xs2.xq1.qnpn13g2[ic] @q.xdut.xs2.xq2.qnpn13g2[ic]
op
let vddv = v(vdd)
set vddval = "$&vddv"
foreach code $codes
  let c = $code
  let v0 = (c - 2*floor(c/2))*$vddval
  let v1 = (floor(c/2) - 2*floor(c/4))*$vddval
  let v2 = floor(c/4)*$vddval
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  * npn13G2 can stop a long transient with 'Timestep too small' (the kit's bug report
  * "Convergence issues in transient simulation with switched HBT devices");
  * here it did so at the transmitter's edge at 8.19 ns with a largest step of 1 ps
  * (docs/notes/ctle-timestep.md), so runs start at 0.8 ps, and a run that ends early
  * is retried with a smaller largest step, at most twice
  * (loop state is kept in shell variables: vectors made here die with their plot)
  set tranok = 0
  foreach tm 0.8e-12 0.64e-12 0.5e-12
    if $tranok = 0
      tran $dts $tstops 0 $tm
      let tend = time[length(time) - 1]
      if tend >= tstop*0.9999
        set tranok = 1
        set tmaxs = $tm
      else
        echo "ctle_eye code=$code transient stopped at $&tend s with tmax $tm; retrying"
        destroy $curplot
      end
    end
  end
  if $tranok = 0
    echo "ctle_eye code=$code tran_ok=0 fold_ok=0 (no figure)"
    continue
  end
  set tranplot = $curplot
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
  setplot $tranplot
  linearize v(out_p) v(out_n)
  let vd = v(out_p) - v(out_n)
  let n0 = t0/dt
  let vdmax = vecmax(vd[n0 + nskip*nsub, length(vd) - 1])
  let vdmin = vecmin(vd[n0 + nskip*nsub, length(vd) - 1])
  * latency: the shift (in samples, a multiple of nsub/4) whose samples correlate best
  * with the bits over 64 bits
  let cbest = -1e9
  let sbest = 0
  let sh = 0
  while sh < lmax*nsub
    let cs = 0
    let j = nskip
    while j < nskip + 64
      let cs = cs + vd[n0 + j*nsub + sh]*(2*bits[j] - 1)
      let j = j + 1
    end
    if cs > cbest
      let cbest = cs
      let sbest = sh
    end
    let sh = sh + nsub/4
  end
  let lbest = sbest/nsub
  let fold_ok = 1
  if cbest <= 0
    let fold_ok = 0
  end
  * fold over 64 phases (two UIs) centred on that shift
  let hbest = -1e9
  let pbest = 0
  let nopen = 0
  let p = 0
  while p < 64
    let sh = sbest - 32 + p
    let ones = 1e9
    let zeros = -1e9
    let j = nskip
    while j < nskip + nbits
      let x = vd[n0 + j*nsub + sh]
      if bits[j] > 0.5
        if x < ones
          let ones = x
        end
      else
        if x > zeros
          let zeros = x
        end
      end
      let j = j + 1
    end
    if ones - zeros > hbest
      let hbest = ones - zeros
      let pbest = p - 32
    end
    if ones > 0
      if zeros < 0
        let nopen = nopen + 1
      end
    end
    let p = p + 1
  end
  let h_mv = hbest*1e3
  let w_ui = nopen/nsub
  echo "ctle_eye code=$code height_mvppd=$&h_mv width_ui=$&w_ui latency_ui=$&lbest best_phase_from_s0=$&pbest vd_max=$&vdmax vd_min=$&vdmin bits=$&nbits tmax=$tmaxs tran_ok=$tranok fold_ok=$&fold_ok"
  destroy all
end
.endc
.end
