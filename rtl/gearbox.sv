// gearbox: 2:1 gearbox from the deserialiser's 250 MHz words to the logic's 125 MHz words.
//
// Two successive 250 MHz words of 64 data and 64 edge bits become one 125 MHz word of 128
// data and 128 edge bits. Bit n of a word is the n-th bit received (n = 0 the earliest), in
// both domains, so bit n of the 125 MHz word keeps the parity of the sampler that took it
// (even n: the even samplers, odd n: the odd ones).
//
// Clocks: clk_i is clk_250_i divided by two outside the logic and rises with it; so every
// other rising edge of clk_250_i is a rising edge of clk_i (call these edges R) and the
// ones between them fall at the falling edges of clk_i (edges F).
//
// Capture: the deserialiser's words change a clock-to-q after the rising edges of its word
// clock and are stable around its falling edge (levels/deser.spice), so the input
// registers take data_i and edge_i at the FALLING edges of clk_250_i. At each falling edge
// the word taken one falling edge earlier moves to the low half. The 125 MHz output
// register takes both halves at the rising edge of clk_i, half a 250 MHz period (2 ns)
// after they last changed.
//
// Which word goes where, fixed by the clocks alone (no divider state in the logic, so the
// pairing is the same after every reset):
//   bits 0..63   the 250 MHz word that the deserialiser presented after an edge R
//                (captured at the falling edge of clk_250_i 2 ns later), the earlier one;
//   bits 64..127 the word presented after the following edge F (captured 2 ns after it).
// The output register takes the pair at the next edge R, so a 125 MHz word appears on
// data_o/edge_o one clk_i cycle after the earlier of its two 250 MHz words appeared on
// data_i/edge_i.
//
// The next word: next_data_o/next_edge_o are the pair that the output register takes at the
// next edge R ({hi, lo} of the 250 MHz registers). They settle at the falling edge of
// clk_250_i 2 ns before that edge R, and bbpd reads them to register its pair votes of the
// word beside data_o/edge_o at the same edge (rtl/bbpd.sv).
//
// Reset: rst_ni clears every register at once. Its release reaches the 250 MHz domain's
// 256 registers through rst_250_nq, a register on the falling edge of clk_250_i that
// rst_ni clears and that takes a 1 at the falling edge after the release: so the release
// that the caller makes synchronous to clk_i (docs/logic.md, "Clocks and reset") drives
// one register within the 2 ns to that falling edge, and the 256 registers from a
// register on their own clock edge, with a whole clk_250_i period for the reset's
// buffer tree (reaching all of them from rst_ni in 2 ns missed the recovery time at the
// slow corner). They leave reset one clk_250_i period later than the 125 MHz registers,
// within the sequencer's RESET wait, in which no word is used.
//
// Ports:
//   clk_250_i  250 MHz word clock (the deserialiser's ckw)
//   clk_i      125 MHz logic clock, clk_250_i / 2, rising together with it
//   rst_ni     asynchronous active-low reset (all registers to 0)
//   data_i     64-bit data word from the deserialiser (250 MHz domain)
//   edge_i     64-bit edge word of the same 64 UI (250 MHz domain)
//   data_o     128-bit data word, registered on clk_i
//   edge_o     128-bit edge word, registered on clk_i
//   next_data_o, next_edge_o   the words that data_o and edge_o take at the next edge R
//              (250 MHz registers, settled 2 ns before it)
module gearbox (
  input  logic         clk_250_i,
  input  logic         clk_i,
  input  logic         rst_ni,
  input  logic [63:0]  data_i,
  input  logic [63:0]  edge_i,
  output logic [127:0] data_o,
  output logic [127:0] edge_o,
  output logic [127:0] next_data_o,
  output logic [127:0] next_edge_o
);

  // 250 MHz domain: the newest captured word (hi) and the one before it (lo).
  logic [63:0] data_hi_q, data_lo_q, edge_hi_q, edge_lo_q;

  // The release of the reset, retimed to the falling edge of clk_250_i.
  logic rst_250_nq;
  always_ff @(negedge clk_250_i or negedge rst_ni) begin
    if (!rst_ni) rst_250_nq <= 1'b0;
    else         rst_250_nq <= 1'b1;
  end

  always_ff @(negedge clk_250_i or negedge rst_250_nq) begin
    if (!rst_250_nq) begin
      data_hi_q <= 64'd0;
      data_lo_q <= 64'd0;
      edge_hi_q <= 64'd0;
      edge_lo_q <= 64'd0;
    end else begin
      data_hi_q <= data_i;
      data_lo_q <= data_hi_q;
      edge_hi_q <= edge_i;
      edge_lo_q <= edge_hi_q;
    end
  end

  // 125 MHz domain: at an edge R the pair captured after the last two edges R and F.
  assign next_data_o = {data_hi_q, data_lo_q};
  assign next_edge_o = {edge_hi_q, edge_lo_q};
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      data_o <= 128'd0;
      edge_o <= 128'd0;
    end else begin
      data_o <= next_data_o;
      edge_o <= next_edge_o;
    end
  end

endmodule
