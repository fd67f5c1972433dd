#!/usr/bin/env bash
# The horizontal margin scan on the transistor lane at the typical corner, beside the model's
# (make hmargin-lane): the data-clock code offset from the code that the logic trains on the
# model, as the register OVERRIDE.code_offset offsets it on the chip.
#   benches/lane/hmargin_scan.sh OUTDIR [--jobs N] [OFFSET ...]    default: every second offset, -16..14
# 1. The model (build/bin/obrix-model run) on model/params/typ.params, the file that the lane
#    bench trains on at typ: its trained data code (code_data), its trims, its margin scan
#    (--scan: OVERRIDE.code_offset -32..31 with the codes held, the estimated log10 BER at each
#    offset) and hmargin_ui (OUTDIR/model.txt, OUTDIR/model_scan.csv).
# 2. The lane bench at each data code (trained code + offset) mod 64 through the existing code
#    scan, benches/lane/code_scan.sh (OUTDIR/lane/): the edge code 16 after the data code, as
#    the logic sets it; boost 7; every trim 32 (the code scan's trims; the model trains 31 at
#    typ, one trim step, about 2 mV, from 32); the code scan's compared window (11 ns, 176
#    bits); no deserialiser bench with each run (--no-deser: the energy is not the scan's
#    figure). --jobs N runs at once (default 3; each run is one ngspice process of 10 to 15
#    minutes at typ on a shared machine): too long for CI.
# 3. benches/lane/hmargin_join.py: one row an offset, the model's estimate beside the lane's
#    data bits wrong (OUTDIR/hmargin.csv), and the error-free span of the lane's offsets about
#    0. The lane's figure is a count of errors in a short run of a noiseless transient, not an
#    error rate; the model's is an estimate from its margin with Gaussian tails.
set -euo pipefail

main() {
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
out=$(realpath -m "${1:?usage: hmargin_scan.sh OUTDIR [--jobs N] [OFFSET ...]}"); shift
jobs=3
if [ "${1:-}" = --jobs ]; then jobs=${2:?hmargin_scan: --jobs needs a value}; shift 2; fi
offsets=${*:-$(seq -16 2 14)}
for o in $offsets; do
  [[ "$o" =~ ^-?[0-9]+$ ]] && (( o >= -32 && o <= 31 )) \
    || { echo "hmargin_scan: offset '$o' is not an integer in -32..31" >&2; exit 2; }
done
model=$root/build/bin/obrix-model
[ -x "$model" ] || { echo "hmargin_scan: $model is not built (make model)" >&2; exit 2; }
mkdir -p "$out"
"$model" run --params "$root/model/params/typ.params" --scan "$out/model_scan.csv" \
  > "$out/model.txt" 2> "$out/model.err" \
  || { echo "hmargin_scan: the model failed on model/params/typ.params; see $out/model.err" >&2; exit 1; }
code=$(awk '$1 == "code_data" && $2 == "=" { print $3; n++ } END { if (n != 1) exit 1 }' "$out/model.txt") \
  && [[ "$code" =~ ^[0-9]+$ ]] && (( code < 64 )) \
  || { echo "hmargin_scan: no single integer code_data in $out/model.txt" >&2; exit 1; }
codes=
for o in $offsets; do codes+=" $(( ((code + o) % 64 + 64) % 64 ))"; done
dups=$(printf '%s\n' $codes | sort | uniq -d)
[ -z "$dups" ] || { echo "hmargin_scan: offsets give the same code twice ($dups)" >&2; exit 2; }
echo "hmargin_scan: trained data code $code at typ (model); lane codes:$codes" >&2
bash "$root/benches/lane/code_scan.sh" "$out/lane" --jobs "$jobs" --no-deser $codes > "$out/lane_scan.txt"
/usr/bin/python3 "$root/benches/lane/hmargin_join.py" --model "$out/model.txt" \
  --model-scan "$out/model_scan.csv" --lane-scan "$out/lane/scan.csv" --csv "$out/hmargin.csv" $offsets
}

main "$@"; exit
