// sequencer: the training sequence of the Obrix lane (docs/logic.md, "Sequence").
//
// States (STATUS.state): 0 RESET, 1 CAL, 2 ACQ, 3 TRACK, 4 CHECK, 5 LOCKED, 6 CAL_FAIL,
// 7 TIMEOUT.
//   RESET    trims 32, loop cleared. A rising edge of start_i (CTRL.start written 0 then
//            1) is kept as pending; when a start is pending and RESET has lasted
//            RESET_WAIT_CYCLES cycles (the lane's clocks and words settle), CAL. A rising
//            edge of start_i in any other state returns to RESET with the start pending
//            and clears lock, cal_done, cal_fail, the mask and the time-out flags.
//   CAL      cal_o high. Binary search of the four trims at once, from the top bit: at
//            step s = 0..5 the trial code (kept bits | 1 << (5 - s)) is on the trim
//            outputs from the clk_i edge that starts the step; the words of the next
//            cal_step_wait cycles are ignored, those of the following cal_avg_cycles
//            cycles (0 counts as 1) are counted, 64 bits a word for each sampler (even
//            data bits: de, odd data bits: do, even edge bits: ee, odd edge bits: eo).
//            More ones than zeros: the bit is cleared, else kept. Step 6 (verify) puts the
//            final codes on the trims and counts the same way: a sampler at 63 with more
//            zeros than ones, or at 0 with more ones than zeros, is beyond the trim range
//            and sets its bit of cal_fail_mask (bit 0 de, 1 do, 2 ee, 3 eo). Any bit set:
//            CAL_FAIL; else ACQ. cal_done is set in both cases. A step lasts
//            cal_step_wait + max(cal_avg_cycles, 1) cycles, CAL 7 such steps. Each word's
//            count is registered before it is added, so the words counted are those of
//            cycles cal_step_wait - 1 .. cal_step_wait + max(cal_avg_cycles, 1) - 2 of the
//            step (cal_step_wait - 1 cycles ignored; with cal_step_wait 0 the word of the
//            step's first cycle and one word fewer).
//   ACQ      loop runs with the acquisition gains for max(acq_cycles_x64 * 64, 1)
//            cycles, then TRACK.
//   TRACK    tracking gains for TRACK_CYCLES cycles, then CHECK.
//   CHECK    the PRBS checker (cleared in RESET..TRACK) synchronises and counts; after
//            LOCK_WORDS consecutive words checked in sync with no error, LOCKED.
//   LOCKED   lock_o high; the loop and the checker go on. Left only by a start.
//   CAL_FAIL cal_fail_o high, trims as found, loop and checker stopped. Left by a start.
//   TIMEOUT  loop and checker stopped, timeout flag and the state that timed out kept.
//            Left by a start.
// Time-out: in RESET (while a start is pending), CAL, ACQ, TRACK and CHECK a counter of
// the cycles spent in the state runs; when the state has lasted timeout_x256 * 256 cycles
// (at least one) without its exit condition, TIMEOUT. An exit condition in the same
// cycle wins. Every state thus ends or waits for a start: nothing hangs.
//
// While trim_force_i is high the four trim outputs are trim_value_i, in every state (the
// search in CAL then measures the forced trims: its result means nothing).
//
// Parameters (legal values):
//   RESET_WAIT_CYCLES  cycles in RESET before CAL, 1..65535 (default 256)
//   TRACK_CYCLES       cycles of TRACK, 1..65535 (default 1024)
//   LOCK_WORDS         clean words in sync for LOCKED, 1..65535 (default 256)
//
// Ports:
//   clk_i, rst_ni      125 MHz clock, asynchronous active-low reset (state RESET)
//   start_i            CTRL.start
//   cal_step_wait_i, cal_avg_cycles_i, acq_cycles_x64_i, timeout_x256_i   TIMEOUT fields
//   trim_force_i, trim_value_i   OVERRIDE fields
//   data_i, edge_i     the gearbox's 128-bit words (for the calibration counts)
//   prbs_word_ok_i     the checker's word_ok_o
//   state_o            current state (4 bits, 0..7)
//   cal_o              calibration short, registered, high in CAL
//   trim_de_o, trim_do_o, trim_ee_o, trim_eo_o   registered sampler trims
//   loop_clear_o, loop_run_o                      to cdr_loop (registers, decoded from the next state)
//   loop_track_d_o     the next value of the loop's track control (combinational: high for
//                      the next cycle in TRACK, CHECK and LOCKED), which the register block
//                      registers as the one-hot gains of the pair it selects
//   prbs_clr_o, prbs_en_o                         to prbs_check (from the state register)
//   lock_o, cal_done_o, cal_fail_o, cal_fail_mask_o, timeout_o, timeout_state_o
//                      STATUS flags, registered
module sequencer #(
  parameter int unsigned RESET_WAIT_CYCLES = 256,
  parameter int unsigned TRACK_CYCLES      = 1024,
  parameter int unsigned LOCK_WORDS        = 256
) (
  input  logic         clk_i,
  input  logic         rst_ni,
  input  logic         start_i,
  input  logic [7:0]   cal_step_wait_i,
  input  logic [7:0]   cal_avg_cycles_i,
  input  logic [7:0]   acq_cycles_x64_i,
  input  logic [7:0]   timeout_x256_i,
  input  logic         trim_force_i,
  input  logic [5:0]   trim_value_i,
  input  logic [127:0] data_i,
  input  logic [127:0] edge_i,
  input  logic         prbs_word_ok_i,
  output logic [3:0]   state_o,
  output logic         cal_o,
  output logic [5:0]   trim_de_o,
  output logic [5:0]   trim_do_o,
  output logic [5:0]   trim_ee_o,
  output logic [5:0]   trim_eo_o,
  output logic         loop_clear_o,
  output logic         loop_run_o,
  output logic         loop_track_d_o,
  output logic         prbs_clr_o,
  output logic         prbs_en_o,
  output logic         lock_o,
  output logic         cal_done_o,
  output logic         cal_fail_o,
  output logic [3:0]   cal_fail_mask_o,
  output logic         timeout_o,
  output logic [3:0]   timeout_state_o
);

  if (RESET_WAIT_CYCLES < 1 || RESET_WAIT_CYCLES > 65535) begin : gen_bad_reset_wait
    $error("sequencer: RESET_WAIT_CYCLES must be in 1..65535");
  end
  if (TRACK_CYCLES < 1 || TRACK_CYCLES > 65535) begin : gen_bad_track_cycles
    $error("sequencer: TRACK_CYCLES must be in 1..65535");
  end
  if (LOCK_WORDS < 1 || LOCK_WORDS > 65535) begin : gen_bad_lock_words
    $error("sequencer: LOCK_WORDS must be in 1..65535");
  end

  typedef enum logic [3:0] {
    Reset_e   = 4'd0,
    Cal_e     = 4'd1,
    Acq_e     = 4'd2,
    Track_e   = 4'd3,
    Check_e   = 4'd4,
    Locked_e  = 4'd5,
    CalFail_e = 4'd6,
    Timeout_e = 4'd7
  } state_e;

  localparam logic [15:0] ResetWait = 16'(RESET_WAIT_CYCLES);
  localparam logic [15:0] TrackLen  = 16'(TRACK_CYCLES);
  localparam logic [15:0] LockLen   = 16'(LOCK_WORDS);
  localparam logic [2:0]  VerifyStep = 3'd6;

  state_e          state_q, state_d;
  logic            start_q, pending_q, pending_d;
  logic [15:0]     tmr_q, tmr_d;        // cycles in the state
  logic [15:0]     rwait_q, rwait_d;    // cycles in RESET, saturating at ResetWait
  logic [15:0]     clean_q, clean_d;    // consecutive clean words in CHECK
  // calibration
  logic [2:0]      step_q, step_d;      // 0..5 search bits 5..0, 6 verify
  logic [8:0]      ccnt_q, ccnt_d;      // cycles since the step's trims were applied
  logic [3:0][5:0] code_q, code_d;      // kept bits (de, do, ee, eo)
  logic [3:0][15:0] acc_q, acc_d;       // ones minus zeros, two's complement
  logic [3:0][5:0] trial;               // trims of the current step
  logic [3:0][5:0] trim_q, trim_d;      // registered trim outputs
  logic [3:0][6:0] ones;                // ones of each sampler in this word, 0..64
  logic [3:0][6:0] ones_q;              // ones of the word of the previous cycle
  logic [3:0]      above, below, fail;
  // flags
  logic            cal_q, lock_q, done_q, fail_q, to_q;
  logic            cal_d, lock_d, done_d, fail_d, to_d;
  logic [3:0]      mask_q, mask_d, tost_q, tost_d;

  logic            start_rise, has_timeout, timed_out, exit_cond;
  logic [16:0]     limit;
  logic [8:0]      wait_len, cal_last;
  logic [8:0]      avg_len;
  logic [5:0]      step_bit;

  assign start_rise = start_i && !start_q;
  assign limit      = {1'b0, timeout_x256_i, 8'd0};
  assign avg_len    = (cal_avg_cycles_i == 8'd0) ? 9'd1 : {1'b0, cal_avg_cycles_i};
  assign wait_len   = {1'b0, cal_step_wait_i};
  assign cal_last   = wait_len + avg_len - 9'd1;

  // Ones of each sampler in this word, registered: CAL adds the count of the word of the
  // previous cycle (ones_q), so that the count and the addition, compare and decision
  // after it are not in one clk_i cycle (together they missed 125 MHz at the slow corner
  // after routing). A step keeps its length; the words counted are one cycle earlier.
  always_comb begin
    ones = '0;
    for (int unsigned k = 0; k < 64; k++) begin
      ones[0] = ones[0] + {6'd0, data_i[2*k]};
      ones[1] = ones[1] + {6'd0, data_i[2*k+1]};
      ones[2] = ones[2] + {6'd0, edge_i[2*k]};
      ones[3] = ones[3] + {6'd0, edge_i[2*k+1]};
    end
  end
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) ones_q <= '0;
    else         ones_q <= ones;
  end

  // Trial codes of the current step.
  always_comb begin
    step_bit = 6'd1 << (3'd5 - step_q);
    for (int unsigned i = 0; i < 4; i++) begin
      trial[i] = (step_q == VerifyStep) ? code_q[i] : (code_q[i] | step_bit);
    end
  end

  always_comb begin
    state_d   = state_q;
    pending_d = pending_q;
    tmr_d     = (tmr_q == 16'hFFFF) ? tmr_q : tmr_q + 16'd1;
    rwait_d   = rwait_q;
    clean_d   = 16'd0;
    step_d    = step_q;
    ccnt_d    = ccnt_q;
    code_d    = code_q;
    acc_d     = acc_q;
    lock_d    = lock_q;
    done_d    = done_q;
    fail_d    = fail_q;
    mask_d    = mask_q;
    to_d      = to_q;
    tost_d    = tost_q;
    above     = '0;
    below     = '0;
    fail      = '0;
    exit_cond = 1'b0;
    has_timeout = 1'b0;

    unique case (state_q)
      Reset_e: begin
        if (rwait_q != ResetWait) rwait_d = rwait_q + 16'd1;
        if (start_rise) pending_d = 1'b1;
        has_timeout = pending_q;
        if (!pending_q) tmr_d = 16'd0;
        if (pending_q && rwait_q == ResetWait) begin
          exit_cond = 1'b1;
          state_d   = Cal_e;
          pending_d = 1'b0;
        end
      end
      Cal_e: begin
        has_timeout = 1'b1;
        ccnt_d = ccnt_q + 9'd1;
        // ones_q holds the word of cycle ccnt_q - 1: words wait_len - 1 .. cal_last - 1 of
        // the step (never the word of cycle -1, which had the step before's trims).
        if (ccnt_q >= wait_len && ccnt_q != 9'd0) begin
          for (int unsigned i = 0; i < 4; i++) begin
            acc_d[i] = acc_q[i] + {8'd0, ones_q[i], 1'b0} - 16'd64;  // ones - zeros
          end
        end
        if (ccnt_q == cal_last) begin
          exit_cond = (step_q == VerifyStep);
          for (int unsigned i = 0; i < 4; i++) begin
            above[i] = ($signed(acc_d[i]) > 16'sd0);
            below[i] = ($signed(acc_d[i]) < 16'sd0);
            fail[i]  = ((code_q[i] == 6'd63) && below[i]) || ((code_q[i] == 6'd0) && above[i]);
            if (step_q != VerifyStep && !above[i]) code_d[i] = trial[i];
          end
          ccnt_d = 9'd0;
          acc_d  = '0;
          step_d = step_q + 3'd1;
          if (step_q == VerifyStep) begin
            done_d = 1'b1;
            mask_d = fail;
            if (fail != 4'd0) begin
              fail_d  = 1'b1;
              state_d = CalFail_e;
            end else begin
              state_d = Acq_e;
            end
          end
        end
      end
      Acq_e: begin
        has_timeout = 1'b1;
        if ({1'b0, tmr_q} + 17'd1 >= {3'd0, acq_cycles_x64_i, 6'd0}) begin
          exit_cond = 1'b1;
          state_d   = Track_e;
        end
      end
      Track_e: begin
        has_timeout = 1'b1;
        if ({1'b0, tmr_q} + 17'd1 >= {1'b0, TrackLen}) begin
          exit_cond = 1'b1;
          state_d   = Check_e;
        end
      end
      Check_e: begin
        has_timeout = 1'b1;
        clean_d = prbs_word_ok_i ? ((clean_q == 16'hFFFF) ? clean_q : clean_q + 16'd1) : 16'd0;
        if (clean_d >= LockLen) begin
          exit_cond = 1'b1;
          state_d   = Locked_e;
          lock_d    = 1'b1;
        end
      end
      Locked_e, CalFail_e, Timeout_e: ;
      default: state_d = Timeout_e;
    endcase

    timed_out = has_timeout && !exit_cond && ({1'b0, tmr_q} + 17'd1 >= limit);
    if (timed_out) begin
      state_d = Timeout_e;
      to_d    = 1'b1;
      tost_d  = state_q;
    end

    // A start outside RESET returns to RESET with the start pending.
    if (start_rise && state_q != Reset_e) begin
      state_d   = Reset_e;
      pending_d = 1'b1;
      lock_d    = 1'b0;
      done_d    = 1'b0;
      fail_d    = 1'b0;
      mask_d    = 4'd0;
      to_d      = 1'b0;
      tost_d    = 4'd0;
    end

    // Entering a state: its counters start at 0.
    if (state_d != state_q) tmr_d = 16'd0;
    if (state_d == Reset_e && state_q != Reset_e) rwait_d = 16'd0;
    if (state_d == Cal_e && state_q != Cal_e) begin
      step_d = 3'd0;
      ccnt_d = 9'd0;
      code_d = '0;
      acc_d  = '0;
    end
    if (state_d == Reset_e) code_d = {4{6'd32}};

    cal_d = (state_d == Cal_e);
  end

  // Trim outputs: the trial codes in CAL, the codes found after it, 32 in RESET; from the
  // next-state values, so the trims change at the edge that starts a step.
  always_comb begin
    for (int unsigned i = 0; i < 4; i++) begin
      if (trim_force_i)          trim_d[i] = trim_value_i;
      else if (state_d == Cal_e) trim_d[i] = (step_d == VerifyStep) ? code_d[i] :
                                             (code_d[i] | (6'd1 << (3'd5 - step_d)));
      else                       trim_d[i] = code_d[i];
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q   <= Reset_e;
      start_q   <= 1'b0;
      pending_q <= 1'b0;
      tmr_q     <= 16'd0;
      rwait_q   <= 16'd0;
      clean_q   <= 16'd0;
      step_q    <= 3'd0;
      ccnt_q    <= 9'd0;
      code_q    <= {4{6'd32}};
      acc_q     <= '0;
      trim_q    <= {4{6'd32}};
      cal_q     <= 1'b0;
      lock_q    <= 1'b0;
      done_q    <= 1'b0;
      fail_q    <= 1'b0;
      mask_q    <= 4'd0;
      to_q      <= 1'b0;
      tost_q    <= 4'd0;
    end else begin
      state_q   <= state_d;
      start_q   <= start_i;
      pending_q <= pending_d;
      tmr_q     <= tmr_d;
      rwait_q   <= rwait_d;
      clean_q   <= clean_d;
      step_q    <= step_d;
      ccnt_q    <= ccnt_d;
      code_q    <= code_d;
      acc_q     <= acc_d;
      trim_q    <= trim_d;
      cal_q     <= cal_d;
      lock_q    <= lock_d;
      done_q    <= done_d;
      fail_q    <= fail_d;
      mask_q    <= mask_d;
      to_q      <= to_d;
      tost_q    <= tost_d;
    end
  end

  assign state_o         = state_q;
  assign cal_o           = cal_q;
  assign trim_de_o       = trim_q[0];
  assign trim_do_o       = trim_q[1];
  assign trim_ee_o       = trim_q[2];
  assign trim_eo_o       = trim_q[3];
  // The loop's controls, decoded from state_d into registers of their own: the same
  // values as a decode of state_q in every cycle (and at reset, state RESET), but each
  // starts its path into the loop's arithmetic at a register, without the decode and its
  // fan-out in front (the loop's cycle is the logic's longest: rtl/cdr_loop.sv).
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      loop_clear_o <= 1'b1;
      loop_run_o   <= 1'b0;
    end else begin
      loop_clear_o <= (state_d == Reset_e) || (state_d == Cal_e);
      loop_run_o   <= (state_d == Acq_e) || (state_d == Track_e) ||
                      (state_d == Check_e) || (state_d == Locked_e);
    end
  end
  // The track control's next value: the register block (rtl/regs.sv) takes the one-hot
  // gains of the selected pair from it at the same edge, so the gains' selection is not
  // in the loop's cycle.
  assign loop_track_d_o = (state_d == Track_e) || (state_d == Check_e) || (state_d == Locked_e);
  assign prbs_clr_o      = (state_q == Reset_e) || (state_q == Cal_e) ||
                           (state_q == Acq_e) || (state_q == Track_e);
  assign prbs_en_o       = (state_q == Check_e) || (state_q == Locked_e);
  assign lock_o          = lock_q;
  assign cal_done_o      = done_q;
  assign cal_fail_o      = fail_q;
  assign cal_fail_mask_o = mask_q;
  assign timeout_o       = to_q;
  assign timeout_state_o = tost_q;

endmodule
