// tb_cdr: cdr_loop never steps more than 4 codes a cycle, wraps modulo 64 both ways, keeps
// the edge code at data + 16, reads the vote sum saturated at +-16 (bbpd's vote_o; the
// saturation itself is bbpd's, tested in tb_bbpd), has the gains it claims (a factor of 2
// fails), rounds a vote sum below its resolution to nothing, has a real integral path (the
// code keeps moving after the votes stop) whose frequency saturates at +-2 codes a cycle,
// hold, offset and a one-cycle latency. The bench drives what the logic puts in front of
// the loop: `vote` is a word's vote sum (-128..128), given to the loop saturated at +-16 as
// bbpd gives it, and the gain pair that `track` selects as the register block's one-hot
// and thermometer shifts (rtl/regs.sv registers them from the next values, so that they equal this decode
// in every cycle). Icarus (-g2012).
`timescale 1ns/1ps
module tb_cdr;
`include "tb_check.svh"

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic signed [8:0] vote = '0;
  logic clear = 1'b0, run = 1'b0, hold = 1'b0, track = 1'b0;
  logic [3:0] kp_a = 4'd0, ki_a = 4'd15, kp_t = 4'd0, ki_t = 4'd15;
  logic [5:0] offset = 6'd0;
  logic [5:0] code_d, code_e;
  logic signed [5:0] vote_sat;
  logic [15:0] kp_sel, ki_sel;
  logic [15:1] kp_ge, ki_ge;

  assign vote_sat = (vote > 9'sd16) ? 6'sd16 : (vote < -9'sd16) ? -6'sd16 : vote[5:0];
  assign kp_sel = 16'd1 << (track ? kp_t : kp_a);
  assign ki_sel = 16'd1 << (track ? ki_t : ki_a);
  always_comb
    for (int t = 1; t < 16; t++) begin
      kp_ge[t] = (track ? kp_t : kp_a) >= 4'(t);
      ki_ge[t] = (track ? ki_t : ki_a) >= 4'(t);
    end

  cdr_loop dut (
    .clk_i(clk), .rst_ni(rst_n), .vote_i(vote_sat), .clear_i(clear), .run_i(run),
    .hold_i(hold), .kp_sel_i(kp_sel), .kp_ge_i(kp_ge), .ki_sel_i(ki_sel), .ki_ge_i(ki_ge),
    .code_offset_i(offset),
    .code_data_o(code_d), .code_edge_o(code_e)
  );

  always #4 clk = ~clk;

  // Watch every cycle: step size and the edge code.
  logic [5:0] prev_code = 6'd0;
  int unsigned n_big_step = 0, n_bad_edge = 0, n_cycles = 0;
  int worst_step = 0;
  int s;
  always @(posedge clk) begin
    #1;
    if (rst_n) begin
      s = $signed(6'(code_d - prev_code));
      n_cycles++;
      if (s > 4 || s < -4) begin
        n_big_step++;
        if ((s < 0 ? -s : s) > worst_step) worst_step = (s < 0 ? -s : s);
      end
      if (code_e != 6'(code_d + 6'd16)) n_bad_edge++;
    end
    prev_code = code_d;
  end

  // Signed wrapped difference of two codes, -32..31.
  function automatic int wdiff(input logic [5:0] a, input logic [5:0] b);
    return $signed(6'(a - b));
  endfunction

  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
    #2;
  endtask

  int steps[$];
  logic [5:0] c0, c1;
  bit wrapped_up, wrapped_down, all4, all2, ok;
  int n_moving;

  initial begin
    #10 rst_n = 1'b1;
    @(negedge clk);
    check(code_d == 6'd0 && code_e == 6'd16, "cdr: reset codes 0 and 16",
          $sformatf("data %0d edge %0d", code_d, code_e));

    // Largest positive vote, kp 0: +4 codes every cycle (clamp), wrapping 60 -> 0.
    vote = 9'sd128; run = 1'b1; kp_a = 4'd0; ki_a = 4'd15;
    wrapped_up = 1'b0; all4 = 1'b1;
    for (int i = 0; i < 40; i++) begin
      c0 = code_d;
      cycles(1);
      if (wdiff(code_d, c0) != 4) all4 = 1'b0;
      if (code_d < c0) wrapped_up = 1'b1;
    end
    check(all4, "cdr: vote +128 at kp 0 steps exactly +4 codes a cycle (clamped)");
    check(wrapped_up, "cdr: the code wraps from 60..63 to 0..3 going up");

    // Largest negative vote: -4 a cycle, wrapping 0 -> 60 (the integral part is tiny at
    // ki 15 and the clamp holds it at -4 anyway).
    vote = -9'sd128;
    cycles(2);
    wrapped_down = 1'b0; all4 = 1'b1;
    for (int i = 0; i < 40; i++) begin
      c0 = code_d;
      cycles(1);
      if (wdiff(code_d, c0) != -4) all4 = 1'b0;
      if (code_d > c0) wrapped_down = 1'b1;
    end
    check(all4, "cdr: vote -128 steps exactly -4 codes a cycle");
    check(wrapped_down, "cdr: the code wraps from 0..3 to 60..63 going down");

    // Proportional step: (u / 16) * 4 codes >> kp with u the vote sum saturated at +-16.
    // Clear, then vote +8 at kp 0: 8 / 16 * 4 = 2 codes a cycle (a factor of 2 either way,
    // or no saturation, gives 1 or 4).
    run = 1'b0; clear = 1'b1; vote = '0;
    cycles(20);
    check(code_d == 6'd0, "cdr: clear brings the code back to 0", $sformatf("code %0d", code_d));
    clear = 1'b0; run = 1'b1; kp_a = 4'd0; ki_a = 4'd15; vote = 9'sd8;
    all2 = 1'b1;
    for (int i = 0; i < 10; i++) begin
      c0 = code_d;
      cycles(1);
      if (wdiff(code_d, c0) != 2) all2 = 1'b0;
    end
    check(all2, "cdr: vote +8 at kp 0 steps +2 codes a cycle");
    // Saturation of the vote sum: +16 and +100 at kp 2 both step 1 code a cycle (a linear
    // path would step 1 and 6.25, clamped to 4).
    kp_a = 4'd2;
    for (int k = 0; k < 2; k++) begin
      vote = (k == 0) ? 9'sd16 : 9'sd100;
      cycles(1);
      all2 = 1'b1;
      for (int i = 0; i < 10; i++) begin
        c0 = code_d;
        cycles(1);
        if (wdiff(code_d, c0) != 1) all2 = 1'b0;
      end
      check(all2, $sformatf("cdr: vote +%0d at kp 2 steps +1 code a cycle (vote saturated at 16)",
                            (k == 0) ? 16 : 100));
    end
    // Tracking gains are used with track high: kp_trk 3 (kp_acq 0 would give 4 codes) and
    // vote -100 give -0.5 codes a cycle: -10 codes in 20 cycles.
    track = 1'b1; kp_a = 4'd0; kp_t = 4'd3; ki_t = 4'd15; vote = -9'sd100;
    cycles(1);
    c0 = code_d;
    cycles(20);
    check(wdiff(code_d, c0) == -10,
          "cdr: tracking pair selected by track: vote -100 at kp_trk 3 moves -10 codes in 20 cycles",
          $sformatf("moved %0d", wdiff(code_d, c0)));

    // Rounding toward zero: vote -1 at kp 15, ki 15 is below the resolution of both paths
    // (1/16 * 4 codes >> 15 and 1/16 code >> 15 are under 2^-16) and must add nothing; a
    // rounding down would add -1 LSB a cycle to the frequency and move the code by about
    // -7.6 codes in 1000 cycles.
    run = 1'b0; clear = 1'b1; vote = '0; track = 1'b0;
    cycles(20);
    clear = 1'b0; run = 1'b1; kp_a = 4'd15; ki_a = 4'd15; vote = -9'sd1;
    cycles(1000);
    check(code_d == 6'd0, "cdr: a vote sum below the resolution (-1 at kp 15, ki 15) moves nothing",
          $sformatf("code %0d after 1000 cycles", code_d));

    // Integral path: kp 15 (proportional step 1/2^15 code), ki 4: a vote sum of +16 adds
    // 1/16 code a cycle to the frequency each cycle, so after n cycles f = n/16 and the
    // phase n(n+1)/32 codes: 8.5 after 16 cycles (code 8; ki 3 or 5 gives 17 or 4). A
    // first-order loop would not move. A vote sum of +100 is saturated: the same.
    for (int k = 0; k < 2; k++) begin
      run = 1'b0; clear = 1'b1; vote = '0;
      cycles(20);
      clear = 1'b0; run = 1'b1; kp_a = 4'd15; ki_a = 4'd4; vote = (k == 0) ? 9'sd16 : 9'sd100;
      cycles(16);
      check(code_d == 6'd8,
            $sformatf("cdr: integral path at ki 4: vote +%0d for 16 cycles reaches code 8",
                      (k == 0) ? 16 : 100),
            $sformatf("code %0d", code_d));
    end
    // The frequency saturates at 2 codes a cycle: at ki 0 a saturated vote adds 1 code a
    // cycle per cycle, so the steps go 1, 2, 2, 2 (a range of 4 would give 1, 2, 3, 4).
    run = 1'b0; clear = 1'b1; vote = '0;
    cycles(20);
    clear = 1'b0; run = 1'b1; kp_a = 4'd15; ki_a = 4'd0; vote = 9'sd16;
    steps.delete();
    for (int i = 0; i < 6; i++) begin
      c0 = code_d;
      cycles(1);
      steps.push_back(wdiff(code_d, c0));
    end
    check(steps[0] == 1 && steps[1] == 2 && steps[2] == 2 && steps[3] == 2 && steps[5] == 2,
          "cdr: integral path at ki 0 ramps the step 1, 2, 2, 2 (frequency saturated at 2 codes)",
          $sformatf("steps %0d %0d %0d %0d %0d %0d", steps[0], steps[1], steps[2], steps[3],
                    steps[4], steps[5]));
    vote = '0;
    cycles(1);
    n_moving = 0;
    for (int i = 0; i < 8; i++) begin
      c0 = code_d;
      cycles(1);
      if (wdiff(code_d, c0) == 2) n_moving++;
    end
    check(n_moving == 8, "cdr: with the votes at 0 the learnt frequency keeps the code moving",
          $sformatf("%0d of 8 cycles moved 2 codes", n_moving));
    // The learnt frequency survives the change to the tracking gains.
    track = 1'b1; kp_t = 4'd15; ki_t = 4'd12;
    n_moving = 0;
    for (int i = 0; i < 8; i++) begin
      c0 = code_d;
      cycles(1);
      if (wdiff(code_d, c0) == 2) n_moving++;
    end
    check(n_moving == 8, "cdr: the frequency is kept when the gains change to tracking",
          $sformatf("%0d of 8 cycles moved 2 codes", n_moving));
    // And the negative direction: vote -16 at ki 0 brings the frequency to -2 codes a
    // cycle (from +2: +1, 0, -1, -2 after four cycles), where it saturates.
    track = 1'b0; ki_a = 4'd0; vote = -9'sd16;
    cycles(6);
    vote = '0;
    cycles(1);
    n_moving = 0;
    for (int i = 0; i < 8; i++) begin
      c0 = code_d;
      cycles(1);
      if (wdiff(code_d, c0) == -2) n_moving++;
    end
    check(n_moving == 8, "cdr: a negative vote sum saturates the frequency at -2 codes a cycle",
          $sformatf("%0d of 8 cycles moved -2 codes", n_moving));

    // Hold: nothing moves with the largest vote.
    track = 1'b0; kp_a = 4'd0; ki_a = 4'd0; vote = 9'sd128; hold = 1'b1;
    c0 = code_d;
    cycles(10);
    check(code_d == c0, "cdr: hold_codes freezes the code", $sformatf("%0d -> %0d", c0, code_d));

    // Offset, loop held: +10 is reached in steps of 4, 4, 2; then -20 (from +10: -30).
    offset = 6'd10;
    steps.delete();
    for (int i = 0; i < 5; i++) begin
      c1 = code_d;
      cycles(1);
      steps.push_back(wdiff(code_d, c1));
    end
    check(code_d == 6'(c0 + 6'd10) && steps[0] == 4 && steps[1] == 4 && steps[2] == 2,
          "cdr: code_offset +10 reached at 4 codes a cycle", $sformatf("steps %0d %0d %0d %0d", steps[0], steps[1], steps[2], steps[3]));
    offset = 6'(-20);
    cycles(12);
    check(code_d == 6'(c0 - 6'd20), "cdr: code_offset -20 (two's complement) reached",
          $sformatf("code %0d, expected %0d", code_d, 6'(c0 - 6'd20)));
    offset = 6'd0;
    cycles(10);

    // Latency: with the loop running, a vote on vote_i after edge k moves the code at k+1
    // (cleared first: no learnt frequency).
    hold = 1'b0; run = 1'b0; clear = 1'b1; vote = '0;
    cycles(20);
    clear = 1'b0; kp_a = 4'd0; ki_a = 4'd15; run = 1'b1;
    cycles(3);
    @(negedge clk);
    c0 = code_d;
    vote = 9'sd128;
    @(posedge clk);
    #1;
    check(wdiff(code_d, c0) == 4, "cdr: latency one cycle from vote_i to the codes",
          $sformatf("moved %0d", wdiff(code_d, c0)));
    vote = '0;

    // Random votes, gains, offsets, holds and clears: no step above 4, edge = data + 16.
    for (int i = 0; i < 4000; i++) begin
      @(negedge clk);
      vote  = 9'($urandom_range(256)) - 9'sd128;
      if (i % 50 == 0) begin
        kp_a = 4'($urandom_range(15)); ki_a = 4'($urandom_range(15));
        kp_t = 4'($urandom_range(15)); ki_t = 4'($urandom_range(15));
        track = 1'($urandom_range(1));
        hold  = ($urandom_range(9) == 0);
      end
      if (i % 97 == 0) offset = 6'($urandom_range(63));
      clear = ($urandom_range(199) == 0);
    end
    cycles(2);
    check(n_big_step == 0, "cdr: no step above 4 codes in any cycle of the test",
          $sformatf("%0d steps above 4 (largest %0d) in %0d cycles", n_big_step, worst_step, n_cycles));
    check(n_bad_edge == 0, "cdr: edge code = data code + 16 (mod 64) in every cycle",
          $sformatf("%0d cycles wrong", n_bad_edge));
    tb_done();
  end

  initial begin
    #1000000;
    $display("FAIL cdr: time limit");
    $finish;
  end
endmodule
