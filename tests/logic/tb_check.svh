// Shared check helpers of the logic's test benches: each check prints one line,
// "PASS name" or "FAIL name: detail"; tests/logic/run.sh counts them, and a bench that
// ends without its line "DONE" (a crash, a time limit) counts as a failure.
int unsigned tb_n_pass = 0;
int unsigned tb_n_fail = 0;

task automatic check(input bit ok, input string name, input string detail = "");
  if (ok) begin
    tb_n_pass++;
    $display("PASS %s", name);
  end else begin
    tb_n_fail++;
    $display("FAIL %s: %s", name, detail);
  end
endtask

task automatic tb_done();
  $display("DONE %0d passed, %0d failed", tb_n_pass, tb_n_fail);
  $finish;
endtask
