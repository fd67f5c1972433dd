// regs: the register block of the Obrix logic (docs/logic.md, "Register map").
//
// Word addresses 0..8; every field LSB first. Writable: CTRL (0), GAINS (1), OVERRIDE (2),
// TIMEOUT (3): a write (reg_we_i high for one clk_i cycle) stores the defined fields of
// reg_wdata_i at the clock edge; their other bits are not stored and read 0. Read only:
// STATUS (4), TRIMS (5), CODES (6), ERRORS (7), BITS (8): writes to them, and to addresses
// 9..15, are ignored. reg_rdata_o is a combinational read of reg_addr_i; addresses 9..15
// read 0.
//
// STATUS[16] prbs_sync (the checker is in sync) is a field beyond docs/logic.md's first
// list, recorded there.
//
// The gains reach the loop as two one-hot registers, kp_sel_o and ki_sel_o (bit k set for a
// right shift of k), and the same two shifts as thermometer registers, kp_ge_o and ki_ge_o
// (bit t set for a shift of t or more): the acquisition pair while the loop's track control
// is low (ACQ), the tracking pair while it is high (TRACK, CHECK, LOCKED). Each is loaded
// every cycle from the next values of GAINS and of the track control (loop_track_d_i, from
// the sequencer's next state), so they equal in every cycle the decodes of the pair that
// the track control selects from the stored GAINS, and the loop's cycle starts at a register, with no selection of 4-bit
// gains and no decode in front of its arithmetic (rtl/cdr_loop.sv).
//
// Reset values: CTRL start 0, prbs31 0, boost 7, hold_codes 0; GAINS kp_acq 2, ki_acq 7,
// kp_trk 3, ki_trk 10 (0xa372, from the analysis of the note "CDR loop design: gains,
// latency and dither"), so kp_sel bit 2 and ki_sel bit 7, kp_ge bits 1..2 and ki_ge bits
// 1..7 (the track control is low in reset); OVERRIDE code_offset 0, trim_force 0, trim_value 32;
// TIMEOUT cal_step_wait 16, cal_avg_cycles 16, acq_cycles_x64 64, timeout_x256 255.
//
// Ports:
//   clk_i, rst_ni        125 MHz clock, asynchronous active-low reset
//   reg_addr_i, reg_we_i, reg_wdata_i, reg_rdata_o   the register port
//   *_o                  the stored fields, to the other modules
//   *_i                  the read-only fields, from the other modules
module regs (
  input  logic        clk_i,
  input  logic        rst_ni,
  // register port
  input  logic [3:0]  reg_addr_i,
  input  logic        reg_we_i,
  input  logic [31:0] reg_wdata_i,
  output logic [31:0] reg_rdata_o,
  // CTRL
  output logic        start_o,
  output logic        prbs31_o,
  output logic [2:0]  boost_o,
  output logic        hold_codes_o,
  // GAINS, as the shifts of the pair that the track control selects
  input  logic        loop_track_d_i,
  output logic [15:0] kp_sel_o,
  output logic [15:1] kp_ge_o,
  output logic [15:0] ki_sel_o,
  output logic [15:1] ki_ge_o,
  // OVERRIDE
  output logic [5:0]  code_offset_o,
  output logic        trim_force_o,
  output logic [5:0]  trim_value_o,
  // TIMEOUT
  output logic [7:0]  cal_step_wait_o,
  output logic [7:0]  cal_avg_cycles_o,
  output logic [7:0]  acq_cycles_x64_o,
  output logic [7:0]  timeout_x256_o,
  // STATUS
  input  logic [3:0]  state_i,
  input  logic        lock_i,
  input  logic        cal_done_i,
  input  logic        cal_fail_i,
  input  logic [3:0]  cal_fail_mask_i,
  input  logic        timeout_i,
  input  logic [3:0]  timeout_state_i,
  input  logic        prbs_sync_i,
  // TRIMS
  input  logic [5:0]  trim_de_i,
  input  logic [5:0]  trim_do_i,
  input  logic [5:0]  trim_ee_i,
  input  logic [5:0]  trim_eo_i,
  // CODES
  input  logic [5:0]  code_data_i,
  input  logic [5:0]  code_edge_i,
  // ERRORS, BITS
  input  logic [31:0] errors_i,
  input  logic [31:0] bits_i
);

  localparam logic [3:0] AddrCtrl     = 4'd0;
  localparam logic [3:0] AddrGains    = 4'd1;
  localparam logic [3:0] AddrOverride = 4'd2;
  localparam logic [3:0] AddrTimeout  = 4'd3;
  localparam logic [3:0] AddrStatus   = 4'd4;
  localparam logic [3:0] AddrTrims    = 4'd5;
  localparam logic [3:0] AddrCodes    = 4'd6;
  localparam logic [3:0] AddrErrors   = 4'd7;
  localparam logic [3:0] AddrBits     = 4'd8;

  logic [3:0] kp_acq_q, ki_acq_q, kp_trk_q, ki_trk_q;   // GAINS
  logic [3:0] kp_acq_d, ki_acq_d, kp_trk_d, ki_trk_d;   // their next values

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      start_o          <= 1'b0;
      prbs31_o         <= 1'b0;
      boost_o          <= 3'd7;
      hold_codes_o     <= 1'b0;
      kp_acq_q         <= 4'd2;
      ki_acq_q         <= 4'd7;
      kp_trk_q         <= 4'd3;
      ki_trk_q         <= 4'd10;
      code_offset_o    <= 6'd0;
      trim_force_o     <= 1'b0;
      trim_value_o     <= 6'd32;
      cal_step_wait_o  <= 8'd16;
      cal_avg_cycles_o <= 8'd16;
      acq_cycles_x64_o <= 8'd64;
      timeout_x256_o   <= 8'd255;
    end else if (reg_we_i) begin
      unique case (reg_addr_i)
        AddrCtrl: begin
          start_o      <= reg_wdata_i[0];
          prbs31_o     <= reg_wdata_i[1];
          boost_o      <= reg_wdata_i[4:2];
          hold_codes_o <= reg_wdata_i[5];
        end
        AddrGains: begin
          kp_acq_q <= reg_wdata_i[3:0];
          ki_acq_q <= reg_wdata_i[7:4];
          kp_trk_q <= reg_wdata_i[11:8];
          ki_trk_q <= reg_wdata_i[15:12];
        end
        AddrOverride: begin
          code_offset_o <= reg_wdata_i[5:0];
          trim_force_o  <= reg_wdata_i[6];
          trim_value_o  <= reg_wdata_i[12:7];
        end
        AddrTimeout: begin
          cal_step_wait_o  <= reg_wdata_i[7:0];
          cal_avg_cycles_o <= reg_wdata_i[15:8];
          acq_cycles_x64_o <= reg_wdata_i[23:16];
          timeout_x256_o   <= reg_wdata_i[31:24];
        end
        default: ;  // read-only or unused address: ignored
      endcase
    end
  end

  // The one-hot gains, loaded from the next values of GAINS and of loop_track.
  always_comb begin
    if (reg_we_i && reg_addr_i == AddrGains) begin
      kp_acq_d = reg_wdata_i[3:0];
      ki_acq_d = reg_wdata_i[7:4];
      kp_trk_d = reg_wdata_i[11:8];
      ki_trk_d = reg_wdata_i[15:12];
    end else begin
      kp_acq_d = kp_acq_q;
      ki_acq_d = ki_acq_q;
      kp_trk_d = kp_trk_q;
      ki_trk_d = ki_trk_q;
    end
  end

  logic [3:0] kp_d, ki_d;   // the next selected pair
  assign kp_d = loop_track_d_i ? kp_trk_d : kp_acq_d;
  assign ki_d = loop_track_d_i ? ki_trk_d : ki_acq_d;

  // The thermometer form of a shift: bit t set for a shift of t or more.
  function automatic logic [15:1] thermo(input logic [3:0] k);
    for (int t = 1; t < 16; t++) thermo[t] = (k >= 4'(t));
  endfunction

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      kp_sel_o <= 16'd1 << 2;
      ki_sel_o <= 16'd1 << 7;
      kp_ge_o  <= thermo(4'd2);
      ki_ge_o  <= thermo(4'd7);
    end else begin
      kp_sel_o <= 16'd1 << kp_d;
      ki_sel_o <= 16'd1 << ki_d;
      kp_ge_o  <= thermo(kp_d);
      ki_ge_o  <= thermo(ki_d);
    end
  end

  always_comb begin
    unique case (reg_addr_i)
      AddrCtrl:     reg_rdata_o = {26'd0, hold_codes_o, boost_o, prbs31_o, start_o};
      AddrGains:    reg_rdata_o = {16'd0, ki_trk_q, kp_trk_q, ki_acq_q, kp_acq_q};
      AddrOverride: reg_rdata_o = {19'd0, trim_value_o, trim_force_o, code_offset_o};
      AddrTimeout:  reg_rdata_o = {timeout_x256_o, acq_cycles_x64_o, cal_avg_cycles_o,
                                   cal_step_wait_o};
      AddrStatus:   reg_rdata_o = {15'd0, prbs_sync_i, timeout_state_i, timeout_i,
                                   cal_fail_mask_i, cal_fail_i, cal_done_i, lock_i, state_i};
      AddrTrims:    reg_rdata_o = {8'd0, trim_eo_i, trim_ee_i, trim_do_i, trim_de_i};
      AddrCodes:    reg_rdata_o = {20'd0, code_edge_i, code_data_i};
      AddrErrors:   reg_rdata_o = errors_i;
      AddrBits:     reg_rdata_o = bits_i;
      default:      reg_rdata_o = 32'd0;
    endcase
  end

endmodule
