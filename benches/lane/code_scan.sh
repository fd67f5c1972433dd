#!/usr/bin/env bash
# Scan of the data-clock interpolator code on the transistor lane at the typical corner,
# to choose the fixed CODE_DATA of benches/lane/run.sh (the edge code follows at +16).
# Each code is one run of the lane bench, with the same transmitter pattern, over a
# shorter compared window (--window S, default 11 ns after the bench's settling) to save time;
# up to --jobs N runs at once (default 8, one ngspice thread each); --no-deser runs no
# deserialiser bench with each run (the lane bench's own --no-deser). (At 10 ns, the default before, the lane bench's energy
# window, 13.2 to 17.2 ns, came out 4 ns less a rounding, and the bench refused every run:
# "the energy window ... is shorter than 4 ns".)
#   benches/lane/code_scan.sh OUTDIR [--window S] [--jobs N] [--no-deser] [CODE ...]
#                                                    default: every fourth code, 0..60
# Prints one row a code (code, data bits wrong, bits compared, eye height and width at
# the CTLE output, which move only a little with the code, and the CPU seconds a
# simulated bit)
# and writes OUTDIR/scan.csv. Runs that fail are listed as failed with the first line that
# the bench or the measurement printed about it, never dropped.
set -euo pipefail

# One function, read in full before it runs (bash reads a script as it goes).
main() {
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
out=$(realpath -m "${1:?usage: code_scan.sh OUTDIR [--window S] [--jobs N] [--no-deser] [CODE ...]}"); shift
window=11e-9 jobs=8 nodeser=
while [ $# -gt 0 ]; do
  case $1 in
    --window) window=${2:?code_scan: --window needs a value}; shift 2 ;;
    --jobs) jobs=${2:?code_scan: --jobs needs a value}; shift 2 ;;
    --no-deser) nodeser=--no-deser; shift ;;
    --*) echo "code_scan: unknown option '$1'" >&2; exit 2 ;;
    *) break ;;
  esac
done
codes=${*:-$(seq 0 4 60)}
mkdir -p "$out"
bash "$root/benches/common/kit.sh" header typ > "$out/header.spice"
for b in rx_term ctle cml_sampler phase_interp clk_buf cml_demux4 cml2cmos deser8 bias; do
  cat "$root/cells/$b.spice"; echo
done > "$out/cells.spice"
run() {
  local c=$1 d=$out/code_$1
  mkdir -p "$d"
  ( cd "$root" && SIGNOFF_CORNER=typ \
      SIGNOFF_HEADER=$out/header.spice SIGNOFF_NETLIST=$out/cells.spice SIGNOFF_DIR=$d \
      bash benches/lane/run.sh --code-data "$c" --window "$window" $nodeser > "$d/figures.txt" 2> "$d/stderr.txt" ) \
    || echo failed > "$d/failed"
}
export -f run; export out root window nodeser
printf '%s\n' $codes | xargs -P "$jobs" -I{} bash -c 'run {}'
echo "code,prbs_errors,prbs_bits,eye_height_mv,eye_width_ui,cpu_s_per_bit,note" > "$out/scan.csv"
for c in $codes; do
  d=$out/code_$c
  if [ -e "$d/failed" ]; then
    why=$(grep -m1 -E '^(lane|obrix-meas)' "$d/stderr.txt" | tr ',' ';' | cut -c1-160)
    echo "$c,failed,,,,,${why:-no message}" >> "$out/scan.csv"; continue
  fi
  g() { awk -v k="$1" '$1 == k { print $3 }' "$d/figures.txt"; }
  echo "$c,$(g prbs_errors),$(g prbs_bits),$(g eye_height_mv),$(g eye_width_ui),$(g cpu_s_per_bit)," >> "$out/scan.csv"
done
column -s, -t "$out/scan.csv"
}

main "$@"; exit
