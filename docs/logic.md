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
| `rst_ni` | in | 1 | asynchronous assert, active low; released synchronously to `clk_i` by the caller |

Everything except the gearbox's input registers runs on `clk_i`.

## Words from the deserialiser (250 MHz domain)

| port | dir | width | what |
|---|---|---|---|
| `data_i` | in | 64 | one 250 MHz data word; bit n is the n-th bit received (n = 0 the earliest), from the data-even sampler for even n and the data-odd one for odd n (levels/deser.spice: data(8k+i)) |
| `edge_i` | in | 64 | the edge word of the same 64 UI; edge bit n is sampled half a UI after data bit n, from the edge-even sampler for even n, edge-odd for odd n |

The gearbox joins two successive 250 MHz words into one 125 MHz word of 128 data and 128
edge bits (the earlier word in bits 0..63).

## Codes and controls to the lane (125 MHz domain, registered outputs)

| port | dir | width | what |
|---|---|---|---|
| `afe_en_o` | out | 1 | bias enable (`en` of the lane); low in reset |
| `div_rst_o` | out | 1 | reset of the CML dividers and deserialisers, high in reset and for a fixed count after it |
| `cal_o` | out | 1 | calibration short of rx_term (input shorted while high) |
| `boost_o` | out | 3 | CTLE boost code, from the register CTRL |
| `trim_de_o`, `trim_do_o`, `trim_ee_o`, `trim_eo_o` | out | 6 each | sampler offset trims |
| `code_data_o` | out | 6 | data interpolator code |
| `code_edge_o` | out | 6 | edge interpolator code: code_data_o + 16 (mod 64) |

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
| 0 | CTRL | [0] start: 1 runs the sequence from RESET (rising edge seen) [0]; [1] prbs31: 0 PRBS7, 1 PRBS31 [0]; [4:2] boost [7]; [5] hold_codes: the loop stops moving the codes [0] |
| 1 | GAINS | [3:0] kp_acq [3]; [7:4] ki_acq [8]; [11:8] kp_trk [5]; [15:12] ki_trk [11]: each a right shift applied to the vote sum (proportional) and its running sum (integral); larger is lower gain |
| 2 | OVERRIDE | [5:0] code_offset, two's complement, added to the data code that leaves the loop (margin scan) [0]; [6] trim_force [0]; [12:7] trim_value, applied to all four trims while trim_force is 1 [32] |
| 3 | TIMEOUT | [7:0] cal_step_wait in cycles [16]; [15:8] cal_avg_cycles [16]; [23:16] acq_cycles_x64 [64]; [31:24] timeout_x256, the time-out of every state in units of 256 cycles [255] |
| 4 | STATUS (read) | [3:0] state; [4] lock; [5] cal_done; [6] cal_fail; [10:7] cal_fail_mask (bit 0 de, 1 do, 2 ee, 3 eo); [11] timeout; [15:12] state that timed out |
| 5 | TRIMS (read) | [5:0] de, [11:6] do, [17:12] ee, [23:18] eo |
| 6 | CODES (read) | [5:0] code_data, [11:6] code_edge |
| 7 | ERRORS (read) | PRBS errors counted, saturating |
| 8 | BITS (read) | PRBS bits checked / 128, saturating |

States: 0 RESET, 1 CAL, 2 ACQ, 3 TRACK, 4 CHECK, 5 LOCKED, 6 CAL_FAIL, 7 TIMEOUT.

## Sequence

1. RESET: `afe_en_o` high after reset, `div_rst_o` high for a fixed count, codes at their
   reset values (trims 32, data code 0). CTRL.start moves to CAL.
2. CAL: `cal_o` high. The four trims are found at once by binary search from the top bit:
   at each of the six steps the trial code (the kept bits plus this bit) is applied,
   cal_step_wait cycles pass (the lane, the deserialiser and the gearbox settle), then
   the bits of each sampler over cal_avg_cycles words are counted: more ones than zeros
   means the sampler's input-referred offset plus its trim is above zero, and the bit is
   cleared; otherwise it is kept. The trim adds a positive input-referred offset that
   rises with the code. After the six steps, a sampler whose code ended at 63 with a
   majority of zeros, or at 0 with a majority of ones, has an offset beyond the trim
   range: CAL_FAIL, with its bit set in cal_fail_mask. Else ACQ.
3. ACQ: `cal_o` low; the CDR loop runs with the acquisition gains for acq_cycles_x64 x 64
   cycles, then TRACK.
4. TRACK: tracking gains; after a fixed count, CHECK.
5. CHECK: the PRBS checker synchronises and counts; after a fixed number of words with no
   error, LOCKED (`lock_o` high). Counting goes on in LOCKED.
6. Every state but LOCKED, CAL_FAIL and TIMEOUT has the time-out of TIMEOUT[31:24]; when
   it fires, the state is TIMEOUT and STATUS names the state that timed out.

## Phase detector and loop

For each data bit pair d[n], d[n+1] that differ, the edge bit e[n] between them votes:
e[n] == d[n+1] means the clock samples late (after the crossing), e[n] == d[n] early. A
late clock needs a smaller code (each code step delays the interpolator's output by 1/64
of the 8 GHz period, docs/blocks.md). The vote sum of a word (early minus late, -127 to
127) feeds a proportional path and an integral path; the code moves by at most 4 codes a
cycle, modulo 64.
