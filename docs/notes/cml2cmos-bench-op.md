# cml2cmos benches: no operating point with the deser8 load

**What failed.** benches/cml2cmos/clk.spice, loaded with a real deser8, stopped at slow,
slow_cold and fast for some input cases with "Timestep too small; initial timepoint:
trouble with x1.xq1" after gmin and source stepping failed (node voltages nan). Without
the deser8 the same case converged.

**Cause.** Not found in full; the operating point of the converter and the dynamic
(TSPC) deser8 together did not converge, and the failure named the input follower.

**Fix (bench only).** The load deser8 has its own supply, which ramps from 0 to vdd
between 0.1 and 0.3 ns of the transient; the operating point then has the deser8
unpowered. All cases of clk.spice and prbs.spice then ran at the four corners. The
converter's vdd current is measured on its own supply.
