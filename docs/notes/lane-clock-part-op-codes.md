# lane: the clock part's operating point fails at some data-clock codes

**What failed.** In the scan of the data-clock code on the transistor lane at typ
(benches/lane/code_scan.sh; docs/runs/code-scan-typ.md), the lane bench stopped before its
transient at data-clock codes 6 and 32 (edge-clock codes 22 and 48): the operating point
of its part "clock" (the clock path with bias, rx_term and the CTLE; the samplers,
demultiplexers and converters left out) failed through gmin stepping, source stepping
and the transient operating point ("Transient op failed, timestep too small"). Both logs
name the same node in their singular-matrix warnings, the internal node of a resistor of
the Q clock receiver, `xlane.xcbq.xr2p`. At the other 22 codes of the scan (0 to 60 in
steps of 4 but 32, then 5, 7, 25, 26, 27, 17 and 18) the same part converged with the same
deck and kit header.

**Cause.** Not found. The node that the warnings name is where Newton's last pivot was
small, a sign of the iteration diverging, not its cause. The codes set only the
interpolators' code logic, and so which of their tails carry which DAC units; the rest of
the part is the same deck at every code: the clock part's
convergence at typ depends on its starting point, as the lane's does at the other corners
(lane-corner-operating-point.md).

**State.** Not fixed here. The scan lists codes 6 and 32 as failed with this reason, and
its window of error-free codes is read from the codes that ran. The chosen data-clock
code and its edge-clock code were each run in the lane bench and converged. A lane whose
every latch has a defined DC state, and whose operating point comes the same way at every
code, corner and mismatch sample, is the repair that the corner rows wait for; it is
listed in signoff/pending under `corners`.

**Superseded.** The lane bench no longer seeds the operating point from parts: it solves
the power-down state (en low, rst high) and starts the lane from it (lane-power-down-start.md).
