// bbpd: Alexander (bang-bang) phase detector over one 125 MHz word.
//
// A word holds data bits d[0..127] and edge bits e[0..127], bit 0 the earliest; edge bit
// e[n] is sampled half a UI after d[n], between d[n] and d[n+1]. The word gives 128
// data, edge, data triples:
//   triple 0:      (d_prev[127], e_prev[127], d[0])  the last data and edge bits of the
//                                                    previous word join the first data
//                                                    bit of this one
//   triple n+1:    (d[n], e[n], d[n+1])              for n = 0..126
// A triple (a, x, b) with a != b votes:
//   x == a  early: the edge sample was taken before the crossing (the clock is early and
//           needs a larger interpolator code, a later clock);
//   x == b  late:  the edge sample was taken after the crossing (smaller code).
// A triple with a == b does not vote. The vote sum of the word is (early votes) - (late
// votes), -128 to 128; vote_o is that sum saturated at +-16, registered: it belongs to the
// word that was on the gearbox's data_o/edge_o one clk_i cycle earlier. A positive sum asks
// the loop for a larger code. The saturation is the loop's own (rtl/cdr_loop.sv reads only
// the saturated sum).
//
// Two stages, with the latency of one: the loop's cycle, which takes vote_o, is the
// logic's longest, and the sum of 256 single votes before it was a long one too.
//   1. Pair votes, at the edge at which the gearbox's output register takes the word: the
//      128 triples in 64 pairs (pair m: triples 2m and 2m+1, the bits d[2m-1], e[2m-1],
//      d[2m], e[2m], d[2m+1], with d[-1], e[-1] the previous word's last bits), each pair's
//      vote (-2..2) in a 3-bit two's complement register: 192 flip-flops. They are computed
//      from the gearbox's next words (next_data_i, next_edge_i: its 250 MHz registers,
//      settled 2 ns before the edge) and from the previous word's last bits, d_prev_q and
//      e_prev_q, registers that take bit 127 of the next words at the same edges. So
//      pair_q always holds the pair votes of the word on data_o/edge_o, and d_prev_q and
//      e_prev_q that word's last bits: from reset (every word, bit and vote 0) on, they
//      and the gearbox's output register take the same word at the same edge.
//   2. At the next edge, the sum of the 64 pair votes, saturated, into vote_o: the word's
//      vote sum at the same edge as a sum of the word's 256 single votes would give it.
//      The sum is one sum of 192 terms at weights 1, 2 and 4, each vote v read as v + 4
//      (its bit 2 inverted, weight 4) with the 64 x 4 taken off as a constant.
//
// Ports:
//   clk_i        125 MHz clock
//   rst_ni       asynchronous active-low reset (last bits, pair votes and vote to 0)
//   next_data_i  128-bit data word that the gearbox's data_o takes at the next edge
//   next_edge_i  128-bit edge word of the same 128 UI
//   vote_o       signed early minus late vote sum of the word that was on data_o/edge_o in
//                the previous cycle, saturated at +-16
module bbpd (
  input  logic               clk_i,
  input  logic               rst_ni,
  input  logic [127:0]       next_data_i,
  input  logic [127:0]       next_edge_i,
  output logic signed [5:0]  vote_o
);

  // The vote of one triple (a, x, b): +1 early, -1 late, 0 without a transition.
  function automatic logic signed [2:0] triple(input logic a, input logic x, input logic b);
    if (a == b)      return 3'sd0;
    else if (x == a) return 3'sd1;
    else             return -3'sd1;
  endfunction

  // Stage 1: the pair votes of the next word.
  logic              d_prev_q, e_prev_q;  // the last bits of the word on data_o/edge_o
  logic [128:0]      dx;         // the data bits with the previous word's last bit below bit 0
  logic [127:0]      ex;         // the edge bits 0..126 likewise
  logic [191:0]      pair_d, pair_q;   // pair m in bits 3m+2..3m
  always_comb begin
    dx = {next_data_i, d_prev_q};
    ex = {next_edge_i[126:0], e_prev_q};
    for (int unsigned m = 0; m < 64; m++) begin
      // triple 2m: (d[2m-1], e[2m-1], d[2m]); triple 2m+1: (d[2m], e[2m], d[2m+1])
      pair_d[3*m +: 3] = triple(dx[2*m], ex[2*m], dx[2*m+1]) + triple(dx[2*m+1], ex[2*m+1], dx[2*m+2]);
    end
  end

  // Stage 2: the sum of the pair votes as one sum of 192 terms, each vote v as v + 4
  // (bits 0 and 1 at weights 1 and 2, bit 2 inverted at weight 4), less 256 (modulo 512:
  // + 256); then saturated at +-16.
  logic signed [8:0] sum;
  logic signed [5:0] sum_sat;
  always_comb begin
    sum = $signed(9'h100);
    for (int unsigned m = 0; m < 64; m++) begin
      sum = sum + $signed({8'd0, pair_q[3*m]}) + $signed({7'd0, pair_q[3*m+1], 1'b0})
                + $signed({6'd0, !pair_q[3*m+2], 2'b0});
    end
    if (sum > 9'sd16)       sum_sat = 6'sd16;
    else if (sum < -9'sd16) sum_sat = -6'sd16;
    else                    sum_sat = sum[5:0];
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      d_prev_q <= 1'b0;
      e_prev_q <= 1'b0;
      pair_q   <= '0;
      vote_o   <= 6'sd0;
    end else begin
      d_prev_q <= next_data_i[127];
      e_prev_q <= next_edge_i[127];
      pair_q   <= pair_d;
      vote_o   <= sum_sat;
    end
  end

endmodule
