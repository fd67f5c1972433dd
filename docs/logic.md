# Obrix logic: ports, registers and the contract with the lane and the model

The logic is synthesisable SystemVerilog in `rtl/`, one module a file, with the top
`obrix_ctrl`. The C++ model (`model/`) is built around the Verilated `obrix_ctrl` and
drives exactly these ports; so would the chip's top level. A change to a port or a
register changes this page in the same commit.

## Clocks and reset

| port | dir | width | what |
|---|---|---|---|
| `clk_250_i` | in | 1 | the deserialiser's 250 MHz word clock (`ckw` of levels/deser.spice) |
| `clk_i` | in | 1 | 125 MHz, `clk_250_i` divided by two outside the logic; both rise together |
| `rst_ni` | in | 1 | asynchronous assert, active low; released synchronously to `clk_i` by the caller, or while the clocks are stopped (below) |

Everything except the gearbox's input registers runs on `clk_i`.

The lane's word clock, and so `clk_250_i` and `clk_i`, runs only while the bias is on and
the deserialiser is out of reset: levels/deser.spice holds every divider and keeps `ckw`
low while its `rst` is high, and the bias enable turns on every block's current, the
clock path's included. A register on these clocks could neither raise `afe_en_o` nor
release `div_rst_o` after a reset (the clocks would never start), so these two follow
`rst_ni` directly: `afe_en_o` = `rst_ni`, `div_rst_o` = not `rst_ni`. In the lane the bias
block holds the demultiplexers' dividers in reset after `en` rises until its outputs and
the blocks' mirror lines have come up (its `rst_div`, cells/bias.spice, "Divider reset
hold": 34.0 to 53.6 ns after `en` over the corners, in bench lane), so a release of `div_rst_o` together with
`afe_en_o` leaves each sampler pair's two words in order (docs/blocks.md, "Clocks and
timing"). In the chip the clocks are stopped while `rst_ni` is low and start after its
release; the caller keeps
`rst_ni` low until the supplies are up, and releases it where no 2 GHz group clock of the
deserialiser has a falling edge in the 50 ps that follow (each deser8 takes the release at
the next falling edge of its own clock through its reset retimer, one clock period later, at
every corner when the release falls 50 ps or more before that edge: cells/deser8.spice,
docs/notes/deser8-reset-release-groups.md), which it can do because the clocks are stopped. The fixed wait after reset is counted in `clk_i` cycles
by the RESET state once the clocks run (RESET_WAIT_CYCLES, below). The gearbox's input
registers on the falling edge of `clk_250_i` leave reset one `clk_250_i` period after the
rest (their release is retimed by a register on that edge, so that the reset's buffer tree
has a whole period), so the first 125 MHz word after a release may hold zeros in part; the
RESET wait uses no word.

## Words from the deserialiser (250 MHz domain)

| port | dir | width | what |
|---|---|---|---|
| `data_i` | in | 64 | one 250 MHz data word; bit n is the n-th bit received (n = 0 the earliest), from the data-even sampler for even n and the data-odd one for odd n (levels/deser.spice: data(8k+i)) |
| `edge_i` | in | 64 | the edge word of the same 64 UI; edge bit n is sampled half a UI after data bit n, from the edge-even sampler for even n, edge-odd for odd n |

The gearbox joins two successive 250 MHz words into one 125 MHz word of 128 data and 128
edge bits (the earlier word in bits 0..63). The deserialiser's words change a clock-to-q
after the rising edges of its word clock and are stable around its falling edges
(levels/deser.spice), so the gearbox takes `data_i` and `edge_i` at the **falling** edges
of `clk_250_i`. The pairing is fixed by the clocks alone, with no divider state in the
logic, so it is the same after every reset: with R a rising edge of `clk_250_i` that is a
rising edge of `clk_i` and F the rising edge of `clk_250_i` after it (a falling edge of
`clk_i`), bits 0..63 hold the word that the deserialiser presented after R, bits 64..127
the word presented after F, and the gearbox presents the pair after the next R.

