// prbs_check: PRBS7 / PRBS31 checker, 128 bits a clk_i cycle, self-synchronising.
//
// Bit order: bit 0 of data_i is the earliest bit of the word, bit 127 the latest, and the
// first bit of a word follows the last bit of the previous word. The pattern obeys
//   PRBS7  (x^7 + x^6 + 1):   b[k] = b[k-7]  XOR b[k-6]
//   PRBS31 (x^31 + x^28 + 1): b[k] = b[k-31] XOR b[k-28]
// with b[k] the k-th bit in time, uninverted: the form and order of the project's own PRBS
// generator (the transmitter's pattern in the benches, obrix-meas prbs: its bit k is the
// k-th character it prints), so the checker locks on what the benches send.
//
// Synchronisation: in SYNC each bit of the word is predicted from the received bits
// themselves (the 31 last bits of the previous word and the earlier bits of this word).
// A word with no mismatch, whose last 7 (PRBS7) or 31 (PRBS31) bits are not all zero
// (all zeros satisfies the recursion but is no PRBS), loads those received bits into
// the local generator: LOCK from the next word on. In LOCK the local generator produces
// the expected 128 bits from its own state, never from the received bits, so one wrong bit
// counts as exactly one error. A locked word with LOSS_ERRORS or more errors (random data
// gives about 64) goes back to SYNC; its errors are counted.
//
// Counters (saturating at 2^32 - 1): err_cnt_o, the errors in locked words; word_cnt_o,
// the locked words checked (bits checked / 128). clr_i zeroes both and returns to SYNC;
// with en_i low the checker stays in SYNC and the counters hold. A change of prbs31_i
// returns to SYNC.
//
// Pipeline (three clk_i cycles from a word to its count). One cycle holds no more than the
// comparison, the count or the addition, so that the routed logic meets 125 MHz at the
// kit's slow corner (a single cycle for all three was 14 ns long there):
//   cycle 0  the word's 128 mismatches against the prediction (SYNC) or the generator
//            (LOCK); the SYNC-to-LOCK decision, synced_o and word_ok_o (a word with no
//            mismatch needs no count); the mismatches of a locked word registered;
//   cycle 1  their count n_err, registered;
//   cycle 2  n_err added into err_cnt_o, word_cnt_o advanced, and the loss of lock decided
//            (n_err >= LOSS_ERRORS). A loss drops the two later words that cycles 0 and 1
//            hold (checked in LOCK, not counted) and returns to SYNC, which then predicts
//            from the word after them: so the counters hold what a one-cycle checker
//            counts, two cycles later, and a lost lock is sought again two words later.
// In LOCK each expected bit is a fixed XOR of the generator's 31 bits (its mask, from the
// recursion at elaboration), so its depth is that of one XOR tree, not of the recursion.
//
// Outputs of the word checked in the previous cycle (registered): synced_o high while in
// LOCK; word_ok_o high when that word was checked in LOCK with no error.
//
// Parameters:
//   LOSS_ERRORS  errors in one locked word that drop the lock, legal 1..128 (default 32)
//
// Ports:
//   clk_i, rst_ni  125 MHz clock, asynchronous active-low reset (SYNC, counters 0)
//   clr_i          zero the counters (words in the pipeline too), back to SYNC
//   en_i           check and count (words already in the pipeline are counted)
//   prbs31_i       0 PRBS7, 1 PRBS31
//   data_i         128-bit data word (from the gearbox)
//   synced_o, word_ok_o, err_cnt_o, word_cnt_o   see above
module prbs_check #(
  parameter int unsigned LOSS_ERRORS = 32
) (
  input  logic         clk_i,
  input  logic         rst_ni,
  input  logic         clr_i,
  input  logic         en_i,
  input  logic         prbs31_i,
  input  logic [127:0] data_i,
  output logic         synced_o,
  output logic         word_ok_o,
  output logic [31:0]  err_cnt_o,
  output logic [31:0]  word_cnt_o
);

  if (LOSS_ERRORS < 1 || LOSS_ERRORS > 128) begin : gen_bad_loss_errors
    $error("prbs_check: LOSS_ERRORS must be in 1..128");
  end

  typedef enum logic {
    Sync_e = 1'b0,
    Lock_e = 1'b1
  } state_e;

  // Bit k of a word in LOCK, b[31 + k] of the recursion from the generator's bits
  // b[0..30] (b[30] the latest), is the XOR of the generator bits that this mask selects.
  function automatic logic [30:0] gen_mask(input int unsigned k, input bit is31);
    logic [158:0][30:0] m;
    for (int unsigned p = 0; p < 31; p++) m[p] = 31'(1) << p;
    for (int unsigned p = 31; p < 159; p++)
      m[p] = is31 ? (m[p-31] ^ m[p-28]) : (m[p-7] ^ m[p-6]);
    return m[31 + k];
  endfunction

  state_e       state_q, state_d;
  logic         mode_q;          // prbs31_i of the previous cycle
  logic [30:0]  rx_tail_q;       // last 31 received bits, bit 30 the latest
  logic [30:0]  gen_q, gen_d;    // local generator: last 31 expected bits, bit 30 latest
  logic [158:0] rx_ext;          // [30:0] received history, [31+k] bit k of this word
  logic [158:0] exp7, exp31;     // [31+k] bit k of this word from the generator, by pattern
  logic [127:0] mism;            // per-bit mismatch (cycle 0)
  logic         any_err;         // a mismatch in the word
  logic         tail_nonzero;
  logic         synced_d, word_ok_d;

  // Cycle 0 to 1: a locked word's mismatches.
  logic         v1_q, v1_d;
  logic [127:0] mism_q;
  // Cycle 1 to 2: its count.
  logic         v2_q, v2_d;
  logic [7:0]   n_err_q;
  logic [7:0]   n_err;
  logic         loss;            // cycle 2: the counted word drops the lock
  logic [31:0]  err_cnt_d, word_cnt_d;

  assign exp7[30:0]  = gen_q;
  assign exp31[30:0] = gen_q;
  for (genvar k = 0; k < 128; k++) begin : g_exp
    localparam logic [30:0] Mask7  = gen_mask(k, 1'b0);
    localparam logic [30:0] Mask31 = gen_mask(k, 1'b1);
    assign exp7[31+k]  = ^(gen_q & Mask7);
    assign exp31[31+k] = ^(gen_q & Mask31);
  end

  always_comb begin
    rx_ext = {data_i, rx_tail_q};
    for (int unsigned k = 0; k < 128; k++) begin
      if (state_q == Lock_e) begin
        mism[k] = data_i[k] ^ (prbs31_i ? exp31[31+k] : exp7[31+k]);
      end else if (prbs31_i) begin
        mism[k] = data_i[k] ^ rx_ext[31+k-31] ^ rx_ext[31+k-28];
      end else begin
        mism[k] = data_i[k] ^ rx_ext[31+k-7] ^ rx_ext[31+k-6];
      end
    end
    any_err = |mism;
    tail_nonzero = prbs31_i ? (data_i[127:97] != 31'd0) : (data_i[127:121] != 7'd0);
  end

  // Cycle 1: the count of the 128 mismatches, one sum of 128 single-bit terms (which
  // synthesis builds as one carry-save tree).
  always_comb begin
    n_err = 8'd0;
    for (int unsigned k = 0; k < 128; k++) n_err = n_err + {7'd0, mism_q[k]};
  end

  always_comb begin
    loss       = v2_q && (n_err_q >= 8'(LOSS_ERRORS));
    state_d    = state_q;
    gen_d      = gen_q;
    synced_d   = 1'b0;
    word_ok_d  = 1'b0;
    v1_d       = 1'b0;
    v2_d       = v1_q;
    err_cnt_d  = err_cnt_o;
    word_cnt_d = word_cnt_o;
    // Cycle 2: count the word.
    if (v2_q) begin
      err_cnt_d  = ({1'b0, err_cnt_o} + {25'd0, n_err_q} > 33'h0_FFFF_FFFF) ?
                   32'hFFFF_FFFF : err_cnt_o + {24'd0, n_err_q};
      word_cnt_d = (word_cnt_o == 32'hFFFF_FFFF) ? word_cnt_o : word_cnt_o + 32'd1;
    end
    // Cycle 0: check the word.
    if (clr_i) begin
      state_d    = Sync_e;
      v2_d       = 1'b0;
      err_cnt_d  = 32'd0;
      word_cnt_d = 32'd0;
    end else if (loss) begin
      state_d = Sync_e;
      v2_d    = 1'b0;
    end else if (!en_i || (prbs31_i != mode_q)) begin
      state_d = Sync_e;
    end else begin
      unique case (state_q)
        Sync_e: begin
          if (!any_err && tail_nonzero) begin
            state_d = Lock_e;
            gen_d   = data_i[127:97];
          end
        end
        Lock_e: begin
          synced_d  = 1'b1;
          word_ok_d = !any_err;
          v1_d      = 1'b1;
          gen_d     = prbs31_i ? exp31[158:128] : exp7[158:128];
        end
        default: state_d = Sync_e;
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q    <= Sync_e;
      mode_q     <= 1'b0;
      rx_tail_q  <= 31'd0;
      gen_q      <= 31'd0;
      v1_q       <= 1'b0;
      mism_q     <= 128'd0;
      v2_q       <= 1'b0;
      n_err_q    <= 8'd0;
      err_cnt_o  <= 32'd0;
      word_cnt_o <= 32'd0;
      synced_o   <= 1'b0;
      word_ok_o  <= 1'b0;
    end else begin
      state_q    <= state_d;
      mode_q     <= prbs31_i;
      rx_tail_q  <= data_i[127:97];
      gen_q      <= gen_d;
      v1_q       <= v1_d;
      mism_q     <= mism;
      v2_q       <= v2_d;
      n_err_q    <= n_err;
      err_cnt_o  <= err_cnt_d;
      word_cnt_o <= word_cnt_d;
      synced_o   <= synced_d;
      word_ok_o  <= word_ok_d;
    end
  end

endmodule
