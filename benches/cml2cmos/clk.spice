* cml2cmos bench: 2 GHz CML clock in, CMOS clock out (duty cycle, delay, edges, currents)
*
* Run: benches/common/kit.sh run benches/cml2cmos/clk.spice CORNER RUNDIR
*      python3 benches/cml2cmos/limits.py --devices RUNDIR/devices.txt --raw RUNDIR/clk_K.raw
*        --prefix x1.   (K = 1 .. 5, one raw file a case; every device limit of the cell)
* Source: the word clock of a cml_demux4 as the lane has it (its output stage xbw2: rppd loads
*   of w=2u l=7.83u to vcc, one to each side, switched by its tail): here a differential
*   2 GHz clock of exactly 50 % duty, 50 ps linear edges, each side a PWL source through the
*   same rppd (w=2u l=7.83u, 1.05 kohm at typ), with the lane's 15 fF of wire a side
*   (levels/lane.spice). Five input cases at the corners and the middle of the converter's
*   input contract (cells/cml2cmos.spice, Ports): high level vcc+hi, low level vcc+hi-sw, with
*   (hi, sw) = (+0.01, 0.26), (+0.01, 0.18), (-0.01, 0.26), (-0.01, 0.18) and (0, 0.22) V.
* Bias: ibias fed from an ideal current source of 1 V / R, R an rppd of 10 kohm nominal,
*   so 100 uA at typ that follows the resistor corner as the bias block's reference does.
* Load: the converter of a group clock drives four deser8 ck inputs and 30 fF of wire
*   (levels/deser.spice): here one real deser8 (its ck input), three estimated deser8 ck
*   inputs of 10 fF each (its first inverter, 1.5u/3u; 9 fF measured at typ as the charge
*   of one full rising edge) and 30 fF of wire.
* A measure that fails leaves its sentinel -1, which shows in the printout.
* Prints per case: delay rise/fall (differential input crossing to out at vdd/2), duty
*   cycle of out, rise and fall 20-80%, average vcc and vdd currents, and the largest
*   HBT VCE and VBC and NMOS sink Vds seen in the run (Q1, Q3/Q4 and Q5 of the cell); writes
*   devices.txt (`listing e`) and clk_K.raw for the limits of every device.
.include header.spice
.include cells/cml2cmos.spice
.include cells/deser8.spice
.param hi=0 sw=0.22 tr=50p
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vrb rbp 0 1
xrb rbp rbm 0 rppd w=2u l=76.9u b=0
vsense rbm 0 0
fib 0 ibias vsense 1
vip sp 0 pulse({vcc+hi-sw} {vcc+hi} 200p {tr} {tr} {250p-tr} 500p)
vin sn 0 pulse({vcc+hi} {vcc+hi-sw} 200p {tr} {tr} {250p-tr} 500p)
* the demultiplexer's word-clock loads (w=2u l=7.83u) as the source impedance, and the wire
xrsp sp inp 0 rppd w=2u l=7.83u b=0
xrsn sn inn 0 rppd w=2u l=7.83u b=0
cwip inp 0 15f
cwin inn 0 15f
x1 inp inn out ibias vcc vdd 0 cml2cmos
* load: wire estimate, one real deser8 ck input, three estimated ones
cwire out 0 30f
cdeser3 out 0 30f
xl dl out vddl q0 q1 q2 q3 q4 q5 q6 q7 ckw vddl 0 deser8
* the load deser8 is powered up in the transient (a plain operating point of the two
* together did not converge at some corners)
vvddl vddl 0 pwl(0 0 100p 0 300p {vdd})
vdl dl 0 0
.tran 5p 8n
.control
set filetype=binary
listing e > devices.txt
set his = ( 0.01 0.01 -0.01 -0.01 0 )
set sws = ( 0.26 0.18 0.26 0.18 0.22 )
foreach k 1 2 3 4 5
  alterparam hi = $his[$k]
  alterparam sw = $sws[$k]
  reset
  tran 5p 8n
  write clk_{$k}.raw
  let tin = -1
  let tinf = -1
  let tor = -1
  let tof = -1
  let tr2 = -1
  let tr8 = -1
  let tf8 = -1
  let tf2 = -1
  let th1 = -1
  let th2 = -1
  let th3 = -1
  let ivcc = -1
  let ivdd = -1
  let vh = 0.5*v(vdd)[0]
  let v2 = 0.2*v(vdd)[0]
  let v8 = 0.8*v(vdd)[0]
  let vd = v(inp)-v(inn)
  meas tran tin when vd=0 rise=10
  meas tran tinf when vd=0 fall=10
  meas tran tor when v(out)=$&vh rise=1 td=$&tin
  meas tran tof when v(out)=$&vh fall=1 td=$&tinf
  meas tran tr2 when v(out)=$&v2 rise=1 td=$&tin
  meas tran tr8 when v(out)=$&v8 rise=1 td=$&tin
  meas tran tf8 when v(out)=$&v8 fall=1 td=$&tinf
  meas tran tf2 when v(out)=$&v2 fall=1 td=$&tinf
  let dr = tor - tin
  let df = tof - tinf
  let t20 = tr8 - tr2
  let f20 = tf2 - tf8
  meas tran th1 when v(out)=$&vh rise=10
  meas tran th2 when v(out)=$&vh fall=1 td=$&th1
  meas tran th3 when v(out)=$&vh rise=1 td=$&th2
  let duty = (th2-th1)/(th3-th1)
  let per = th3 - th1
  meas tran ivcc avg i(vvcc) from=4n to=8n
  meas tran ivdd avg i(vvdd) from=4n to=8n
  let vce1 = v(x1.vc1)-v(x1.e1n)
  let vce3 = v(x1.c3)-v(x1.t1)
  let vce4 = v(x1.c4)-v(x1.t1)
  let vbc3 = v(x1.e1p)-v(x1.c3)
  let vbc4 = v(x1.e1n)-v(x1.c4)
  meas tran vce1max max vce1 from=1n to=8n
  meas tran vce3max max vce3 from=1n to=8n
  meas tran vce4max max vce4 from=1n to=8n
  meas tran vbc3max max vbc3 from=1n to=8n
  meas tran vbc4max max vbc4 from=1n to=8n
  let vbc1 = v(inp)-v(x1.vc1)
  let vbc5 = v(x1.c4)-v(x1.vq)
  let vce5 = v(x1.vq)-v(x1.fp)
  meas tran vbc1max max vbc1 from=1n to=8n
  meas tran vbc5max max vbc5 from=1n to=8n
  meas tran vce5max max vce5 from=1n to=8n
  meas tran vds1max max v(x1.s1p) from=1n to=8n
  meas tran vdstmin min v(x1.t1) from=1n to=8n
  meas tran vdst2min min v(x1.t2) from=1n to=8n
  echo "case $k: high level vcc+($his[$k]), swing $sws[$k]"
  print dr df t20 f20 duty per
  print ivcc ivdd
  print vce1max vce3max vce4max vbc3max vbc4max vds1max vdstmin vdst2min
  print vbc1max vbc5max vce5max
end
.endc
.end
