# lane: no operating point at the slow and fast corners

**What failed.** At slow, slow_cold and fast the lane bench stopped before its transient: the
operating point of its part "data" (the data path with bias and the converters, the
clocks held by DC sources; see benches/lane/run.sh) failed through gmin stepping, source
stepping and the transient operating point, again naming the CTLE's first input
transistor, `xlane.xctle.xs1.xq1` ("Timestep too small"), with KLU and with the sparse
solver (the lane bench at slow and fast, schematic, run by hand with the kit header of
benches/common/kit.sh on 2026-12-19). The same happened at typ with the kit's mismatch
sections, seeds 1 and 2, and at slow_cold (there naming the second stage's
`xlane.xctle.xs2.xq1`).

**Cause.** Not found. The same part converges at typ. The CTLE's own decks converge at
every corner with its neighbours on stand-ins, and the data path converged at typ only
once the converters were included, so the failure depends on the whole set of blocks
around the CTLE, not on one block alone.

**State.** Not fixed. The lane's rows at slow, slow_cold and fast stand in
signoff/pending with this reason. The next attempts are to seed the parts themselves
from smaller parts (the CTLE with rx_term and bias, the samplers and demultiplexers with
held inputs), and to look for the node that goes to NaN first with the kit's
self-heating switched off in a scratch copy.

**Superseded.** The lane bench no longer seeds the operating point from parts: it solves
the power-down state (en low, rst high) and starts the lane from it (lane-power-down-start.md).
