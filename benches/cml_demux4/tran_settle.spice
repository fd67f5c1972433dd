* cml_demux4 settling with the reset held and the clocks still, as the lane's settle run (tran_settle.spice)
* The lane finds its operating point in power-down and then lets the bias come up with rst
* high and the bench clocks still at their common mode (benches/lane/run.sh, run "settle"):
* every latch of this block but the dividers carries its current in reset, so the latches
* that hold (their clock pair steered by the dividers' reset levels) get their current with
* only their data pairs' share of the current as input (the dividers' reset levels leave
* part of each clock pair's current on that side). Here: the power-down operating point (no
* current into ibias, rst high, ck at its common mode on both sides, d static: dstate = -1
* or 1 a CML level, as the sampler's output in the lane's settled state, which sits at a
* full level; dstate = 0 both sides at the common mode, the worst case), 100 uA into ibias
* from 0.2 to 1.2 ns, 80 ns at a largest step of 100 ps (the lane's settle step). Writes settle.raw
* (every node, for check_limits.py: reset with the clock still) and prints the dividers'
* reset levels and the vcc current at the end.
*
* include -------------------------------------------------------------------
.include header.spice
.include cells/cml_demux4.spice
*
* parameters ----------------------------------------------------------------
* dhi/dsw and ckhi/cksw as in tran_startup.spice; dstate: d's static state (see above)
.param dhi=0 dsw=0.3 ckhi=0.05 cksw=0.3 dstate=-1
*
* force ---------------------------------------------------------------------
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvss vss 0 0
iib vdd ibias pwl(0 0 0.2n 0 1.2n 100u)
vrst rst_s 0 {vdd}
rrst rst_s rst 200
vckp ckp_s 0 {vcc-ckhi-cksw/2}
vckn ckn_s 0 {vcc-ckhi-cksw/2}
rckp ckp_s ck_p 50
rckn ckn_s ck_n 50
vdp dp_s 0 {vcc-dhi-dsw/2+dstate*dsw/2}
vdn dn_s 0 {vcc-dhi-dsw/2-dstate*dsw/2}
rdp dp_s d_p 100
rdn dn_s d_n 100
*
* DUT -----------------------------------------------------------------------
* the block as the even demultiplexer of a pair (shr at vss: it divides the clock itself):
* its c4m back into its own c4, and c4s on to the odd one's c4
xdut d_p d_n ck_p ck_n q0_p q0_n q1_p q1_n q2_p q2_n q3_p q3_n ckw_p ckw_n
+ c4_p c4_n c4_p c4_n c4s_p c4s_n vss rst ibias vcc vdd vss cml_demux4
* the lane's loop wire c4m -> c4 (levels/lane.spice: 4 fF a side); on c4s the lane's 20 fF a
* side to the odd demultiplexer and that one's c4 input, 60 fF a side (an estimate: the
* charge the odd one's c4 drew a 4 GHz edge in a scratch deck, docs/notes/cml_demux4-shared-divider.md)
cwlp c4_p 0 4f
cwln c4_n 0 4f
ccsp c4s_p 0 80f
ccsn c4s_n 0 80f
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
.options method=gear reltol=1e-3
.control
set filetype=binary
set filetype=binary
* every npn13G2 starts off (ngspice's start at Vbe = tVcrit fails the hot power-down
* operating point: docs/notes/hbt-off-rule.md, the rule for a start from no .nodeset;
* docs/notes/cml_demux4-reset-tail-switch.md); one line an HBT of the cell, 134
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
tran 10p 80n 0 100p
write settle.raw
let ivcc = -i(vvcc)
let c4 = v(xdut.m1_p)-v(xdut.m1_n)
let c2 = v(xdut.m2_p)-v(xdut.m2_n)
let ckw = v(ckw_p)-v(ckw_n)
print ivcc[length(ivcc)-1] c4[length(c4)-1] c2[length(c2)-1] ckw[length(ckw)-1] v(ibias)[length(ivcc)-1]
.endc
.end
