# flow: setup missed at 125 MHz at the slow corner

**What failed.** Bench `flow` (`time bash flow/run.sh` on 4e948e9, docs/runs/flow.md): the
routed logic's worst setup slack was -5.210 ns at the slow corner (1.08 V, 125 C; +1.077 ns
at fast) against the row flow_setup_slack's 0. 197 endpoints violated (total -614.3 ns), all
on clk_i. The same path was the worst at every step of that run: -4.49 ns at the floorplan
(no wires), -4.87 ns after the clock tree and its repair, -6.29 ns after global routing,
-5.21 ns after detailed routing and extraction.

**Cause.** The worst path, u_prbs_check.gen_q[0] to u_prbs_check.err_cnt_o[1], arrived at
13.98 ns against the 8 ns period: in one clk_i cycle rtl/prbs_check.sv computed the 128
expected bits from the generator by its recursion (a PRBS7/PRBS31 multiplexer at each of
128 steps), the mismatch count of the 128 bits and its saturating addition into err_cnt_o,
about 60 cells in series. Behind it, and hidden by it, stood three more cycles that were
too long at the slow corner with the 5 % late derate: the loop's (rtl/cdr_loop.sv: the
vote saturated, shifted, two additions each with a saturation, the phase addition, then
the output's addition, compare and step: about 12 ns at the floorplan, from the
sequencer's state decode), the calibration's (rtl/sequencer.sv: four 64-bit counts of the
word, the accumulation, its compare and the next state, about 10 ns after routing) and the
reset's recovery at the gearbox's falling-edge registers (rst_ni to 256 registers within
the 2 ns to the next falling edge of clk_250_i).

**Tried.** `n_err` as a balanced tree of additions in the one-cycle checker, through ORFS's
synthesis and floorplan with the same configuration: -5.86 ns at the floorplan, against
-4.49 ns with the loop. Not kept.

**Fix, in recorded attempts** (each a whole `flow/run.sh` or the same ORFS make
command from a copy of the tree, 8 cores, other runs beside it; slack after extraction at
the slow corner, the fast corner +1.07 to +1.18 ns):
1. The checker as a three-cycle pipeline (mismatches, count, addition and loss decision;
   each expected bit a fixed XOR of the generator's bits, its mask from the recursion at
   elaboration), the loop as parallel candidates with one selection (proven equal to the
   chain by tests/logic/cdr_equiv.sh), the loop's controls registered from the sequencer's
   next state: `signoff sim signoff/obrix.toml flow` on this tree before commit
   (2026-12-21, 36.4 min, 5476 CPU s): setup -0.8247 ns (worst path bbpd's vote to the
   loop's code_data_o), hold +0.0379 ns, 0 route violations, core 450572 um2; the reset's
   recovery at the gearbox -0.27 ns.
2. As 1, with the reset's release retimed in the gearbox (rst_250_nq, a register on the
   falling edge of clk_250_i), bbpd's vote saturated at +-16 before its register, and the
   two vote counts as balanced trees of additions: -1.2226 ns (the calibration's path,
   gearbox to u_sequencer.tmr_q; bbpd's own cycle -1.77 ns after placement). The recovery:
   +1.20 ns.
3. As 2, with bbpd's sum as one sum of 256 single-bit terms (early added, late
   subtracted) and the checker's count as one sum of 128 terms, both of which synthesis
   builds as carry-save trees: -0.9460 ns (the calibration's path; with the same routed
   design and extraction in OpenSTA, the loop's worst -0.93 ns, bbpd's -0.56 ns, the
   checker's +0.36 ns).
4. As 3, with the calibration's four word counts registered before the accumulation
   (rtl/sequencer.sv, ones_q; the words counted one cycle earlier, the steps as long as
   before, the model's training on the committed parameter files unchanged at typ and
   slow_cold): commit 6745b2f, in its whole signoff run (docs/runs/signoff-6745b2f.md,
   bench flow): -0.9669 ns, the worst path u_sequencer.loop_track_o to
   u_cdr_loop.phase_q[11]; the routed design's worst endpoint of each block in OpenSTA at
   the slow corner: cdr_loop -0.97, bbpd -0.59, sequencer +0.01, prbs_check +0.35 ns. Kept:
   only the loop's and bbpd's cycles miss in it, where attempt 1 also missed the reset's
   recovery.

Attempts 1 to 4 left the model's results unchanged (`obrix-model run` on
model/params/typ.params and slow_cold.params: the same trims, codes, margins, lock time
and jitter tolerance as before), so the lane's training is that of the record
docs/runs/signoff-d43ed06.md.

