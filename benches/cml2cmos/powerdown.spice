* cml2cmos power-down and start-up: the lane's sequence on four converters, each driven as a
* cml_demux4 output drives it in every state (the input contract of cells/cml2cmos.spice,
* Ports).
*   benches/common/kit.sh run benches/cml2cmos/powerdown.spice CORNER RUNDIR
*   python3 benches/cml2cmos/limits.py --devices RUNDIR/devices.txt --raw RUNDIR/stress.raw
*     --prefix x1. --window pd:0:5n --window startup:5n:40n --window release:40n:45n
*     --window run:45n:60n            (and --prefix x2., x3., x4.)
*   build/bin/obrix-meas stress --devices RUNDIR/devices.txt --raw RUNDIR/stress.raw --prefix x1.
* Input: the demultiplexer's outputs as the lane has them (its own decks in benches/cml_demux4
* at typ, slow, slow_cold and fast, schematic, 2026-12-21; docs/runs/cml2cmos.md, "The input
* contract"). In power-down (ibias at zero, en low) its tails carry no current and every
* output sits at vcc (within 2.2 mV: pd_op.spice); while the bias comes up its dividers are
* held in reset (rst high, the clocks still, the lane's settle run), its data latches carry no
* current and q0..q3 stay at vcc (within 2.2 mV: tran_settle.spice), but its word-clock stage
* is biased and ckw splits: ckw_p falls 0.19 to 0.22 V under vcc with ckw_n at vcc
* (tran_settle.spice; 0.21 to 0.24 V with the dividers clocked in reset,
* tran_startup.spice). At the release every output carries CML levels (a high level within
* 10 mV of vcc and up to 6.6 mV over it on the edges, a low level 0.19 to 0.23 V under it:
* tran_prbs.spice and tran_startup.spice). Here, each side a PWL source through the
* demultiplexer's own output load (rppd w=2u, l=10.5u for q0..q3, 7.83u for ckw) and the
* lane's 15 fF of wire:
*   x1, x2, x3: data converters. Both inputs at vcc until 40 ns (power-down, then the reset
*     while the bias comes up); from 40 ns, the release, a 2 GHz CML clock (50 ps edges):
*     x1 high level vcc+0.01 V, swing 0.26 V (the highest level, the largest swing);
*     x2 high level vcc-0.01 V, swing 0.18 V (the lowest level, the smallest swing);
*     x3 high level vcc, swing 0.22 V (the middle).
*   x4: a word-clock converter. in_n stays at vcc; in_p falls to vcc-0.26 V from 5 to 10 ns
*     (with en, sooner than the bias itself: the pessimistic case for the handover of step
*     7); from 40 ns the clock at high level vcc+0.01 V and swing 0.26 V, its first edge
*     in_p rising.
* Bias: the lane's bias block (en low at the operating point, rising at 5 ns, 50 ps edge,
* 100 ohm). Load: the ck inputs of four deser8 (about 10 fF each, estimated) and 30 fF
* of wire on each out.
* Prints the tails' nodes before en rises and at 59 ns, and writes devices.txt and
* stress.raw for the limits (limits.py: each state; obrix-meas stress: the whole run).
.include header.spice
.include cells/bias.spice
.include cells/cml2cmos.spice
.include benches/bias/bias_lane.spice
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
ven ens 0 pwl(0 0 5n 0 5.05n {vdd})
ren ens en 100
xbias ib1 ib2 ib3 u3 u4 en vcc vdd 0 bias_lane
.param h1=0.01 s1=0.26 h2=-0.01 s2=0.18 h3=0 s3=0.22 h4=0.01 s4=0.26 sp4=0.26
v1p s1p 0 pwl(0 {vcc} 40n {vcc} 40.05n {vcc+h1} 40.25n {vcc+h1} 40.3n {vcc+h1-s1} 40.5n {vcc+h1-s1} 40.55n {vcc+h1}) r=40.05n
v1n s1n 0 pwl(0 {vcc} 40n {vcc} 40.05n {vcc+h1-s1} 40.25n {vcc+h1-s1} 40.3n {vcc+h1} 40.5n {vcc+h1} 40.55n {vcc+h1-s1}) r=40.05n
v2p s2p 0 pwl(0 {vcc} 40n {vcc} 40.05n {vcc+h2} 40.25n {vcc+h2} 40.3n {vcc+h2-s2} 40.5n {vcc+h2-s2} 40.55n {vcc+h2}) r=40.05n
v2n s2n 0 pwl(0 {vcc} 40n {vcc} 40.05n {vcc+h2-s2} 40.25n {vcc+h2-s2} 40.3n {vcc+h2} 40.5n {vcc+h2} 40.55n {vcc+h2-s2}) r=40.05n
v3p s3p 0 pwl(0 {vcc} 40n {vcc} 40.05n {vcc+h3} 40.25n {vcc+h3} 40.3n {vcc+h3-s3} 40.5n {vcc+h3-s3} 40.55n {vcc+h3}) r=40.05n
v3n s3n 0 pwl(0 {vcc} 40n {vcc} 40.05n {vcc+h3-s3} 40.25n {vcc+h3-s3} 40.3n {vcc+h3} 40.5n {vcc+h3} 40.55n {vcc+h3-s3}) r=40.05n
v4p s4p 0 pwl(0 {vcc} 5n {vcc} 10n {vcc-sp4} 40n {vcc-sp4} 40.05n {vcc+h4} 40.25n {vcc+h4} 40.3n {vcc+h4-s4} 40.5n {vcc+h4-s4} 40.55n {vcc+h4}) r=40.05n
v4n s4n 0 pwl(0 {vcc} 40n {vcc} 40.05n {vcc+h4-s4} 40.25n {vcc+h4-s4} 40.3n {vcc+h4} 40.5n {vcc+h4} 40.55n {vcc+h4-s4}) r=40.05n
* source impedance: the demultiplexer's output loads (q0..q3: w=2u l=10.5u; ckw: l=7.83u),
* and the lane's 15 fF of wire a side
xr1p s1p i1p 0 rppd w=2u l=10.5u b=0
xr1n s1n i1n 0 rppd w=2u l=10.5u b=0
xr2p s2p i2p 0 rppd w=2u l=10.5u b=0
xr2n s2n i2n 0 rppd w=2u l=10.5u b=0
xr3p s3p i3p 0 rppd w=2u l=10.5u b=0
xr3n s3n i3n 0 rppd w=2u l=10.5u b=0
xr4p s4p i4p 0 rppd w=2u l=7.83u b=0
xr4n s4n i4n 0 rppd w=2u l=7.83u b=0
cw1p i1p 0 15f
cw1n i1n 0 15f
cw2p i2p 0 15f
cw2n i2n 0 15f
cw3p i3p 0 15f
cw3n i3n 0 15f
cw4p i4p 0 15f
cw4n i4n 0 15f
x1 i1p i1n o1 ib1 vcc vdd 0 cml2cmos
x2 i2p i2n o2 ib2 vcc vdd 0 cml2cmos
x3 i3p i3n o3 ib3 vcc vdd 0 cml2cmos
x4 i4p i4n o4 u3 vcc vdd 0 cml2cmos
cl1 o1 0 70f
cl2 o2 0 70f
cl3 o3 0 70f
cl4 o4 0 70f
.control
set filetype=binary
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
