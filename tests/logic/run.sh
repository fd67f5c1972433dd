#!/usr/bin/env bash
# run.sh: the logic's tests (make rtl-test). Icarus Verilog (iverilog -g2012, vvp) runs
# the benches; Verilator lints and Yosys synthesises. Each check prints "PASS name" or
# "FAIL name: detail"; the last line is "N passed, N failed", and any failure, a bench
# that does not compile or ends without its line DONE, a missing tool or a missing input
# is a failure and a non-zero exit.
#
#   lint, synth       tests/logic/lint.sh and synth.sh on rtl/, and on copies with a
#                     planted truncating assignment and a planted latch, which must fail
#   gearbox, bbpd, cdr_loop, prbs_check (on words of obrix-meas prbs), sequencer (through
#                     obrix_ctrl with behavioural samplers): the benches tb_*.sv
#   reset             tests/logic/reset_test.sh: 0 unknown outputs on rtl/; above 0 on a
#                     copy with tests/logic/reset_fault.patch; errors on a missing file and
#                     a source that does not compile
#   fault             tests/faults/logic_swapped_vote.patch applies to a copy, and the
#                     bbpd bench fails on that copy
#   cdr_equiv         tests/logic/cdr_equiv.sh: rtl/cdr_loop.sv proven equal to the chain of
#                     its header (tests/cases/logic/cdr_loop_chain.sv); not proven on a copy
#                     with tests/logic/cdr_equiv_fault.patch; an error on a missing file
#
# usage: tests/logic/run.sh [BUILD_DIR]   (default build; obrix-meas from BUILD_DIR/bin,
#                                          made by `make tools`; work in BUILD_DIR/rtl/test)
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
build=$(cd "${1:-$root/build}" 2>/dev/null && pwd) || { echo "run.sh: no build dir ${1:-}" >&2; echo "0 passed, 1 failed"; exit 1; }
work=$build/rtl/test
meas=$build/bin/obrix-meas
rm -rf "$work"
mkdir -p "$work"

passed=0 failed=0
pass() { echo "PASS $1"; passed=$((passed + 1)); }
fail() { echo "FAIL $1"; failed=$((failed + 1)); }
finish() { echo "$passed passed, $failed failed"; [ "$failed" = 0 ]; exit $?; }

for t in iverilog vvp verilator yosys patch; do
  command -v $t >/dev/null || fail "tool $t is not on PATH"
done
[ -x "$meas" ] || fail "no $meas (make tools)"
[ "$failed" = 0 ] || finish

# The sources of an rtl directory, in the order of its files.f.
srcs_of() {
  local f
  while read -r f; do [ -n "$f" ] && printf '%s\n' "$1/$f"; done <"$1/files.f"
}

