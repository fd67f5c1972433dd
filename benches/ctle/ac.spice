* ctle small-signal bench: differential gain at DC and 8 GHz, boost, peak, for the eight
* boost codes, and the differential input capacitance per side.
*   benches/common/kit.sh run benches/ctle/ac.spice CORNER RUNDIR
* Drive: an ideal differential AC source behind 50 ohm per side (the channel's
* impedance), AC-coupled into rx_term (cal at vss), 10 fF of estimated route, then the
* ctle; the gain is taken from the CTLE's input pins to its output pins.
* Bias: the lane's bias block (ctle_bench_bias). Load: ctle_load, the four samplers
* and their wire, clocks held at DC; both in benches/ctle/parts.spice.
* Prints one line a code:
*   ctle_ac code=K gdc_db gain at 1 MHz (the degeneration caps' bottom-node corner is
*   near 100 MHz and below 20 MHz for the largest bit, so 1 MHz is DC for this circuit),
*   g8_db at 8 GHz, boost_db = g8_db - gdc_db, peak_db and fpeak_ghz on a 0.25 GHz grid
*   from 0.25 to 40 GHz; then cin_ff, the CTLE's input capacitance per side at 8 GHz
*   under differential drive (Im(I/V) of one input lead over omega).
.include header.spice
.include cells/ctle.spice
.include cells/bias.spice
.include cells/rx_term.spice
.include cells/cml_sampler.spice
.include benches/ctle/parts.spice
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
xbias ibias is0 is1 is2 is3 vcc vdd 0 ctle_bench_bias
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp sc_p 50
rsn sn sc_n 50
* bench coupling capacitors (ideal), standing in for the channel's AC coupling
ccp sc_p pad_p 1u
ccn sc_n pad_n 1u
vcal cal 0 0
xterm pad_p pad_n tin_p tin_n cal vcc vdd 0 rx_term
* route from rx_term to the ctle, the estimate of levels/lane.spice (50 um)
cw_in_p tin_p 0 10f
cw_in_n tin_n 0 10f
* 0 V sense sources in the CTLE's input leads, for its input admittance (the ctle alone)
vip tin_p in_p 0
vin tin_n in_n 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
xdut in_p in_n out_p out_n b0 b1 b2 ibias vcc vdd 0 ctle
* sampler clocks held at one DC level, vcc-0.3 V (see ctle_load)
vck ck 0 {vcc-0.3}
xload out_p out_n ck ck ck ck is0 is1 is2 is3 vcc vdd 0 ctle_load
.control
op
let vddv = v(vdd)
set vddval = "$&vddv"
let c = 0
while c < 8
  let bb0 = c - 2*floor(c/2)
  let bb1 = floor(c/2) - 2*floor(c/4)
  let bb2 = floor(c/4)
  let v0 = bb0*$vddval
  let v1 = bb1*$vddval
  let v2 = bb2*$vddval
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  ac lin 1 1e6 1e6
  let gdc = db(mag((v(out_p)-v(out_n))/(v(in_p)-v(in_n))))
  set gdcs = "$&gdc"
  ac lin 160 0.25e9 40e9
  let gdb = db(mag((v(out_p)-v(out_n))/(v(in_p)-v(in_n))))
  let g8 = gdb[31]
  let f8 = frequency[31]
  let boost = g8 - $gdcs
  let pk = vecmax(gdb)
  let ipk = 0
  let k = 0
  while k < length(gdb)
    if gdb[k] >= pk
      let ipk = k
    end
    let k = k + 1
  end
  let fpk = frequency[ipk]/1e9
  let yin = i(vip)/(v(in_p)-v(in_n))
  let cin = imag(yin[31])*2/(2*pi*f8)*1e15
  let cc = c
  echo "ctle_ac code=$&cc gdc_db=$gdcs g8_db=$&g8 boost_db=$&boost peak_db=$&pk fpeak_ghz=$&fpk cin_ff=$&cin"
  destroy all
  let c = c + 1
end
.endc
.end
