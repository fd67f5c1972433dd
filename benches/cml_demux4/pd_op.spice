* cml_demux4 power-down state: every tail off (no current into ibias), rst high, inputs at vcc (pd_op.spice)
* The lane's bias block sources nothing while its en is low, and every CML output in front of
* this block then sits at vcc (no current in its loads): d and ck are at vcc here, through the
* same 100 and 50 ohm as in the other decks. Writes pd_op.raw (every node) for check_limits.py;
* the operating point must converge without help, i.e. the state is unique.
*
* include -------------------------------------------------------------------
.include header.spice
.include cells/cml_demux4.spice
*
* force ---------------------------------------------------------------------
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvss vss 0 0
* ibias: the bias block's output PMOS off; 1 Gohm stands for its leakage path
rib ibias vdd 1g
* rst: held high (the logic holds the reset while en is low), 200 ohm of driver
vrst rst_s 0 {vdd}
rrst rst_s rst 200
vdp dp_s 0 {vcc}
vdn dn_s 0 {vcc}
rdp dp_s d_p 100
rdn dn_s d_n 100
vckp ckp_s 0 {vcc}
vckn ckn_s 0 {vcc}
rckp ckp_s ck_p 50
rckn ckn_s ck_n 50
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
.control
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
op
write pd_op.raw
let ivcc = -i(vvcc)
print ivcc v(ibias) v(xdut.xdb.e) v(xdut.xdb.t) v(xdut.xdb.s) v(xdut.xm1.xl.et) v(xdut.vb) v(xdut.xm1.mid)
.endc
.end
