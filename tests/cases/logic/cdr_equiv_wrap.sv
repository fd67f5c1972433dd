// cdr_equiv_wrap: the two loops of tests/logic/cdr_equiv.sh with their reset tied off
// (rst_ni = 1), so that synthesis leaves plain registers that the check turns into inputs
// (their present values) and outputs (their next values). w_gold is the chain of
// tests/cases/logic/cdr_loop_chain.sv, w_gate the loop of rtl/cdr_loop.sv.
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
  cdr_loop u_loop (.rst_ni(1'b1), .*);
endmodule
