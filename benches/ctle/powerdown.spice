* ctle power-down and start-up: the lane's sequence on the ctle (and rx_term ahead of it).
*   benches/common/kit.sh run benches/ctle/powerdown.spice CORNER RUNDIR
*   build/bin/obrix-meas stress --devices RUNDIR/devices.txt --raw RUNDIR/stress.raw --prefix xdut.
* The transient's initial point is the DC state with the bias block's en low (every ibias
* at zero current); en rises at 5 ns (50 ps edge, 100 ohm), the bias settles, and from
* 60 ns (the bias and the ctle's mirror settle in about 30 ns) the transmitter's pattern
* comes through the channel until 64 ns. Largest step 5 ps: with 20 ps the run stopped
* at fast in the pattern with 'timestep too small' in stage 2's npn13G2 (the kit's known failure of
* docs/notes/ctle-timestep.md).
* Drive: rx_term, as in the lane. Load: see below. Boost code 7 (switches on).
* Prints the operating points before and after en rises and the tail currents, and
* writes devices.txt (ngspice's flattened netlist) and stress.raw (every node over the
* run) for obrix-meas stress.
.include header.spice
.include cells/bias.spice
.include cells/rx_term.spice
.include cells/ctle.spice
.include benches/bias/bias_lane.spice
.include benches/parts/tx.spice
.include benches/parts/channel.spice
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
ven ens 0 pwl(0 0 5n 0 5.05n {vdd})
ren ens en 100
xbias ibias is0 is1 is2 is3 en vcc vdd 0 bias_lane
vcal cal 0 0
* transmitter (benches/parts/tx.spice) and the lane's channel (benches/parts/channel.spice):
* from 60 ns, four ones and four zeros at 16 Gb/s (62.5 ps a bit), 20 ps edges, 1.6 V
* open-circuit differential (800 mVppd into 100 ohm)
* (idle, 0 V differential, until 60 ns, as the lane's transmitter, so that the channel's
* coupling capacitors hold the common mode)
vtp tp 0 pwl(0 0 60n 0 60.02n 0.4 60.25n 0.4 60.27n -0.4 60.5n -0.4 60.52n 0.4 60.75n 0.4) r=60.25n
vtn tn 0 pwl(0 0 60n 0 60.02n -0.4 60.25n -0.4 60.27n 0.4 60.5n 0.4 60.52n -0.4 60.75n -0.4) r=60.25n
xtx tp tn txo_p txo_n tx
xch txo_p txo_n pad_p pad_n channel
xterm pad_p pad_n in_p in_n cal vcc vdd 0 rx_term
cw_in_p in_p 0 10f
cw_in_n in_n 0 10f
xdut in_p in_n out_p out_n vdd vdd vdd ibias vcc vdd 0 ctle
* load: the four samplers' inputs and their wire as the ctle's own estimate has them, about
* 150 fF a side at 8 GHz (docs/notes/ctle-design.md, load sensitivity), as plain C: with
* the samplers themselves (ctle_load) this deck ran at about 2 ps steps through the
* power-down phase at fast (1 ns in 40 s, while that cell was being reworked); op.spice and
* ac.spice keep the samplers
cl_p out_p 0 150f
cl_n out_n 0 150f
* the four bias outputs that fed the samplers end in the samplers' stand-in diodes
xls0 is0 0 bias_lane_load
xls1 is1 0 bias_lane_load
xls2 is2 0 bias_lane_load
xls3 is3 0 bias_lane_load
* Gear integration: with the default trapezoidal rule this deck crawled at about 1 ps a
* step through the quiet power-down phase at fast (1.9 ns in 5 minutes, trapezoidal
* ringing); with gear it takes its 5 ps steps
.option method=gear
.control
listing e > devices.txt
op
echo "ctle_pd (en low) e1=$&v(xdut.xs1.e1) e2=$&v(xdut.xs2.e1) te2=$&v(xdut.xs2.te1) m=$&v(xdut.m_p) out=$&v(out_p) ibias=$&v(ibias)"
tran 1p 64n 0 5p
write stress.raw
meas tran e2_on find v(xdut.xs2.e1) at=59n
meas tran te2_on find v(xdut.xs2.te1) at=59n
meas tran ib_on find v(ibias) at=59n
echo "ctle_on e2=$&e2_on te2=$&te2_on ibias=$&ib_on"
.endc
.end
