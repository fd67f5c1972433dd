// tb_gearbox: the 2:1 gearbox pairs the word presented after a rising edge of clk_250_i
// that is a rising edge of clk_i (R) with the one presented after the next edge (F), the
// R word in bits 0..63, and presents the pair one clk_i cycle after the R word; the same
// after a second reset (from the second pair after each release). Icarus (-g2012).
`timescale 1ns/1ps
module tb_gearbox;
`include "tb_check.svh"

  logic clk250 = 1'b0, clk = 1'b0, rst_n = 1'b0;
  logic [63:0] d = '0, e = '0;
  logic [127:0] dq, eq;

  gearbox dut (.clk_250_i(clk250), .clk_i(clk), .rst_ni(rst_n), .data_i(d), .edge_i(e),
               .data_o(dq), .edge_o(eq));

  initial forever begin
    #2 clk250 = 1'b1; clk = ~clk;
    #2 clk250 = 1'b0;
  end

  // The deserialiser: word number w (data w, edge ~w) a clock-to-q after each rising edge
  // of clk_250_i; remember the number presented after each R.
  int unsigned w = 0, last_r = 0;
  always @(posedge clk250) begin
    #0.3;
    w++;
    d = 64'(w);
    e = ~64'(w);
    if (clk) last_r = w;  // clk_i just rose: this edge is an R
  end

  int unsigned n_bad, n_seen;
  int unsigned r_prev;
  int unsigned skip;
  task automatic watch(input int n, input string name);
    n_bad = 0;
    n_seen = 0;
    r_prev = 0;
    skip = 1;
    repeat (n) begin
      @(posedge clk);
      #0.1;
      // at this R, the pair is the R word of the previous cycle and the F word after it
      // The first pair after a release is not compared: the 250 MHz registers leave reset
      // one clk_250_i period after the 125 MHz ones (rtl/gearbox.sv, Reset), so its earlier
      // half may still be the reset's zeros.
      if (r_prev != 0 && skip > 0) skip--;
      else if (r_prev != 0) begin
        n_seen++;
        if (dq[63:0] != 64'(r_prev) || dq[127:64] != 64'(r_prev + 1) ||
            eq[63:0] != ~64'(r_prev) || eq[127:64] != ~64'(r_prev + 1)) n_bad++;
      end
      #0.4;
      r_prev = last_r;
    end
    check(n_bad == 0 && n_seen > 10, name, $sformatf("%0d of %0d words wrong", n_bad, n_seen));
  endtask

  initial begin
    #9 rst_n = 1'b1;
    watch(40, "gearbox: R word in bits 0..63, F word in 64..127, one clk_i cycle later");
    // A second reset at another point of the stream: the same pairing.
    #3 rst_n = 1'b0;
    #13 rst_n = 1'b1;
    check(dq == '0 && eq == '0, "gearbox: reset clears the output word");
    watch(40, "gearbox: the same pairing after a second reset");
    tb_done();
  end

  initial begin
    #100000;
    $display("FAIL gearbox: time limit");
    $finish;
  end
endmodule
