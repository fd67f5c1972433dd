#!/usr/bin/env bash
# cdr_equiv.sh: proves that rtl/cdr_loop.sv (the loop as parallel candidates and one
# selection) computes the same next values of the same registers as the chain of its
# header, tests/cases/logic/cdr_loop_chain.sv, at the default FRAC_BITS, for every input
# and every present value of the registers: Yosys (read_slang) reads both behind
# tests/cases/logic/cdr_equiv_wrap.sv (reset tied off), turns each register into an input
# (its present value) and an output (its next value) (expose -evert-dff), joins the two by
# name in a miter and proves with its SAT solver that no input makes them differ. The
# reset values are not part of the proof (phase and frequency 0, codes 0 and 16 in both
# files; tests/logic/reset_test.sh checks the outputs after reset). About 100 CPU seconds.
# Prints "cdr_equiv: proven" and exits 0, or "cdr_equiv: NOT proven (a counterexample)"
# and exits 1; a missing tool or file, or a Yosys error, exits 2.
#
# usage: tests/logic/cdr_equiv.sh [RTL_DIR [WORK_DIR]]   (defaults rtl, build/rtl/equiv)
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
rtl=${1:-$root/rtl}
work=${2:-$root/build/rtl/equiv}
gold=$root/tests/cases/logic/cdr_loop_chain.sv
command -v yosys >/dev/null || { echo "cdr_equiv: yosys is not on PATH" >&2; exit 2; }
for f in "$gold" "$rtl/cdr_loop.sv"; do
  [ -s "$f" ] || { echo "cdr_equiv: no file $f" >&2; exit 2; }
done
wrap=$root/tests/cases/logic/cdr_equiv_wrap.sv
[ -s "$wrap" ] || { echo "cdr_equiv: no file $wrap" >&2; exit 2; }
mkdir -p "$work"
export TMPDIR=/tmp
yosys -q -l "$work/equiv.log" -p "
  read_slang $gold $rtl/cdr_loop.sv $wrap --top w_gold --top w_gate
  proc; opt; dffunmap
  expose -evert-dff -shared w_gold w_gate
  miter -equiv -flatten w_gold w_gate miter
  hierarchy -top miter
  sat -prove trigger 0 miter" >/dev/null 2>&1
rc=$?
if [ "$rc" != 0 ]; then
  grep -E 'ERROR' "$work/equiv.log" >&2
  echo "cdr_equiv: yosys failed (exit $rc; log $work/equiv.log)" >&2
  exit 2
fi
if grep -q 'SAT proof finished - no model found: SUCCESS' "$work/equiv.log"; then
  echo "cdr_equiv: proven"
  exit 0
fi
if grep -q 'SAT proof finished - model found: FAIL' "$work/equiv.log"; then
  echo "cdr_equiv: NOT proven (a counterexample; log $work/equiv.log)"
  exit 1
fi
echo "cdr_equiv: the log has no verdict (log $work/equiv.log)" >&2
exit 2
