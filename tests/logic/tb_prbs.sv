// tb_prbs: prbs_check locks on the PRBS7 and PRBS31 of the project's own generator
// (obrix-meas prbs, words made by tests/logic/run.sh, bit 0 of each word the earliest),
// counts exactly the errors injected and the words checked, and does not lock on the
// wrong order, the bits of each word reversed, all zeros or random data. Icarus (-g2012).
//
// Plusargs: +mem7=FILE +mem31=FILE  words of 128 bits, one a line, as $readmemb reads
// them (the rightmost character is bit 0); +words=N the words in each file.
`timescale 1ns/1ps
module tb_prbs;
`include "tb_check.svh"

  localparam int MaxWords = 4096;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic clr = 1'b0, en = 1'b0, prbs31 = 1'b0;
  logic [127:0] d = '0;
  logic synced, word_ok;
  logic [31:0] errs, words;

  logic [127:0] mem7  [MaxWords];
  logic [127:0] mem31 [MaxWords];
  int n_words;
  string f7, f31;

  prbs_check dut (
    .clk_i(clk), .rst_ni(rst_n), .clr_i(clr), .en_i(en), .prbs31_i(prbs31), .data_i(d),
    .synced_o(synced), .word_ok_o(word_ok), .err_cnt_o(errs), .word_cnt_o(words)
  );

  always #4 clk = ~clk;

  function automatic logic [127:0] reverse(input logic [127:0] w);
    for (int i = 0; i < 128; i++) reverse[i] = w[127 - i];
  endfunction

  // Feed one word: set after a falling edge, taken at the rising edge.
  task automatic feed(input logic [127:0] w);
    @(negedge clk);
    d = w;
    @(posedge clk);
    #1;
  endtask

  // One pattern: lock, clean count, injected errors.
  task automatic run_pattern(input bit is31, input string name);
    int first_sync, n_inj, locked_words, i;
    logic [127:0] w;
    bit stayed;
    @(negedge clk);
    prbs31 = is31; clr = 1'b1; en = 1'b1;
    @(negedge clk);
    clr = 1'b0;
    first_sync = -1;
    for (i = 0; i < 8; i++) begin
      feed(is31 ? mem31[i] : mem7[i]);
      if (synced && first_sync < 0) first_sync = i;
    end
    // The first word is predicted from zeros (fails), the second is clean and loads the
    // generator, the third is the first checked in sync.
    check(first_sync >= 0 && first_sync <= 3, {name, ": locks within 3 words"},
          $sformatf("first word in sync: %0d", first_sync));
    // Clean words: no error; every word in sync is counted.
    locked_words = words;
    for (; i < 100; i++) feed(is31 ? mem31[i] : mem7[i]);
    check(errs == 0 && synced, {name, ": no error on the clean pattern"},
          $sformatf("errors %0d, synced %0d", errs, synced));
    check(words == 32'(locked_words + 92), {name, ": every word checked in sync is counted"},
          $sformatf("words %0d, expected %0d", words, locked_words + 92));
    // Errors: single bits at 0, 127 and in between; words with two and with five errors;
    // errors in consecutive words; 23 in all.
    n_inj = 0;
    stayed = 1'b1;
    for (; i < n_words; i++) begin
      w = is31 ? mem31[i] : mem7[i];
      case (i)
        110: begin w[0]   ^= 1'b1; n_inj += 1; end
        111: begin w[127] ^= 1'b1; n_inj += 1; end
        112: begin w[63]  ^= 1'b1; w[64] ^= 1'b1; n_inj += 2; end
        130: begin w[5] ^= 1'b1; w[30] ^= 1'b1; w[31] ^= 1'b1; w[90] ^= 1'b1;
                   w[126] ^= 1'b1; n_inj += 5; end
        150: begin w[7]   ^= 1'b1; n_inj += 1; end
        151: begin w[6]   ^= 1'b1; n_inj += 1; end
        152: begin w[28]  ^= 1'b1; n_inj += 1; end
        153: begin w[31]  ^= 1'b1; n_inj += 1; end
        170: for (int k = 0; k < 10; k++) begin w[k * 12] ^= 1'b1; n_inj += 1; end
        default: ;
      endcase
      feed(w);
      if (!synced) stayed = 1'b0;
    end
    check(n_inj == 23, {name, ": bench injected 23 errors"});
    check(errs == 32'(n_inj), {name, ": counts exactly the errors injected"},
          $sformatf("counted %0d, injected %0d", errs, n_inj));
    check(stayed, {name, ": stays in sync through isolated errors"});
    check(words == 32'(locked_words + n_words - 8), {name, ": word count after the errors"},
          $sformatf("words %0d, expected %0d", words, locked_words + n_words - 8));
  endtask

  // A stream that must never lock.
  task automatic no_lock(input bit is31, input int kind, input string name);
    bit ever;
    logic [127:0] w;
    @(negedge clk);
    prbs31 = is31; clr = 1'b1; en = 1'b1;
    @(negedge clk);
    clr = 1'b0;
    ever = 1'b0;
    for (int i = 0; i < 64; i++) begin
      unique case (kind)
        0: w = is31 ? mem7[i] : mem31[i];                     // the other pattern
        1: w = reverse(is31 ? mem31[i] : mem7[i]);            // bit order reversed
        2: w = '0;                                            // all zeros
        default: w = {$urandom, $urandom, $urandom, $urandom}; // random
      endcase
      feed(w);
      if (synced) ever = 1'b1;
    end
    check(!ever && errs == 0 && words == 0, name,
          $sformatf("synced once: %0d, errors %0d, words %0d", ever, errs, words));
  endtask

  initial begin
    if (!$value$plusargs("mem7=%s", f7) || !$value$plusargs("mem31=%s", f31) ||
        !$value$plusargs("words=%d", n_words)) begin
      $display("FAIL prbs: plusargs +mem7= +mem31= +words= are required");
      $finish;
    end
    if (n_words < 200 || n_words > MaxWords) begin
      $display("FAIL prbs: +words must be 200..%0d", MaxWords);
      $finish;
    end
    for (int i = 0; i < MaxWords; i++) begin
      mem7[i] = 'x;
      mem31[i] = 'x;
    end
    $readmemb(f7, mem7, 0, n_words - 1);
    $readmemb(f31, mem31, 0, n_words - 1);
    if ($isunknown(mem7[n_words - 1]) || $isunknown(mem31[n_words - 1]) ||
        $isunknown(mem7[0]) || $isunknown(mem31[0])) begin
      $display("FAIL prbs: the word files are short or garbled");
      $finish;
    end
    #10 rst_n = 1'b1;
    run_pattern(1'b0, "prbs7");
    run_pattern(1'b1, "prbs31");
    no_lock(1'b1, 0, "prbs31 checker on PRBS7 data: no lock");
    no_lock(1'b0, 0, "prbs7 checker on PRBS31 data: no lock");
    no_lock(1'b0, 1, "prbs7 with the bits of each word reversed: no lock");
    no_lock(1'b1, 1, "prbs31 with the bits of each word reversed: no lock");
    no_lock(1'b0, 2, "prbs7 on all zeros: no lock");
    no_lock(1'b1, 2, "prbs31 on all zeros: no lock");
    no_lock(1'b1, 3, "prbs31 on random data: no lock");
    // Random data after lock drops the sync and counts the errors.
    run_lost();
    tb_done();
  end

  task automatic run_lost();
    int i, n1;
    logic [127:0] r1;
    @(negedge clk);
    prbs31 = 1'b0; clr = 1'b1; en = 1'b1;
    @(negedge clk);
    clr = 1'b0;
    for (i = 0; i < 20; i++) feed(mem7[i]);
    check(synced && errs == 0, "prbs7: locked again before the loss test");
    // Four random words. The first is counted and drops the sync when its count reaches
    // the third pipeline cycle; the two after it, checked meanwhile, are dropped uncounted;
    // the fourth is seen out of sync. So ERRORS holds the first word's mismatches against
    // the pattern (the word mem7[20] that it replaced), exactly.
    r1 = {$urandom, $urandom, $urandom, $urandom};
    n1 = $countones(r1 ^ mem7[20]);
    feed(r1);
    for (int k = 0; k < 3; k++) feed({$urandom, $urandom, $urandom, $urandom});
    check(!synced && n1 >= 32 && errs == 32'(n1),
          "prbs7: random words drop the sync, the first one's errors counted, exactly",
          $sformatf("synced %0d, errors %0d, the first word's mismatches %0d", synced, errs, n1));
    // en low: the counters hold.
    en = 1'b0;
    i = errs;
    for (int k = 0; k < 5; k++) feed(mem7[k]);
    check(errs == 32'(i) && !synced, "prbs: en low holds the counters, no sync");
  endtask

  initial begin
    #10000000;
    $display("FAIL prbs: time limit");
    $finish;
  end
endmodule
