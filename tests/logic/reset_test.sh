#!/usr/bin/env bash
# reset_test.sh: compiles tests/logic/reset_tb.sv with the logic in Icarus (iverilog
# -g2012), runs it, and prints exactly one line "reset_unknown_outputs = N" (N output bits
# of obrix_ctrl that are x or z after reset). A compile failure, a failed run or a missing
# or garbled line is an error: a message on stderr and a non-zero exit.
#
# usage: tests/logic/reset_test.sh [RTL_DIR [WORK_DIR]]
#   RTL_DIR   the logic's sources (default: rtl/ of the project)
#   WORK_DIR  where the compiled bench and its log go (default: build/rtl/reset_test)
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
rtl=${1:-$root/rtl}
work=${2:-$root/build/rtl/reset_test}
mods=$(sed -e "s/[.]sv$//" "$rtl/files.f" 2>/dev/null)
[ -n "$mods" ] || { echo "reset_test: no file list $rtl/files.f" >&2; exit 2; }
srcs=()
for m in $mods; do
  [ -f "$rtl/$m.sv" ] || { echo "reset_test: no $rtl/$m.sv" >&2; exit 2; }
  srcs+=("$rtl/$m.sv")
done
mkdir -p "$work" || { echo "reset_test: cannot make $work" >&2; exit 2; }
if ! iverilog -g2012 -o "$work/reset_tb.vvp" "$here/reset_tb.sv" "${srcs[@]}" \
     >"$work/compile.log" 2>&1; then
  echo "reset_test: compile failed (log $work/compile.log):" >&2
  grep -v 'sorry: \(constant selects\|Case unique\)' "$work/compile.log" >&2
  exit 1
fi
if ! vvp -n "$work/reset_tb.vvp" >"$work/run.log" 2>&1; then
  echo "reset_test: the bench failed (log $work/run.log)" >&2
  exit 1
fi
line=$(grep -E '^reset_unknown_outputs = [0-9]+$' "$work/run.log")
if [ "$(printf '%s\n' "$line" | grep -c .)" != 1 ]; then
  echo "reset_test: no single line 'reset_unknown_outputs = N' in $work/run.log" >&2
  exit 1
fi
grep '^unknown after reset:' "$work/run.log" >&2
echo "$line"
