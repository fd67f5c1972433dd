* cml_demux4 input capacitance of d and ck, differential drive, at the DC operating point (ac_cin.spice)
* Each input pair is driven by ideal sources at its common mode with ac +0.5/-0.5, so the
* current into the p side over (j w 0.5 V) is the per-side capacitance that a differential
* driver sees (Miller effect of the input pair included, at its balanced, highest gain).
* Two blocks as a pair of the lane: xdut, the even one (shr at vss, its first divider and
* clock buffers on), and xodd, the odd one (shr at vdd: its clock buffers carry no current,
* its c4 from xdut's c4s, as levels/lane.spice connects them); each has its own sources, so
* cd and cck are the even one's, cdo and ccko the odd one's. The operating point is in reset
* (rst high): the latches carry no current, the buffers xdb xcb1 xcb2 do.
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
vdop do_p 0 dc {vcc-dcm} ac 0.5
vdon do_n 0 dc {vcc-dcm} ac 0.5 180
vockp ock_p 0 dc {vcc-ckcm} ac 0.5
vockn ock_n 0 dc {vcc-ckcm} ac 0.5 180
iibo vdd ibo 100u
*
* DUTs and loads -------------------------------------------------------------
xdut d_p d_n ck_p ck_n q0_p q0_n q1_p q1_n q2_p q2_n q3_p q3_n ckw_p ckw_n
+ c4_p c4_n c4_p c4_n c4x_p c4x_n vss rst ibias vcc vdd vss cml_demux4
xodd do_p do_n ock_p ock_n o0_p o0_n o1_p o1_n o2_p o2_n o3_p o3_n owp own
+ c4x_p c4x_n c4mo_p c4mo_n c4so_p c4so_n vdd rst ibo vcc vdd vss cml_demux4
* the lane's wire between them (levels/lane.spice): 4 fF a side on the loop, 20 fF to xodd
cwlp c4_p 0 4f
cwln c4_n 0 4f
cwxp c4x_p 0 20f
cwxn c4x_n 0 20f
co0p o0_p 0 25f
co0n o0_n 0 25f
co1p o1_p 0 25f
co1n o1_n 0 25f
co2p o2_p 0 25f
co2n o2_n 0 25f
co3p o3_p 0 25f
co3n o3_n 0 25f
cowp owp 0 25f
cown own 0 25f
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
* every npn13G2 starts off (docs/notes/hbt-off-rule.md, the rule for a start from no
* .nodeset); one line an HBT of each block, 134 each
alter @q.xdut.xdb.xq1.qnpn13g2[off]=1
alter @q.xdut.xdb.xq2.qnpn13g2[off]=1
alter @q.xdut.xcb1.xq1.qnpn13g2[off]=1
alter @q.xdut.xcb1.xq2.qnpn13g2[off]=1
alter @q.xdut.xcb2.xq1.qnpn13g2[off]=1
alter @q.xdut.xcb2.xq2.qnpn13g2[off]=1
alter @q.xdut.xe8.xq1.qnpn13g2[off]=1
alter @q.xdut.xe8.xq2.qnpn13g2[off]=1
alter @q.xdut.xm1.xl.xc.xq1.qnpn13g2[off]=1
alter @q.xdut.xm1.xl.xc.xq2.qnpn13g2[off]=1
alter @q.xdut.xm1.xl.xc.xq3.qnpn13g2[off]=1
alter @q.xdut.xm1.xl.xc.xq4.qnpn13g2[off]=1
alter @q.xdut.xm1.xl.xc.xq5.qnpn13g2[off]=1
alter @q.xdut.xm1.xl.xc.xq6.qnpn13g2[off]=1
alter @q.xdut.xs1.xl.xc.xq1.qnpn13g2[off]=1
alter @q.xdut.xs1.xl.xc.xq2.qnpn13g2[off]=1
alter @q.xdut.xs1.xl.xc.xq3.qnpn13g2[off]=1
alter @q.xdut.xs1.xl.xc.xq4.qnpn13g2[off]=1
alter @q.xdut.xs1.xl.xc.xq5.qnpn13g2[off]=1
alter @q.xdut.xs1.xl.xc.xq6.qnpn13g2[off]=1
alter @q.xdut.xe4.xq1.qnpn13g2[off]=1
alter @q.xdut.xe4.xq2.qnpn13g2[off]=1
alter @q.xdut.xe4s.xq1.qnpn13g2[off]=1
alter @q.xdut.xe4s.xq2.qnpn13g2[off]=1
alter @q.xdut.xa1.xc.xq1.qnpn13g2[off]=1
alter @q.xdut.xa1.xc.xq2.qnpn13g2[off]=1
alter @q.xdut.xa1.xc.xq3.qnpn13g2[off]=1
alter @q.xdut.xa1.xc.xq4.qnpn13g2[off]=1
alter @q.xdut.xa1.xc.xq5.qnpn13g2[off]=1
alter @q.xdut.xa1.xc.xq6.qnpn13g2[off]=1
alter @q.xdut.xa2.xc.xq1.qnpn13g2[off]=1
alter @q.xdut.xa2.xc.xq2.qnpn13g2[off]=1
alter @q.xdut.xa2.xc.xq3.qnpn13g2[off]=1
alter @q.xdut.xa2.xc.xq4.qnpn13g2[off]=1
alter @q.xdut.xa2.xc.xq5.qnpn13g2[off]=1
alter @q.xdut.xa2.xc.xq6.qnpn13g2[off]=1
alter @q.xdut.xb1.xc.xq1.qnpn13g2[off]=1
alter @q.xdut.xb1.xc.xq2.qnpn13g2[off]=1
alter @q.xdut.xb1.xc.xq3.qnpn13g2[off]=1
alter @q.xdut.xb1.xc.xq4.qnpn13g2[off]=1
alter @q.xdut.xb1.xc.xq5.qnpn13g2[off]=1
alter @q.xdut.xb1.xc.xq6.qnpn13g2[off]=1
alter @q.xdut.xb2.xc.xq1.qnpn13g2[off]=1
alter @q.xdut.xb2.xc.xq2.qnpn13g2[off]=1
alter @q.xdut.xb2.xc.xq3.qnpn13g2[off]=1
alter @q.xdut.xb2.xc.xq4.qnpn13g2[off]=1
alter @q.xdut.xb2.xc.xq5.qnpn13g2[off]=1
alter @q.xdut.xb2.xc.xq6.qnpn13g2[off]=1
alter @q.xdut.xb3.xc.xq1.qnpn13g2[off]=1
alter @q.xdut.xb3.xc.xq2.qnpn13g2[off]=1
alter @q.xdut.xb3.xc.xq3.qnpn13g2[off]=1
alter @q.xdut.xb3.xc.xq4.qnpn13g2[off]=1
alter @q.xdut.xb3.xc.xq5.qnpn13g2[off]=1
alter @q.xdut.xb3.xc.xq6.qnpn13g2[off]=1
alter @q.xdut.xm2.xl.xc.xq1.qnpn13g2[off]=1
alter @q.xdut.xm2.xl.xc.xq2.qnpn13g2[off]=1
alter @q.xdut.xm2.xl.xc.xq3.qnpn13g2[off]=1
alter @q.xdut.xm2.xl.xc.xq4.qnpn13g2[off]=1
alter @q.xdut.xm2.xl.xc.xq5.qnpn13g2[off]=1
alter @q.xdut.xm2.xl.xc.xq6.qnpn13g2[off]=1
alter @q.xdut.xs2.xl.xc.xq1.qnpn13g2[off]=1
alter @q.xdut.xs2.xl.xc.xq2.qnpn13g2[off]=1
alter @q.xdut.xs2.xl.xc.xq3.qnpn13g2[off]=1
alter @q.xdut.xs2.xl.xc.xq4.qnpn13g2[off]=1
alter @q.xdut.xs2.xl.xc.xq5.qnpn13g2[off]=1
alter @q.xdut.xs2.xl.xc.xq6.qnpn13g2[off]=1
alter @q.xdut.xe2.xq1.qnpn13g2[off]=1
alter @q.xdut.xe2.xq2.qnpn13g2[off]=1
alter @q.xdut.xsb1.xc.xq1.qnpn13g2[off]=1
alter @q.xdut.xsb1.xc.xq2.qnpn13g2[off]=1
alter @q.xdut.xsb1.xc.xq3.qnpn13g2[off]=1
alter @q.xdut.xsb1.xc.xq4.qnpn13g2[off]=1
alter @q.xdut.xsb1.xc.xq5.qnpn13g2[off]=1
alter @q.xdut.xsb1.xc.xq6.qnpn13g2[off]=1
alter @q.xdut.xsb2.xc.xq1.qnpn13g2[off]=1
alter @q.xdut.xsb2.xc.xq2.qnpn13g2[off]=1
alter @q.xdut.xsb2.xc.xq3.qnpn13g2[off]=1
alter @q.xdut.xsb2.xc.xq4.qnpn13g2[off]=1
alter @q.xdut.xsb2.xc.xq5.qnpn13g2[off]=1
alter @q.xdut.xsb2.xc.xq6.qnpn13g2[off]=1
alter @q.xdut.xsb3.xc.xq1.qnpn13g2[off]=1
alter @q.xdut.xsb3.xc.xq2.qnpn13g2[off]=1
alter @q.xdut.xsb3.xc.xq3.qnpn13g2[off]=1
alter @q.xdut.xsb3.xc.xq4.qnpn13g2[off]=1
alter @q.xdut.xsb3.xc.xq5.qnpn13g2[off]=1
alter @q.xdut.xsb3.xc.xq6.qnpn13g2[off]=1
alter @q.xdut.xsb4.xc.xq1.qnpn13g2[off]=1
alter @q.xdut.xsb4.xc.xq2.qnpn13g2[off]=1
alter @q.xdut.xsb4.xc.xq3.qnpn13g2[off]=1
alter @q.xdut.xsb4.xc.xq4.qnpn13g2[off]=1
alter @q.xdut.xsb4.xc.xq5.qnpn13g2[off]=1
alter @q.xdut.xsb4.xc.xq6.qnpn13g2[off]=1
alter @q.xdut.xsb5.xc.xq1.qnpn13g2[off]=1
alter @q.xdut.xsb5.xc.xq2.qnpn13g2[off]=1
alter @q.xdut.xsb5.xc.xq3.qnpn13g2[off]=1
alter @q.xdut.xsb5.xc.xq4.qnpn13g2[off]=1
alter @q.xdut.xsb5.xc.xq5.qnpn13g2[off]=1
alter @q.xdut.xsb5.xc.xq6.qnpn13g2[off]=1
alter @q.xdut.xsa1.xc.xq1.qnpn13g2[off]=1
alter @q.xdut.xsa1.xc.xq2.qnpn13g2[off]=1
alter @q.xdut.xsa1.xc.xq3.qnpn13g2[off]=1
alter @q.xdut.xsa1.xc.xq4.qnpn13g2[off]=1
alter @q.xdut.xsa1.xc.xq5.qnpn13g2[off]=1
alter @q.xdut.xsa1.xc.xq6.qnpn13g2[off]=1
alter @q.xdut.xsa2.xc.xq1.qnpn13g2[off]=1
alter @q.xdut.xsa2.xc.xq2.qnpn13g2[off]=1
alter @q.xdut.xsa2.xc.xq3.qnpn13g2[off]=1
alter @q.xdut.xsa2.xc.xq4.qnpn13g2[off]=1
alter @q.xdut.xsa2.xc.xq5.qnpn13g2[off]=1
alter @q.xdut.xsa2.xc.xq6.qnpn13g2[off]=1
alter @q.xdut.xsa3.xc.xq1.qnpn13g2[off]=1
alter @q.xdut.xsa3.xc.xq2.qnpn13g2[off]=1
alter @q.xdut.xsa3.xc.xq3.qnpn13g2[off]=1
alter @q.xdut.xsa3.xc.xq4.qnpn13g2[off]=1
alter @q.xdut.xsa3.xc.xq5.qnpn13g2[off]=1
alter @q.xdut.xsa3.xc.xq6.qnpn13g2[off]=1
alter @q.xdut.xsa4.xc.xq1.qnpn13g2[off]=1
alter @q.xdut.xsa4.xc.xq2.qnpn13g2[off]=1
alter @q.xdut.xsa4.xc.xq3.qnpn13g2[off]=1
alter @q.xdut.xsa4.xc.xq4.qnpn13g2[off]=1
alter @q.xdut.xsa4.xc.xq5.qnpn13g2[off]=1
alter @q.xdut.xsa4.xc.xq6.qnpn13g2[off]=1
alter @q.xdut.xsa5.xc.xq1.qnpn13g2[off]=1
alter @q.xdut.xsa5.xc.xq2.qnpn13g2[off]=1
alter @q.xdut.xsa5.xc.xq3.qnpn13g2[off]=1
alter @q.xdut.xsa5.xc.xq4.qnpn13g2[off]=1
alter @q.xdut.xsa5.xc.xq5.qnpn13g2[off]=1
alter @q.xdut.xsa5.xc.xq6.qnpn13g2[off]=1
alter @q.xdut.xbw0.xq1.qnpn13g2[off]=1
alter @q.xdut.xbw0.xq2.qnpn13g2[off]=1
alter @q.xdut.xbw1.xq1.qnpn13g2[off]=1
alter @q.xdut.xbw1.xq2.qnpn13g2[off]=1
alter @q.xdut.xbw2.xq1.qnpn13g2[off]=1
alter @q.xdut.xbw2.xq2.qnpn13g2[off]=1
alter @q.xodd.xdb.xq1.qnpn13g2[off]=1
alter @q.xodd.xdb.xq2.qnpn13g2[off]=1
alter @q.xodd.xcb1.xq1.qnpn13g2[off]=1
alter @q.xodd.xcb1.xq2.qnpn13g2[off]=1
alter @q.xodd.xcb2.xq1.qnpn13g2[off]=1
alter @q.xodd.xcb2.xq2.qnpn13g2[off]=1
alter @q.xodd.xe8.xq1.qnpn13g2[off]=1
alter @q.xodd.xe8.xq2.qnpn13g2[off]=1
alter @q.xodd.xm1.xl.xc.xq1.qnpn13g2[off]=1
alter @q.xodd.xm1.xl.xc.xq2.qnpn13g2[off]=1
alter @q.xodd.xm1.xl.xc.xq3.qnpn13g2[off]=1
alter @q.xodd.xm1.xl.xc.xq4.qnpn13g2[off]=1
alter @q.xodd.xm1.xl.xc.xq5.qnpn13g2[off]=1
alter @q.xodd.xm1.xl.xc.xq6.qnpn13g2[off]=1
alter @q.xodd.xs1.xl.xc.xq1.qnpn13g2[off]=1
alter @q.xodd.xs1.xl.xc.xq2.qnpn13g2[off]=1
alter @q.xodd.xs1.xl.xc.xq3.qnpn13g2[off]=1
alter @q.xodd.xs1.xl.xc.xq4.qnpn13g2[off]=1
alter @q.xodd.xs1.xl.xc.xq5.qnpn13g2[off]=1
alter @q.xodd.xs1.xl.xc.xq6.qnpn13g2[off]=1
alter @q.xodd.xe4.xq1.qnpn13g2[off]=1
alter @q.xodd.xe4.xq2.qnpn13g2[off]=1
alter @q.xodd.xe4s.xq1.qnpn13g2[off]=1
alter @q.xodd.xe4s.xq2.qnpn13g2[off]=1
alter @q.xodd.xa1.xc.xq1.qnpn13g2[off]=1
alter @q.xodd.xa1.xc.xq2.qnpn13g2[off]=1
alter @q.xodd.xa1.xc.xq3.qnpn13g2[off]=1
alter @q.xodd.xa1.xc.xq4.qnpn13g2[off]=1
alter @q.xodd.xa1.xc.xq5.qnpn13g2[off]=1
alter @q.xodd.xa1.xc.xq6.qnpn13g2[off]=1
alter @q.xodd.xa2.xc.xq1.qnpn13g2[off]=1
alter @q.xodd.xa2.xc.xq2.qnpn13g2[off]=1
alter @q.xodd.xa2.xc.xq3.qnpn13g2[off]=1
alter @q.xodd.xa2.xc.xq4.qnpn13g2[off]=1
alter @q.xodd.xa2.xc.xq5.qnpn13g2[off]=1
alter @q.xodd.xa2.xc.xq6.qnpn13g2[off]=1
alter @q.xodd.xb1.xc.xq1.qnpn13g2[off]=1
alter @q.xodd.xb1.xc.xq2.qnpn13g2[off]=1
alter @q.xodd.xb1.xc.xq3.qnpn13g2[off]=1
alter @q.xodd.xb1.xc.xq4.qnpn13g2[off]=1
alter @q.xodd.xb1.xc.xq5.qnpn13g2[off]=1
alter @q.xodd.xb1.xc.xq6.qnpn13g2[off]=1
alter @q.xodd.xb2.xc.xq1.qnpn13g2[off]=1
alter @q.xodd.xb2.xc.xq2.qnpn13g2[off]=1
alter @q.xodd.xb2.xc.xq3.qnpn13g2[off]=1
alter @q.xodd.xb2.xc.xq4.qnpn13g2[off]=1
alter @q.xodd.xb2.xc.xq5.qnpn13g2[off]=1
alter @q.xodd.xb2.xc.xq6.qnpn13g2[off]=1
alter @q.xodd.xb3.xc.xq1.qnpn13g2[off]=1
alter @q.xodd.xb3.xc.xq2.qnpn13g2[off]=1
alter @q.xodd.xb3.xc.xq3.qnpn13g2[off]=1
alter @q.xodd.xb3.xc.xq4.qnpn13g2[off]=1
alter @q.xodd.xb3.xc.xq5.qnpn13g2[off]=1
alter @q.xodd.xb3.xc.xq6.qnpn13g2[off]=1
alter @q.xodd.xm2.xl.xc.xq1.qnpn13g2[off]=1
alter @q.xodd.xm2.xl.xc.xq2.qnpn13g2[off]=1
alter @q.xodd.xm2.xl.xc.xq3.qnpn13g2[off]=1
alter @q.xodd.xm2.xl.xc.xq4.qnpn13g2[off]=1
alter @q.xodd.xm2.xl.xc.xq5.qnpn13g2[off]=1
alter @q.xodd.xm2.xl.xc.xq6.qnpn13g2[off]=1
alter @q.xodd.xs2.xl.xc.xq1.qnpn13g2[off]=1
alter @q.xodd.xs2.xl.xc.xq2.qnpn13g2[off]=1
alter @q.xodd.xs2.xl.xc.xq3.qnpn13g2[off]=1
alter @q.xodd.xs2.xl.xc.xq4.qnpn13g2[off]=1
alter @q.xodd.xs2.xl.xc.xq5.qnpn13g2[off]=1
alter @q.xodd.xs2.xl.xc.xq6.qnpn13g2[off]=1
alter @q.xodd.xe2.xq1.qnpn13g2[off]=1
alter @q.xodd.xe2.xq2.qnpn13g2[off]=1
alter @q.xodd.xsb1.xc.xq1.qnpn13g2[off]=1
alter @q.xodd.xsb1.xc.xq2.qnpn13g2[off]=1
alter @q.xodd.xsb1.xc.xq3.qnpn13g2[off]=1
alter @q.xodd.xsb1.xc.xq4.qnpn13g2[off]=1
alter @q.xodd.xsb1.xc.xq5.qnpn13g2[off]=1
alter @q.xodd.xsb1.xc.xq6.qnpn13g2[off]=1
alter @q.xodd.xsb2.xc.xq1.qnpn13g2[off]=1
alter @q.xodd.xsb2.xc.xq2.qnpn13g2[off]=1
alter @q.xodd.xsb2.xc.xq3.qnpn13g2[off]=1
alter @q.xodd.xsb2.xc.xq4.qnpn13g2[off]=1
alter @q.xodd.xsb2.xc.xq5.qnpn13g2[off]=1
alter @q.xodd.xsb2.xc.xq6.qnpn13g2[off]=1
alter @q.xodd.xsb3.xc.xq1.qnpn13g2[off]=1
alter @q.xodd.xsb3.xc.xq2.qnpn13g2[off]=1
alter @q.xodd.xsb3.xc.xq3.qnpn13g2[off]=1
alter @q.xodd.xsb3.xc.xq4.qnpn13g2[off]=1
alter @q.xodd.xsb3.xc.xq5.qnpn13g2[off]=1
alter @q.xodd.xsb3.xc.xq6.qnpn13g2[off]=1
alter @q.xodd.xsb4.xc.xq1.qnpn13g2[off]=1
alter @q.xodd.xsb4.xc.xq2.qnpn13g2[off]=1
alter @q.xodd.xsb4.xc.xq3.qnpn13g2[off]=1
alter @q.xodd.xsb4.xc.xq4.qnpn13g2[off]=1
alter @q.xodd.xsb4.xc.xq5.qnpn13g2[off]=1
alter @q.xodd.xsb4.xc.xq6.qnpn13g2[off]=1
alter @q.xodd.xsb5.xc.xq1.qnpn13g2[off]=1
alter @q.xodd.xsb5.xc.xq2.qnpn13g2[off]=1
alter @q.xodd.xsb5.xc.xq3.qnpn13g2[off]=1
alter @q.xodd.xsb5.xc.xq4.qnpn13g2[off]=1
alter @q.xodd.xsb5.xc.xq5.qnpn13g2[off]=1
alter @q.xodd.xsb5.xc.xq6.qnpn13g2[off]=1
alter @q.xodd.xsa1.xc.xq1.qnpn13g2[off]=1
alter @q.xodd.xsa1.xc.xq2.qnpn13g2[off]=1
alter @q.xodd.xsa1.xc.xq3.qnpn13g2[off]=1
alter @q.xodd.xsa1.xc.xq4.qnpn13g2[off]=1
alter @q.xodd.xsa1.xc.xq5.qnpn13g2[off]=1
alter @q.xodd.xsa1.xc.xq6.qnpn13g2[off]=1
alter @q.xodd.xsa2.xc.xq1.qnpn13g2[off]=1
alter @q.xodd.xsa2.xc.xq2.qnpn13g2[off]=1
alter @q.xodd.xsa2.xc.xq3.qnpn13g2[off]=1
alter @q.xodd.xsa2.xc.xq4.qnpn13g2[off]=1
alter @q.xodd.xsa2.xc.xq5.qnpn13g2[off]=1
alter @q.xodd.xsa2.xc.xq6.qnpn13g2[off]=1
alter @q.xodd.xsa3.xc.xq1.qnpn13g2[off]=1
alter @q.xodd.xsa3.xc.xq2.qnpn13g2[off]=1
alter @q.xodd.xsa3.xc.xq3.qnpn13g2[off]=1
alter @q.xodd.xsa3.xc.xq4.qnpn13g2[off]=1
alter @q.xodd.xsa3.xc.xq5.qnpn13g2[off]=1
alter @q.xodd.xsa3.xc.xq6.qnpn13g2[off]=1
alter @q.xodd.xsa4.xc.xq1.qnpn13g2[off]=1
alter @q.xodd.xsa4.xc.xq2.qnpn13g2[off]=1
alter @q.xodd.xsa4.xc.xq3.qnpn13g2[off]=1
alter @q.xodd.xsa4.xc.xq4.qnpn13g2[off]=1
alter @q.xodd.xsa4.xc.xq5.qnpn13g2[off]=1
alter @q.xodd.xsa4.xc.xq6.qnpn13g2[off]=1
alter @q.xodd.xsa5.xc.xq1.qnpn13g2[off]=1
alter @q.xodd.xsa5.xc.xq2.qnpn13g2[off]=1
alter @q.xodd.xsa5.xc.xq3.qnpn13g2[off]=1
alter @q.xodd.xsa5.xc.xq4.qnpn13g2[off]=1
alter @q.xodd.xsa5.xc.xq5.qnpn13g2[off]=1
alter @q.xodd.xsa5.xc.xq6.qnpn13g2[off]=1
alter @q.xodd.xbw0.xq1.qnpn13g2[off]=1
alter @q.xodd.xbw0.xq2.qnpn13g2[off]=1
alter @q.xodd.xbw1.xq1.qnpn13g2[off]=1
alter @q.xodd.xbw1.xq2.qnpn13g2[off]=1
alter @q.xodd.xbw2.xq1.qnpn13g2[off]=1
alter @q.xodd.xbw2.xq2.qnpn13g2[off]=1
op
print -i(vvcc)
ac lin 3 2g 8g
let cd = imag(-i(vdp))/(2*pi*frequency*0.5)
let cck = imag(-i(vckp))/(2*pi*frequency*0.5)
let gd = real(-i(vdp))/0.5
let cdo = imag(-i(vdop))/(2*pi*frequency*0.5)
let ccko = imag(-i(vockp))/(2*pi*frequency*0.5)
print frequency cd cck gd cdo ccko
.endc
.end
