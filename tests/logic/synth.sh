#!/usr/bin/env bash
# synth.sh: Yosys synthesis of the logic (read_slang built into Yosys; synth -top
# obrix_ctrl; check -assert; stat). Fails (non-zero exit, last line "rtl-synth: FAILED")
# on an error, on any problem that check finds, on a latch among the cells, or when a tool
# is missing; else prints the cell statistics and "rtl-synth: no latch, no error".
#
# usage: tests/logic/synth.sh [OUT_DIR [RTL_DIR]]   (defaults build/rtl, rtl)
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-$root/build/rtl}
rtl=${2:-$root/rtl}
command -v yosys >/dev/null || { echo "rtl-synth: yosys is not on PATH" >&2; exit 2; }
[ -s "$rtl/files.f" ] || { echo "rtl-synth: no file list $rtl/files.f" >&2; exit 2; }
mkdir -p "$out"
srcs=""
while read -r f; do [ -n "$f" ] && srcs="$srcs $rtl/$f"; done <"$rtl/files.f"
export TMPDIR=/tmp
yosys -p "read_slang$srcs --top obrix_ctrl; synth -top obrix_ctrl; check -assert; stat" \
  >"$out/synth.log" 2>&1
rc=$?
# the cell counts of the last statistics (after check)
awk '/Printing statistics/ { buf = "" } { buf = buf $0 "\n" } END { printf "%s", buf }' \
  "$out/synth.log" | grep -E '^ +[0-9]+ +(cells|[$]_)'
fail=""
[ "$rc" = 0 ] || fail="yosys exit $rc"
grep -q 'ERROR' "$out/synth.log" && fail="$fail; an ERROR in the log"
grep -qiE '\$_?dlatch|\$_?sr_|latch inferred' "$out/synth.log" && fail="$fail; a latch"
grep -q 'Printing statistics' "$out/synth.log" || fail="$fail; no statistics"
if [ -n "$fail" ]; then
  grep -E 'ERROR|[Ll]atch|Warning' "$out/synth.log" | head -20
  echo "rtl-synth: FAILED ($fail; log $out/synth.log)"
  exit 1
fi
echo "rtl-synth: no latch, no error (log $out/synth.log)"
