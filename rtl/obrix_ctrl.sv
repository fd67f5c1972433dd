// obrix_ctrl: top of the Obrix receive lane's logic (docs/logic.md is the contract: ports,
// register map, states and sequence).
//
// Blocks: gearbox (250 MHz words to 125 MHz words), bbpd (early/late vote sum of a word),
// cdr_loop (second-order loop, interpolator codes), sequencer (reset, calibration,
// acquisition, tracking, check, lock, failures and time-outs, sampler trims), prbs_check
// (PRBS7/PRBS31 checker and counters), regs (register block).
//
// Clocks: clk_250_i clocks only the gearbox's input registers (at its falling edges);
// everything else runs on clk_i, clk_250_i / 2 from outside, rising together with it.
//
// Reset and enables: the lane's word clock, and so clk_250_i and clk_i, runs only while
// the bias is on and the deserialiser is out of reset (levels/deser.spice: while its rst
// is high every divider is held and ckw is low; the bias enable turns on every block's
// current, the clock path's included). A flip-flop on those clocks could neither raise
// afe_en_o nor release div_rst_o after a reset, so both follow rst_ni directly, without
// a clock: afe_en_o = rst_ni, div_rst_o = !rst_ni. The fixed wait after reset is the
// RESET state's wait of RESET_WAIT_CYCLES clk_i cycles, counted once the clocks run.
//
// Every other output comes straight from a register clocked by clk_i (reg_rdata_o is the
// combinational read of reg_addr_i that docs/logic.md asks for).
//
// Latency of the loop (clk_i edges; the model counts it): the gearbox presents a 125 MHz
// word after edge j (its later 250 MHz half was captured at the falling edge of clk_250_i
// a quarter clk_i period before edge j, its earlier half half a clk_i period before
// that); bbpd's vote sum of that word is registered at edge j+1; cdr_loop moves phase and
// codes at edge j+2: code_data_o and code_edge_o reflect the word two clk_i cycles after
// the gearbox presented it.
//
// Parameters: those of the sequencer (RESET_WAIT_CYCLES, TRACK_CYCLES, LOCK_WORDS),
// prbs_check (LOSS_ERRORS) and cdr_loop (FRAC_BITS), passed down; their legal values are
// in those modules' headers and checked there.
//
// Ports: as docs/logic.md lists them.
module obrix_ctrl #(
  parameter int unsigned RESET_WAIT_CYCLES = 256,
  parameter int unsigned TRACK_CYCLES      = 1024,
  parameter int unsigned LOCK_WORDS        = 256,
  parameter int unsigned LOSS_ERRORS       = 32,
  parameter int unsigned FRAC_BITS         = 16
) (
  // clocks and reset
  input  logic        clk_250_i,
  input  logic        clk_i,
  input  logic        rst_ni,
  // words from the deserialiser (250 MHz domain)
  input  logic [63:0] data_i,
  input  logic [63:0] edge_i,
  // codes and controls to the lane
  output logic        afe_en_o,
  output logic        div_rst_o,
  output logic        cal_o,
  output logic [2:0]  boost_o,
  output logic [5:0]  trim_de_o,
  output logic [5:0]  trim_do_o,
  output logic [5:0]  trim_ee_o,
  output logic [5:0]  trim_eo_o,
  output logic [5:0]  code_data_o,
  output logic [5:0]  code_edge_o,
  // register port
  input  logic [3:0]  reg_addr_i,
  input  logic        reg_we_i,
  input  logic [31:0] reg_wdata_i,
  output logic [31:0] reg_rdata_o,
  output logic        lock_o,
  output logic        cal_fail_o
);

  logic [127:0] word_data, word_edge;
  logic [127:0] next_data, next_edge;   // the words that word_data/word_edge take next
  logic signed [5:0] vote;   // bbpd's vote sum, saturated at +-16

  // register fields
  logic       start, prbs31, hold_codes, trim_force;
  logic [15:0] kp_sel, ki_sel;   // the one-hot gains of the pair that the track control selects
  logic [15:1] kp_ge, ki_ge;     // the same as thermometer codes
  logic [5:0] code_offset, trim_value;
  logic [7:0] cal_step_wait, cal_avg_cycles, acq_cycles_x64, timeout_x256;

  // status
  logic [3:0]  state, cal_fail_mask, timeout_state;
  logic        cal_done, timeout;
  logic        loop_clear, loop_run, loop_track_d;
  logic        prbs_clr, prbs_en, prbs_synced, prbs_word_ok;
  logic [31:0] prbs_errors, prbs_words;

  assign afe_en_o  = rst_ni;
  assign div_rst_o = !rst_ni;

  gearbox u_gearbox (
    .clk_250_i,
    .clk_i,
    .rst_ni,
    .data_i,
    .edge_i,
    .data_o      (word_data),
    .edge_o      (word_edge),
    .next_data_o (next_data),
    .next_edge_o (next_edge)
  );

  bbpd u_bbpd (
    .clk_i,
    .rst_ni,
    .next_data_i (next_data),
    .next_edge_i (next_edge),
    .vote_o      (vote)
  );

  cdr_loop #(
    .FRAC_BITS (FRAC_BITS)
  ) u_cdr_loop (
    .clk_i,
    .rst_ni,
    .vote_i        (vote),
    .clear_i       (loop_clear),
    .run_i         (loop_run),
    .hold_i        (hold_codes),
    .kp_sel_i      (kp_sel),
    .kp_ge_i       (kp_ge),
    .ki_sel_i      (ki_sel),
    .ki_ge_i       (ki_ge),
    .code_offset_i (code_offset),
    .code_data_o,
    .code_edge_o
  );

  sequencer #(
    .RESET_WAIT_CYCLES (RESET_WAIT_CYCLES),
    .TRACK_CYCLES      (TRACK_CYCLES),
    .LOCK_WORDS        (LOCK_WORDS)
  ) u_sequencer (
    .clk_i,
    .rst_ni,
    .start_i          (start),
    .cal_step_wait_i  (cal_step_wait),
    .cal_avg_cycles_i (cal_avg_cycles),
    .acq_cycles_x64_i (acq_cycles_x64),
    .timeout_x256_i   (timeout_x256),
    .trim_force_i     (trim_force),
    .trim_value_i     (trim_value),
    .data_i           (word_data),
    .edge_i           (word_edge),
    .prbs_word_ok_i   (prbs_word_ok),
    .state_o          (state),
    .cal_o,
    .trim_de_o,
    .trim_do_o,
    .trim_ee_o,
    .trim_eo_o,
    .loop_clear_o     (loop_clear),
    .loop_run_o       (loop_run),
    .loop_track_d_o   (loop_track_d),
    .prbs_clr_o       (prbs_clr),
    .prbs_en_o        (prbs_en),
    .lock_o,
    .cal_done_o       (cal_done),
    .cal_fail_o,
    .cal_fail_mask_o  (cal_fail_mask),
    .timeout_o        (timeout),
    .timeout_state_o  (timeout_state)
  );

  prbs_check #(
    .LOSS_ERRORS (LOSS_ERRORS)
  ) u_prbs_check (
    .clk_i,
    .rst_ni,
    .clr_i      (prbs_clr),
    .en_i       (prbs_en),
    .prbs31_i   (prbs31),
    .data_i     (word_data),
    .synced_o   (prbs_synced),
    .word_ok_o  (prbs_word_ok),
    .err_cnt_o  (prbs_errors),
    .word_cnt_o (prbs_words)
  );

  regs u_regs (
    .clk_i,
    .rst_ni,
    .reg_addr_i,
    .reg_we_i,
    .reg_wdata_i,
    .reg_rdata_o,
    .start_o          (start),
    .prbs31_o         (prbs31),
    .boost_o,
    .hold_codes_o     (hold_codes),
    .loop_track_d_i   (loop_track_d),
    .kp_sel_o         (kp_sel),
    .kp_ge_o          (kp_ge),
    .ki_sel_o         (ki_sel),
    .ki_ge_o          (ki_ge),
    .code_offset_o    (code_offset),
    .trim_force_o     (trim_force),
    .trim_value_o     (trim_value),
    .cal_step_wait_o  (cal_step_wait),
    .cal_avg_cycles_o (cal_avg_cycles),
    .acq_cycles_x64_o (acq_cycles_x64),
    .timeout_x256_o   (timeout_x256),
    .state_i          (state),
    .lock_i           (lock_o),
    .cal_done_i       (cal_done),
    .cal_fail_i       (cal_fail_o),
    .cal_fail_mask_i  (cal_fail_mask),
    .timeout_i        (timeout),
    .timeout_state_i  (timeout_state),
    .prbs_sync_i      (prbs_synced),
    .trim_de_i        (trim_de_o),
    .trim_do_i        (trim_do_o),
    .trim_ee_i        (trim_ee_o),
    .trim_eo_i        (trim_eo_o),
    .code_data_i      (code_data_o),
    .code_edge_i      (code_edge_o),
    .errors_i         (prbs_errors),
    .bits_i           (prbs_words)
  );

endmodule
