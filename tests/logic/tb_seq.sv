// tb_seq: the sequencer through the top obrix_ctrl, with a behavioural lane in the bench:
// four samplers whose input-referred offset is off + 2 mV x (trim - 32) plus uniform noise
// of +-1.5 mV (input shorted while cal_o is high), then PRBS or random data. Checks: the
// binary search finds the known trims of known offsets; samplers beyond the trim range end
// in CAL_FAIL with the right mask; a CHECK that never sees a PRBS and a CAL longer than the
// time-out end in TIMEOUT, naming the state, at the time-out's cycle; a restart from
// TIMEOUT locks on PRBS31; errors injected in LOCKED are counted. Icarus (-g2012).
`timescale 1ns/1ps
module tb_seq;
`include "tb_check.svh"

  // States (docs/logic.md).
  localparam int StReset = 0, StCal = 1, StAcq = 2, StTrack = 3, StCheck = 4, StLocked = 5,
                 StCalFail = 6, StTimeout = 7;

  logic clk250 = 1'b0, clk = 1'b0, rst_n = 1'b0;
  logic [63:0] data_w = '0, edge_w = '0;
  logic afe_en, div_rst, cal, lock, cal_fail;
  logic [2:0] boost;
  logic [5:0] t_de, t_do, t_ee, t_eo, c_d, c_e;
  logic [3:0] addr = 4'd4;
  logic we = 1'b0;
  logic [31:0] wdata = '0, rdata;

  obrix_ctrl #(
    .RESET_WAIT_CYCLES (16),
    .TRACK_CYCLES      (64),
    .LOCK_WORDS        (32)
  ) dut (
    .clk_250_i(clk250), .clk_i(clk), .rst_ni(rst_n), .data_i(data_w), .edge_i(edge_w),
    .afe_en_o(afe_en), .div_rst_o(div_rst), .cal_o(cal), .boost_o(boost),
    .trim_de_o(t_de), .trim_do_o(t_do), .trim_ee_o(t_ee), .trim_eo_o(t_eo),
    .code_data_o(c_d), .code_edge_o(c_e),
    .reg_addr_i(addr), .reg_we_i(we), .reg_wdata_i(wdata), .reg_rdata_o(rdata),
    .lock_o(lock), .cal_fail_o(cal_fail)
  );

  // clk_i is clk_250_i / 2, both rising in the same time step (one process, blocking).
  initial forever begin
    #2 clk250 = 1'b1; clk = ~clk;
    #2 clk250 = 1'b0;
  end

  // ---- behavioural lane ----
  int off10 [4];              // offsets in 0.1 mV: de, do, ee, eo
  int pattern = 0;            // 0 PRBS7, 1 PRBS31, 2 random
  logic [30:0] hist = 31'h1;  // last 31 pattern bits, bit 0 the latest
  int flip_next = 0;          // bits to flip in the coming data words (one a word)

  function automatic logic sampler_bit(input int s, input logic [5:0] trim);
    int v;
    v = off10[s] + 20 * (int'(trim) - 32) + ($urandom_range(30) - 15);
    return v > 0;
  endfunction

  function automatic logic next_bit();
    logic b;
    if (pattern == 0)      b = hist[6] ^ hist[5];    // b[k-7] ^ b[k-6]
    else if (pattern == 1) b = hist[30] ^ hist[27];  // b[k-31] ^ b[k-28]
    else                   b = 1'($urandom_range(1));
    hist = {hist[29:0], b};
    return b;
  endfunction

  // A new 64-bit word after every rising edge of the word clock.
  always @(posedge clk250) begin
    #0.5;
    for (int n = 0; n < 64; n++) begin
      if (cal) begin
        data_w[n] = sampler_bit(n % 2, (n % 2) ? t_do : t_de);
        edge_w[n] = sampler_bit(2 + n % 2, (n % 2) ? t_eo : t_ee);
      end else begin
        data_w[n] = next_bit();
        edge_w[n] = 1'($urandom_range(1));
      end
    end
    if (!cal && flip_next > 0) begin
      data_w[17] = ~data_w[17];
      flip_next--;
    end
  end

  // ---- cycle counter and state log ----
  int unsigned cyc = 0;
  int state_now, state_prev = 0;
  int unsigned entered [8];
  always @(posedge clk) begin
    #0.1;
    cyc++;
    state_now = dut.u_sequencer.state_q;
    if (state_now != state_prev) entered[state_now] = cyc;
    state_prev = state_now;
  end

  // ---- register port ----
  task automatic wr(input logic [3:0] a, input logic [31:0] v);
    @(negedge clk);
    addr = a; wdata = v; we = 1'b1;
    @(negedge clk);
    we = 1'b0; addr = 4'd4;
  endtask

  // Combinational read: set the address, let it settle, put the address back.
  task automatic rd(input logic [3:0] a, output logic [31:0] v);
    logic [3:0] keep;
    keep = addr;
    addr = a;
    #0.01;
    v = rdata;
    addr = keep;
  endtask

  logic [31:0] r7, r8;
  task automatic rd_counts();
    rd(4'd7, r7);
    rd(4'd8, r8);
  endtask

  task automatic start(input bit prbs31);
    wr(4'd0, {26'd0, 1'b0, 3'd7, prbs31, 1'b0});
    wr(4'd0, {26'd0, 1'b0, 3'd7, prbs31, 1'b1});
  endtask

  // Wait for one of the end states, at most n cycles; returns the state.
  task automatic wait_end(input int n, output int st);
    st = -1;
    for (int i = 0; i < n; i++) begin
      @(posedge clk);
      #0.2;
      if (dut.u_sequencer.state_q == StLocked || dut.u_sequencer.state_q == StCalFail ||
          dut.u_sequencer.state_q == StTimeout) begin
        st = dut.u_sequencer.state_q;
        return;
      end
    end
  endtask

  int st;
  logic [31:0] status, trims, e0;
  bit cal_seen_high;

  initial begin
    off10[0] = -105; off10[1] = 70; off10[2] = 9; off10[3] = -407;
    #20;
    check(afe_en == 1'b0 && div_rst == 1'b1, "seq: in reset afe_en_o low, div_rst_o high");
    rst_n = 1'b1;
    #1;
    check(afe_en == 1'b1 && div_rst == 1'b0, "seq: after reset afe_en_o high, div_rst_o low");
    repeat (30) @(posedge clk);
    #1;
    rd(4'd4, status);
    check(status[3:0] == StReset && t_de == 6'd32 && t_eo == 6'd32 && boost == 3'd7,
          "seq: without a start the state stays RESET, trims 32, boost 7",
          $sformatf("state %0d trims %0d %0d", status[3:0], t_de, t_eo));

    // 1. Good calibration, then lock on PRBS7.
    // TIMEOUT: cal_step_wait 4, cal_avg_cycles 8, acq_cycles_x64 1, timeout_x256 255.
    wr(4'd3, {8'd255, 8'd1, 8'd8, 8'd4});
    pattern = 0;
    start(1'b0);
    cal_seen_high = 1'b0;
    for (int i = 0; i < 200 && dut.u_sequencer.state_q != StAcq; i++) begin
      @(posedge clk);
      #0.2;
      if (cal) cal_seen_high = 1'b1;
    end
    rd(4'd5, trims);
    rd(4'd4, status);
    check(cal_seen_high && !cal, "seq: cal_o high in CAL, low after it");
    check(status[3:0] == StAcq && status[5] && !status[6],
          "seq: known offsets: CAL ends in ACQ with cal_done, no cal_fail",
          $sformatf("status %h", status));
    check(trims[5:0] == 6'd37 && trims[11:6] == 6'd28 && trims[17:12] == 6'd31 &&
          trims[23:18] == 6'd52,
          "seq: binary search finds the known trims de 37, do 28, ee 31, eo 52",
          $sformatf("de %0d do %0d ee %0d eo %0d", trims[5:0], trims[11:6], trims[17:12],
                    trims[23:18]));
    check(t_de == 6'd37 && t_do == 6'd28 && t_ee == 6'd31 && t_eo == 6'd52,
          "seq: the trim outputs carry the found codes");
    check(entered[StAcq] - entered[StCal] == 7 * (4 + 8),
          "seq: CAL lasts 7 x (cal_step_wait + cal_avg_cycles) cycles",
          $sformatf("%0d cycles", entered[StAcq] - entered[StCal]));
    wait_end(2000, st);
    rd(4'd4, status);
    check(st == StLocked && lock && status[4] && status[16],
          "seq: PRBS7 after calibration: LOCKED, lock_o high, prbs_sync",
          $sformatf("state %0d lock %0d status %h", st, lock, status));
    check(entered[StTrack] - entered[StAcq] == 64 && entered[StCheck] - entered[StTrack] == 64,
          "seq: ACQ lasts acq_cycles_x64 x 64 cycles, TRACK TRACK_CYCLES",
          $sformatf("ACQ %0d, TRACK %0d", entered[StTrack] - entered[StAcq],
                    entered[StCheck] - entered[StTrack]));
    rd_counts();
    check(r7 == 0 && r8 > 0, "seq: ERRORS 0 and BITS counting in LOCKED",
          $sformatf("errors %0d bits %0d", r7, r8));
    e0 = r8;
    flip_next = 6;
    repeat (40) @(posedge clk);
    #1;
    rd_counts();
    check(r7 == 6 && lock, "seq: six errors injected in LOCKED are counted, lock kept",
          $sformatf("errors %0d", r7));
    check(r8 >= e0 + 40 - 2, "seq: BITS goes on counting in LOCKED",
          $sformatf("bits %0d, before %0d", r8, e0));

    // 2. Two samplers beyond the range: de too negative (63 still gives zeros), eo too
    // positive (0 still gives ones).
    off10[0] = -800; off10[3] = 700;
    start(1'b0);
    wait_end(1000, st);
    rd(4'd4, status);
    rd(4'd5, trims);
    check(st == StCalFail && cal_fail && status[6] && status[5] && status[10:7] == 4'b1001,
          "seq: de and eo beyond the trim range: CAL_FAIL, mask 1001",
          $sformatf("state %0d mask %b", st, status[10:7]));
    check(trims[5:0] == 6'd63 && trims[23:18] == 6'd0 && !lock,
          "seq: CAL_FAIL keeps the trims found (de 63, eo 0), no lock");
    // 3. Only do beyond the range (63 gives zeros): mask 0010.
    off10[0] = -105; off10[3] = -407; off10[1] = -700;
    start(1'b0);
    wait_end(1000, st);
    rd(4'd4, status);
    check(st == StCalFail && status[10:7] == 4'b0010,
          "seq: do beyond the trim range: CAL_FAIL, mask 0010",
          $sformatf("state %0d mask %b", st, status[10:7]));
    // ee at 0 with ones: mask 0100.
    off10[1] = 70; off10[2] = 700;
    start(1'b0);
    wait_end(1000, st);
    rd(4'd4, status);
    check(st == StCalFail && status[10:7] == 4'b0100,
          "seq: ee beyond the trim range at code 0: CAL_FAIL, mask 0100",
          $sformatf("state %0d mask %b", st, status[10:7]));
    off10[2] = 9;

    // 4. CHECK never sees a PRBS (random data): TIMEOUT after timeout_x256 x 256 cycles.
    wr(4'd3, {8'd2, 8'd1, 8'd8, 8'd4});
    pattern = 2;
    start(1'b0);
    wait_end(4000, st);
    rd(4'd4, status);
    check(st == StTimeout && status[11] && status[15:12] == StCheck && !lock,
          "seq: random data in CHECK: TIMEOUT naming CHECK",
          $sformatf("state %0d timeout %0d named %0d", st, status[11], status[15:12]));
    check(entered[StTimeout] - entered[StCheck] == 512,
          "seq: CHECK times out after 2 x 256 cycles",
          $sformatf("%0d cycles", entered[StTimeout] - entered[StCheck]));

    // 5. CAL longer than the time-out: TIMEOUT naming CAL after 256 cycles.
    wr(4'd3, {8'd1, 8'd1, 8'd255, 8'd255});
    pattern = 0;
    start(1'b0);
    wait_end(4000, st);
    rd(4'd4, status);
    check(st == StTimeout && status[15:12] == StCal && !cal,
          "seq: CAL longer than the time-out: TIMEOUT naming CAL, cal_o low",
          $sformatf("state %0d named %0d", st, status[15:12]));
    check(entered[StTimeout] - entered[StCal] == 256, "seq: CAL times out after 256 cycles",
          $sformatf("%0d cycles", entered[StTimeout] - entered[StCal]));

    // 6. Restart from TIMEOUT with PRBS31: locks, the flags of the time-out cleared.
    wr(4'd3, {8'd255, 8'd1, 8'd8, 8'd4});
    pattern = 1;
    start(1'b1);
    wait_end(3000, st);
    rd(4'd4, status);
    rd_counts();
    check(st == StLocked && lock && !status[11] && status[15:12] == 0 && r7 == 0,
          "seq: restart from TIMEOUT locks on PRBS31 with the time-out cleared",
          $sformatf("state %0d status %h errors %0d", st, status, r7));
    tb_done();
  end

  initial begin
    #5000000;
    $display("FAIL seq: time limit");
    $finish;
  end
endmodule
