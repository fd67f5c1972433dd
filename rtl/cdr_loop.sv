// cdr_loop: second-order bang-bang CDR loop filter and interpolator code generator.
//
// Fixed point: the loop's phase is a code with FRAC_BITS fraction bits (an integer of
// 6 + FRAC_BITS bits that wraps modulo 64 codes); its frequency is in the same units per
// clk_i cycle. With v the vote sum of a word (vote_i, -128..128, early minus late), every
// running cycle:
//   saturated vote  u    = clamp(v, -16, +16)
//   proportional    p    = (u / 16) * 4 codes / 2^kp          (at most 4 >> kp codes)
//   integral        f   <= sat(f + (u / 16) * 1 code / 2^ki)  (adds at most 2^-ki codes
//                                                             per cycle per cycle,
//                                                             saturated at +-2 codes
//                                                             per cycle: +-488 ppm)
//   step            s    = clamp(p + f(new), -4, +4) codes
//   phase           phi <= phi + s   (modulo 64 codes)
// p and the increment of f are the magnitude |u| shifted right, then given the sign of u
// (rounded toward zero: a vote sum of either sign below the resolution adds nothing, so
// rounding never pushes the frequency one way). Saturating the vote sum makes the loop a
// bang-bang loop whose steps do not depend on the number of transitions of a word: every
// word with a clear majority (|v| >= 16; a word of a 128-bit PRBS has about 64
// transitions) moves the phase by the full proportional step and the frequency by the
// full integral step, and only a word whose votes nearly balance (the clock on the
// crossing) moves them less. The slew, the dither and the loop's stability are then set by
// kp and ki alone (the note "CDR loop design: gains, latency and dither" has the analysis
// and the model's runs that chose the reset gains). The integral path holds what it has
// learnt when the gains change from the acquisition to the tracking pair. kp and ki come
// from GAINS: the acquisition pair while track_i is low, the tracking pair while it is
// high.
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
// The same function is computed here as parallel candidates and one selection: the step's
// three possible sums (p + f + increment, p + the upper and p + the lower frequency limit)
// each added to phi in one multi-operand sum, phi plus either step limit, phi held and 0;
// for each, its output code; then the saturation flags pick one. The conditional
// negations are written as an XOR with the sign plus the sign, so that each candidate is
// one carry-save sum. The registers and their next values are those of the chain, bit for
// bit (tests/logic/cdr_equiv.sh proves it against the chain with Yosys).
//
// Parameters:
//   FRAC_BITS  fraction bits of phase and frequency, legal 10..20 (default 16). The
//              smallest nonzero increment of f is 2^-(ki+4) codes a cycle (|u| = 1); below
//              2^-FRAC_BITS it rounds to 0 (at 16 bits, for ki 13..15 and |u| small)
//
// Ports:
//   clk_i, rst_ni   125 MHz clock, asynchronous active-low reset (phase, frequency, codes
//                   to 0; edge code to 16)
//   vote_i          signed vote sum of a word, -128..128
//   clear_i, run_i, hold_i, track_i   see above
//   kp_acq_i, ki_acq_i, kp_trk_i, ki_trk_i   right shifts from GAINS, 0..15
//   code_offset_i   6-bit two's complement offset added to the data code
//   code_data_o     data interpolator code
//   code_edge_o     edge interpolator code, code_data_o + 16 (mod 64)
module cdr_loop #(
  parameter int unsigned FRAC_BITS = 16
) (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic signed [8:0] vote_i,
  input  logic              clear_i,
  input  logic              run_i,
  input  logic              hold_i,
  input  logic              track_i,
  input  logic [3:0]        kp_acq_i,
  input  logic [3:0]        ki_acq_i,
  input  logic [3:0]        kp_trk_i,
  input  logic [3:0]        ki_trk_i,
  input  logic [5:0]        code_offset_i,
  output logic [5:0]        code_data_o,
  output logic [5:0]        code_edge_o
);

  if (FRAC_BITS < 10 || FRAC_BITS > 20) begin : gen_bad_frac_bits
    $error("cdr_loop: FRAC_BITS must be in 10..20");
  end

  localparam int unsigned PW = 6 + FRAC_BITS;   // phase width (wraps modulo 64 codes)
  localparam int unsigned AW = FRAC_BITS + 5;   // arithmetic width: |p| + |f| <= 6 codes
  localparam logic signed [AW-1:0] StepMax = AW'(4) <<< FRAC_BITS;  // 4 codes
  localparam logic signed [AW-1:0] StepMin = -StepMax;
  localparam logic signed [AW-1:0] FreqMax = AW'(2) <<< FRAC_BITS;  // 2 codes a cycle
  localparam logic signed [AW-1:0] FreqMin = -FreqMax;
  localparam logic signed [8:0]    VoteSat = 9'sd16;                // saturation of v

  logic [PW-1:0]        phase_q, phase_d;
  logic signed [AW-1:0] freq_q, freq_d;
  logic [AW-1:0]        umag, pmag, fmag;   // |u| as a code, and its shifted magnitudes
  logic signed [AW-1:0] px, fx;             // pmag, fmag XOR the sign: -x - 1 when negative
  logic signed [AW-1:0] fsum, t0, t1, t2;   // f + increment; the three sums of the step
  logic signed [8:0]    u;
  logic                 uneg;
  logic [3:0]           kp, ki;
  logic                 f_hi, f_lo;         // f + increment beyond the frequency's limits
  logic                 t0_hi, t0_lo, t1_hi, t2_lo;
  logic [PW-1:0]        ph0, ph1, ph2, ph_hi, ph_lo;  // phi plus each candidate step
  logic [5:0]           base;               // code_offset - code_data_o
  logic [5:0]           cd0, cd1, cd2, cd_hi, cd_lo, cd_hold, cd_clear;
  logic [5:0]           code_d;

  assign kp = track_i ? kp_trk_i : kp_acq_i;
  assign ki = track_i ? ki_trk_i : ki_acq_i;

  // The output register's next value for a phase ph: floor(ph) + offset, reached by at most
  // 4 codes a cycle the short way round (the difference read as -32..31).
  function automatic logic [5:0] follow(input logic [5:0] ph_code, input logic [5:0] base_i,
                                        input logic [5:0] code_i);
    logic [5:0] diff;
    diff = ph_code + base_i;                  // target - code_data_o, modulo 64
    if ($signed(diff) > 6'sd4)       return code_i + 6'd4;
    else if ($signed(diff) < -6'sd4) return code_i - 6'd4;
    else                             return code_i + diff;
  endfunction

  always_comb begin
    // Saturated vote sum, then its magnitude (0..16) and sign.
    if (vote_i > VoteSat)       u = VoteSat;
    else if (vote_i < -VoteSat) u = -VoteSat;
    else                        u = vote_i;
    uneg = u[8];
    umag = AW'(uneg ? 9'(-u) : u);
    // (|u| / 16) * 4 codes = |u| * 2^(FRAC_BITS-2); (|u| / 16) * 1 code = |u| * 2^(FRAC_BITS-4).
    pmag = (umag << (FRAC_BITS - 2)) >> kp;
    fmag = (umag << (FRAC_BITS - 4)) >> ki;
    // prop = px + uneg and finc = fx + uneg: the signed p and increment.
    px = $signed(pmag ^ {AW{uneg}});
    fx = $signed(fmag ^ {AW{uneg}});
    fsum = freq_q + fx + AW'(uneg);
    f_hi = fsum > FreqMax;
    f_lo = fsum < FreqMin;
    // The step before its saturation, for f + increment within its limits and beyond each.
    t0 = freq_q + fx + px + AW'({uneg, 1'b0});
    t1 = FreqMax + px + AW'(uneg);
    t2 = FreqMin + px + AW'(uneg);
    t0_hi = t0 > StepMax;
    t0_lo = t0 < StepMin;
    t1_hi = t1 > StepMax;   // p + 2 codes is never below -4 codes
    t2_lo = t2 < StepMin;   // p - 2 codes is never above +4 codes
    ph0   = phase_q + PW'(freq_q) + PW'(fx) + PW'(px) + PW'({uneg, 1'b0});
    ph1   = phase_q + PW'(FreqMax) + PW'(px) + PW'(uneg);
    ph2   = phase_q + PW'(FreqMin) + PW'(px) + PW'(uneg);
    ph_hi = phase_q + PW'(StepMax);
    ph_lo = phase_q + PW'(StepMin);

    base     = code_offset_i - code_data_o;
    cd0      = follow(ph0[PW-1 -: 6], base, code_data_o);
    cd1      = follow(ph1[PW-1 -: 6], base, code_data_o);
    cd2      = follow(ph2[PW-1 -: 6], base, code_data_o);
    cd_hi    = follow(ph_hi[PW-1 -: 6], base, code_data_o);
    cd_lo    = follow(ph_lo[PW-1 -: 6], base, code_data_o);
    cd_hold  = follow(phase_q[PW-1 -: 6], base, code_data_o);
    cd_clear = follow(6'd0, base, code_data_o);

    if (clear_i) begin
      phase_d = '0;
      freq_d  = '0;
      code_d  = cd_clear;
    end else if (run_i && !hold_i) begin
      if (f_hi) begin
        freq_d = FreqMax;
        if (t1_hi) begin phase_d = ph_hi; code_d = cd_hi; end
        else       begin phase_d = ph1;   code_d = cd1;   end
      end else if (f_lo) begin
        freq_d = FreqMin;
        if (t2_lo) begin phase_d = ph_lo; code_d = cd_lo; end
        else       begin phase_d = ph2;   code_d = cd2;   end
      end else begin
        freq_d = fsum;
        if (t0_hi)      begin phase_d = ph_hi; code_d = cd_hi; end
        else if (t0_lo) begin phase_d = ph_lo; code_d = cd_lo; end
        else            begin phase_d = ph0;   code_d = cd0;   end
      end
    end else begin
      phase_d = phase_q;
      freq_d  = freq_q;
      code_d  = cd_hold;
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
      code_edge_o <= code_d + 6'd16;
    end
  end

endmodule
