# model: edge words three bits off the data words after reset

What failed: in the first runs of obrix-model on the synthetic parameter file
(tests/cases/model/synthetic.params), the lane did not lock at +200 ppm (TIMEOUT after
568 us) and at -200 ppm counted 1245 PRBS errors in 1000 words; at 0 ppm it locked, but
its margin scan showed the trained data code at the edge of the eye (estimate 1e-13 at
offset 0, the eye's centre 12 codes away). A check of the edge word against the data word
(edge bit n against data bits n-6 .. n+6 over 64 words) found edge bit n equal to data
bit n+3 every time, and early and late votes equal at every code: the edge stream was
out of step with the data stream, so the phase detector saw no phase.

Cause: the model's own, not the logic's. Verilator does not run an asynchronous reset
when rst_ni starts low (no edge is seen at the first evaluation), so the logic's outputs
read 0 before the first clock, code_edge_o included (16 after reset). The model placed
its first edge-clock edge from code 0, a whole 8 GHz period after the first data edge
(two decisions late), and the change to code 16 at the first tick moved it half a UI on.

Fix: logic.cpp raises rst_ni and drops it again before the first clock, so the reset
values are on the outputs from time 0; lane.cpp takes the first edge-even edge within
(-UI/2, 3 UI/2] of the first data-even edge, so edge bit n is the one half a UI after
data bit n whatever the start codes. After the fix (scratch obrix-model runs, folder not kept, model,
synthetic file): lock at 0, +200 and -200 ppm in 46.9 us with no error in 1000 words, the
trained code in the middle of a 24-code eye at 1e-12. The test "first tick at 63.5 + 50
UI" in tests/model checks the pairing and the latency.
