#!/usr/bin/env bash
# lint.sh: Verilator lint of the logic's top obrix_ctrl with every warning on
# (--lint-only -Wall), no waiver in the sources or here. Prints the log and a last line
# "rtl-lint: clean" or "rtl-lint: FAILED"; a warning, an error or a missing tool is a
# non-zero exit.
#
# usage: tests/logic/lint.sh [OUT_DIR [RTL_DIR]]   (defaults build/rtl, rtl)
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-$root/build/rtl}
rtl=${2:-$root/rtl}
command -v verilator >/dev/null || { echo "rtl-lint: verilator is not on PATH" >&2; exit 2; }
[ -s "$rtl/files.f" ] || { echo "rtl-lint: no file list $rtl/files.f" >&2; exit 2; }
mkdir -p "$out"
srcs=()
while read -r f; do [ -n "$f" ] && srcs+=("$rtl/$f"); done <"$rtl/files.f"
verilator --lint-only -Wall --top-module obrix_ctrl "${srcs[@]}" >"$out/lint.log" 2>&1
rc=$?
cat "$out/lint.log"
if [ "$rc" != 0 ] || grep -q '%Warning\|%Error' "$out/lint.log"; then
  echo "rtl-lint: FAILED (log $out/lint.log)"
  exit 1
fi
echo "rtl-lint: clean ($(verilator --version | head -1))"
