# logic: the first reset bench counted 74 unknown outputs on a design with every reset

**What failed.** The first tests/logic/reset_tb.sv gave `reset_unknown_outputs = 74`
(Icarus 13, on rtl/ with every output register reset): every register output was x.

**Cause.** The bench declared `rst_n` with the initial value 0. An initial value is set
before any process runs, so there is no falling edge, and `always_ff @(posedge clk_i or
negedge rst_ni)` never saw the reset; the clocks are held low in that bench, so nothing
else wrote the registers either.

**Fix.** The bench starts with `rst_n` high and drives it low 2 ns later (a real
assertion), then high again. The count is 0 on rtl/, and 6 on a copy with
tests/logic/reset_fault.patch (boost_o loses its reset: three bits of boost_o and three of
reg_rdata_o at CTRL).

**Run that showed it.** `bash tests/logic/reset_test.sh` (Icarus 13), work in
build/rtl/reset_test; the fixed bench runs in `make rtl-test` (build/rtl/test).
