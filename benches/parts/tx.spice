* Bench transmitter: the output stage of a bench pattern generator (bench part, not IP).
*
* The pattern itself is a pair of PWL voltage sources written for each run by
* `obrix-meas pwl` (seeded PRBS, 20 ps linear edges, 0 to 100%), placed in the deck
* between emf_p/emf_n and ground. This subcircuit is what sits behind them: 50 ohm of
* source impedance per side and the transmitter's own pad capacitance.
*
* Swing: the sources' open-circuit swing is 1.6 Vppd, so that 800 mVppd reaches a
* matched 100 ohm differential load (the specification's 800 mVppd transmitter).
* Pad capacitance: 200 fF per side, an estimate for a bench instrument's pad and
* its protection, stated here because the specification names pad capacitance
* but no figure.
.subckt tx emf_p emf_n out_p out_n
rs_p emf_p out_p 50
rs_n emf_n out_n 50
cpad_p out_p 0 200f
cpad_n out_n 0 200f
.ends tx
