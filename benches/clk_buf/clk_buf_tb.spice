* clk_buf bench: bench clock -> clk_buf "a" (I receiver) -> clk_buf "b" (interpolator's
* output buffer) -> estimated load of two cml_sampler and two cml_demux4 clock inputs.
* Run: benches/common/kit.sh run benches/clk_buf/clk_buf_tb.spice CORNER RUNDIR
* Prints the output swing, common mode, rise and fall time and duty cycle of buffer b, the
* supply currents, the input capacitance of buffer b, and the device limits of both buffers.
.include header.spice
.include cells/clk_buf.spice
.include benches/clk_buf/iq_clocks.spice

vvcca vcca 0 {vcc}
vvccb vccb 0 {vcc}
* ibias: 100 uA sourced into each port (the bias block's PMOS output, ideal here)
iba 0 iba 100u
ibb 0 ibb 100u

* bench clock: common mode vcc-0.3 V, 300 mV single-ended, 20 ps edges (0-100%), 50 ohm a
* side, starting balanced (iq_clocks.spice says why)
xclk i_p i_n q_p q_n bench_iq_clocks vcm={vcc-0.3}
* buffer a: the I receiver; it drives buffer b here (standing in for the interpolators'
* i inputs) plus 40 fF of estimated wire a side
xa i_p i_n a_p a_n iba vcca 0 clk_buf
cwap a_p 0 40f
cwan a_n 0 40f
* buffer b: drives the estimated load of case (b): two cml_sampler and two cml_demux4 ck
* inputs (25 fF a side each, estimated) plus 60 fF of wire a side = 160 fF a side
xb a_p a_n o_p o_n ibb vccb 0 clk_buf
clp o_p 0 160f
cln o_n 0 160f
* buffer c: a copy of b, loaded as b, for the small-signal input capacitance at 8 GHz
* (differential drive about the common mode that an interpolator output has, vcc-0.2 V)
vcp cp 0 dc {vcc-0.2} ac 0.5
vcn cn 0 dc {vcc-0.2} ac 0.5 180
xc cp cn oc_p oc_n ibc vccc 0 clk_buf
vvccc vccc 0 {vcc}
ibc 0 ibc 100u
clcp oc_p 0 160f
clcn oc_n 0 160f

.control
set noaskquit
* ---- DC operating point and its device limits
op
let ivcca_dc = -i(vvcca)
let ivccb_dc = -i(vvccb)
print ivcca_dc ivccb_dc v(xb.e1) v(xb.t1) v(xb.e2) v(xb.t2) v(iba) v(o_p) v(o_n)
* ---- transient
tran 0.2p 3n 0 0.5p
let t0 = 1.5n
let t1 = 3n
let vd = v(o_p) - v(o_n)
let vcm_out = (v(o_p) + v(o_n))/2
* sentinels: a measure that fails leaves its old value, so each starts impossible
let opmax = -1
let opmin = -1
let onmax = -1
let onmin = -1
let cmavg = -1
let ia = -1
let ib = -1
meas tran opmax max v(o_p) from=t0 to=t1
meas tran opmin min v(o_p) from=t0 to=t1
meas tran onmax max v(o_n) from=t0 to=t1
meas tran onmin min v(o_n) from=t0 to=t1
meas tran cmavg avg vcm_out from=t0 to=t1
meas tran ia avg i(vvcca) from=t0 to=t1
meas tran ib avg i(vvccb) from=t0 to=t1
let vdmax = -1
let vdmin = 1
meas tran vdmax max vd from=t0 to=t1
meas tran vdmin min vd from=t0 to=t1
let vlo10 = vdmin + 0.1*(vdmax - vdmin)
let vhi90 = vdmin + 0.9*(vdmax - vdmin)
let tr = -1
let tf = -1
let tr = -1
let tf = -1
meas tran tr trig vd val=vlo10 rise=1 td=t0 targ vd val=vhi90 rise=1 td=t0
meas tran tf trig vd val=vhi90 fall=1 td=t0 targ vd val=vlo10 fall=1 td=t0
let tu1 = -1
let tu5 = -1
meas tran tu1 when vd=0 rise=1 td=t0
meas tran tu5 when vd=0 rise=5 td=t0
let per = (tu5 - tu1)/4
let hsum = 0
let k = 1
while k < 5
  let tdk = -1
  let tuk = -1
  meas tran tuk when vd=0 rise=$&k td=t0
  meas tran tdk when vd=0 fall=1 td=tuk
  let hsum = hsum + tdk - tuk
  let k = k + 1
end
let duty = hsum/4/per
* delay of buffer b: zero crossing of a_p - a_n to that of o_p - o_n (both rising)
let va = v(a_p) - v(a_n)
let tai = -1
let toi = -1
meas tran tai when va=0 rise=1 td=t0
meas tran toi when vd=0 rise=1 td=tai
let delay_b = toi - tai
let swing_p = opmax - opmin
let swing_n = onmax - onmin
let cm_below_vcc = vecmax(v(vccb)) - cmavg
let icc_a = -ia
let icc_b = -ib
echo "---- clk_buf b output (case b load), window 1.5 .. 3 ns"
print swing_p swing_n cm_below_vcc tr tf duty per delay_b
print icc_a icc_b
* ---- device limits over the whole transient (its first point is the DC operating
* point), both buffers: npn VCE and VBC; MOS |Vds| |Vgs| |Vgd|
let w_vce = -9
let w_vbc = -9
let w_mos = -9
let tmp = vecmax(v(xa.s1_n) - v(xa.e1))
if tmp > w_vce
  let w_vce = tmp
end
let tmp = vecmax(v(i_p) - v(xa.s1_n))
if tmp > w_vbc
  let w_vbc = tmp
end
let tmp = vecmax(v(xa.s1_p) - v(xa.e1))
if tmp > w_vce
  let w_vce = tmp
end
let tmp = vecmax(v(i_n) - v(xa.s1_p))
if tmp > w_vbc
  let w_vbc = tmp
end
let tmp = vecmax(v(a_n) - v(xa.e2))
if tmp > w_vce
  let w_vce = tmp
end
let tmp = vecmax(v(xa.s1_p) - v(a_n))
if tmp > w_vbc
  let w_vbc = tmp
end
let tmp = vecmax(v(a_p) - v(xa.e2))
if tmp > w_vce
  let w_vce = tmp
end
let tmp = vecmax(v(xa.s1_n) - v(a_p))
if tmp > w_vbc
  let w_vbc = tmp
end
let tmp = vecmax(abs(v(iba)))
if tmp > w_mos
  let w_mos = tmp
end
let tmp = vecmax(abs(v(xa.t1)))
if tmp > w_mos
  let w_mos = tmp
end
let tmp = vecmax(abs(v(iba) - v(xa.t1)))
if tmp > w_mos
  let w_mos = tmp
end
let tmp = vecmax(abs(v(xa.t2)))
if tmp > w_mos
  let w_mos = tmp
end
let tmp = vecmax(abs(v(iba) - v(xa.t2)))
if tmp > w_mos
  let w_mos = tmp
end
let tmp = vecmax(v(xb.s1_n) - v(xb.e1))
if tmp > w_vce
  let w_vce = tmp
end
let tmp = vecmax(v(a_p) - v(xb.s1_n))
if tmp > w_vbc
  let w_vbc = tmp
end
let tmp = vecmax(v(xb.s1_p) - v(xb.e1))
if tmp > w_vce
  let w_vce = tmp
end
let tmp = vecmax(v(a_n) - v(xb.s1_p))
if tmp > w_vbc
  let w_vbc = tmp
end
let tmp = vecmax(v(o_n) - v(xb.e2))
if tmp > w_vce
  let w_vce = tmp
end
let tmp = vecmax(v(xb.s1_p) - v(o_n))
if tmp > w_vbc
  let w_vbc = tmp
end
let tmp = vecmax(v(o_p) - v(xb.e2))
if tmp > w_vce
  let w_vce = tmp
end
let tmp = vecmax(v(xb.s1_n) - v(o_p))
if tmp > w_vbc
  let w_vbc = tmp
end
let tmp = vecmax(abs(v(ibb)))
if tmp > w_mos
  let w_mos = tmp
end
let tmp = vecmax(abs(v(xb.t1)))
if tmp > w_mos
  let w_mos = tmp
end
let tmp = vecmax(abs(v(ibb) - v(xb.t1)))
if tmp > w_mos
  let w_mos = tmp
end
let tmp = vecmax(abs(v(xb.t2)))
if tmp > w_mos
  let w_mos = tmp
end
let tmp = vecmax(abs(v(ibb) - v(xb.t2)))
if tmp > w_mos
  let w_mos = tmp
end
echo "---- device limits, both buffers (limits: VCE 1.5 V, VBC 0.3 V, MOS 1.5 V)"
print w_vce w_vbc w_mos
let vt1min = vecmin(v(xb.t1))
let vt2min = vecmin(v(xb.t2))
echo "---- least tail NMOS drain voltage, buffer b (saturation headroom)"
print vt1min vt2min
* ---- input capacitance of buffer c (a copy of b), small signal at 8 GHz
ac lin 1 8e9 8e9
let cin_side = imag(-i(vcp))/(2*pi*8e9*0.5)
let rin_side = 0.5/real(-i(vcp))
echo "---- clk_buf input, small signal at 8 GHz, differential drive, per side"
print cin_side rin_side
.endc
.end
