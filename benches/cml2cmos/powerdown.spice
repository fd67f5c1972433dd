* cml2cmos power-down and start-up: the lane's sequence on three converters, one at each
* corner of the input window of docs/blocks.md (CML signals between blocks).
*   benches/common/kit.sh run benches/cml2cmos/powerdown.spice CORNER RUNDIR
*   build/bin/obrix-meas stress --devices RUNDIR/devices.txt --raw RUNDIR/stress.raw --prefix x1.
*   (and --prefix x2., --prefix x3., --prefix x4.)
* Input: a demultiplexer's output as the lane has it. While the lane is powered down the
* demultiplexer's tails are off and both of its outputs sit at vcc; here they stay at vcc
* until 20 ns, fall to the common mode by 30 ns (as a demultiplexer's outputs do while its
* tails come up with the bias: the first version of this deck stepped them in 50 ps, which
* no demultiplexer does, and drove Q3/Q4 to VCE 1.53 V at slow_cold on that step), then
* from 40 ns carry a 2 GHz CML clock (50 ps edges, through 100 ohm a side, the
* demultiplexer's load resistance):
*   x1 common mode vcc-0.45 V, 150 mV single-ended (the lowest input),
*   x2 common mode vcc-0.10 V, 400 mV single-ended (the highest input),
*   x3 common mode vcc-0.275 V, 275 mV single-ended (the middle).
* and a fourth converter as a word-clock converter of the lane sees its input: the
* demultiplexer's word-clock stage is biased while its dividers are held in reset, so its
* outputs split as the bias comes up: x4's in_p stays at vcc and in_n falls to vcc-0.25 V
* from 5 to 10 ns (with en, sooner than the bias itself: the pessimistic case for the
* handover of step 7); from 40 ns it carries the clock at common mode vcc-0.125 V, 250 mV.
* Bias: the lane's bias block (en low at the operating point, rising at 5 ns, 50 ps edge,
* 100 ohm). Load: the ck inputs of four deser8 (about 10 fF each, estimated) and 30 fF
* of wire on each out.
* Prints the tails' nodes before en rises and at 59 ns, and writes devices.txt and
* stress.raw for obrix-meas stress.
.include header.spice
.include cells/bias.spice
.include cells/cml2cmos.spice
.include benches/bias/bias_lane.spice
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
ven ens 0 pwl(0 0 5n 0 5.05n {vdd})
ren ens en 100
xbias ib1 ib2 ib3 u3 u4 en vcc vdd 0 bias_lane
.param c1=0.45 s1=0.15 c2=0.10 s2=0.40 c3=0.275 s3=0.275
v1p s1p 0 pwl(0 {vcc} 20n {vcc} 30n {vcc-c1} 40n {vcc-c1} 40.05n {vcc-c1+s1/2} 40.25n {vcc-c1+s1/2} 40.3n {vcc-c1-s1/2} 40.5n {vcc-c1-s1/2} 40.55n {vcc-c1+s1/2}) r=40.05n
v1n s1n 0 pwl(0 {vcc} 20n {vcc} 30n {vcc-c1} 40n {vcc-c1} 40.05n {vcc-c1-s1/2} 40.25n {vcc-c1-s1/2} 40.3n {vcc-c1+s1/2} 40.5n {vcc-c1+s1/2} 40.55n {vcc-c1-s1/2}) r=40.05n
v2p s2p 0 pwl(0 {vcc} 20n {vcc} 30n {vcc-c2} 40n {vcc-c2} 40.05n {vcc-c2+s2/2} 40.25n {vcc-c2+s2/2} 40.3n {vcc-c2-s2/2} 40.5n {vcc-c2-s2/2} 40.55n {vcc-c2+s2/2}) r=40.05n
v2n s2n 0 pwl(0 {vcc} 20n {vcc} 30n {vcc-c2} 40n {vcc-c2} 40.05n {vcc-c2-s2/2} 40.25n {vcc-c2-s2/2} 40.3n {vcc-c2+s2/2} 40.5n {vcc-c2+s2/2} 40.55n {vcc-c2-s2/2}) r=40.05n
v3p s3p 0 pwl(0 {vcc} 20n {vcc} 30n {vcc-c3} 40n {vcc-c3} 40.05n {vcc-c3+s3/2} 40.25n {vcc-c3+s3/2} 40.3n {vcc-c3-s3/2} 40.5n {vcc-c3-s3/2} 40.55n {vcc-c3+s3/2}) r=40.05n
v3n s3n 0 pwl(0 {vcc} 20n {vcc} 30n {vcc-c3} 40n {vcc-c3} 40.05n {vcc-c3-s3/2} 40.25n {vcc-c3-s3/2} 40.3n {vcc-c3+s3/2} 40.5n {vcc-c3+s3/2} 40.55n {vcc-c3-s3/2}) r=40.05n
v4p s4p 0 pwl(0 {vcc} 40n {vcc} 40.05n {vcc-0.25} 40.25n {vcc-0.25} 40.3n {vcc} 40.5n {vcc}) r=40n
v4n s4n 0 pwl(0 {vcc} 5n {vcc} 10n {vcc-0.25} 40n {vcc-0.25} 40.05n {vcc} 40.25n {vcc} 40.3n {vcc-0.25} 40.5n {vcc-0.25}) r=40n
r4p s4p i4p 100
r4n s4n i4n 100
r1p s1p i1p 100
r1n s1n i1n 100
r2p s2p i2p 100
r2n s2n i2n 100
r3p s3p i3p 100
r3n s3n i3n 100
x1 i1p i1n o1 ib1 vcc vdd 0 cml2cmos
x2 i2p i2n o2 ib2 vcc vdd 0 cml2cmos
x3 i3p i3n o3 ib3 vcc vdd 0 cml2cmos
x4 i4p i4n o4 u3 vcc vdd 0 cml2cmos
cl1 o1 0 70f
cl2 o2 0 70f
cl3 o3 0 70f
cl4 o4 0 70f
.control
listing e > devices.txt
op
echo "cml2cmos_pd (en low) e1p=$&v(x1.e1p) t1=$&v(x1.t1) fp=$&v(x1.fp) vtop=$&v(x1.vtop) o3=$&v(x1.o3) o3b=$&v(x1.o3b) out=$&v(o1)"
tran 2p 60n 0 10p
write stress.raw
meas tran x1t1 find v(x1.t1) at=59n
meas tran x2t1 find v(x2.t1) at=59n
meas tran x1fp find v(x1.fp) at=59n
meas tran x2fp find v(x2.fp) at=59n
meas tran o1pp pp v(o1) from=55n to=60n
meas tran o2pp pp v(o2) from=55n to=60n
meas tran o3pp pp v(o3) from=55n to=60n
meas tran o4pp pp v(o4) from=55n to=60n
echo "cml2cmos_on x1: t1=$&x1t1 fp=$&x1fp x2: t1=$&x2t1 fp=$&x2fp out swings: $&o1pp $&o2pp $&o3pp $&o4pp"
.endc
.end
