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
supplies on. The bias block does not fall to a zero-current state from there: with en high
its start-up leaves it none (benches/bias/bias_startup.spice reaches the operating point
from a supply ramp at typ, slow, slow_cold and fast). What `uic` does to it is different:
with every node of the bias block and its 35 diode loads set by `.ic` to the block's own
operating point, the output carried 254 uA at 3 ns (2.5 times its 100 uA; the PSP models'
internal nodes, which `.ic` does not set, start at 0 V) and came back to within 0.2 % of
100 uA only after about 1 us (bias alone with its diode loads, typ, schematic; the same
with the enable-gated bias of today: 224 uA at 3 ns, 100.3 uA at 1 us; scratch runs,
folder not kept). Either way the first microsecond of a `uic` run is not the lane's
operating point.

**Superseded.** The lane bench no longer seeds the operating point from parts: it solves
the power-down state (en low, rst high) and starts the lane from it (lane-power-down-start.md).
