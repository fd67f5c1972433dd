* cml2cmos word-clock bench: one converter driven as the lane drives a word-clock converter
* (xcwde .. xcweo of levels/lane.spice), with the lane's clocked-run solver settings.
*
* Run: benches/common/kit.sh run benches/cml2cmos/wordclk.spice CORNER RUNDIR
*      build/bin/obrix-meas stress --devices RUNDIR/devices.txt --raw RUNDIR/stress.raw --prefix x1.
* Why: the lane's clocked run at fast stopped with "Timestep too small" in an npn13G2 of a
*   word-clock converter (xlane.xcweo.xq6); this deck puts one such converter in the lane's
*   conditions at a small fraction of the lane's cost. It did not reproduce the stop (note
*   "cml2cmos: the lane's clocked run at fast stopped in a word-clock converter").
* Driver: the demultiplexer's word-clock output stage itself (cml_demux4_buf m=4 lr=7.83u
*   lt=15.2u cw=3f, as xbw2 of cells/cml_demux4.spice), its mirror diode (w=1u l=0.5u m=2,
*   294 fF, as the demultiplexer's xmref and xcib) fed by the lane's bias block. Its input
*   (xbw1's output in the lane: 2.1 kohm loads, 0.21 V) is a pair of PWL sources at vcc and
*   vcc-0.21 V with 50 ps edges: held apart until 2.7 ns, as the dividers' reset holds the
*   word clock in the lane's clocked run (rst falls at T_RST = 2.7 ns there), then a 2 GHz
*   clock. Between driver and converter the lane's wire, 15 fF a side.
* Bias: the lane's bias block with en high from the operating point (the lane's clocked run).
* Load: four deser8 ck inputs (9 fF each, estimated) and 30 fF of wire: 66 fF on out.
* Solver: as the lane's clocked run (benches/lane/run.sh): KLU, rshunt 1e10, TSTEP 1 ps,
*   TMAX 5 ps, 30 ns. The operating point by ngspice's Newton with its gmin or source
*   stepping (the log says which), every HBT marked off first (why: the header of
*   benches/common/hbt_off.awk): without the marks it fell back to the transient operating
*   point at fast, which the lane bench refuses.
* Prints: tend (the time the transient reached: 3e-08 if it completed), the delays and duty
*   cycle of out from 20 ns, the extremes of vc1, vtop and vq over 3 to 30 ns and their
*   peak to peak over 20 to 30 ns, the average vcc current (the driver stage's included),
*   the largest VBC of Q1 to Q6 and VCE of Q5/Q6 over 3 to 30 ns; writes devices.txt and
*   stress.raw for obrix-meas stress.
.include header.spice
.include cells/bias.spice
.include cells/cml2cmos.spice
.include cells/cml_demux4.spice
.include benches/bias/bias_lane.spice
.option klu rshunt=1e10
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 100
xbias ib1 ib2 ib3 u3 u4 en vcc vdd 0 bias_lane
* the bias block's outputs that nothing here uses, each loaded as a block's pin
xl3 ib3 0 bias_lane_load
xl4 u3 0 bias_lane_load
xl5 u4 0 bias_lane_load
* the demultiplexer's bias line and its word-clock output stage
xmref ib2 ib2 0 0 sg13_lv_nmos w=1u l=0.5u m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcib ib2 0 cap_cmim w=14u l=14u
.param sw=0.21 t0=2.7n
vw1p w1p 0 pwl(0 {vcc-sw} {t0} {vcc-sw} {t0+50p} {vcc} {t0+250p} {vcc} {t0+300p} {vcc-sw}
+ {t0+500p} {vcc-sw}) r={t0}
vw1n w1n 0 pwl(0 {vcc} {t0} {vcc} {t0+50p} {vcc-sw} {t0+250p} {vcc-sw} {t0+300p} {vcc}
+ {t0+500p} {vcc}) r={t0}
xbw2 w1p w1n ckp ckn ib2 vcc vdd 0 cml_demux4_buf m=4 lr=7.83u lt=15.2u cw=3f
cwp ckp 0 15f
cwn ckn 0 15f
x1 ckp ckn out ib1 vcc vdd 0 cml2cmos
cl out 0 66f
.control
set wr_singlescale
option numdgt=10
listing e > devices.txt
alter @q.xbw2.xq1.qnpn13g2[off]=1
alter @q.xbw2.xq2.qnpn13g2[off]=1
alter @q.x1.xq1.qnpn13g2[off]=1
alter @q.x1.xq2.qnpn13g2[off]=1
alter @q.x1.xq3.qnpn13g2[off]=1
alter @q.x1.xq4.qnpn13g2[off]=1
alter @q.x1.xq5.qnpn13g2[off]=1
alter @q.x1.xq6.qnpn13g2[off]=1
tran 1p 30n 0 5p
write stress.raw
let tend = time[length(time)-1]
print tend
let vh = 0.5*v(vdd)[0]
let vd = v(ckp)-v(ckn)
let tin = -1
let tinf = -1
let tor = -1
let tof = -1
let th1 = -1
let th2 = -1
let th3 = -1
meas tran tin when vd=0 rise=1 td=20n
meas tran tinf when vd=0 fall=1 td=20n
meas tran tor when v(out)=$&vh rise=1 td=$&tin
meas tran tof when v(out)=$&vh fall=1 td=$&tinf
meas tran th1 when v(out)=$&vh rise=1 td=20n
meas tran th2 when v(out)=$&vh fall=1 td=$&th1
meas tran th3 when v(out)=$&vh rise=1 td=$&th2
let dr = tor - tin
let df = tof - tinf
let duty = (th2-th1)/(th3-th1)
print dr df duty
meas tran vc1max max v(x1.vc1) from=3n to=30n
meas tran vc1min min v(x1.vc1) from=3n to=30n
meas tran vtopmax max v(x1.vtop) from=3n to=30n
meas tran vtopmin min v(x1.vtop) from=3n to=30n
meas tran vqmax max v(x1.vq) from=3n to=30n
meas tran vqmin min v(x1.vq) from=3n to=30n
print vc1max vc1min vtopmax vtopmin vqmax vqmin
meas tran vc1pp pp v(x1.vc1) from=20n to=30n
meas tran vtoppp pp v(x1.vtop) from=20n to=30n
meas tran vqpp pp v(x1.vq) from=20n to=30n
print vc1pp vtoppp vqpp
meas tran ivcc avg i(vvcc) from=20n to=30n
print ivcc
let vbc1 = v(ckp)-v(x1.vc1)
let vbc2 = v(ckn)-v(x1.vc1)
let vbc3 = v(x1.e1p)-v(x1.c3)
let vbc4 = v(x1.e1n)-v(x1.c4)
meas tran vbc1max max vbc1 from=3n to=30n
meas tran vbc2max max vbc2 from=3n to=30n
meas tran vbc3max max vbc3 from=3n to=30n
meas tran vbc4max max vbc4 from=3n to=30n
let vbc5 = v(x1.c4)-v(x1.vq)
let vbc6 = v(x1.c3)-v(x1.vq)
let vce5 = v(x1.vq)-v(x1.fp)
let vce6 = v(x1.vq)-v(x1.fn)
meas tran vbc5max max vbc5 from=3n to=30n
meas tran vbc6max max vbc6 from=3n to=30n
meas tran vce5max max vce5 from=3n to=30n
meas tran vce6max max vce6 from=3n to=30n
print vbc1max vbc2max vbc3max vbc4max vbc5max vbc6max vce5max vce6max
.endc
.end
