// cdr_equiv_wrap: the two loops of tests/logic/cdr_equiv.sh with their reset tied off
// (rst_ni = 1), so that synthesis leaves plain registers that the check turns into inputs
// (their present values) and outputs (their next values). w_gold is the chain of
// tests/cases/logic/cdr_loop_chain.sv, w_gate the loop of rtl/cdr_loop.sv with what the
// logic puts in front of it: the vote sum saturated at +-16 (bbpd's vote_o), and the gains
// of the pair that track selects as one-hot and thermometer shifts (the register block's
// kp_sel, ki_sel, kp_ge and ki_ge, which it registers from the next values of GAINS and of the track control, so that they
// equal this decode of the stored values in every cycle). Both take the same inputs.
module w_gold (
  input  logic              clk_i,
  input  logic signed [8:0] vote_i,
  input  logic              clear_i, run_i, hold_i, track_i,
  input  logic [3:0]        kp_acq_i, ki_acq_i, kp_trk_i, ki_trk_i,
  input  logic [5:0]        code_offset_i,
  output logic [5:0]        code_data_o, code_edge_o
);
  cdr_loop_chain u_loop (.rst_ni(1'b1), .*);
endmodule

module w_gate (
  input  logic              clk_i,
  input  logic signed [8:0] vote_i,
  input  logic              clear_i, run_i, hold_i, track_i,
  input  logic [3:0]        kp_acq_i, ki_acq_i, kp_trk_i, ki_trk_i,
  input  logic [5:0]        code_offset_i,
  output logic [5:0]        code_data_o, code_edge_o
);
  logic signed [5:0] vote_sat;
  logic [15:0]       kp_sel, ki_sel;
  logic [15:1]       kp_ge, ki_ge;
  always_comb begin
    if (vote_i > 9'sd16)       vote_sat = 6'sd16;
    else if (vote_i < -9'sd16) vote_sat = -6'sd16;
    else                       vote_sat = vote_i[5:0];
    kp_sel = 16'd1 << (track_i ? kp_trk_i : kp_acq_i);
    ki_sel = 16'd1 << (track_i ? ki_trk_i : ki_acq_i);
    for (int t = 1; t < 16; t++) begin
      kp_ge[t] = (track_i ? kp_trk_i : kp_acq_i) >= 4'(t);
      ki_ge[t] = (track_i ? ki_trk_i : ki_acq_i) >= 4'(t);
    end
  end
  cdr_loop u_loop (.rst_ni(1'b1), .vote_i(vote_sat), .kp_sel_i(kp_sel), .kp_ge_i(kp_ge),
                    .ki_sel_i(ki_sel), .ki_ge_i(ki_ge), .*);
endmodule
