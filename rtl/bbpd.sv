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
// word that was on data_i/edge_i one clk_i cycle earlier. A positive sum asks the loop for
// a larger code. The saturation is the loop's own (rtl/cdr_loop.sv saturates its input at
// +-16 and reads nothing else of the sum), done here and not in front of the loop's
// arithmetic, whose cycle is the logic's longest; the loop's saturation of a value within
// +-16 changes nothing.
//
// Ports:
//   clk_i    125 MHz clock
//   rst_ni   asynchronous active-low reset (previous bits and vote to 0)
//   data_i   128-bit data word (from the gearbox)
//   edge_i   128-bit edge word of the same 128 UI
//   vote_o   signed early minus late vote sum of the word of the previous cycle, saturated
//            at +-16
module bbpd (
  input  logic               clk_i,
  input  logic               rst_ni,
  input  logic [127:0]       data_i,
  input  logic [127:0]       edge_i,
  output logic signed [5:0]  vote_o
);

  logic d_prev_q, e_prev_q;
  logic [127:0] early, late;

  always_comb begin
    // triple 0 across the word boundary
    early[0] = (d_prev_q != data_i[0]) && (e_prev_q == d_prev_q);
    late[0]  = (d_prev_q != data_i[0]) && (e_prev_q == data_i[0]);
    for (int unsigned n = 0; n < 127; n++) begin
      early[n+1] = (data_i[n] != data_i[n+1]) && (edge_i[n] == data_i[n]);
      late[n+1]  = (data_i[n] != data_i[n+1]) && (edge_i[n] == data_i[n+1]);
    end
  end

  // The sum as one sum of 256 single-bit terms, early added and late subtracted, which
  // synthesis builds as one carry-save tree (two counts and a subtraction after them
  // were slower at the slow corner); then saturated at +-16.
  logic signed [8:0] sum;
  logic signed [5:0] sum_sat;
  always_comb begin
    sum = 9'sd0;
    for (int unsigned n = 0; n < 128; n++) begin
      sum = sum + $signed({8'd0, early[n]}) - $signed({8'd0, late[n]});
    end
    if (sum > 9'sd16)       sum_sat = 6'sd16;
    else if (sum < -9'sd16) sum_sat = -6'sd16;
    else                    sum_sat = sum[5:0];
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      d_prev_q <= 1'b0;
      e_prev_q <= 1'b0;
      vote_o   <= 6'sd0;
    end else begin
      d_prev_q <= data_i[127];
      e_prev_q <= edge_i[127];
      vote_o   <= sum_sat;
    end
  end

endmodule
