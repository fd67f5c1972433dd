# lane: the whole lane's DC operating point does not converge

**What failed.** The lane bench's first transient at typ stopped before its first time
point: "Transient op failed, timestep too small", after dynamic gmin stepping, true gmin
stepping and source stepping had failed, naming `xlane.xctle.xs1.xq1` (the CTLE's first
input transistor) and showing NaN on every node (scratch runs of the lane deck at typ,
schematic, with the sparse solver and with KLU, with `option rshunt=1e10`, with
`itl1=1000 itl6=500`, with `gmin=1e-9`, and with `optran` steps of 1 ps to 100 ps over 2 to
20 ns). The same operating point converged with any subset of real blocks that left out
cml_demux4 (the rest on behavioural stand-ins), and with cml_demux4 and few others, but
not with cml_demux4, the CTLE and the clock path together.

**Cause.** Not found. The four demultiplexers hold eight CML dividers, each a loop of two
latches that has only a metastable DC solution with its clock at the common mode; with the
whole lane around them Newton's iteration does not find it.

**Fix.** Newton's iteration finds the whole lane's operating point when it starts from a
good guess. The lane bench (benches/lane/run.sh) first solves two parts of the lane alone
at the same corner, each a copy of levels/lane.spice with some instances left out: the
data path with bias and the converters, its data and edge clocks held by bench DC sources
at vcc - 0.15 V on both sides, and the clock path with bias, rx_term and the CTLE. Both
parts converge; their node voltages become `.nodeset` values of the whole lane (the clock
path's nets from the clock part, the rest from the data part), and the whole lane's
operating point then converges with no stepping (the lane bench at typ, schematic, run
by hand with the kit header of benches/common/kit.sh on 2026-12-19). `.nodeset` only sets where the iteration starts; the answer is
the whole lane's own operating point.

Tried first and dropped: starting the transient from initial conditions (`uic`) with the
supplies on. The bias block's loop takes hundreds of nanoseconds to settle from a cold
start, and with its inner nodes set to their operating point by `.ic` it still fell to
its zero-current state within 3 ns (bias alone with its diode loads, typ, scratch run),
so every CML tail stayed off.
