// tb_bbpd: the Alexander vote sum of hand-made words, early and late with unequal sums so
// that a swapped sign, a lost boundary pair or a halved sum fails, and its saturation at
// +-16 (vote_o is the saturated sum; each case names the whole sum too). The bench drives
// bbpd as the gearbox does: each word on next_data_i/next_edge_i before the edge at which
// the gearbox's output register would take it; its vote sum is on vote_o after the edge
// that follows (the same edge as a vote of the word on the gearbox's data_o). Icarus
// (-g2012).
`timescale 1ns/1ps
module tb_bbpd;
`include "tb_check.svh"

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [127:0] d = '0, e = '0;
  logic signed [5:0] vote;

  bbpd dut (.clk_i(clk), .rst_ni(rst_n), .next_data_i(d), .next_edge_i(e), .vote_o(vote));

  always #4 clk = ~clk;

  // Present one word before a rising edge (the edge at which the gearbox's output register
  // takes it), and compare the vote sum after the edge that follows. The word stays on the
  // inputs for that second edge; the next word replaces it before the next edge, whose pair
  // votes are the next word's, and the last bits of the word are the same after either edge.
  task automatic word(input logic [127:0] dw, input logic [127:0] ew, input int expect_sum,
                      input string name);
    int sat;
    d = dw;
    e = ew;
    @(posedge clk);
    @(posedge clk);
    #1;
    sat = (expect_sum > 16) ? 16 : (expect_sum < -16) ? -16 : expect_sum;
    check(vote == 6'(sat), name, $sformatf("vote %0d, expected %0d (the sum %0d saturated)",
                                           vote, sat, expect_sum));
  endtask

  // Bits 0..k alternate, starting from `first`; bits above k hold bit k.
  function automatic logic [127:0] run_d(input logic first, input int k);
    for (int n = 0; n < 128; n++) run_d[n] = (n <= k) ? (first ^ n[0]) : (first ^ k[0]);
  endfunction

  localparam logic [127:0] Alt10 = {64{2'b10}};  // d[0] = 0, d[1] = 1, ... d[127] = 1
  localparam logic [127:0] Alt01 = {64{2'b01}};  // d[0] = 1, ... d[127] = 0

  initial begin
    #10 rst_n = 1'b1;
    @(negedge clk);
    // Previous word after reset: d[127] = 0, e[127] = 0.
    // A: 127 internal transitions, edge = earlier bit: all early. Boundary 0 -> 0: none.
    word(Alt10, Alt10, 127, "bbpd: alternating word, edge equals earlier bit: +127 (early)");
    // B: boundary 1 (e 1) -> 0: early; internal edge = later bit: 127 late.
    word(Alt10, {1'b0, Alt10[127:1]}, 1 - 127, "bbpd: edge equals later bit: -126 (127 late, boundary early)");
    // C: all zeros after B (d[127] = 1, e[127] = 0): boundary 1 -> 0 with e == later: late.
    word('0, '0, -1, "bbpd: boundary pair alone, late: -1");
    // D: nothing moves.
    word('0, '0, 0, "bbpd: no transition: 0");
    // E: boundary 0 (e 0) -> 1: early, and 127 early inside: the full +128; e[127] = 1
    // for the next word.
    word(Alt01, Alt01 | (128'd1 << 127), 128, "bbpd: full range +128");
    // F: boundary 0 (e 1) -> 1: late; 127 late inside: -128.
    word(Alt01, {1'b0, Alt01[127:1]}, -128, "bbpd: full range -128");
    // G1: transitions only at (d3, d4) 0->1 and (d7, d8) 1->0 (F ended d 0, e 0; d[0] 0).
    // e[3] = 0 = d[3] early, e[7] = 1 = d[7] early: +2.
    word(128'hF0, ~(128'd1 << 3), 2, "bbpd: two early votes: +2");
    // G2: e[3] = 1 = d[4] late, e[7] = 0 = d[8] late: -2 (G1 ended d 0, e 1; d[0] 0).
    word(128'hF0, ~(128'd1 << 7), -2, "bbpd: two late votes: -2");
    // G3: one early (e[3] = 0), one late (e[7] = 0), plus three more transitions at
    // d[100..102] = 1 0 1 -> pairs (99,100) 0->1, (100,101) 1->0, (101,102) 0->1,
    // (102,103) 1->0 with edges 0, 1, 1, 1: early, early, late, early. Sum: +1 -1 +3 -1 = 2.
    word(128'hF0 | (128'b101 << 100),
         ~((128'd1 << 3) | (128'd1 << 7) | (128'd1 << 99)), 2,
         "bbpd: mixed word: +2");
    // Saturation at the limits. run(first, k, is_early): bits 0..k alternate from `first`,
    // the rest hold bit k, so k transitions; the edge equals the earlier bit (early) or the
    // later one (late). Each word starts with the previous word's last bit, so the boundary
    // triple never votes (G3 ended d 0, e 1).
    word(run_d(1'b0, 16), run_d(1'b0, 16), 16, "bbpd: 16 early votes: +16 (within the limit)");
    word(run_d(1'b1, 17), run_d(1'b1, 17), 17, "bbpd: 17 early votes: saturated at +16");
    word(run_d(1'b0, 16), run_d(1'b0, 16) >> 1 | (128'd0), -16,
         "bbpd: 16 late votes: -16 (within the limit)");
    word(run_d(1'b0, 17), (run_d(1'b0, 17) >> 1) | (128'd1 << 127), -17,
         "bbpd: 17 late votes: saturated at -16");
    tb_done();
  end

  initial begin
    #100000;
    $display("FAIL bbpd: time limit");
    $finish;
  end
endmodule
