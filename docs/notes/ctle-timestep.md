# ctle eye bench: 'Timestep too small' at a pattern edge

What failed: with a largest step of 1 ps, many eye transients stopped at 8.1875 ns with
'Timestep too small' in a ctle npn13G2 (q.xdut.xs2.xq1 or q.xdut.xs1.xq1); once (typ,
code 6) the transient's initial point failed in q.xdut.xs1.xq1 instead. 8.1875 ns is a
breakpoint of the transmitter's PWL, the edge after the 7-bit run of the PRBS7 (the
pattern's wrap). Seen in benches/ctle/eye.spice at typ, slow, slow_cold and fast
(schematic), more often once the lane's bias block replaced the ideal bias stand-in.
The kit's own bug tracker has a report of the same failure with switched npn13G2 devices,
"Convergence issues in transient simulation with switched HBT devices".

Cause: not found beyond the kit issue. It is tied to that edge, not to the output grid:
moving every PWL time by 0.31 ps moved the failure with it (8.18781 ns). The same runs
pass with a largest step of 0.8 ps.

Fix: eye.spice runs at a largest step of 0.8 ps, checks that each transient reached
its stop time, and if not says so and reruns that code at 0.64 ps, then 0.5 ps, and
prints the step used (tmax=) beside every eye; a run that never reaches the end prints
tran_ok=0 and no figure. The lane bench, which carries a PRBS7 through the same
devices, may meet the same edge.
