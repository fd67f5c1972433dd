* ctle eye circuit: PRBS7 transmitter, channel, rx_term, ctle, sampler load (sourced by eye.spice)
*
* Not a deck on its own: eye.spice writes prbs7.inc in the run folder, then sources this
* file. Chain, each side:
*   prbs7.inc PWL emf (1.6 Vppd open circuit, 20 ps edges) -> tx (50 ohm, 200 fF pad:
*   800 mVppd into a matched 100 ohm) -> channel (benches/parts/channel.spice: line,
*   connector and the 100 nF AC-coupling capacitors) -> rx_term (cal at vss: the
*   termination, ESD and pad capacitance, and the 0.7*vcc common mode) -> ctle ->
*   ctle_load (the four cml_sampler of the lane, clocked at 8 GHz by the bench clocks,
*   and 30 fF of wire a side); ibias from the lane's bias block (ctle_bench_bias),
*   both in benches/ctle/parts.spice.
.include header.spice
.include cells/ctle.spice
.include cells/bias.spice
.include cells/rx_term.spice
.include cells/cml_sampler.spice
.include benches/parts/clocks.spice
.include benches/ctle/parts.spice
.include benches/parts/tx.spice
.include benches/parts/channel.spice
.include prbs7.inc
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
xbias ibias is0 is1 is2 is3 vcc vdd 0 ctle_bench_bias
eemf_n emf_n 0 emf_p 0 -1
xtx emf_p emf_n tx_p tx_n tx
xch tx_p tx_n pad_p pad_n channel
vcal cal 0 0
xterm pad_p pad_n in_p in_n cal vcc vdd 0 rx_term
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
* route from rx_term to the ctle, the estimate of levels/lane.spice (50 um)
cw_in_p in_p 0 10f
cw_in_n in_n 0 10f
xdut in_p in_n out_p out_n b0 b1 b2 ibias vcc vdd 0 ctle
* 8 GHz bench clocks for the load samplers, common mode vcc-0.3 V
xck ci_p ci_n cq_p cq_n bench_clocks vcm={vcc-0.3}
xload out_p out_n ci_p ci_n cq_p cq_n is0 is1 is2 is3 vcc vdd 0 ctle_load
.end