## Codes and controls to the lane (125 MHz domain, registered outputs)

| port | dir | width | what |
|---|---|---|---|
| `afe_en_o` | out | 1 | bias enable (`en` of the lane); low in reset: `rst_ni` itself, no register (see Clocks and reset) |
| `div_rst_o` | out | 1 | reset of the CML dividers and deserialisers, high in reset: not `rst_ni`, no register (see Clocks and reset) |
| `cal_o` | out | 1 | calibration short of rx_term (input shorted while high) |
| `boost_o` | out | 3 | CTLE boost code, from the register CTRL |
| `trim_de_o`, `trim_do_o`, `trim_ee_o`, `trim_eo_o` | out | 6 each | sampler offset trims |
| `code_data_o` | out | 6 | data interpolator code |
| `code_edge_o` | out | 6 | edge interpolator code: code_data_o + 16 (mod 64) |

Every output here but `afe_en_o` and `div_rst_o` comes straight from a register clocked
by `clk_i`.

## Register port (125 MHz domain)

| port | dir | width | what |
|---|---|---|---|
| `reg_addr_i` | in | 4 | word address |
| `reg_we_i` | in | 1 | write strobe, one `clk_i` cycle |
| `reg_wdata_i` | in | 32 | |
| `reg_rdata_o` | out | 32 | combinational read of `reg_addr_i` |
| `lock_o` | out | 1 | also in STATUS |
| `cal_fail_o` | out | 1 | also in STATUS |

## Register map

All fields are LSB first; reset values in brackets.

| addr | name | fields |
|---|---|---|
| 0 | CTRL | [0] start: 1 runs the sequence from RESET (rising edge seen: write 0, then 1; from any state) [0]; [1] prbs31: 0 PRBS7, 1 PRBS31 [0]; [4:2] boost [7]; [5] hold_codes: the loop stops moving the codes [0] |
| 1 | GAINS | [3:0] kp_acq [2]; [7:4] ki_acq [7]; [11:8] kp_trk [3]; [15:12] ki_trk [10]: each a right shift, of the proportional step (4 codes >> kp at a saturated vote sum) and of what the integral path adds to the frequency each cycle (1 code a cycle >> ki at a saturated vote sum); larger is lower gain; reset value 0xa372 (Phase detector and loop) |
| 2 | OVERRIDE | [5:0] code_offset, two's complement, added to the data code that leaves the loop (margin scan) [0]; [6] trim_force [0]; [12:7] trim_value, applied to all four trims while trim_force is 1 [32] |
| 3 | TIMEOUT | [7:0] cal_step_wait in cycles [16]; [15:8] cal_avg_cycles [16]; [23:16] acq_cycles_x64 [64]; [31:24] timeout_x256, the time-out of every state in units of 256 cycles [255] |
| 4 | STATUS (read) | [3:0] state; [4] lock; [5] cal_done (the search ended, passed or failed); [6] cal_fail; [10:7] cal_fail_mask (bit 0 de, 1 do, 2 ee, 3 eo); [11] timeout; [15:12] state that timed out; [16] prbs_sync: the PRBS checker is in sync |
| 5 | TRIMS (read) | [5:0] de, [11:6] do, [17:12] ee, [23:18] eo: the trim outputs |
| 6 | CODES (read) | [5:0] code_data, [11:6] code_edge: the code outputs |
| 7 | ERRORS (read) | PRBS errors counted in words checked in sync, saturating at 2^32-1 |
| 8 | BITS (read) | PRBS bits checked in sync / 128 (words), saturating at 2^32-1 |

