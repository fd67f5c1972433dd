# logic: the lint check's planted fault went unseen by Verilator

**What failed.** The test of the lint check (tests/logic/run.sh) first planted a signal
declared and never driven nor read in a copy of rtl/obrix_ctrl.sv, and expected
tests/logic/lint.sh to fail on it; Verilator 5.046 `--lint-only -Wall` passed the copy
with no warning, so the test of the checker failed.

**Cause.** Verilator warned about neither UNUSED nor UNDRIVEN for that signal: an
unconnected declaration is not among what its lint reports in this version.

**Fix.** The planted fault is a truncating assignment (`div_rst_o = {1'b0, !rst_ni}`),
which Verilator's WIDTH warnings catch, and the lint check fails on it as it should.

**Run that showed it.** `bash tests/logic/run.sh build` (work in build/rtl/test/planted_lint).
