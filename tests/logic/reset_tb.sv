// reset_tb: after reset, no output bit of obrix_ctrl is x or z.
//
// Every input is driven to a known value from time 0 (rst_ni high); rst_ni then falls
// (the asynchronous assertion) and rises 20 ns later. The clocks are held low while
// rst_ni is low (in the chip the lane's clocks are stopped in reset, and a stopped clock
// is the strict case: a register without a reset cannot pick up a known value from a
// clock edge). Sample A is taken just after the release of rst_ni, before any clock
// edge; then both clocks run for 20 clk_i cycles with the inputs still known and sample B
// is taken. reg_rdata_o is read at every address 0..15 at both samples. An output bit
// counts once if it is x or z in either sample (for reg_rdata_o, at any address). The
// bench prints each such bit and then exactly one line "reset_unknown_outputs = N".
`timescale 1ns/1ps
module reset_tb;

  logic clk250 = 1'b0, clk = 1'b0, rst_n = 1'b1;
  logic [63:0] data_w = 64'hA5A5_0F0F_3C3C_9669, edge_w = 64'h0123_4567_89AB_CDEF;
  logic [3:0] addr = 4'd0;
  logic we = 1'b0;
  logic [31:0] wdata = 32'd0;

  logic afe_en, div_rst, cal, lock, cal_fail;
  logic [2:0] boost;
  logic [5:0] t_de, t_do, t_ee, t_eo, c_d, c_e;
  logic [31:0] rdata;

  obrix_ctrl dut (
    .clk_250_i(clk250), .clk_i(clk), .rst_ni(rst_n), .data_i(data_w), .edge_i(edge_w),
    .afe_en_o(afe_en), .div_rst_o(div_rst), .cal_o(cal), .boost_o(boost),
    .trim_de_o(t_de), .trim_do_o(t_do), .trim_ee_o(t_ee), .trim_eo_o(t_eo),
    .code_data_o(c_d), .code_edge_o(c_e),
    .reg_addr_i(addr), .reg_we_i(we), .reg_wdata_i(wdata), .reg_rdata_o(rdata),
    .lock_o(lock), .cal_fail_o(cal_fail)
  );

  // All outputs but reg_rdata_o, 44 bits, and the names of their fields.
  logic [43:0] outs;
  assign outs = {afe_en, div_rst, cal, boost, t_de, t_do, t_ee, t_eo, c_d, c_e, lock, cal_fail};

  function automatic string out_name(input int b);
    if (b == 43) return "afe_en_o";
    if (b == 42) return "div_rst_o";
    if (b == 41) return "cal_o";
    if (b >= 38) return $sformatf("boost_o[%0d]", b - 38);
    if (b >= 32) return $sformatf("trim_de_o[%0d]", b - 32);
    if (b >= 26) return $sformatf("trim_do_o[%0d]", b - 26);
    if (b >= 20) return $sformatf("trim_ee_o[%0d]", b - 20);
    if (b >= 14) return $sformatf("trim_eo_o[%0d]", b - 14);
    if (b >= 8)  return $sformatf("code_data_o[%0d]", b - 8);
    if (b >= 2)  return $sformatf("code_edge_o[%0d]", b - 2);
    if (b == 1)  return "lock_o";
    return "cal_fail_o";
  endfunction

  logic [43:0] bad_outs = '0;
  logic [31:0] bad_rdata = '0;

  task automatic sample();
    for (int b = 0; b < 44; b++) if (outs[b] === 1'bx || outs[b] === 1'bz) bad_outs[b] = 1'b1;
    for (int a = 0; a < 16; a++) begin
      addr = 4'(a);
      #0.1;
      for (int b = 0; b < 32; b++)
        if (rdata[b] === 1'bx || rdata[b] === 1'bz) bad_rdata[b] = 1'b1;
    end
    addr = 4'd0;
    #0.1;
  endtask

  int n;
  initial begin
    #2 rst_n = 1'b0;     // assert: a falling edge, clocks stopped, inputs known
    #20 rst_n = 1'b1;    // release
    #1;
    sample();            // A: before any clock edge
    repeat (20) begin    // both clocks, rising together
      #2 clk250 = 1'b1; clk = ~clk;
      #2 clk250 = 1'b0;
      #2 clk250 = 1'b1; clk = ~clk;
      #2 clk250 = 1'b0;
    end
    #1;
    sample();            // B
    n = 0;
    for (int b = 0; b < 44; b++) if (bad_outs[b]) begin
      n++;
      $display("unknown after reset: %s", out_name(b));
    end
    for (int b = 0; b < 32; b++) if (bad_rdata[b]) begin
      n++;
      $display("unknown after reset: reg_rdata_o[%0d]", b);
    end
    $display("reset_unknown_outputs = %0d", n);
    $finish;
  end
endmodule