**Left, after attempt 4.** The loop's cycle, about 1 ns over, and bbpd's, 0.6 ns: its
vote-to-code path is the sum of the saturated vote's shift, one carry-save addition to the
phase and the output step. A cycle of latency between the vote and the code, or a loop at
half the word rate, would change the loop's dynamics and the model's runs. Neither is
needed: attempts 5 and 6 restructure the same function, bit for bit and with the same
latency.

**Attempt 5** (commit 7911f2b; docs/runs/flow-loop-restructure.md, run 1):
- rtl/cdr_loop.sv: the signed vote shifted by a one-hot gain (an AND-OR of its constant
  shifts) plus one rounding bit (no magnitude, no barrel shifter, no sign applied again);
  each saturation flag the sign bit of one multi-operand sum with its limit folded in, in
  place of a sum and a second 21-bit compare after it; the code difference
  (code_offset - code_data_o at the code's place) folded into each candidate's sum, and the
  next code picked one-hot from code_data_o - 4 .. + 4. The loop reads bbpd's saturated sum
  without a second clamp.
- rtl/regs.sv: the selected gains as one-hot registers, loaded from the next values of GAINS
  and of the track control (the sequencer's next state), so the cycle has no selection of
  4-bit gains behind the track register.
- rtl/bbpd.sv: the word's votes as 64 pair votes (-2..2, 3 bits, 192 flip-flops), computed
  from the gearbox's 250 MHz registers in the 2 ns before the 125 MHz edge and registered
  at the edge at which the gearbox's output register takes the word; bbpd's cycle then adds
  192 terms at weights 1, 2 and 4 in place of 256 single votes.
The proof against the chain (tests/logic/cdr_equiv.sh) holds for every frequency that the
chain keeps (|f| <= 2 codes a cycle), and a copy with a broken rounding bit is caught;
obrix-model on the four committed parameter files gives the old logic's output line for
line (docs/runs/logic-restructure-model.md). Whole `bash flow/run.sh`: setup -0.1263 ns at
slow (hold +0.1467 ns at fast, 0 route violations, core 474858 um2, 3522 CPU s), setup
-0.3360 ns with the kit's own Liberty. The only failing endpoints were the loop's codes,
from the integral gain's one-hot register: 1.9 ns from that register to the adders (the
sign's share of each shifted bit is an OR of select bits, since synthesis does not know
the select is one-hot), and 0.23 ns of the edge code's + 16 after the selection.

**Attempt 6** (commit 02f5943): as 5, with the gains also as thermometer registers (bit t
set for a shift of t or more; the sign's share of each shifted bit is then one register
bit), and the edge code picked one-hot from code_data_o + 12 .. + 20 beside the data code.
Proof, benches and model as in 5. Whole `bash flow/run.sh`
(docs/runs/flow-loop-restructure.md, run 2): setup +0.0342 ns at slow, met (hold +0.1307 ns,
0 route violations, core 492083 um2, 3110 CPU s); with the kit's own Liberty -0.0096 ns, on
another path: the combinational register read, reg_addr_i to reg_rdata_o between the port
budgets, 1.24 ns of which are hold-repair delay cells on the address (which the write
path's hold needs); every loop endpoint was above +0.29 ns there.

**Attempt 7** (commit 92df6ed): the logic of 6; the flow repairs and reports with the kit's
own sg13g2_stdcell Liberty (revision 0.1.4) at both corners in place of the ORFS platform's
copies (0.1.3): the later revision, which reads the design as the slower one, is the file
the rows should bind on, and the repairs must see the file that the final report times with
(flow/config.mk). flow/run.sh then times the routed design again in a session of its own
with both: the kit's files repeat the final report's figures, the platform's are the second
check. Whole `bash flow/run.sh` (run 3): setup +0.0542 ns at slow with the kit's Liberty,
+0.1210 ns with the platform's; hold +0.0995 and +0.1073 ns at fast; 0 route violations; core
492083 um2; 4161 CPU s. The row flow_setup_slack is met in this run with either Liberty;
the worst path is now the register read (+0.05 ns), the loop's above it.

Attempts 5 and 6 leave the model's output unchanged at typ, slow, slow_cold and fast
(docs/runs/logic-restructure-model.md), so the lane's training is that of the last whole
signoff run.
