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
// Outputs of the word checked in the previous cycle (registered): synced_o high while in
// LOCK; word_ok_o high when that word was checked in LOCK with no error.
//
// Parameters:
//   LOSS_ERRORS  errors in one locked word that drop the lock, legal 1..128 (default 32)
//
// Ports:
//   clk_i, rst_ni  125 MHz clock, asynchronous active-low reset (SYNC, counters 0)
//   clr_i          zero the counters, back to SYNC
//   en_i           check and count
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

  state_e       state_q, state_d;
  logic         mode_q;          // prbs31_i of the previous cycle
  logic [30:0]  rx_tail_q;       // last 31 received bits, bit 30 the latest
  logic [30:0]  gen_q, gen_d;    // local generator: last 31 expected bits, bit 30 latest
  logic [158:0] rx_ext, gen_ext; // [30:0] history, [31+k] bit k of this word
  logic [127:0] mism;            // per-bit mismatch
  logic [7:0]   n_err;           // mismatches in the word, 0..128
  logic         tail_nonzero;
  logic [31:0]  err_cnt_d, word_cnt_d;
  logic         synced_d, word_ok_d;

  always_comb begin
    rx_ext  = {data_i, rx_tail_q};
    gen_ext = {128'd0, gen_q};
    for (int unsigned k = 31; k < 159; k++) begin
      if (prbs31_i) gen_ext[k] = gen_ext[k-31] ^ gen_ext[k-28];
      else          gen_ext[k] = gen_ext[k-7]  ^ gen_ext[k-6];
    end
    for (int unsigned k = 0; k < 128; k++) begin
      if (state_q == Lock_e) begin
        mism[k] = data_i[k] ^ gen_ext[31+k];
      end else if (prbs31_i) begin
        mism[k] = data_i[k] ^ rx_ext[31+k-31] ^ rx_ext[31+k-28];
      end else begin
        mism[k] = data_i[k] ^ rx_ext[31+k-7] ^ rx_ext[31+k-6];
      end
    end
    n_err = 8'd0;
    for (int unsigned k = 0; k < 128; k++) begin
      n_err = n_err + {7'd0, mism[k]};
    end
    tail_nonzero = prbs31_i ? (data_i[127:97] != 31'd0) : (data_i[127:121] != 7'd0);
  end

  always_comb begin
    state_d    = state_q;
    gen_d      = gen_q;
    err_cnt_d  = err_cnt_o;
    word_cnt_d = word_cnt_o;
    synced_d   = 1'b0;
    word_ok_d  = 1'b0;
    if (clr_i) begin
      state_d    = Sync_e;
      err_cnt_d  = 32'd0;
      word_cnt_d = 32'd0;
    end else if (!en_i || (prbs31_i != mode_q)) begin
      state_d = Sync_e;
    end else begin
      unique case (state_q)
        Sync_e: begin
          if (n_err == 8'd0 && tail_nonzero) begin
            state_d = Lock_e;
            gen_d   = data_i[127:97];
          end
        end
        Lock_e: begin
          synced_d   = 1'b1;
          word_ok_d  = (n_err == 8'd0);
          gen_d      = gen_ext[158:128];
          err_cnt_d  = ({1'b0, err_cnt_o} + {25'd0, n_err} > 33'h0_FFFF_FFFF) ?
                       32'hFFFF_FFFF : err_cnt_o + {24'd0, n_err};
          word_cnt_d = (word_cnt_o == 32'hFFFF_FFFF) ? word_cnt_o : word_cnt_o + 32'd1;
          if (n_err >= 8'(LOSS_ERRORS)) state_d = Sync_e;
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
      err_cnt_o  <= 32'd0;
      word_cnt_o <= 32'd0;
      synced_o   <= 1'b0;
      word_ok_o  <= 1'b0;
    end else begin
      state_q    <= state_d;
      mode_q     <= prbs31_i;
      rx_tail_q  <= data_i[127:97];
      gen_q      <= gen_d;
      err_cnt_o  <= err_cnt_d;
      word_cnt_o <= word_cnt_d;
      synced_o   <= synced_d;
      word_ok_o  <= word_ok_d;
    end
  end

endmodule