Fields not listed read 0, and so do addresses 9..15; writes to read-only or unused
addresses are ignored, and a write stores only the listed fields. ERRORS and BITS are
zeroed in RESET, CAL, ACQ and TRACK and count in CHECK and LOCKED; they hold in CAL_FAIL
and TIMEOUT (after the checker's last two words, PRBS checker below).

States: 0 RESET, 1 CAL, 2 ACQ, 3 TRACK, 4 CHECK, 5 LOCKED, 6 CAL_FAIL, 7 TIMEOUT.

## Sequence

Fixed counts are parameters of `obrix_ctrl` (defaults here): RESET_WAIT_CYCLES 256,
TRACK_CYCLES 1024, LOCK_WORDS 256.

1. RESET: `afe_en_o` high and `div_rst_o` low from the release of `rst_ni`; codes at their
   reset values (trims 32, data code 0 plus OVERRIDE.code_offset). A rising edge of
   CTRL.start is kept as pending; when a start is pending and RESET has lasted
   RESET_WAIT_CYCLES cycles, CAL. A rising edge of CTRL.start in any other state returns
   to RESET with the start pending, and clears lock, cal_done, cal_fail, cal_fail_mask,
   timeout and the state that timed out; the loop's phase and frequency clear in RESET
   and CAL, and the data code moves back at up to 4 codes a cycle.
2. CAL: `cal_o` high. The four trims are found at once by binary search from the top bit:
   at each of the six steps the trial code (the kept bits plus this bit) is applied,
   cal_step_wait cycles pass (the lane, the deserialiser and the gearbox settle), then
   the bits of each sampler over cal_avg_cycles words are counted: more ones than zeros
   means the sampler's input-referred offset plus its trim is above zero, and the bit is
   cleared; otherwise it is kept. The trim adds a positive input-referred offset that
   rises with the code. After the six steps, a sampler whose code ended at 63 with a
   majority of zeros, or at 0 with a majority of ones, has an offset beyond the trim
   range: CAL_FAIL, with its bit set in cal_fail_mask. Else ACQ.
   In detail: a sampler's bits are the even data bits (de), odd data bits (do), even
   edge bits (ee) and odd edge bits (eo) of the 125 MHz word, 64 a word. A step's trims
   are on the outputs from the `clk_i` edge that starts it; the words of the next
   cal_step_wait cycles are ignored and those of the following cal_avg_cycles cycles
   (0 counts as 1) are counted; a tie keeps the bit. The code 0 is never a trial of the
   six steps, so a seventh step (verify) applies the final codes and counts the same way:
   a sampler at 63 with more zeros than ones, or at 0 with more ones than zeros, sets its
   mask bit. CAL thus lasts 7 x (cal_step_wait + max(cal_avg_cycles, 1)) cycles. Each
   word's count is registered before it is added, so the words counted are those of one
   cycle earlier than named here (cal_step_wait - 1 ignored; with cal_step_wait 0, from
   the step's first cycle, one word fewer); cal_done
   is set at its end, cal_fail too with a mask bit set. In CAL_FAIL the trims stay as
   found. While OVERRIDE.trim_force is 1 the trim outputs are trim_value in every state
   (the search then measures the forced trims, and its result means nothing).
   **CAL needs the host idle.** rx_term's calibration short is a PMOS switch of finite
   resistance behind 10 ohm straps across the pads, not a disconnection: with the host's
   800 mVppd running into the pads it leaves 170 mVppd at the CTLE input at typ (215 at
   slow, 190 at slow_cold, 129 at fast; schematic, benches/rx_term/short.spice, figures in
   cells/rx_term.spice's header), about a hundred trim steps (a step is 1.6 to 2.4 mV). The
   chip team must hold the host in electrical idle (its common mode only) from the start
   of CAL to cal_done; the lane bench's calibration scan runs so (its transmitter idles).
   The logic cannot tell: a trim search on a running host ends on a meaningless code.
3. ACQ: `cal_o` low; the CDR loop runs with the acquisition gains for acq_cycles_x64 x 64
   cycles (at least one), then TRACK.
4. TRACK: tracking gains; after TRACK_CYCLES cycles, CHECK.
5. CHECK: the PRBS checker synchronises and counts; after LOCK_WORDS consecutive words
   checked in sync with no error, LOCKED (`lock_o` high). Counting goes on in LOCKED.
   LOCKED, CAL_FAIL and TIMEOUT are left only by a start.
6. Every state but LOCKED, CAL_FAIL and TIMEOUT has the time-out of TIMEOUT[31:24]; when
   it fires, the state is TIMEOUT and STATUS names the state that timed out. The state's
   cycle count starts at 0 on entry (in RESET it runs only while a start is pending); the
   time-out fires when the state has lasted timeout_x256 x 256 cycles (at least one)
   without its exit condition; an exit condition in the same cycle wins. In CAL_FAIL and
   TIMEOUT the loop and the checker stop (codes and counters hold).

## Phase detector and loop

For each data bit pair d[n], d[n+1] that differ, the edge bit e[n] between them votes:
e[n] == d[n+1] means the clock samples late (after the crossing), e[n] == d[n] early. A
late clock needs a smaller code (each code step delays the interpolator's output by 1/64
of the 8 GHz period, docs/blocks.md). The vote sum of a word (early minus late) feeds a
proportional path and an integral path; the code moves by at most 4 codes a cycle,
modulo 64.

A word gives 128 pairs: d[127] and e[127] of the previous word with d[0] of this one,
then d[n], e[n], d[n+1] for n = 0..126. The vote sum therefore runs from -128 to 128
(not -127 to 127 as this page first said).

The loop, per `clk_i` cycle while it runs (ACQ, TRACK, CHECK, LOCKED, and CTRL.hold_codes
0), with v the vote sum, phase phi and frequency f in codes held as fixed point with 16
fraction bits (phi wraps modulo 64 codes):
- saturated vote sum: u = v clamped to -16 .. +16;
- proportional: p = (u / 16) x 4 codes / 2^kp: the full step 4 >> kp codes for every
  word with a clear majority (|v| >= 16), less only for a word whose votes nearly balance;
- integral: f = f + (u / 16) x 1 code / 2^ki, saturated at +-2 codes a cycle (+-488 ppm of
  a 16 Gb/s stream: a code a cycle is 1 / (32 x 128) UI a UI, 244 ppm). The integral path
  adds the increment, so the frequency learnt in ACQ is kept when the gains change to the
  tracking pair;
- p and the increment of f are rounded toward zero at 2^-16 codes (a vote sum too small
  for the resolution adds nothing of either sign);
- step: s = p + f (the new f), clamped to -4 .. +4 codes; phi = phi + s.
kp, ki are the acquisition pair in ACQ, the tracking pair in TRACK, CHECK and LOCKED.
Saturating the vote sum makes the step independent of the number of transitions in a word
(a 128-bit PRBS word has about 64), so the loop's slew, dither and stability follow from
kp, ki and the latency alone. At the reset gains: acquisition step 1 code a cycle (slew
limit 1 code a cycle, 244 ppm of phase ramp by the proportional path alone), integral
1/128 code a cycle per cycle; tracking step 0.5 code a cycle, integral 1/1024 code a cycle
per cycle. A bang-bang loop with a step of delta codes and a latency of d cycles dithers
over about (2d + 1) delta codes peak to peak; with d about 2.4 (below) the tracking gains
dither over about 3 to 5 codes (+-2). The design, with the model's runs that chose these
values, is in the note "CDR loop design: gains, latency and dither".
The data code's target is floor(phi) + OVERRIDE.code_offset (modulo 64); `code_data_o`
moves towards it by at most 4 codes a cycle, the shorter way round, so a change of the
offset or a clear never makes the code jump (while the loop runs it follows the
target exactly). The interpolator's own response to a code step is another matter: each
step delays its output by 1/64 of the period once the output has settled, but a step
across a quadrant edge (15 to 16, 31 to 32, 47 to 48, 63 to 0) swings the output phase far
beyond one step before it settles, and the settling is not measured (docs/blocks.md,
"Clocks and timing"). CTRL.hold_codes stops phi and f; the output still follows the offset,
so a margin scan holds the loop and moves the offset. In RESET and CAL phi and f are 0.

Latency, in `clk_i` edges: the gearbox presents a word after edge j (it took the later
half at the falling edge of `clk_250_i` a quarter `clk_i` period before edge j); the
vote sum of that word is registered at edge j+1; phi and `code_data_o`, `code_edge_o`
change at edge j+2. With the deserialiser's latency (`latency_ui` of the model's
parameter file; 50 UI in the synthetic file) and the word's own length, the code set at
edge j+2 comes about 64 + 50 + 64 + 256 = 434 UI (3.4 cycles) after the word's middle bit.
In the bang-bang analysis (the note "CDR loop design: gains, latency and dither") this is
a delay of d + 1 cycles from a word to the step that it causes, d about 2.4.

How the cycle is built (no change to what it computes, nor to the latency):
- bbpd (rtl/bbpd.sv) votes in two stages. At the edge at which the gearbox's output
  register takes a word, it registers the word's 128 votes as 64 pair votes (two
  neighbouring triples each, -2..2 in 3 bits: 192 flip-flops), computed from the gearbox's
  250 MHz registers (its `next_data_o`/`next_edge_o`, settled at the falling edge of
  `clk_250_i` 2 ns before that edge) and the previous word's last bits; at the next edge it
  registers the sum of the 64 pair votes, one sum of 192 terms at weights 1, 2 and 4,
  saturated at +-16. The vote sum is thus registered at edge j+1, as above.
- The loop reads that saturated sum and does not saturate it again.
- The loop's controls come from registers: clear and run from registers that the sequencer
  loads from its next state, and the gains as one-hot registers (kp_sel, ki_sel) and
  thermometer registers (kp_ge, ki_ge: bit t set for a shift of t or more) in the register
  block (rtl/regs.sv), of the pair that the track control selects, loaded from the next
  values of GAINS and of the track control (TRACK, CHECK, LOCKED), so that in every cycle
  they equal the decodes of the selected stored gains.
- rtl/cdr_loop.sv computes the cycle as parallel candidates and one selection: the signed
  vote shifted by the one-hot gain (an AND-OR of constant shifts, the sign's share of each
  bit taken from the thermometer register) plus one rounding bit that turns its rounding
  toward minus infinity into the rounding toward zero; each
  saturation flag the sign of one sum with its limit folded in; each candidate step added
  to phi in one sum, and, in another sum that also holds code_offset - code_data_o at the
  code's place, the difference of its target and the present code, from which the next
  code is picked one-hot among code_data_o - 4 .. code_data_o + 4 (and the edge code
  among code_data_o + 12 .. + 20).
Written as the chain above, the cycle was about 12 ns deep at the slow corner of
sg13g2_stdcell, against the 8 ns period (docs/notes/flow-setup-prbs-check.md);
tests/logic/cdr_equiv.sh proves the loop, with bbpd's saturation and the register block's
one-hot gains in front of it, equal to the chain register for register, for every
frequency that the chain can hold (|f| <= 2 codes a cycle).

## PRBS checker

Bit 0 of the 125 MHz word is the earliest bit; the pattern obeys b[k] = b[k-7] xor b[k-6]
(PRBS7, x^7+x^6+1) or b[k] = b[k-31] xor b[k-28] (PRBS31, x^31+x^28+1), uninverted: the
form and bit order of the project's own PRBS generator (obrix-meas prbs). The checker
synchronises itself: out of sync it predicts each bit from the received bits, and a word
with no mismatch whose last 7 (31) bits are not all zero loads its last bits into a
local generator. In sync it compares each word with the local generator, which runs on its
own, so one wrong bit counts as one error; a word with 32 or more errors drops the sync
(its errors are counted). A change of CTRL.prbs31 drops the sync.

The checker is a pipeline of three `clk_i` cycles: a word's mismatches in the first (with
the decision to enter sync, `prbs_sync` and the clean-word flag that CHECK counts), their
count in the second, the addition into ERRORS and BITS and the loss decision in the third.
So ERRORS and BITS show a word two cycles after a single-cycle checker would, and the last
two words checked before the sequence leaves CHECK or LOCKED are counted in the first two
cycles after it (then the counters hold); a clear empties the pipeline. A word that drops
the sync is known two words late: the two words checked in sync meanwhile are not
counted, and the search for sync starts again from the word after them, so the counters
hold what a single-cycle checker counts. The reason is timing: in one cycle the three
steps are about 14 ns long at the slow corner of sg13g2_stdcell, against the 8 ns period
(docs/notes/flow-setup-prbs-check.md).

