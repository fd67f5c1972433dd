#!/usr/bin/env bash
# Tests of benches/lane/calscan.awk: a made-up calibration scan with a known flip for each
# sampler (all four different, so a swapped column shows), a glitch before the flip (the flip
# is the lowest code from which every code decides 1), a sampler whose offset lies outside the
# scan at either end, a missing column, a file that ends early; and the shift of a known
# offset curve. Prints PASS or the failures; exit 0 only if all pass.
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd); awkf=$here/calscan.awk
t=$(mktemp -d); trap 'rm -rf "$t"' EXIT
fails=0
bad() { echo "test_calscan: $*"; fails=$((fails + 1)); }
# scan FILE FLIP_DE FLIP_DO FLIP_EE FLIP_EO [GLITCH_CODE_DE]: codes 8..15, t0 1 ns, step 100 ps,
# one row every 5 ps; a sampler decides 1 (p 0.2 V above n) from its flip code on
scan() {
  awk -v f1="$2" -v f2="$3" -v f3="$4" -v f4="$5" -v g="${6:--1}" 'BEGIN {
    print "time v(xlane.sde_p) v(xlane.sde_n) v(xlane.sdo_p) v(xlane.sdo_n) v(xlane.see_p) v(xlane.see_n) v(xlane.seo_p) v(xlane.seo_n)"
    split(f1 " " f2 " " f3 " " f4, fl, " ")
    for (i = 0; i <= 400; i++) { t = i * 5e-12; c = 8 + int((t - 1e-9) / 100e-12); if (t < 1e-9) c = 8
      line = sprintf("%.6e", t)
      for (k = 1; k <= 4; k++) { one = (c >= fl[k]) || (k == 1 && c == g); line = line sprintf(" %.3f 2.3", one ? 2.5 : 2.1) }
      print line } }' > "$1"
}
run() { awk -v mode=flips -v lo=8 -v hi=15 -v t0=1e-9 -v step=100e-12 -f "$awkf" "$1"; }
scan "$t/a.txt" 10 12 9 15
out=$(run "$t/a.txt") || bad "a good scan failed"
for kv in "flip_de = 10" "flip_do = 12" "flip_ee = 9" "flip_eo = 15" "decisions_de = 00111111"; do
  grep -qx "$kv" <<< "$out" || bad "scan a: no line '$kv' in: $out"
done
scan "$t/g.txt" 13 12 9 15 10
out=$(run "$t/g.txt") || bad "a scan with a glitch failed"
grep -qx "flip_de = 13" <<< "$out" || bad "the glitch at code 10 moved the flip: $out"
scan "$t/lo.txt" 8 12 9 15
run "$t/lo.txt" > /dev/null 2>&1 && bad "a sampler at 1 from the first code was accepted"
scan "$t/hi.txt" 10 12 9 16
run "$t/hi.txt" > /dev/null 2>&1 && bad "a sampler still at 0 at the last code was accepted"
sed '1s/v(xlane.see_n)/v(xlane.sxx_n)/' "$t/a.txt" > "$t/col.txt"
run "$t/col.txt" > /dev/null 2>&1 && bad "a missing column was accepted"
head -n 200 "$t/a.txt" > "$t/short.txt"
run "$t/short.txt" > /dev/null 2>&1 && bad "a file that ends before the last code was accepted"
sed '50s/ [^ ]*$//' "$t/a.txt" > "$t/field.txt"
run "$t/field.txt" > /dev/null 2>&1 && bad "a line with a missing field was accepted"
# shift: a nominal curve of 1.5 mV a code, zero at code 32; flips 30 (de) and 40 (do) move the
# zero to 29.5 and 39.5
curve=$(awk 'BEGIN { for (c = 0; c < 64; c++) printf " %.4f", 1.5 * (c - 32) }')
{ echo "format = 1"; for k in de do ee eo; do echo "offset_mv_$k =$curve"; done; echo "ui_s = 6.25e-11"; } > "$t/p.params"
printf 'flip_de = 30\nflip_do = 40\nflip_ee = 32\nflip_eo = 33\n' > "$t/flips.txt"
out=$(awk -v mode=shift -v flips="$t/flips.txt" -f "$awkf" "$t/p.params") || bad "a good shift failed"
de=$(awk '$1 == "offset_mv_de" { print $3, $33, $34 }' <<< "$out")
[ "$de" = "-44.2500 0.7500 2.2500" ] || bad "de curve at codes 0, 30, 31: '$de', want -44.2500 0.7500 2.2500"
do_=$(awk '$1 == "offset_mv_do" { print $42, $43 }' <<< "$out")
[ "$do_" = "-0.7500 0.7500" ] || bad "do curve at codes 39, 40: '$do_', want -0.7500 0.7500"
grep -qx "ui_s = 6.25e-11" <<< "$out" || bad "the other fields were not passed through"
printf 'flip_de = 30\nflip_do = 40\nflip_ee = 32\n' > "$t/f3.txt"
awk -v mode=shift -v flips="$t/f3.txt" -f "$awkf" "$t/p.params" > /dev/null 2>&1 && bad "a missing flip was accepted"
printf 'flip_de = 0\nflip_do = 40\nflip_ee = 32\nflip_eo = 33\n' > "$t/f0.txt"
awk -v mode=shift -v flips="$t/f0.txt" -f "$awkf" "$t/p.params" > /dev/null 2>&1 && bad "a flip at code 0 was accepted"
sed 's/^offset_mv_ee = [^ ]* /offset_mv_ee = /' "$t/p.params" > "$t/p63.params"
awk -v mode=shift -v flips="$t/flips.txt" -f "$awkf" "$t/p63.params" > /dev/null 2>&1 && bad "a curve of 63 values was accepted"
[ $fails = 0 ] && echo "test_calscan: PASS" || { echo "test_calscan: FAIL ($fails)"; exit 1; }
