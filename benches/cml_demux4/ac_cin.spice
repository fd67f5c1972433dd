* cml_demux4 input capacitance of d and ck, differential drive, at the DC operating point (ac_cin.spice)
* Each input pair is driven by ideal sources at its common mode with ac +0.5/-0.5, so the
* current into the p side over (j w 0.5 V) is the per-side capacitance that a differential
* driver sees (Miller effect of the input pair included, at its balanced, highest gain).
*
* include -------------------------------------------------------------------
.include header.spice
.include cells/cml_demux4.spice
*
* parameters: input common modes (high level 0 or 0.05 V below vcc, half the swing below it)
.param dcm=0.15 ckcm=0.2
*
* force ---------------------------------------------------------------------
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvss vss 0 0
iib vdd ibias 100u
* rst: the logic's CMOS reset, high through the operating point, released at 0.3 ns
* (50 ps edge, 200 ohm of driver)
vrst rst_s 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)
rrst rst_s rst 200
vdp d_p 0 dc {vcc-dcm} ac 0.5
vdn d_n 0 dc {vcc-dcm} ac 0.5 180
vckp ck_p 0 dc {vcc-ckcm} ac 0.5
vckn ck_n 0 dc {vcc-ckcm} ac 0.5 180
*
* DUT and load ---------------------------------------------------------------
xdut d_p d_n ck_p ck_n q0_p q0_n q1_p q1_n q2_p q2_n q3_p q3_n ckw_p ckw_n rst ibias vcc vdd vss
+ cml_demux4
cl0p q0_p 0 25f
cl0n q0_n 0 25f
cl1p q1_p 0 25f
cl1n q1_n 0 25f
cl2p q2_p 0 25f
cl2n q2_n 0 25f
cl3p q3_p 0 25f
cl3n q3_n 0 25f
clwp ckw_p 0 25f
clwn ckw_n 0 25f
*
* control -------------------------------------------------------------------
.control
op
print -i(vvcc)
ac lin 3 2g 8g
let cd = imag(-i(vdp))/(2*pi*frequency*0.5)
let cck = imag(-i(vckp))/(2*pi*frequency*0.5)
let gd = real(-i(vdp))/0.5
print frequency cd cck gd
.endc
.end