# Compile and run one bench: bench NAME TB RTL_DIR [MODULES...|all] -- [PLUSARGS...]
# Counts its PASS/FAIL lines; a compile error or a missing DONE is one failure.
bench() {
  local name=$1 tb=$2 rtl=$3; shift 3
  local srcs=() args=() m
  while [ $# -gt 0 ] && [ "$1" != -- ]; do
    if [ "$1" = all ]; then mapfile -t srcs < <(srcs_of "$rtl"); else srcs+=("$rtl/$1.sv"); fi
    shift
  done
  [ "${1:-}" = -- ] && shift
  args=("$@")
  local dir=$work/$name
  mkdir -p "$dir"
  if ! iverilog -g2012 -I "$here" -o "$dir/tb.vvp" "$here/$tb" "${srcs[@]}" >"$dir/compile.log" 2>&1; then
    grep -v 'sorry: \(constant selects\|Case unique\)' "$dir/compile.log"
    fail "$name: bench does not compile (log $dir/compile.log)"
    return
  fi
  vvp -n "$dir/tb.vvp" "${args[@]}" >"$dir/run.log" 2>&1
  grep -E '^(PASS|FAIL) ' "$dir/run.log"
  local p f
  p=$(grep -c '^PASS ' "$dir/run.log")
  f=$(grep -c '^FAIL ' "$dir/run.log")
  passed=$((passed + p)); failed=$((failed + f))
  grep -q '^DONE ' "$dir/run.log" || fail "$name: bench ended without DONE (log $dir/run.log)"
}

# ---- lint and synthesis, and their checkers on planted faults ----
if bash "$here/lint.sh" "$work/lint" "$root/rtl" >"$work/lint.out" 2>&1; then
  pass "lint: verilator -Wall clean on obrix_ctrl"
else
  cat "$work/lint.out"; fail "lint: verilator -Wall on obrix_ctrl"
fi
if bash "$here/synth.sh" "$work/synth" "$root/rtl" >"$work/synth.out" 2>&1; then
  pass "synth: yosys read_slang + synth, no latch, no error ($(grep -E '^ +[0-9]+ +cells' "$work/synth.out" | tail -1 | awk '{print $1}') cells)"
else
  cat "$work/synth.out"; fail "synth: yosys on obrix_ctrl"
fi
planted=$work/planted_lint/rtl
mkdir -p "$planted" && cp "$root"/rtl/*.sv "$root"/rtl/files.f "$planted/"
sed -i 's/^  assign div_rst_o = !rst_ni;/  assign div_rst_o = {1'"'"'b0, !rst_ni};/' "$planted/obrix_ctrl.sv"
if grep -q "div_rst_o = {1'b0" "$planted/obrix_ctrl.sv" && ! bash "$here/lint.sh" "$work/planted_lint" "$planted" >/dev/null 2>&1; then
  pass "lint: the lint check fails on a copy with a truncating assignment"
else
  fail "lint: the lint check did not fail on a copy with a truncating assignment"
fi
planted=$work/planted_latch/rtl
mkdir -p "$planted" && cp "$root"/rtl/*.sv "$root"/rtl/files.f "$planted/"
sed -i 's/^  assign afe_en_o  = rst_ni;/  always_latch if (clk_i) afe_en_o = rst_ni;/' "$planted/obrix_ctrl.sv"
if grep -q always_latch "$planted/obrix_ctrl.sv" && ! bash "$here/synth.sh" "$work/planted_latch" "$planted" >/dev/null 2>&1; then
  pass "synth: the synthesis check fails on a copy with a latch"
else
  fail "synth: the synthesis check did not fail on a copy with a latch"
fi

# ---- unit benches ----
bench gearbox tb_gearbox.sv "$root/rtl" gearbox
bench bbpd tb_bbpd.sv "$root/rtl" bbpd
bench cdr_loop tb_cdr.sv "$root/rtl" cdr_loop

# PRBS words from the project's generator: one 128-bit word a line, the earliest bit the
# rightmost character (as $readmemb reads it).
nwords=200
for o in 7 31; do
  if ! "$meas" prbs --order $o --seed 1 --bits $((nwords * 128)) >"$work/prbs$o.txt" 2>"$work/prbs$o.err"; then
    fail "prbs$o: obrix-meas prbs failed: $(cat "$work/prbs$o.err")"
  fi
  { tr -d '\n' <"$work/prbs$o.txt" | fold -w 128; echo; } | rev >"$work/prbs$o.mem"
  if [ "$(grep -cE '^[01]{128}$' "$work/prbs$o.mem")" != $nwords ] || [ "$(wc -l <"$work/prbs$o.mem")" != $nwords ]; then
    fail "prbs$o: obrix-meas gave no $nwords words of 128 bits"
  fi
done
bench prbs_check tb_prbs.sv "$root/rtl" prbs_check -- \
  "+mem7=$work/prbs7.mem" "+mem31=$work/prbs31.mem" "+words=$nwords"
bench sequencer tb_seq.sv "$root/rtl" all

# ---- reset test ----
line=$(bash "$here/reset_test.sh" "$root/rtl" "$work/reset_clean" 2>"$work/reset_clean.err"); rc=$?
if [ "$rc" = 0 ] && [ "$line" = "reset_unknown_outputs = 0" ]; then
  pass "reset: $line on rtl/"
else
  cat "$work/reset_clean.err"; fail "reset: rtl/ gave '$line' (exit $rc)"
fi
copy=$work/reset_fault
mkdir -p "$copy/rtl" && cp "$root"/rtl/*.sv "$root"/rtl/files.f "$copy/rtl/"
if head -1 "$here/reset_fault.patch" | grep -q '^deliberate test bug' &&
   patch -p1 -s -d "$copy" <"$here/reset_fault.patch" >"$copy/patch.log" 2>&1; then
  line=$(bash "$here/reset_test.sh" "$copy/rtl" "$copy/work" 2>"$copy/reset.err"); rc=$?
  n=${line#reset_unknown_outputs = }
  if [ "$rc" = 0 ] && [[ "$line" =~ ^reset_unknown_outputs\ =\ [0-9]+$ ]] && [ "$n" -gt 0 ]; then
    pass "reset: the test counts $n unknown output bits on a copy without the reset of boost_o"
  else
    fail "reset: a copy without the reset of boost_o gave '$line' (exit $rc)"
  fi
else
  cat "$copy/patch.log"; fail "reset: tests/logic/reset_fault.patch does not apply or lacks its first line"
fi
copy=$work/reset_missing
mkdir -p "$copy/rtl" && cp "$root"/rtl/*.sv "$root"/rtl/files.f "$copy/rtl/" && rm "$copy/rtl/regs.sv"
line=$(bash "$here/reset_test.sh" "$copy/rtl" "$copy/work" 2>/dev/null); rc=$?
if [ "$rc" != 0 ] && [ -z "$line" ]; then pass "reset: a missing source file is an error (exit $rc)"
else fail "reset: a missing source file gave '$line' (exit $rc)"; fi
copy=$work/reset_garbled
mkdir -p "$copy/rtl" && cp "$root"/rtl/*.sv "$root"/rtl/files.f "$copy/rtl/" && echo "garbled (" >>"$copy/rtl/regs.sv"
line=$(bash "$here/reset_test.sh" "$copy/rtl" "$copy/work" 2>/dev/null); rc=$?
if [ "$rc" != 0 ] && [ -z "$line" ]; then pass "reset: a source that does not compile is an error (exit $rc)"
else fail "reset: a source that does not compile gave '$line' (exit $rc)"; fi

# ---- the loop's equivalence with the chain of its header ----
line=$(bash "$here/cdr_equiv.sh" "$root/rtl" "$work/equiv_clean" 2>"$work/equiv_clean.err"); rc=$?
if [ "$rc" = 0 ] && [ "$line" = "cdr_equiv: proven" ]; then pass "cdr_equiv: rtl/cdr_loop.sv equals the chain"
else cat "$work/equiv_clean.err"; fail "cdr_equiv: rtl/ gave '$line' (exit $rc)"; fi
copy=$work/equiv_fault
mkdir -p "$copy/rtl" && cp "$root"/rtl/*.sv "$root"/rtl/files.f "$copy/rtl/"
if head -1 "$here/cdr_equiv_fault.patch" | grep -q '^deliberate test bug' &&
   patch -p1 -s -d "$copy" <"$here/cdr_equiv_fault.patch" >"$copy/patch.log" 2>&1; then
  line=$(bash "$here/cdr_equiv.sh" "$copy/rtl" "$copy/work" 2>"$copy/equiv.err"); rc=$?
  if [ "$rc" = 1 ] && [[ "$line" == "cdr_equiv: NOT proven ("* ]]; then
    pass "cdr_equiv: a copy whose rounding bit reads only the lowest dropped bit is not proven equal"
  else
    cat "$copy/equiv.err"; fail "cdr_equiv: the patched copy gave '$line' (exit $rc)"
  fi
else
  cat "$copy/patch.log"; fail "cdr_equiv: tests/logic/cdr_equiv_fault.patch does not apply or lacks its first line"
fi
copy=$work/equiv_missing
mkdir -p "$copy/rtl"
line=$(bash "$here/cdr_equiv.sh" "$copy/rtl" "$copy/work" 2>/dev/null); rc=$?
if [ "$rc" = 2 ] && [ -z "$line" ]; then pass "cdr_equiv: a missing cdr_loop.sv is an error (exit 2)"
else fail "cdr_equiv: a missing cdr_loop.sv gave '$line' (exit $rc)"; fi

# ---- the logic's signoff fault ----
copy=$work/fault_swapped_vote
mkdir -p "$copy/rtl" && cp "$root"/rtl/*.sv "$root"/rtl/files.f "$copy/rtl/"
patchf=$root/tests/faults/logic_swapped_vote.patch
if head -1 "$patchf" | grep -q '^deliberate test bug' && patch -p1 -s -d "$copy" <"$patchf" >"$copy/patch.log" 2>&1; then
  pass "fault: logic_swapped_vote.patch applies with patch -p1"
  saved_p=$passed saved_f=$failed
  bench fault_bbpd tb_bbpd.sv "$copy/rtl" bbpd >"$copy/bench.out"
  caught=$((failed - saved_f))
  passed=$saved_p failed=$saved_f
  if [ "$caught" -gt 0 ]; then
    pass "fault: the bbpd bench fails on the swapped vote ($caught checks fail)"
  else
    cat "$copy/bench.out"; fail "fault: the bbpd bench does not catch the swapped vote"
  fi
else
  cat "$copy/patch.log"; fail "fault: logic_swapped_vote.patch does not apply or lacks its first line"
fi

finish
