* rx_term bench (a)+(c): differential return loss at the pads, 10 MHz to 8 GHz, cal low;
* This deck loads rx_term with the real ctle cell (cells/ctle.spice): boost0..2 at vss,
* ibias fed 100 uA by an ideal bench source, 10 fF of wire from rx_term to ctle (as in
* levels/lane.spice), and the ctle's outputs loaded with 90 fF per side (its stated estimate
* of four sampler inputs plus wire).
* DC common mode at out and the DC device limits; with cal high, the short's on resistance
* (from the 10 MHz pad impedance with cal low and high and the out/pad ratio).
* Port: 100 ohm differential (50 ohm per side, balanced ac drive), through 100 nF board
* capacitors (the channel reaches the pads AC-coupled); Zdiff is taken at the pads from the
* pad voltages and the pad current, so the board capacitors do not enter the figure.

* ---- include
.include header.spice
.include cells/rx_term.spice
.include cells/ctle.spice

* ---- supplies and controls
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vcal cal 0 0

* ---- port
Vsp sp 0 dc 0 ac 1
Vsn sn 0 dc 0 ac -1
Rsp sp bp 50
Rsn sn bn 50
Cbp bp ip 100n
Cbn bn in 100n
Vip ip pad_p 0
Vin in pad_n 0

* ---- DUT and its load (CTLE input estimate)
X1 pad_p pad_n out_p out_n cal vcc vdd 0 rx_term
Cw_p out_p 0 10f
Cw_n out_n 0 10f
Ibctle vdd ibctle 100u
Xctle out_p out_n co_p co_n 0 0 0 ibctle vcc vdd 0 ctle
Cco_p co_p 0 90f
Cco_n co_n 0 90f

* ---- control
.control
op
echo "OP: out_p out_n cm g n1 n2 vcas"
print v(out_p) v(out_n) v(x1.cm) v(x1.g) v(x1.n1) v(x1.n2) v(x1.vcas)
let cmv = (v(out_p)+v(out_n))/2
print cmv
let vcc_v = v(vcc)
let cm_ratio = v(x1.cm)/v(vcc)
print cm_ratio
echo "limits (V): swa vgs vgd vds, mc vgs vgd vds, mn vgs vgd vds"
print v(x1.g)-v(out_n) v(x1.g)-v(out_p) v(out_p)-v(out_n)
print v(x1.vcas)-v(x1.n2) v(x1.vcas)-v(x1.n1) v(x1.n1)-v(x1.n2)
print v(cal)-0 v(cal)-v(x1.n2) v(x1.n2)
print i(vvcc) i(vvdd)
let vddv = v(vdd)
set vdds = $&vddv
ac dec 40 10e6 8e9
let zd = (v(pad_p)-v(pad_n))/i(vip)
let s11 = (zd-100)/(zd+100)
let rl = -db(s11)
let rlmin = vecmin(rl)
print rlmin
meas ac rl_at_8g find rl at=8e9
meas ac rl_at_1g find rl at=1e9
* frequency of the least value
let k = 0
let kmin = 0
let n = length(rl)
while k < n
  if rl[k] = rlmin
    let kmin = k
  end
  let k = k + 1
end
print frequency[kmin]
let cin = -imag(1/zd)/(2*pi*frequency)*2
meas ac cin_8g find cin at=8e9
let zlow = real(zd[0])
print zlow
set zlows = $&zlow
* ---- cal high: the short's on resistance and the DC limits with the switch on
alter vcal dc = $vdds
op
echo "OP cal high: g n1 n2, limits swa vgs vgd, mc vgs vgd vds, mn vds"
print v(x1.g) v(x1.n1) v(x1.n2)
print v(x1.g)-v(out_n) v(x1.g)-v(out_p)
print v(x1.vcas)-v(x1.n2) v(x1.vcas)-v(x1.n1) v(x1.n1)-v(x1.n2) v(x1.n2)
print i(vvcc) i(vvdd)
ac lin 1 10e6 10e6
let zhigh = real((v(pad_p)-v(pad_n))/i(vip))
let ratio = real((v(out_p)-v(out_n))/(v(pad_p)-v(pad_n)))
let tbranch = 1/(1/zhigh - 1/$zlows)
let ron = tbranch*ratio
let rstrap = (tbranch - ron)/2
print zhigh ratio ron rstrap
.endc
.end
