# flow: timing repair's run time on the missed setup path

**What failed.** The first run of flow/run.sh (2026-12-20, 15:34 UTC, the configuration of
4e948e9 without TNS_END_PERCENT, so ORFS's default of 100) spent 373 s in the repair after the
clock tree (`repair_timing`, 455 violating endpoints, the worst at -4.88 ns when it gave up),
and its repair after global routing was still at iteration 1500 with -6.19 ns after more than
ten minutes; the run was stopped there, about a quarter of an hour in, with no figure.

**Cause.** With every violating endpoint in the repair's scope (TNS_END_PERCENT = 100), each
repair works through hundreds of endpoints of the prbs_check path that it cannot close
(flow-setup-prbs-check.md).

**Fix.** flow/config.mk sets TNS_END_PERCENT = 5 (the worst 5 % of the violating endpoints;
ORFS's page of variables gives that figure for run time). The rows judge the worst slack, which
repair takes first either way. On 4e948e9 (docs/runs/flow.md) the repair after the clock tree
took 80 s and the one after global routing 172 s; the whole run 2432 s, of which detailed
routing 1692 s.

**Also met.** The first draft of flow/run.sh did not start: an apostrophe in the message of
`${FLOW_HOME:?...}` opened a quotation inside the expansion ("unexpected EOF while looking for
matching `''", `bash flow/run.sh` on the uncommitted draft); the message was reworded.
