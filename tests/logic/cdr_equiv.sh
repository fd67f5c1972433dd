#!/usr/bin/env bash
# cdr_equiv.sh: proves that rtl/cdr_loop.sv (the loop as parallel candidates and one
# selection), with what the logic puts in front of it, computes the same next values of the
# same registers as the chain of its header, tests/cases/logic/cdr_loop_chain.sv, at the
# default FRAC_BITS: Yosys (read_slang) reads both behind tests/cases/logic/cdr_equiv_wrap.sv
# (reset tied off; the vote sum saturated at +-16 as bbpd gives it, and the selected gains
# as one-hot shifts as the register block gives them), turns each register into an input
# (its present value) and an output (its next value) (expose -evert-dff), joins the two by
# name in a miter and proves with its SAT solver that no input makes them differ, for every
# input and every present value of the registers but the frequency, which is taken within
# the range that the chain keeps it in, |f| <= 2 codes a cycle (from reset at 0, every next
# value of the chain's frequency is 0, the held value, FreqMax, FreqMin or an f + increment
# within them). That range is three proofs, by the frequency's top bits (FRAC_BITS 16,
# 21 bits): [20:17] = 0000 (0 <= f < 2 codes), [20:17] = 1111 (-2 codes <= f < 0), and
# f = 2 codes. The reset values are not part of the proof (phase and frequency 0, codes 0
# and 16 in both files; tests/logic/reset_test.sh checks the outputs after reset). About
# 550 CPU seconds.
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
  sat -prove trigger 0 -set \\in_u_loop.freq_q.q[20:17] 4'b0000 miter
  sat -prove trigger 0 -set \\in_u_loop.freq_q.q[20:17] 4'b1111 miter
  sat -prove trigger 0 -set \\in_u_loop.freq_q.q 21'h020000 miter" >/dev/null 2>&1
rc=$?
if [ "$rc" != 0 ]; then
  grep -E 'ERROR' "$work/equiv.log" >&2
  echo "cdr_equiv: yosys failed (exit $rc; log $work/equiv.log)" >&2
  exit 2
fi
# Each of the three ranges must have been set (the frequency's input exists under that
# name) and proven.
if [ "$(grep -c 'Import set-constraint: \\in_u_loop.freq_q.q' "$work/equiv.log")" != 3 ]; then
  echo "cdr_equiv: the log does not show the three ranges of the frequency (log $work/equiv.log)" >&2
  exit 2
fi
if grep -q 'SAT proof finished - model found: FAIL' "$work/equiv.log"; then
  echo "cdr_equiv: NOT proven (a counterexample; log $work/equiv.log)"
  exit 1
fi
if [ "$(grep -c 'SAT proof finished - no model found: SUCCESS' "$work/equiv.log")" = 3 ]; then
  echo "cdr_equiv: proven"
  exit 0
fi
echo "cdr_equiv: the log has no verdict for each range (log $work/equiv.log)" >&2
exit 2
