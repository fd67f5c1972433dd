* cml_demux4 start-up from power-down and reset release, every node kept (tran_startup.spice)
* The operating point is the power-down state (no current into ibias, rst high); the current
* then rises (0.2 to 1.2 ns, as the bias block's output comes up), the clock starts at 1 ns,
* the reset falls at 15 ns (after the gate lines have charged: within 1 % of their level after
* the release from 14.7 ns at typ, 15.0 ns at slow, 12.5 ns at fast with the shared-divider
* cell, 2026-12-21), and the PRBS7 of tran_prbs.spice runs on. Writes startup.raw
* (every node: check_limits.py over power-down, start-up, reset with the clock running,
* release and run), words.txt (check_words.py with --skip 17 --tck0 1000 --min-words 8: the
* words after the reset, at the alignment that the reset sets) and tails.txt (time and the
* latch currents of xm1 xs1 xm2 xs2, each the sum of its clock pair's collector currents).
*
* include -------------------------------------------------------------------
.include header.spice
.include cells/cml_demux4.spice
*
* parameters ----------------------------------------------------------------
* tl: data launch after the rising ck crossing (the sampler's clock-to-q, 20 to 35 ps)
* dhi/dsw: d high level below vcc and single-ended swing (sampler: 100 ohm loads to vcc)
* ckhi/cksw: ck high level below vcc and single-ended swing (CML clock buffer)
.param tl=30p dhi=0 dsw=0.3 ckhi=0.05 cksw=0.3
.param tck0=1n trst=15n
*
* force ---------------------------------------------------------------------
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvss vss 0 0
* ibias: 100 uA sourced into the port, as one output of the bias block does
iib vdd ibias pwl(0 0 0.2n 0 1.2n 100u)
* rst: the logic's CMOS reset, high through the operating point, released at trst
* (50 ps edge, 200 ohm of driver)
vrst rst_s 0 pwl(0 {vdd} {trst} {vdd} {trst+50p} 0)
rrst rst_s rst 200
* ck: 8 GHz, 30 ps edges, rising ck_p crossing at tck0 + k*125 ps, 50 ohm per side
vckp ckp_s 0 pulse({vcc-ckhi-cksw} {vcc-ckhi} {tck0-15p} 30p 30p 32.5p 125p)
vckn ckn_s 0 pulse({vcc-ckhi} {vcc-ckhi-cksw} {tck0-15p} 30p 30p 32.5p 125p)
rckp ckp_s ck_p 50
rckn ckn_s ck_n 50
* d: PRBS7 at 8 Gb/s, 20 ps edges, midpoint of each change tl after the rising ck crossing,
* 100 ohm per side (the sampler's load resistors)
vpat pat 0 pwl(
+ 0p 1 20p -1 750p -1 770p 1 875p 1 895p -1 1500p -1 1520p 1
+ 1750p 1 1770p -1 2250p -1 2270p 1 2375p 1 2395p -1 2500p -1 2520p 1
+ 2625p 1 2645p -1 3000p -1 3020p 1 3500p 1 3520p -1 3750p -1 3770p 1
+ 3875p 1 3895p -1 4250p -1 4270p 1 4375p 1 4395p -1 4500p -1 4520p 1
+ 4750p 1 4770p -1 5000p -1 5020p 1 5375p 1 5395p -1 5500p -1 5520p 1
+ 5625p 1 5645p -1 5750p -1 5770p 1 5875p 1 5895p -1 6125p -1 6145p 1
+ 6750p 1 6770p -1 6875p -1 6895p 1 7000p 1 7020p -1 7500p -1 7520p 1
+ 7875p 1 7895p -1 8250p -1 8270p 1 8375p 1 8395p -1 8625p -1 8645p 1
+ 8750p 1 8770p -1 9000p -1 9020p 1 9250p 1 9270p -1 9375p -1 9395p 1
+ 9625p 1 9645p -1 9750p -1 9770p 1 9875p 1 9895p -1 10000p -1 10020p 1
+ 10250p 1 10270p -1 10375p -1 10395p 1 10875p 1 10895p -1 11000p -1 11020p 1
+ 11250p 1 11270p -1 11625p -1 11645p 1 11875p 1 11895p -1 12000p -1 12020p 1
+ 12125p 1 12145p -1 12375p -1 12395p 1 12500p 1 12520p -1 12625p -1 12645p 1
+ 13000p 1 13020p -1 13125p -1 13145p 1 13500p 1 13520p -1 13750p -1 13770p 1
+ 14000p 1 14020p -1 14250p -1 14270p 1 14375p 1 14395p -1 14500p -1 14520p 1
+ 14625p 1 14645p -1 14750p -1 14770p 1 14875p 1 14895p -1 15000p -1 15020p 1
+ 15875p 1
+ ) r=0 td={tck0+tl-10p}
bdp dp_s 0 v = {vcc-dhi-dsw/2} + {dsw/2}*v(pat)
bdn dn_s 0 v = {vcc-dhi-dsw/2} - {dsw/2}*v(pat)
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
* load: one cml2cmos input (estimated 10 fF a side) plus 15 fF of wire, on every output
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
* the dividers' tail currents: the clock pair's collector currents of each divider latch
save all @q.xdut.xm1.xl.xc.xq5.qnpn13g2[ic] @q.xdut.xm1.xl.xc.xq6.qnpn13g2[ic]
save @q.xdut.xs1.xl.xc.xq5.qnpn13g2[ic] @q.xdut.xs1.xl.xc.xq6.qnpn13g2[ic]
save @q.xdut.xm2.xl.xc.xq5.qnpn13g2[ic] @q.xdut.xm2.xl.xc.xq6.qnpn13g2[ic]
save @q.xdut.xs2.xl.xc.xq5.qnpn13g2[ic] @q.xdut.xs2.xl.xc.xq6.qnpn13g2[ic]
tran 0.5p 22n 0 1p
write startup.raw
let ickw = v(ckw_p)-v(ckw_n)
let iq0 = v(q0_p)-v(q0_n)
let iq1 = v(q1_p)-v(q1_n)
let iq2 = v(q2_p)-v(q2_n)
let iq3 = v(q3_p)-v(q3_n)
let idd = -i(vvcc)
let c4 = v(xdut.m1_p)-v(xdut.m1_n)
let c2 = v(xdut.m2_p)-v(xdut.m2_n)
set wr_singlescale
wrdata words.txt ickw iq0 iq1 iq2 iq3 idd
wrdata dividers.txt c4 c2
let itm1 = @q.xdut.xm1.xl.xc.xq5.qnpn13g2[ic] + @q.xdut.xm1.xl.xc.xq6.qnpn13g2[ic]
let its1 = @q.xdut.xs1.xl.xc.xq5.qnpn13g2[ic] + @q.xdut.xs1.xl.xc.xq6.qnpn13g2[ic]
let itm2 = @q.xdut.xm2.xl.xc.xq5.qnpn13g2[ic] + @q.xdut.xm2.xl.xc.xq6.qnpn13g2[ic]
let its2 = @q.xdut.xs2.xl.xc.xq5.qnpn13g2[ic] + @q.xdut.xs2.xl.xc.xq6.qnpn13g2[ic]
wrdata tails.txt itm1 its1 itm2 its2
.endc
.end
