* cml_demux4 pair: an even and an odd demultiplexer sharing the even one's first divider (tran_pair.spice)
* The two demultiplexers of one sampler pair as levels/lane.spice connects them: xe (shr at
* vss) divides the clock itself, its own 4 GHz clock c4m back into its c4 (the lane's 4 fF a
* side of loop wire), and its c4s (the first divider's slave output through followers) drives
* the odd one's c4 over the lane's 20 fF a side; xo (shr at vdd) has its first divider and
* its clock buffers off and takes its 4 GHz from xe. One clock pair ckd_p/ckd_n through 50 ohm
* a side (the clock driver's output), on xe's ck in order and on xo's ck swapped, as the lane
* connects the samplers' clock too. Data as from the samplers: one 16 Gb/s PRBS7 S
* (prbs7_pwl.py), its even bits S(2m) into xe launched tl after each rising ckd crossing, its
* odd bits S(2m+1) into xo tl after each falling one, 100 ohm a side (the sampler's loads),
* 20 ps edges. Start as tran_startup.spice: the operating point is the power-down state (no
* current into either ibias, rst high), 100 uA into each ibias from 0.2 to 1.2 ns, the clock
* from tck0 = 1 ns, rst falls at trst = 15 ns (50 ps, 200 ohm), 30 ns in all, every node kept.
* Writes pair.raw (every node: check_limits.py on xe and on xo over power-down, start-up,
* reset with the clock running, release and run), words_even.txt and words_odd.txt
* (check_pair.py --skip 17: each one's words, and the order of the two), and prints the
* average vcc current of each from 18 to 30 ns.
*
* include -------------------------------------------------------------------
.include header.spice
.include cells/cml_demux4.spice
*
* parameters ----------------------------------------------------------------
* tl: data launch after the sampler's own rising clock crossing (its clock-to-q, 20 to 35 ps)
* dhi/dsw and ckhi/cksw as in tran_startup.spice
.param tl=30p dhi=0 dsw=0.3 ckhi=0.05 cksw=0.3
.param tck0=1n trst=15n
*
* force ---------------------------------------------------------------------
* each demultiplexer's vcc through its own source, for its current
vvcce vcce 0 {vcc}
vvcco vcco 0 {vcc}
vvdd vdd 0 {vdd}
vvss vss 0 0
* ibias: 100 uA sourced into each port, as two outputs of the bias block do
iibe vdd ibe pwl(0 0 0.2n 0 1.2n 100u)
iibo vdd ibo pwl(0 0 0.2n 0 1.2n 100u)
* rst: the logic's CMOS reset, high through the operating point, released at trst
* (50 ps edge, 200 ohm of driver); one line to both, as in the lane
vrst rst_s 0 pwl(0 {vdd} {trst} {vdd} {trst+50p} 0)
rrst rst_s rst 200
* ckd: 8 GHz, 30 ps edges, rising ckd_p crossing at tck0 + k*125 ps, 50 ohm per side
vckp ckp_s 0 pulse({vcc-ckhi-cksw} {vcc-ckhi} {tck0-15p} 30p 30p 32.5p 125p)
vckn ckn_s 0 pulse({vcc-ckhi} {vcc-ckhi-cksw} {tck0-15p} 30p 30p 32.5p 125p)
rckp ckp_s ckd_p 50
rckn ckn_s ckd_n 50
* d of xe: the even bits of S at 8 Gb/s, each change centred tl after a rising ckd crossing
vpate pate 0 pwl(
+ 0p 1 20p -1 375p -1 395p 1 500p 1 520p -1 750p -1 770p 1
+ 875p 1 895p -1 1125p -1 1145p 1 1375p 1 1395p -1 1500p -1 1520p 1
+ 1750p 1 1770p -1 1875p -1 1895p 1 2000p 1 2020p -1 2125p -1 2145p 1
+ 2375p 1 2395p -1 2500p -1 2520p 1 3000p 1 3020p -1 3125p -1 3145p 1
+ 3375p 1 3395p -1 3750p -1 3770p 1 4000p 1 4020p -1 4125p -1 4145p 1
+ 4250p 1 4270p -1 4500p -1 4520p 1 4625p 1 4645p -1 4750p -1 4770p 1
+ 5125p 1 5145p -1 5250p -1 5270p 1 5625p 1 5645p -1 5875p -1 5895p 1
+ 6125p 1 6145p -1 6375p -1 6395p 1 6500p 1 6520p -1 6625p -1 6645p 1
+ 6750p 1 6770p -1 6875p -1 6895p 1 7000p 1 7020p -1 7125p -1 7145p 1
+ 8000p 1 8020p -1 8750p -1 8770p 1 8875p 1 8895p -1 9500p -1 9520p 1
+ 9750p 1 9770p -1 10250p -1 10270p 1 10375p 1 10395p -1 10500p -1 10520p 1
+ 10625p 1 10645p -1 11000p -1 11020p 1 11500p 1 11520p -1 11750p -1 11770p 1
+ 11875p 1 11895p -1 12250p -1 12270p 1 12375p 1 12395p -1 12500p -1 12520p 1
+ 12750p 1 12770p -1 13000p -1 13020p 1 13375p 1 13395p -1 13500p -1 13520p 1
+ 13625p 1 13645p -1 13750p -1 13770p 1 13875p 1 13895p -1 14125p -1 14145p 1
+ 14750p 1 14770p -1 14875p -1 14895p 1 15000p 1 15020p -1 15500p -1 15520p 1
+ 15875p 1
+ ) r=0 td={tck0+tl-10p}
* d of xo: the odd bits of S, each change centred tl after a falling ckd crossing (62.5 ps on)
vpato pato 0 pwl(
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
+ ) r=0 td={tck0+62.5p+tl-10p}
bdep dep_s 0 v = {vcc-dhi-dsw/2} + {dsw/2}*v(pate)
bden den_s 0 v = {vcc-dhi-dsw/2} - {dsw/2}*v(pate)
rdep dep_s de_p 100
rden den_s de_n 100
bdop dop_s 0 v = {vcc-dhi-dsw/2} + {dsw/2}*v(pato)
bdon don_s 0 v = {vcc-dhi-dsw/2} - {dsw/2}*v(pato)
rdop dop_s do_p 100
rdon don_s do_n 100
*
* DUTs ----------------------------------------------------------------------
* xe: shr at vss, its c4m on its own c4 (net c4e), its c4s to xo's c4 (net c4x)
xe de_p de_n ckd_p ckd_n qe0_p qe0_n qe1_p qe1_n qe2_p qe2_n qe3_p qe3_n wke_p wke_n
+ c4e_p c4e_n c4e_p c4e_n c4x_p c4x_n vss rst ibe vcce vdd vss cml_demux4
* xo: shr at vdd, ck swapped, c4 from xe; its own c4m and c4s drive nothing
xo do_p do_n ckd_n ckd_p qo0_p qo0_n qo1_p qo1_n qo2_p qo2_n qo3_p qo3_n wko_p wko_n
+ c4x_p c4x_n c4mo_p c4mo_n c4so_p c4so_n vdd rst ibo vcco vdd vss cml_demux4
* the lane's estimated wire between them (levels/lane.spice): the loop c4m -> c4 of the one
* that divides, 4 fF a side; its c4s to the other's c4, 20 fF a side
cwlp c4e_p vss 4f
cwln c4e_n vss 4f
cwxp c4x_p vss 20f
cwxn c4x_n vss 20f
* load: one cml2cmos input (estimated 10 fF a side) plus 15 fF of wire, on every output
cle0p qe0_p 0 25f
cle0n qe0_n 0 25f
cle1p qe1_p 0 25f
cle1n qe1_n 0 25f
cle2p qe2_p 0 25f
cle2n qe2_n 0 25f
cle3p qe3_p 0 25f
cle3n qe3_n 0 25f
clewp wke_p 0 25f
clewn wke_n 0 25f
clo0p qo0_p 0 25f
clo0n qo0_n 0 25f
clo1p qo1_p 0 25f
clo1n qo1_n 0 25f
clo2p qo2_p 0 25f
clo2n qo2_n 0 25f
clo3p qo3_p 0 25f
clo3n qo3_n 0 25f
clowp wko_p 0 25f
clown wko_n 0 25f
*
* control -------------------------------------------------------------------
.options method=gear reltol=1e-3
.control
set filetype=binary
* every npn13G2 starts off (ngspice's start at Vbe = tVcrit fails the hot power-down
* operating point: docs/notes/hbt-off-rule.md, the rule for a start from no .nodeset;
* docs/notes/cml_demux4-reset-tail-switch.md); one line an HBT of each demultiplexer
alter @q.xe.xdb.xq1.qnpn13g2[off]=1
alter @q.xe.xdb.xq2.qnpn13g2[off]=1
alter @q.xe.xcb1.xq1.qnpn13g2[off]=1
alter @q.xe.xcb1.xq2.qnpn13g2[off]=1
alter @q.xe.xcb2.xq1.qnpn13g2[off]=1
alter @q.xe.xcb2.xq2.qnpn13g2[off]=1
alter @q.xe.xe8.xq1.qnpn13g2[off]=1
alter @q.xe.xe8.xq2.qnpn13g2[off]=1
alter @q.xe.xm1.xl.xc.xq1.qnpn13g2[off]=1
alter @q.xe.xm1.xl.xc.xq2.qnpn13g2[off]=1
alter @q.xe.xm1.xl.xc.xq3.qnpn13g2[off]=1
alter @q.xe.xm1.xl.xc.xq4.qnpn13g2[off]=1
alter @q.xe.xm1.xl.xc.xq5.qnpn13g2[off]=1
alter @q.xe.xm1.xl.xc.xq6.qnpn13g2[off]=1
alter @q.xe.xs1.xl.xc.xq1.qnpn13g2[off]=1
alter @q.xe.xs1.xl.xc.xq2.qnpn13g2[off]=1
alter @q.xe.xs1.xl.xc.xq3.qnpn13g2[off]=1
alter @q.xe.xs1.xl.xc.xq4.qnpn13g2[off]=1
alter @q.xe.xs1.xl.xc.xq5.qnpn13g2[off]=1
alter @q.xe.xs1.xl.xc.xq6.qnpn13g2[off]=1
alter @q.xe.xe4.xq1.qnpn13g2[off]=1
alter @q.xe.xe4.xq2.qnpn13g2[off]=1
alter @q.xe.xe4s.xq1.qnpn13g2[off]=1
alter @q.xe.xe4s.xq2.qnpn13g2[off]=1
alter @q.xe.xa1.xc.xq1.qnpn13g2[off]=1
alter @q.xe.xa1.xc.xq2.qnpn13g2[off]=1
alter @q.xe.xa1.xc.xq3.qnpn13g2[off]=1
alter @q.xe.xa1.xc.xq4.qnpn13g2[off]=1
alter @q.xe.xa1.xc.xq5.qnpn13g2[off]=1
alter @q.xe.xa1.xc.xq6.qnpn13g2[off]=1
alter @q.xe.xa2.xc.xq1.qnpn13g2[off]=1
alter @q.xe.xa2.xc.xq2.qnpn13g2[off]=1
alter @q.xe.xa2.xc.xq3.qnpn13g2[off]=1
alter @q.xe.xa2.xc.xq4.qnpn13g2[off]=1
alter @q.xe.xa2.xc.xq5.qnpn13g2[off]=1
alter @q.xe.xa2.xc.xq6.qnpn13g2[off]=1
alter @q.xe.xb1.xc.xq1.qnpn13g2[off]=1
alter @q.xe.xb1.xc.xq2.qnpn13g2[off]=1
alter @q.xe.xb1.xc.xq3.qnpn13g2[off]=1
alter @q.xe.xb1.xc.xq4.qnpn13g2[off]=1
alter @q.xe.xb1.xc.xq5.qnpn13g2[off]=1
alter @q.xe.xb1.xc.xq6.qnpn13g2[off]=1
alter @q.xe.xb2.xc.xq1.qnpn13g2[off]=1
alter @q.xe.xb2.xc.xq2.qnpn13g2[off]=1
alter @q.xe.xb2.xc.xq3.qnpn13g2[off]=1
alter @q.xe.xb2.xc.xq4.qnpn13g2[off]=1
alter @q.xe.xb2.xc.xq5.qnpn13g2[off]=1
alter @q.xe.xb2.xc.xq6.qnpn13g2[off]=1
alter @q.xe.xb3.xc.xq1.qnpn13g2[off]=1
alter @q.xe.xb3.xc.xq2.qnpn13g2[off]=1
alter @q.xe.xb3.xc.xq3.qnpn13g2[off]=1
alter @q.xe.xb3.xc.xq4.qnpn13g2[off]=1
alter @q.xe.xb3.xc.xq5.qnpn13g2[off]=1
alter @q.xe.xb3.xc.xq6.qnpn13g2[off]=1
alter @q.xe.xm2.xl.xc.xq1.qnpn13g2[off]=1
alter @q.xe.xm2.xl.xc.xq2.qnpn13g2[off]=1
alter @q.xe.xm2.xl.xc.xq3.qnpn13g2[off]=1
alter @q.xe.xm2.xl.xc.xq4.qnpn13g2[off]=1
alter @q.xe.xm2.xl.xc.xq5.qnpn13g2[off]=1
alter @q.xe.xm2.xl.xc.xq6.qnpn13g2[off]=1
alter @q.xe.xs2.xl.xc.xq1.qnpn13g2[off]=1
alter @q.xe.xs2.xl.xc.xq2.qnpn13g2[off]=1
alter @q.xe.xs2.xl.xc.xq3.qnpn13g2[off]=1
alter @q.xe.xs2.xl.xc.xq4.qnpn13g2[off]=1
alter @q.xe.xs2.xl.xc.xq5.qnpn13g2[off]=1
alter @q.xe.xs2.xl.xc.xq6.qnpn13g2[off]=1
alter @q.xe.xe2.xq1.qnpn13g2[off]=1
alter @q.xe.xe2.xq2.qnpn13g2[off]=1
alter @q.xe.xsb1.xc.xq1.qnpn13g2[off]=1
alter @q.xe.xsb1.xc.xq2.qnpn13g2[off]=1
alter @q.xe.xsb1.xc.xq3.qnpn13g2[off]=1
alter @q.xe.xsb1.xc.xq4.qnpn13g2[off]=1
alter @q.xe.xsb1.xc.xq5.qnpn13g2[off]=1
alter @q.xe.xsb1.xc.xq6.qnpn13g2[off]=1
alter @q.xe.xsb2.xc.xq1.qnpn13g2[off]=1
alter @q.xe.xsb2.xc.xq2.qnpn13g2[off]=1
alter @q.xe.xsb2.xc.xq3.qnpn13g2[off]=1
alter @q.xe.xsb2.xc.xq4.qnpn13g2[off]=1
alter @q.xe.xsb2.xc.xq5.qnpn13g2[off]=1
alter @q.xe.xsb2.xc.xq6.qnpn13g2[off]=1
alter @q.xe.xsb3.xc.xq1.qnpn13g2[off]=1
alter @q.xe.xsb3.xc.xq2.qnpn13g2[off]=1
alter @q.xe.xsb3.xc.xq3.qnpn13g2[off]=1
alter @q.xe.xsb3.xc.xq4.qnpn13g2[off]=1
alter @q.xe.xsb3.xc.xq5.qnpn13g2[off]=1
alter @q.xe.xsb3.xc.xq6.qnpn13g2[off]=1
alter @q.xe.xsb4.xc.xq1.qnpn13g2[off]=1
alter @q.xe.xsb4.xc.xq2.qnpn13g2[off]=1
alter @q.xe.xsb4.xc.xq3.qnpn13g2[off]=1
alter @q.xe.xsb4.xc.xq4.qnpn13g2[off]=1
alter @q.xe.xsb4.xc.xq5.qnpn13g2[off]=1
alter @q.xe.xsb4.xc.xq6.qnpn13g2[off]=1
alter @q.xe.xsb5.xc.xq1.qnpn13g2[off]=1
alter @q.xe.xsb5.xc.xq2.qnpn13g2[off]=1
alter @q.xe.xsb5.xc.xq3.qnpn13g2[off]=1
alter @q.xe.xsb5.xc.xq4.qnpn13g2[off]=1
alter @q.xe.xsb5.xc.xq5.qnpn13g2[off]=1
alter @q.xe.xsb5.xc.xq6.qnpn13g2[off]=1
alter @q.xe.xsa1.xc.xq1.qnpn13g2[off]=1
alter @q.xe.xsa1.xc.xq2.qnpn13g2[off]=1
alter @q.xe.xsa1.xc.xq3.qnpn13g2[off]=1
alter @q.xe.xsa1.xc.xq4.qnpn13g2[off]=1
alter @q.xe.xsa1.xc.xq5.qnpn13g2[off]=1
alter @q.xe.xsa1.xc.xq6.qnpn13g2[off]=1
alter @q.xe.xsa2.xc.xq1.qnpn13g2[off]=1
alter @q.xe.xsa2.xc.xq2.qnpn13g2[off]=1
alter @q.xe.xsa2.xc.xq3.qnpn13g2[off]=1
alter @q.xe.xsa2.xc.xq4.qnpn13g2[off]=1
alter @q.xe.xsa2.xc.xq5.qnpn13g2[off]=1
alter @q.xe.xsa2.xc.xq6.qnpn13g2[off]=1
alter @q.xe.xsa3.xc.xq1.qnpn13g2[off]=1
alter @q.xe.xsa3.xc.xq2.qnpn13g2[off]=1
alter @q.xe.xsa3.xc.xq3.qnpn13g2[off]=1
alter @q.xe.xsa3.xc.xq4.qnpn13g2[off]=1
alter @q.xe.xsa3.xc.xq5.qnpn13g2[off]=1
alter @q.xe.xsa3.xc.xq6.qnpn13g2[off]=1
alter @q.xe.xsa4.xc.xq1.qnpn13g2[off]=1
alter @q.xe.xsa4.xc.xq2.qnpn13g2[off]=1
alter @q.xe.xsa4.xc.xq3.qnpn13g2[off]=1
alter @q.xe.xsa4.xc.xq4.qnpn13g2[off]=1
alter @q.xe.xsa4.xc.xq5.qnpn13g2[off]=1
alter @q.xe.xsa4.xc.xq6.qnpn13g2[off]=1
alter @q.xe.xsa5.xc.xq1.qnpn13g2[off]=1
alter @q.xe.xsa5.xc.xq2.qnpn13g2[off]=1
alter @q.xe.xsa5.xc.xq3.qnpn13g2[off]=1
alter @q.xe.xsa5.xc.xq4.qnpn13g2[off]=1
alter @q.xe.xsa5.xc.xq5.qnpn13g2[off]=1
alter @q.xe.xsa5.xc.xq6.qnpn13g2[off]=1
alter @q.xe.xbw0.xq1.qnpn13g2[off]=1
alter @q.xe.xbw0.xq2.qnpn13g2[off]=1
alter @q.xe.xbw1.xq1.qnpn13g2[off]=1
alter @q.xe.xbw1.xq2.qnpn13g2[off]=1
alter @q.xe.xbw2.xq1.qnpn13g2[off]=1
alter @q.xe.xbw2.xq2.qnpn13g2[off]=1
alter @q.xo.xdb.xq1.qnpn13g2[off]=1
alter @q.xo.xdb.xq2.qnpn13g2[off]=1
alter @q.xo.xcb1.xq1.qnpn13g2[off]=1
alter @q.xo.xcb1.xq2.qnpn13g2[off]=1
alter @q.xo.xcb2.xq1.qnpn13g2[off]=1
alter @q.xo.xcb2.xq2.qnpn13g2[off]=1
alter @q.xo.xe8.xq1.qnpn13g2[off]=1
alter @q.xo.xe8.xq2.qnpn13g2[off]=1
alter @q.xo.xm1.xl.xc.xq1.qnpn13g2[off]=1
alter @q.xo.xm1.xl.xc.xq2.qnpn13g2[off]=1
alter @q.xo.xm1.xl.xc.xq3.qnpn13g2[off]=1
alter @q.xo.xm1.xl.xc.xq4.qnpn13g2[off]=1
alter @q.xo.xm1.xl.xc.xq5.qnpn13g2[off]=1
alter @q.xo.xm1.xl.xc.xq6.qnpn13g2[off]=1
alter @q.xo.xs1.xl.xc.xq1.qnpn13g2[off]=1
alter @q.xo.xs1.xl.xc.xq2.qnpn13g2[off]=1
alter @q.xo.xs1.xl.xc.xq3.qnpn13g2[off]=1
alter @q.xo.xs1.xl.xc.xq4.qnpn13g2[off]=1
alter @q.xo.xs1.xl.xc.xq5.qnpn13g2[off]=1
alter @q.xo.xs1.xl.xc.xq6.qnpn13g2[off]=1
alter @q.xo.xe4.xq1.qnpn13g2[off]=1
alter @q.xo.xe4.xq2.qnpn13g2[off]=1
alter @q.xo.xe4s.xq1.qnpn13g2[off]=1
alter @q.xo.xe4s.xq2.qnpn13g2[off]=1
alter @q.xo.xa1.xc.xq1.qnpn13g2[off]=1
alter @q.xo.xa1.xc.xq2.qnpn13g2[off]=1
alter @q.xo.xa1.xc.xq3.qnpn13g2[off]=1
alter @q.xo.xa1.xc.xq4.qnpn13g2[off]=1
alter @q.xo.xa1.xc.xq5.qnpn13g2[off]=1
alter @q.xo.xa1.xc.xq6.qnpn13g2[off]=1
alter @q.xo.xa2.xc.xq1.qnpn13g2[off]=1
alter @q.xo.xa2.xc.xq2.qnpn13g2[off]=1
alter @q.xo.xa2.xc.xq3.qnpn13g2[off]=1
alter @q.xo.xa2.xc.xq4.qnpn13g2[off]=1
alter @q.xo.xa2.xc.xq5.qnpn13g2[off]=1
alter @q.xo.xa2.xc.xq6.qnpn13g2[off]=1
alter @q.xo.xb1.xc.xq1.qnpn13g2[off]=1
alter @q.xo.xb1.xc.xq2.qnpn13g2[off]=1
alter @q.xo.xb1.xc.xq3.qnpn13g2[off]=1
alter @q.xo.xb1.xc.xq4.qnpn13g2[off]=1
alter @q.xo.xb1.xc.xq5.qnpn13g2[off]=1
alter @q.xo.xb1.xc.xq6.qnpn13g2[off]=1
alter @q.xo.xb2.xc.xq1.qnpn13g2[off]=1
alter @q.xo.xb2.xc.xq2.qnpn13g2[off]=1
alter @q.xo.xb2.xc.xq3.qnpn13g2[off]=1
alter @q.xo.xb2.xc.xq4.qnpn13g2[off]=1
alter @q.xo.xb2.xc.xq5.qnpn13g2[off]=1
alter @q.xo.xb2.xc.xq6.qnpn13g2[off]=1
alter @q.xo.xb3.xc.xq1.qnpn13g2[off]=1
alter @q.xo.xb3.xc.xq2.qnpn13g2[off]=1
alter @q.xo.xb3.xc.xq3.qnpn13g2[off]=1
alter @q.xo.xb3.xc.xq4.qnpn13g2[off]=1
alter @q.xo.xb3.xc.xq5.qnpn13g2[off]=1
alter @q.xo.xb3.xc.xq6.qnpn13g2[off]=1
alter @q.xo.xm2.xl.xc.xq1.qnpn13g2[off]=1
alter @q.xo.xm2.xl.xc.xq2.qnpn13g2[off]=1
alter @q.xo.xm2.xl.xc.xq3.qnpn13g2[off]=1
alter @q.xo.xm2.xl.xc.xq4.qnpn13g2[off]=1
alter @q.xo.xm2.xl.xc.xq5.qnpn13g2[off]=1
alter @q.xo.xm2.xl.xc.xq6.qnpn13g2[off]=1
alter @q.xo.xs2.xl.xc.xq1.qnpn13g2[off]=1
alter @q.xo.xs2.xl.xc.xq2.qnpn13g2[off]=1
alter @q.xo.xs2.xl.xc.xq3.qnpn13g2[off]=1
alter @q.xo.xs2.xl.xc.xq4.qnpn13g2[off]=1
alter @q.xo.xs2.xl.xc.xq5.qnpn13g2[off]=1
alter @q.xo.xs2.xl.xc.xq6.qnpn13g2[off]=1
alter @q.xo.xe2.xq1.qnpn13g2[off]=1
alter @q.xo.xe2.xq2.qnpn13g2[off]=1
alter @q.xo.xsb1.xc.xq1.qnpn13g2[off]=1
alter @q.xo.xsb1.xc.xq2.qnpn13g2[off]=1
alter @q.xo.xsb1.xc.xq3.qnpn13g2[off]=1
alter @q.xo.xsb1.xc.xq4.qnpn13g2[off]=1
alter @q.xo.xsb1.xc.xq5.qnpn13g2[off]=1
alter @q.xo.xsb1.xc.xq6.qnpn13g2[off]=1
alter @q.xo.xsb2.xc.xq1.qnpn13g2[off]=1
alter @q.xo.xsb2.xc.xq2.qnpn13g2[off]=1
alter @q.xo.xsb2.xc.xq3.qnpn13g2[off]=1
alter @q.xo.xsb2.xc.xq4.qnpn13g2[off]=1
alter @q.xo.xsb2.xc.xq5.qnpn13g2[off]=1
alter @q.xo.xsb2.xc.xq6.qnpn13g2[off]=1
alter @q.xo.xsb3.xc.xq1.qnpn13g2[off]=1
alter @q.xo.xsb3.xc.xq2.qnpn13g2[off]=1
alter @q.xo.xsb3.xc.xq3.qnpn13g2[off]=1
alter @q.xo.xsb3.xc.xq4.qnpn13g2[off]=1
alter @q.xo.xsb3.xc.xq5.qnpn13g2[off]=1
alter @q.xo.xsb3.xc.xq6.qnpn13g2[off]=1
alter @q.xo.xsb4.xc.xq1.qnpn13g2[off]=1
alter @q.xo.xsb4.xc.xq2.qnpn13g2[off]=1
alter @q.xo.xsb4.xc.xq3.qnpn13g2[off]=1
alter @q.xo.xsb4.xc.xq4.qnpn13g2[off]=1
alter @q.xo.xsb4.xc.xq5.qnpn13g2[off]=1
alter @q.xo.xsb4.xc.xq6.qnpn13g2[off]=1
alter @q.xo.xsb5.xc.xq1.qnpn13g2[off]=1
alter @q.xo.xsb5.xc.xq2.qnpn13g2[off]=1
alter @q.xo.xsb5.xc.xq3.qnpn13g2[off]=1
alter @q.xo.xsb5.xc.xq4.qnpn13g2[off]=1
alter @q.xo.xsb5.xc.xq5.qnpn13g2[off]=1
alter @q.xo.xsb5.xc.xq6.qnpn13g2[off]=1
alter @q.xo.xsa1.xc.xq1.qnpn13g2[off]=1
alter @q.xo.xsa1.xc.xq2.qnpn13g2[off]=1
alter @q.xo.xsa1.xc.xq3.qnpn13g2[off]=1
alter @q.xo.xsa1.xc.xq4.qnpn13g2[off]=1
alter @q.xo.xsa1.xc.xq5.qnpn13g2[off]=1
alter @q.xo.xsa1.xc.xq6.qnpn13g2[off]=1
alter @q.xo.xsa2.xc.xq1.qnpn13g2[off]=1
alter @q.xo.xsa2.xc.xq2.qnpn13g2[off]=1
alter @q.xo.xsa2.xc.xq3.qnpn13g2[off]=1
alter @q.xo.xsa2.xc.xq4.qnpn13g2[off]=1
alter @q.xo.xsa2.xc.xq5.qnpn13g2[off]=1
alter @q.xo.xsa2.xc.xq6.qnpn13g2[off]=1
alter @q.xo.xsa3.xc.xq1.qnpn13g2[off]=1
alter @q.xo.xsa3.xc.xq2.qnpn13g2[off]=1
alter @q.xo.xsa3.xc.xq3.qnpn13g2[off]=1
alter @q.xo.xsa3.xc.xq4.qnpn13g2[off]=1
alter @q.xo.xsa3.xc.xq5.qnpn13g2[off]=1
alter @q.xo.xsa3.xc.xq6.qnpn13g2[off]=1
alter @q.xo.xsa4.xc.xq1.qnpn13g2[off]=1
alter @q.xo.xsa4.xc.xq2.qnpn13g2[off]=1
alter @q.xo.xsa4.xc.xq3.qnpn13g2[off]=1
alter @q.xo.xsa4.xc.xq4.qnpn13g2[off]=1
alter @q.xo.xsa4.xc.xq5.qnpn13g2[off]=1
alter @q.xo.xsa4.xc.xq6.qnpn13g2[off]=1
alter @q.xo.xsa5.xc.xq1.qnpn13g2[off]=1
alter @q.xo.xsa5.xc.xq2.qnpn13g2[off]=1
alter @q.xo.xsa5.xc.xq3.qnpn13g2[off]=1
alter @q.xo.xsa5.xc.xq4.qnpn13g2[off]=1
alter @q.xo.xsa5.xc.xq5.qnpn13g2[off]=1
alter @q.xo.xsa5.xc.xq6.qnpn13g2[off]=1
alter @q.xo.xbw0.xq1.qnpn13g2[off]=1
alter @q.xo.xbw0.xq2.qnpn13g2[off]=1
alter @q.xo.xbw1.xq1.qnpn13g2[off]=1
alter @q.xo.xbw1.xq2.qnpn13g2[off]=1
alter @q.xo.xbw2.xq1.qnpn13g2[off]=1
alter @q.xo.xbw2.xq2.qnpn13g2[off]=1
tran 0.5p 30n 0 1p
write pair.raw
let ickwe = v(wke_p)-v(wke_n)
let iqe0 = v(qe0_p)-v(qe0_n)
let iqe1 = v(qe1_p)-v(qe1_n)
let iqe2 = v(qe2_p)-v(qe2_n)
let iqe3 = v(qe3_p)-v(qe3_n)
let ickwo = v(wko_p)-v(wko_n)
let iqo0 = v(qo0_p)-v(qo0_n)
let iqo1 = v(qo1_p)-v(qo1_n)
let iqo2 = v(qo2_p)-v(qo2_n)
let iqo3 = v(qo3_p)-v(qo3_n)
let idde = -i(vvcce)
let iddo = -i(vvcco)
set wr_singlescale
wrdata words_even.txt ickwe iqe0 iqe1 iqe2 iqe3
wrdata words_odd.txt ickwo iqo0 iqo1 iqo2 iqo3
meas tran ivcc_even avg idde from=18n to=30n
meas tran ivcc_odd avg iddo from=18n to=30n
.endc
.end
