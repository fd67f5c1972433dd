# flow: the reset's recovery at the gearbox's falling-edge registers

**What failed.** The first run of flow/run.sh (the constraints then gave rst_ni the register
port's budget, an input delay of 30 % of the 8 ns period, 2.4 ns after the clk_i edge; the run
was stopped in global routing, see flow-repair-run-time.md) reported at placement a recovery
slack of -2.27 ns at the slow corner from rst_ni to u_gearbox.data_hi_q[20] (3_detailed_place.rpt
of that run).

**Cause.** The gearbox's input registers take their data at the falling edges of clk_250_i
(docs/logic.md, "Words from the deserialiser"), the first of them 2 ns after the clk_i edge
that releases the reset. A budget of 2.4 ns put the release after that edge before any wire.
The caller releases rst_ni synchronously to clk_i (docs/logic.md, "Clocks and reset"), that is
straight from a register on clk_i, whose clock-to-output is about 0.3 ns at the slow corner
(sg13g2_dfrbpq_1 in the same report).

**Fix.** flow/constraint.sdc gives rst_ni its own input delay: at most 0.5 ns, at least 0 ns,
against clk. On 4e948e9 (docs/runs/flow.md) the recovery was -1.00 ns after the clock tree's
repair (the reset's own tree to 954 registers) and +0.35 ns at the slow corner after routing,
removal +0.07 ns at the fast corner.
