* cml_demux4 driven by the real cml_sampler: PRBS7 into the sampler, its q into the demux (tran_sampler.spice)
* The sampler and the demux share one ck (one source, 50 ohm per side). The sampler's d is an 8 Gb/s
* PRBS7 whose bits change half a period (62.5 ps) after the rising ck crossings, so the sampler
* captures each bit in its middle and launches it on q at its own clock-to-q delay.
* Sampler trim at code 32 (trim5 at vdd, the others at vss); each block's ibias gets 100 uA.
* Writes words.txt for check_words.py (its --tl does not apply: latency is then from the
* sampler's input; columns 8 to 10 are d_p-d_n, ck_p-ck_n and d_p at the demux) and the
* demux's vcc current.
*
* include -------------------------------------------------------------------
.include header.spice
.include cells/cml_demux4.spice
.include cells/cml_sampler.spice
*
* parameters ----------------------------------------------------------------
* tl: change of the sampler's d after the rising ck crossing (half a period: mid-bit sampling)
* dhi/dsw: the sampler's d high level below vcc and single-ended swing (50 ohm source)
* ckhi/cksw: ck high level below vcc and single-ended swing (CML clock buffer)
.param tl=62.5p dhi=0.05 dsw=0.3 ckhi=0.05 cksw=0.3
.param tck0=100p
*
* force ---------------------------------------------------------------------
vvcc vcc 0 {vcc}
* the sampler has a vcc source of its own, so that i(vvcc) is the demux's alone
vvccs vccs 0 {vcc}
vvdd vdd 0 {vdd}
vvss vss 0 0
* ibias: 100 uA sourced into the port, as one output of the bias block does
iib vdd ibias 100u
* rst: the logic's CMOS reset, high through the operating point, released at 0.3 ns
* (50 ps edge, 200 ohm of driver)
vrst rst_s 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)
rrst rst_s rst 200
iibs vdd ibias_s 100u
* ck: 8 GHz, 30 ps edges, rising ck_p crossing at tck0 + k*125 ps, 50 ohm per side
vckp ckp_s 0 pulse({vcc-ckhi-cksw} {vcc-ckhi} {tck0-15p} 30p 30p 32.5p 125p)
vckn ckn_s 0 pulse({vcc-ckhi} {vcc-ckhi-cksw} {tck0-15p} 30p 30p 32.5p 125p)
rckp ckp_s ck_p 50
rckn ckn_s ck_n 50
* sampler d: PRBS7 at 8 Gb/s, 20 ps edges, midpoint of each change tl after the rising ck
* crossing, 50 ohm per side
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
rdp dp_s sd_p 50
rdn dn_s sd_n 50
*
* DUT -----------------------------------------------------------------------
* the driver: cml_sampler at trim code 32, its q on the demux's d (estimated 10 fF of wire a side)
xsamp sd_p sd_n ck_p ck_n vss vss vss vss vss vdd d_p d_n ibias_s vccs vdd vss cml_sampler
cwdp d_p 0 10f
cwdn d_n 0 10f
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
* the sampler's own benches set rshunt for its operating point; 1e10 ohm to ground is harmless
.options rshunt=1e10
.control
tran 0.5p 36n 0 1p
let ickw = v(ckw_p)-v(ckw_n)
let iq0 = v(q0_p)-v(q0_n)
let iq1 = v(q1_p)-v(q1_n)
let iq2 = v(q2_p)-v(q2_n)
let iq3 = v(q3_p)-v(q3_n)
let idd = -i(vvcc)
set wr_singlescale
let idin = v(d_p)-v(d_n)
let ick = v(ck_p)-v(ck_n)
let vdp = v(d_p)
wrdata words.txt ickw iq0 iq1 iq2 iq3 idd idin ick vdp
meas tran ivcc avg idd from=4n to=36n
let ids = -i(vvccs)
meas tran ivcc_sampler avg ids from=4n to=36n
.endc
.end
