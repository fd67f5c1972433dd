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

**Fix.** The lane bench does not ask for an operating point: it starts from initial
conditions (`uic`) with the supplies on, as at power-up. The nodes that would take long to
settle from 0 V get their values from an operating point of two blocks alone at the same
corner, computed in the same script: the bias block's inner nodes (its loop settles in
hundreds of nanoseconds from a cold start, far longer than the run; a start from 0 V with
a 1 ns supply ramp left every output below 1 uA after 9 ns, scratch run at typ) and the
pads, at rx_term's common mode, which sets the charge of the channel's 100 nF coupling
capacitors. Every other node starts at 0 V and settles within the first nanoseconds,
before the bits are compared; the dividers then start in whatever state they reach,
which the bit comparison's alignment search allows for.
