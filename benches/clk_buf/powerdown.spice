* clk_buf power-down and start-up: the lane's sequence on a receiver and a driver.
*   benches/common/kit.sh run benches/clk_buf/powerdown.spice CORNER RUNDIR
*   build/bin/obrix-meas stress --devices RUNDIR/devices.txt --raw RUNDIR/stress.raw --prefix xa.
*   (and --prefix xb.)
* Buffer a is a receiver on the bench I clock (iq_clocks.spice: common mode vcc-0.3 V,
* 300 mV single-ended, running from t = 0); buffer b takes buffer a's outputs, as a driver
* takes a powered-down interpolator's outputs (both at vcc while the tails are off), and
* drives the heaviest clock load of the lane (160 fF a side, clk_buf_tb.spice).
* The transient's initial point is the DC state with the bias block's en low (every ibias
* at zero current); en rises at 5 ns (50 ps edge, 100 ohm), the bias settles, and the run
* goes on to 150 ns. Prints the nodes of the tails before en rises and at 149 ns, and
* writes devices.txt and stress.raw for obrix-meas stress.
.include header.spice
.include cells/bias.spice
.include cells/clk_buf.spice
.include benches/clk_buf/iq_clocks.spice
.include benches/bias/bias_lane.spice
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
ven ens 0 pwl(0 0 5n 0 5.05n {vdd})
ren ens en 100
xbias iba ibb u2 u3 u4 en vcc vdd 0 bias_lane
xclk i_p i_n q_p q_n bench_iq_clocks vcm={vcc-0.3}
rq1 q_p 0 1meg
rq2 q_n 0 1meg
xa i_p i_n a_p a_n iba vcc 0 clk_buf
cwap a_p 0 40f
cwan a_n 0 40f
xb a_p a_n o_p o_n ibb vcc 0 clk_buf
clp o_p 0 160f
cln o_n 0 160f
.control
listing e > devices.txt
op
echo "clk_buf_pd (en low) a: e1=$&v(xa.e1) t1=$&v(xa.t1) e2=$&v(xa.e2) t2=$&v(xa.t2) b: e1=$&v(xb.e1) t1=$&v(xb.t1) e2=$&v(xb.e2) t2=$&v(xb.t2) vg=$&v(xb.vg)"
tran 1p 150n 0 5p
write stress.raw
meas tran ae2 find v(xa.e2) at=149n
meas tran at2 find v(xa.t2) at=149n
meas tran be1 find v(xb.e1) at=149n
meas tran bt1 find v(xb.t1) at=149n
meas tran be2 find v(xb.e2) at=149n
meas tran bt2 find v(xb.t2) at=149n
meas tran bswing pp v(o_p) from=148n to=150n
echo "clk_buf_on a: e2=$&ae2 t2=$&at2 b: e1=$&be1 t1=$&bt1 e2=$&be2 t2=$&bt2 swing=$&bswing"
.endc
.end
