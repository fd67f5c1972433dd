// cdr_loop: second-order bang-bang CDR loop filter and interpolator code generator.
//
// Fixed point: the loop's phase is a code with FRAC_BITS fraction bits (an integer of
// 6 + FRAC_BITS bits that wraps modulo 64 codes); its frequency is in the same units per
// clk_i cycle. With u the vote sum of a word saturated at +-16 (vote_i: bbpd saturates the
// early minus late sum of the word, -128..128), every running cycle:
//   proportional    p    = (u / 16) * 4 codes / 2^kp          (at most 4 >> kp codes)
//   integral        f   <= sat(f + (u / 16) * 1 code / 2^ki)  (adds at most 2^-ki codes
//                                                             per cycle per cycle,
//                                                             saturated at +-2 codes
//                                                             per cycle: +-488 ppm)
//   step            s    = clamp(p + f(new), -4, +4) codes
//   phase           phi <= phi + s   (modulo 64 codes)
// p and the increment of f are rounded toward zero (a vote sum of either sign below the
// resolution adds nothing, so rounding never pushes the frequency one way). Saturating the
// vote sum makes the loop a bang-bang loop whose steps do not depend on the number of
// transitions of a word: every word with a clear majority (|v| >= 16; a word of a 128-bit
// PRBS has about 64 transitions) moves the phase by the full proportional step and the
// frequency by the full integral step, and only a word whose votes nearly balance (the
// clock on the crossing) moves them less. The slew, the dither and the loop's stability
// are then set by kp and ki alone (the note "CDR loop design: gains, latency and dither"
// has the analysis and the model's runs that chose the reset gains). The integral path
// holds what it has learnt when the gains change from the acquisition to the tracking
// pair. kp and ki come from GAINS: the acquisition pair while the sequencer's track control
// is low, the tracking pair while it is high; the register block (rtl/regs.sv) holds the
// selected pair as two one-hot registers, kp_sel_i and ki_sel_i, and as two thermometer
// registers, kp_ge_i and ki_ge_i.
//
// Output: the data code is floor(phi) + code_offset (modulo 64), code_offset two's
// complement (OVERRIDE.code_offset). The output register code_data_o moves towards that
// target by at most 4 codes a cycle (by the shorter way round the circle), so no change of
// code_offset and no clear makes the interpolator jump; while the loop runs and the target
// moves by at most 4 codes a cycle (always, since |s| <= 4) the output follows it exactly.
// code_edge_o = code_data_o + 16 (modulo 64), registered with it.
//
// Controls:
//   clear_i  phase and frequency to 0 (the data code then moves to code_offset at up to 4
//            codes a cycle); has priority over run_i
//   run_i    the loop integrates the votes; when low phase and frequency hold
//   hold_i   CTRL.hold_codes: phase and frequency hold even when run_i is high; the
//            output still follows code_offset (a margin scan holds the loop and moves
//            the offset)
//
// Latency: vote_i is registered by bbpd; a vote sum on vote_i in cycle k (after clk_i
// edge k) changes phi and code_data_o/code_edge_o at edge k+1 (one cycle).
//
// Implementation: the cycle above, written as a chain (add, saturate, add, saturate, add,
// then the output's add, compare and step), is about 12 ns deep at the kit's slow corner.
// The same function is computed here as parallel candidates and one selection, each part
// one carry-save sum and one carry chain:
//   - p and the increment of f are the signed vote shifted by the one-hot gain (an AND-OR
//     of its 16 constant shifts: an arithmetic shift right, which rounds toward minus
//     infinity; the sign's share of each bit from the thermometer form of the gain) plus
//     one rounding bit, set for a negative vote when the shift drops bits that are not
//     all 0 (which turns the floor into the rounding toward zero);
//   - each saturation flag is the sign bit of one sum with its limit folded in (fsum >
//     FreqMax is FreqMax - f - increment < 0);
//   - the step's candidates: p + f + increment (f within its limits), p + the upper and
//     p + the lower frequency limit, either step limit, the phase held, and 0;
//   - for each, the next phase (phi plus the candidate in one sum), and the difference of
//     its target and code_data_o, as the top six bits of one sum that also holds
//     code_offset - code_data_o shifted to the code's place; the next code is then one of
//     code_data_o - 4 .. code_data_o + 4, picked one-hot by that difference;
//   - the saturation flags and the controls pick one candidate.
// The registers and their next values are those of the chain, bit for bit, for every
// frequency that the chain can hold (|f| <= 2 codes a cycle) and every vote sum that bbpd
// gives (|u| <= 16): tests/logic/cdr_equiv.sh proves it against the chain with Yosys.
//
// Parameters:
//   FRAC_BITS  fraction bits of phase and frequency, legal 10..20 (default 16). The
//              smallest nonzero increment of f is 2^-(ki+4) codes a cycle (|u| = 1); below
//              2^-FRAC_BITS it rounds to 0 (at 16 bits, for ki 13..15 and |u| small)
//
// Ports:
//   clk_i, rst_ni   125 MHz clock, asynchronous active-low reset (phase, frequency, codes
//                   to 0; edge code to 16)
//   vote_i          signed vote sum of a word, saturated at +-16 (bbpd's vote_o)
//   clear_i, run_i, hold_i   see above
//   kp_sel_i        one-hot proportional right shift: bit k set for kp = k (0..15)
//   kp_ge_i         the same shift as a thermometer: bit t set for kp >= t (1..15)
//   ki_sel_i        one-hot integral right shift: bit k set for ki = k (0..15)
//   ki_ge_i         the same shift as a thermometer: bit t set for ki >= t (1..15)
//   code_offset_i   6-bit two's complement offset added to the data code
//   code_data_o     data interpolator code
//   code_edge_o     edge interpolator code, code_data_o + 16 (mod 64)
module cdr_loop #(
  parameter int unsigned FRAC_BITS = 16
) (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic signed [5:0] vote_i,
  input  logic              clear_i,
  input  logic              run_i,
  input  logic              hold_i,
  input  logic [15:0]       kp_sel_i,
  input  logic [15:1]       kp_ge_i,
  input  logic [15:0]       ki_sel_i,
  input  logic [15:1]       ki_ge_i,
  input  logic [5:0]        code_offset_i,
  output logic [5:0]        code_data_o,
  output logic [5:0]        code_edge_o
);

  if (FRAC_BITS < 10 || FRAC_BITS > 20) begin : gen_bad_frac_bits
    $error("cdr_loop: FRAC_BITS must be in 10..20");
  end

  localparam int unsigned PW = 6 + FRAC_BITS;   // phase width (wraps modulo 64 codes)
  localparam int unsigned AW = FRAC_BITS + 5;   // arithmetic width: |p| + |f| <= 7 codes
  localparam int unsigned PS = FRAC_BITS - 2;   // u << PS is (u / 16) * 4 codes
  localparam int unsigned FS = FRAC_BITS - 4;   // u << FS is (u / 16) * 1 code
  localparam logic signed [AW-1:0] StepMax = AW'(4) <<< FRAC_BITS;  // 4 codes
  localparam logic signed [AW-1:0] FreqMax = AW'(2) <<< FRAC_BITS;  // 2 codes a cycle
  localparam logic signed [AW-1:0] FreqMin = -FreqMax;

  logic [PW-1:0]        phase_q, phase_d;
  logic signed [AW-1:0] freq_q, freq_d;
  logic signed [AW-1:0] ux;                 // the vote, sign-extended
  logic signed [AW-1:0] psh, fsh;           // u shifted by kp and ki (rounded down)
  logic                 rp, rf;             // the rounding bits of p and of f's increment
  logic signed [AW-1:0] fsum;               // f + increment
  logic                 f_hi, f_lo, t0_hi, t0_lo, t1_hi, t2_lo;
  logic [PW-1:0]        ph0, ph1, ph2, ph_hi, ph_lo;   // phi plus each candidate step
  logic [PW-1:0]        base;               // (code_offset - code_data_o) at the code's place
  logic [5:0]           dl0, dl1, dl2, dl_hi, dl_lo, dl_hold, dl_clear;  // target - code
  logic [5:0]           code_d, edge_d;    // the next codes
  logic [8:0]           pick;               // one-hot: bit j for the next code code + j - 4

  // The vote shifted by a one-hot gain: the AND-OR of its constant shifts, rounded toward
  // minus infinity; the rounding bit is 1 for a negative vote when the shift drops bits
  // that are not all 0.
  function automatic logic signed [AW-1:0] shift_sel(input logic signed [5:0] v,
                                                     input logic [15:0] sel,
                                                     input logic [15:1] ge,
                                                     input int up);
    // Bit j of v shifted left by up - k is v[j - up + k]: 0 below bit 0, the sign from
    // bit 5 on. The sign's share, for every k >= 5 + up - j, is the thermometer bit ge
    // (one register, in place of an OR of those select bits); bits 0..4 of v are picked
    // by the one-hot select.
    logic signed [AW-1:0] acc;
    int t, i;
    for (int j = 0; j < int'(AW); j++) begin
      t = 5 + up - j;
      if (t <= 0)       acc[j] = v[5];
      else if (t <= 15) acc[j] = v[5] & ge[t];
      else              acc[j] = 1'b0;
      for (int k = 0; k < 16; k++) begin
        i = j - up + k;
        if (i >= 0 && i <= 4) acc[j] = acc[j] | (sel[k] & v[i]);
      end
    end
    return acc;
  endfunction

  function automatic logic round_sel(input logic signed [AW-1:0] x, input logic [15:0] sel,
                                     input int unsigned up);
    logic r;
    r = 1'b0;
    for (int unsigned k = 0; k < 16; k++) begin
      if (k > up) r = r | (sel[k] & x[AW-1] & (|(x & ((AW'(1) << (k - up)) - AW'(1)))));
    end
    return r;
  endfunction

  // The sign bit of a sum, and the code (top six bits) of a phase.
  function automatic logic sign_of(input logic [AW-1:0] x);
    return 1'(x >> (AW - 1));
  endfunction

  function automatic logic [5:0] code_of(input logic [PW-1:0] x);
    return 6'(x >> FRAC_BITS);
  endfunction

  // A difference of target and code, read as -32..31, as a one-hot pick of -4..+4.
  function automatic logic [8:0] pick_of(input logic [5:0] d);
    logic [8:0] o;
    o[8] = ($signed(d) > 6'sd3);
    o[0] = ($signed(d) < -6'sd3);
    for (int j = 1; j < 8; j++) o[j] = (d == 6'(j - 4));
    return o;
  endfunction

  always_comb begin
    ux   = AW'(vote_i);
    psh  = shift_sel(vote_i, kp_sel_i, kp_ge_i, PS);
    fsh  = shift_sel(vote_i, ki_sel_i, ki_ge_i, FS);
    rp   = round_sel(ux, kp_sel_i, PS);
    rf   = round_sel(ux, ki_sel_i, FS);

    // f + increment, and the saturation flags, each the sign of one sum.
    fsum   = freq_q + fsh + AW'(rf);
    f_hi  = sign_of(FreqMax - freq_q - fsh - AW'(rf));                  // fsum > FreqMax
    f_lo  = sign_of(freq_q + fsh + AW'(rf) + FreqMax);                  // fsum < FreqMin
    t0_hi = sign_of(StepMax - freq_q - fsh - psh - AW'(rf) - AW'(rp));  // p + fsum > 4 codes
    t0_lo = sign_of(freq_q + fsh + psh + AW'(rf) + AW'(rp) + StepMax);  // p + fsum < -4 codes
    t1_hi = sign_of((StepMax - FreqMax) - psh - AW'(rp));               // p + 2 codes > 4 codes
    t2_lo = sign_of(psh + AW'(rp) + (StepMax - FreqMax));               // p - 2 codes < -4 codes

    // The candidates' next phases.
    ph0   = phase_q + PW'(freq_q) + PW'(fsh) + PW'(psh) + PW'(rf) + PW'(rp);
    ph1   = phase_q + PW'(FreqMax) + PW'(psh) + PW'(rp);
    ph2   = phase_q + PW'(FreqMin) + PW'(psh) + PW'(rp);
    ph_hi = phase_q + PW'(StepMax);
    ph_lo = phase_q - PW'(StepMax);

    // Each candidate's floor(phase) + offset - code_data_o (modulo 64): the top six bits of
    // the same sum with the code difference added at the code's place.
    base     = {code_offset_i, FRAC_BITS'(0)} - {code_data_o, FRAC_BITS'(0)};
    dl0   = code_of(phase_q + PW'(freq_q) + PW'(fsh) + PW'(psh) + PW'(rf) + PW'(rp) + base);
    dl1   = code_of(phase_q + PW'(FreqMax) + PW'(psh) + PW'(rp) + base);
    dl2   = code_of(phase_q + PW'(FreqMin) + PW'(psh) + PW'(rp) + base);
    dl_hi = code_of(phase_q + PW'(StepMax) + base);
    dl_lo = code_of(phase_q - PW'(StepMax) + base);
    dl_hold  = phase_q[PW-1 -: 6] + code_offset_i - code_data_o;
    dl_clear = code_offset_i - code_data_o;

    if (clear_i) begin
      phase_d = '0;
      freq_d  = '0;
      pick    = pick_of(dl_clear);
    end else if (run_i && !hold_i) begin
      if (f_hi) begin
        freq_d = FreqMax;
        if (t1_hi) begin phase_d = ph_hi; pick = pick_of(dl_hi); end
        else       begin phase_d = ph1;   pick = pick_of(dl1);   end
      end else if (f_lo) begin
        freq_d = FreqMin;
        if (t2_lo) begin phase_d = ph_lo; pick = pick_of(dl_lo); end
        else       begin phase_d = ph2;   pick = pick_of(dl2);   end
      end else begin
        freq_d = fsum;
        if (t0_hi)      begin phase_d = ph_hi; pick = pick_of(dl_hi); end
        else if (t0_lo) begin phase_d = ph_lo; pick = pick_of(dl_lo); end
        else            begin phase_d = ph0;   pick = pick_of(dl0);   end
      end
    end else begin
      phase_d = phase_q;
      freq_d  = freq_q;
      pick    = pick_of(dl_hold);
    end

    // The next code: one of code_data_o - 4 .. + 4, which depend on the register alone;
    // and the edge code likewise, one of code_data_o + 12 .. + 20.
    code_d  = '0;
    edge_d  = '0;
    for (int j = 0; j < 9; j++) begin
      code_d = code_d | ({6{pick[j]}} & 6'(code_data_o + 6'(j) - 6'd4));
      edge_d = edge_d | ({6{pick[j]}} & 6'(code_data_o + 6'(j) + 6'd12));
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q     <= '0;
      freq_q      <= '0;
      code_data_o <= 6'd0;
      code_edge_o <= 6'd16;
    end else begin
      phase_q     <= phase_d;
      freq_q      <= freq_d;
      code_data_o <= code_d;
      code_edge_o <= edge_d;
    end
  end

endmodule
