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
// A triple with a == b does not vote. vote_o = (early votes) - (late votes) of the word,
// -128 to 128, registered: it belongs to the word that was on data_i/edge_i one clk_i
// cycle earlier. A positive sum asks the loop for a larger code.
//
// Ports:
//   clk_i    125 MHz clock
//   rst_ni   asynchronous active-low reset (previous bits and vote to 0)
//   data_i   128-bit data word (from the gearbox)
//   edge_i   128-bit edge word of the same 128 UI
//   vote_o   signed early minus late vote sum of the word of the previous cycle
module bbpd (
  input  logic               clk_i,
  input  logic               rst_ni,
  input  logic [127:0]       data_i,
  input  logic [127:0]       edge_i,
  output logic signed [8:0]  vote_o
);

  logic d_prev_q, e_prev_q;
  logic [127:0] early, late;
  logic [7:0] n_early, n_late;  // popcounts, 0..128 each

  always_comb begin
    // triple 0 across the word boundary
    early[0] = (d_prev_q != data_i[0]) && (e_prev_q == d_prev_q);
    late[0]  = (d_prev_q != data_i[0]) && (e_prev_q == data_i[0]);
    for (int unsigned n = 0; n < 127; n++) begin
      early[n+1] = (data_i[n] != data_i[n+1]) && (edge_i[n] == data_i[n]);
      late[n+1]  = (data_i[n] != data_i[n+1]) && (edge_i[n] == data_i[n+1]);
    end
  end

  // Both sums fit in 8 bits: early + late (at most 128 triples vote) is at most 128.
  always_comb begin
    n_early = 8'd0;
    n_late  = 8'd0;
    for (int unsigned n = 0; n < 128; n++) begin
      n_early = n_early + {7'd0, early[n]};
      n_late  = n_late  + {7'd0, late[n]};
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      d_prev_q <= 1'b0;
      e_prev_q <= 1'b0;
      vote_o   <= 9'sd0;
    end else begin
      d_prev_q <= data_i[127];
      e_prev_q <= edge_i[127];
      vote_o   <= $signed({1'b0, n_early}) - $signed({1'b0, n_late});
    end
  end

endmodule
