# flow: setup missed by 5.2 ns in prbs_check's one-cycle error count

**What failed.** Bench `flow` (`time bash flow/run.sh` on 4e948e9, docs/runs/flow.md): the
routed logic's worst setup slack is -5.210 ns at the slow corner (1.08 V, 125 C; +1.077 ns at
fast) against the row flow_setup_slack's 0. 197 endpoints violate (total -614.3 ns), all on
clk_i. The same path was the worst at every step of the run: -4.49 ns at the floorplan (no
wires), -4.87 ns after the clock tree and its repair, -6.29 ns after global routing, -5.21 ns
after detailed routing and extraction.

**Cause.** The worst path, u_prbs_check.gen_q[0] to u_prbs_check.err_cnt_o[1] (6_finish.rpt
of that run), arrives at 13.98 ns against the 8 ns period: in one clk_i cycle rtl/prbs_check.sv
computes, in LOCK,
1. the 128 expected bits from the generator's 31 bits (`gen_ext`, a recursion through a
   PRBS7/PRBS31 multiplexer at each of its 128 steps: mux2 cells along the path),
2. the mismatch count `n_err` of the 128 bits (a loop of 128 additions), and
3. the saturating 33-bit addition of `n_err` into `err_cnt_o`,
with about 60 cells in series (xor2, xnor2, mux2, a21oi/o21ai of the adders, and the repair's
buffers) at 0.1 to 0.4 ns each at the slow corner with the 5 % late derate. No setting of the
flow shortens this much: timing repair took the path from -6.29 to -5.21 ns.

**Tried.** `n_err` as a balanced tree of additions (64 two-input sums, then 32, ... 1), in a
scratch copy through ORFS's synthesis and floorplan with the same configuration: worst slack at
the floorplan -5.86 ns, against -4.49 ns with the loop. Not kept.

**Fix (not made here).** The logic's change is a register stage: `n_err` registered, then the
counters, `word_ok_o` and the loss-of-lock decision a clk_i cycle later, and the two
generators' recursions computed apart (each a fixed XOR of gen_q's bits) with the multiplexer
after them. That changes the latency that docs/logic.md states and the C++ model counts, so it
needs the logic's benches and the model's tests with it. The row stays pending with its figure
(signoff/pending, obrix:spec:flow_setup_slack).
