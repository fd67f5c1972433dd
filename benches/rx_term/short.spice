* rx_term bench (b): the calibration short. A 2 GHz square (4 UI high, 4 UI low at
* 16 Gb/s) of 800 mVppd into 100 ohm (EMF +-0.4 V per side, 50 ohm per side, 20 ps 0-100 %
* edges) reaches the pads through 100 nF board capacitors; cal rises at 20 ns and falls at
* 70 ns. Figures: the differential swing at out with cal low and high (sampled mid-plateau
* each half period, 0.5 ns resolution), the settling of that swing and of the common mode
* after each cal edge, and the transient extremes of every MOS terminal voltage.
* Load: CTLE input estimate, 35 fF per side (25 fF bases plus 10 fF wire).

* ---- include
.include header.spice
.include cells/rx_term.spice

* ---- supplies
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}

* ---- cal from the logic: vdd-level edge of 50 ps through 100 ohm
Vcal calsrc 0 PULSE(0 {vdd} 20n 50p 50p 50n 200n)
Rcal calsrc cal 100

* ---- transmitter: 50 ohm per side, 20 ps edges
Vsp sp 0 PULSE(-0.4 0.4 0 20p 20p 230p 500p)
Vsn sn 0 PULSE(0.4 -0.4 0 20p 20p 230p 500p)
Rsp sp bp 50
Rsn sn bn 50
Cbp bp pad_p 100n
Cbn bn pad_n 100n

* ---- DUT and load
X1 pad_p pad_n out_p out_n cal vcc vdd 0 rx_term
Cctle_p out_p 0 35f
Cctle_n out_n 0 35f

* ---- control
.control
listing e > devices.txt
tran 5p 130n 0 5p
write stress.raw
let vdo = v(out_p)-v(out_n)
let vdp = v(pad_p)-v(pad_n)
let cmo = (v(out_p)+v(out_n))/2
* device extremes over the whole run
let sw_vgs_p = v(x1.g)-v(out_p)
let sw_vgs_n = v(x1.g)-v(out_n)
let sw_vgb = v(x1.g)-v(x1.cm)
let sw_vds = vdo
let mc_vgs = v(x1.vcas)-v(x1.n2)
let mc_vgd = v(x1.vcas)-v(x1.n1)
let mc_vds = v(x1.n1)-v(x1.n2)
let mn_vgs = v(cal)
let mn_vgd = v(cal)-v(x1.n2)
let mn_vds = v(x1.n2)
echo "extremes (min max):"
print vecmin(sw_vgs_p) vecmax(sw_vgs_p) vecmin(sw_vgs_n) vecmax(sw_vgs_n) vecmin(sw_vgb) vecmax(sw_vgb)
print vecmin(sw_vds) vecmax(sw_vds)
print vecmin(mc_vgs) vecmax(mc_vgs) vecmin(mc_vgd) vecmax(mc_vgd) vecmin(mc_vds) vecmax(mc_vds)
print vecmin(mn_vgs) vecmax(mn_vgs) vecmin(mn_vgd) vecmax(mn_vgd) vecmin(mn_vds) vecmax(mn_vds)
* uniform grid, 5 ps
linearize vdo cmo vdp
let dt = 5p
let np = 260
let a = vector(np)
let c = vector(np)
let ap = vector(np)
let k = 0
while k < np
  let ih = floor((135p + k*500p)/dt + 0.5)
  let il = floor((385p + k*500p)/dt + 0.5)
  let a[k] = vdo[ih] - vdo[il]
  let ap[k] = vdp[ih] - vdp[il]
  let c[k] = (cmo[ih] + cmo[il])/2
  let k = k + 1
end
* k=20..39: cal low (10-20 ns); k=120..139: cal high (60-70 ns); k=240..259: 120-130 ns
let aopen = mean(a[20,39])
let apopen = mean(ap[20,39])
let copen = mean(c[20,39])
let ashort = mean(a[120,139])
let apshort = mean(ap[120,139])
let cshort = mean(c[120,139])
let aend = mean(a[240,259])
let cend = mean(c[240,259])
print aopen apopen copen ashort apshort cshort aend cend
let rmax_short = vecmax(abs(a[120,139]))
print rmax_short
* settling after cal rises (k=40 starts at 20 ns): swing within 10 % of ashort and cm within 5 mV
let kd = -1
let kc = -1
let k = 139
while k >= 40
  if abs(a[k]-ashort) > 0.1*abs(ashort)
    if kd < 0
      let kd = k
    end
  end
  if abs(c[k]-cshort) > 5m
    if kc < 0
      let kc = k
    end
  end
  let k = k - 1
end
* kd, kc: last half period still outside; settle time = its end minus 20 ns
* (a sentinel of -1 means every sample from the edge on was inside: settled at once)
let ts_on_diff = (kd >= 0)*((kd+1)*0.5n - 20n)
let ts_on_cm = (kc >= 0)*((kc+1)*0.5n - 20n)
print ts_on_diff ts_on_cm
* settling after cal falls (k=140 starts at 70 ns): swing within 2 % of aopen, cm within 5 mV of copen
let kd = -1
let kc = -1
let k = 259
while k >= 140
  if abs(a[k]-aopen) > 0.02*abs(aopen)
    if kd < 0
      let kd = k
    end
  end
  if abs(c[k]-copen) > 5m
    if kc < 0
      let kc = k
    end
  end
  let k = k - 1
end
let ts_off_diff = (kd >= 0)*((kd+1)*0.5n - 70n)
let ts_off_cm = (kc >= 0)*((kc+1)*0.5n - 70n)
print ts_off_diff ts_off_cm
let cmdev = vecmax(abs(c[40,259]-copen))
print cmdev
wrdata short_wave.txt vdo cmo
.endc
.end