## Open: alignment of the deserialiser's groups

levels/deser.spice says that its four groups (data even, data odd, edge even, edge odd)
may start one 2 GHz period apart, and that the logic aligns the groups' words. This page's
port list instead has `data_i` and `edge_i` already in received order, and the logic
relies on it (bbpd pairs neighbouring bits, the PRBS checker reads the bits in order, the
calibration separates the samplers by bit parity). The logic does not align the groups.
Within each sampler pair the lane keeps the order (the odd word one UI after the even one:
the bias block's reset hold, Clocks and reset; bench lane, row joined_errors). Between the
data pair and the edge pair nothing sets it: each pair's first divider starts at the first
falling edge of its own clock after the release, and the edge clock runs a quarter period
after the data clock, so which edge word goes with which data word follows from where the
release falls. Nor does the release of `div_rst_o` set it, since the caller releases
`rst_ni` while the lane's clocks are stopped. The phase detector's pairing of data and edge
bits holds only where the start-up happens to give it; a word-alignment search added here
and to this contract, or a release of the edge pair's dividers taken from the data pair's,
would set it.

## Checks

The logic's own checks (Icarus Verilog 13 runs every bench, `iverilog -g2012`):
- `make rtl-lint`: `verilator --lint-only -Wall` on `obrix_ctrl`, no waiver (log
  build/rtl/lint.log).
- `make rtl-synth`: Yosys with read_slang, `synth -top obrix_ctrl; check -assert; stat`;
  fails on a latch or an error (log build/rtl/synth.log).
- `make rtl-test`: the unit benches tests/logic/tb_*.sv (gearbox pairing; bbpd vote sums of
  hand-made words through its two stages; cdr_loop steps, wrap, the saturated vote sum, gains, rounding toward
  zero, integral path and its range, hold, offset, latency;
  prbs_check on obrix-meas PRBS7 and PRBS31 with injected errors, and the exact count of a
  word that drops the sync; the sequence through
  `obrix_ctrl` with behavioural samplers: known trims, CAL_FAIL masks, time-outs), the
  reset test (tests/logic/reset_test.sh prints `reset_unknown_outputs = N`, checked at 0
  on rtl/ and above 0 on a copy with tests/logic/reset_fault.patch), the loop's
  equivalence (tests/logic/cdr_equiv.sh: Yosys proves rtl/cdr_loop.sv, which computes its
  cycle as parallel candidates for timing, behind bbpd's saturation and the one-hot gains,
  equal register for register to the chain of its header, tests/cases/logic/cdr_loop_chain.sv,
  for every frequency within +-2 codes a cycle; not proven on a copy with
  tests/logic/cdr_equiv_fault.patch, whose rounding bit reads only the lowest dropped bit),
  and the fault
  tests/faults/logic_swapped_vote.patch, which must apply and make the bbpd bench fail.
  Work in build/rtl/test; last line `N passed, N failed`.
