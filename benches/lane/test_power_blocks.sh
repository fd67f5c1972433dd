#!/usr/bin/env bash
# Tests of benches/lane/power_blocks.py (the rewrite and the summing of make power-blocks):
#   rewrite: the committed lane level and cells give 70 sources in the nine groups (clk_buf has
#     no vdd pin), every block supply pin behind its own source, the word-clock converters apart
#     from the data ones; a lane with an element on vcc, a missing cell, a wrong pin count, or a
#     supply pin on another net fails.
#   summarise: a synthetic waveform with known currents (every vcc pin 1 mA, every vdd pin
#     0.5 mA, rx_term's vcc a ramp whose window mean is 1.5 mA) gives the known powers and
#     energies; supplies short by 0.4 % pass and by 0.6 % fail; a block's current with its sign
#     swapped, supplies with their sign swapped, a missing column, a garbled number, a window
#     outside the waveform, a sources file without a group, and an empty waveform fail.
# Prints PASS or the failures; exit 0 only if all pass.
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../.." && pwd)
py=/usr/bin/python3; pb=$here/power_blocks.py
t=$(mktemp -d); trap 'rm -rf "$t"' EXIT
fails=0
bad() { echo "test_power_blocks: $*"; fails=$((fails + 1)); }

# ---- rewrite ----
for b in rx_term ctle cml_sampler phase_interp clk_buf cml_demux4 cml2cmos deser8 bias; do
  cat "$root/cells/$b.spice"; echo; done > "$t/cells.spice"
"$py" "$pb" rewrite "$root/levels/lane.spice" "$t/cells.spice" "$t/lane.spice" "$t/src.txt" \
  || bad "rewrite of the committed lane failed"
n=$(grep -vc '^#' "$t/src.txt"); [ "$n" = 70 ] || bad "rewrite gave $n sources, want 70"
got=$(awk '!/^#/ { n[$5 "/" $4]++ } END { for (k in n) print k, n[k] }' "$t/src.txt" | sort | tr '\n' ' ')
want="bias/vcc 1 bias/vdd 1 clk_buf/vcc 4 cml2cmos_data/vcc 16 cml2cmos_data/vdd 16 cml2cmos_word/vcc 4 cml2cmos_word/vdd 4 cml_demux4/vcc 4 cml_demux4/vdd 4 cml_sampler/vcc 4 cml_sampler/vdd 4 ctle/vcc 1 ctle/vdd 1 phase_interp/vcc 2 phase_interp/vdd 2 rx_term/vcc 1 rx_term/vdd 1 "
[ "$got" = "$want" ] || bad "rewrite's groups: '$got'"
grep -q '^i(v.xlane.vpw_xcwde_vcc) xcwde cml2cmos vcc cml2cmos_word$' "$t/src.txt" || bad "xcwde is not a word clock's vcc source"
grep -q '^i(v.xlane.vpw_xcde0_vdd) xcde0 cml2cmos vdd cml2cmos_data$' "$t/src.txt" || bad "xcde0 is not a data converter's vdd source"
grep -q '^vpw_xctle_vcc vcc vcc_xctle 0$' "$t/lane.spice" || bad "no 0 V source of xctle's vcc"
grep -q '^xterm pad_p pad_n rin_p rin_n cal vcc_xterm vdd_xterm vss rx_term$' "$t/lane.spice" || bad "xterm's pins not rewritten"
# no element of the copy but the sources is on the nets vcc and vdd (continuations joined),
# but for the odd demultiplexers' shr pins, tied to vdd (the rewrite's TIE_PINS): xmdo and
# xmeo, once each, at shr's place in the cml_demux4 port list
left=$(awk '/^\+/ { l = l " " substr($0, 2); next } { if (l != "") print l; l = $0 } END { print l }' "$t/lane.spice" \
  | awk '!/^\*/ && !/^\.subckt/ && !/^vpw_/ { for (i = 2; i <= NF; i++) if ($i == "vcc" || $i == "vdd") print $1, i - 1 }' | tr '\n' ' ')
shr=$(awk '/^\+/ { l = l " " substr($0, 2); next } { if (l != "") print l; l = $0 } END { print l }' "$root/cells/cml_demux4.spice" \
  | awk '$1 == ".subckt" && $2 == "cml_demux4" { for (i = 3; i <= NF; i++) if ($i == "shr") print i - 2 }')
[ -n "$shr" ] || bad "no pin shr in cells/cml_demux4.spice"
[ "$left" = "xmdo $shr xmeo $shr " ] || bad "elements on vcc or vdd: '$left' (want the shr pin, $shr, of xmdo and xmeo)"
printf '.subckt lane vcc vdd vss a\nxa a vcc vdd vss blk\n.ends\n' > "$t/l1.spice"
printf '.subckt blk a vcc vdd vss\nr1 a vss 1k\n.ends\n' > "$t/c1.spice"
"$py" "$pb" rewrite "$t/l1.spice" "$t/c1.spice" "$t/o.spice" "$t/o.txt" 2> /dev/null \
  && bad "a lane of one block accepted (the groups' counts are the lane's)"
{ sed '/^\.ends/d' "$root/levels/lane.spice"; printf 'cdec vcc vss 1p\n.ends lane\n'; } > "$t/l2.spice"
"$py" "$pb" rewrite "$t/l2.spice" "$t/cells.spice" "$t/o.spice" "$t/o.txt" 2> "$t/err" \
  && bad "a capacitor on vcc accepted"
grep -q 'cdec' "$t/err" || bad "the capacitor on vcc not named: $(cat "$t/err")"
grep -v 'rx_term' "$t/cells.spice" > "$t/c3.spice"
"$py" "$pb" rewrite "$root/levels/lane.spice" "$t/c3.spice" "$t/o.spice" "$t/o.txt" 2> /dev/null \
  && bad "a missing cell accepted"
sed 's/^xctle rin_p rin_n /xctle rin_p /' "$root/levels/lane.spice" > "$t/l4.spice"
"$py" "$pb" rewrite "$t/l4.spice" "$t/cells.spice" "$t/o.spice" "$t/o.txt" 2> /dev/null \
  && bad "a wrong pin count accepted"
sed 's/^\(xcbi .*\) vcc vss clk_buf$/\1 vdd vss clk_buf/' "$root/levels/lane.spice" > "$t/l5.spice"
cmp -s "$t/l5.spice" "$root/levels/lane.spice" && bad "test l5: the edit did not apply"
"$py" "$pb" rewrite "$t/l5.spice" "$t/cells.spice" "$t/o.spice" "$t/o.txt" 2> /dev/null \
  && bad "a vcc pin on the net vdd accepted"
# the tie pin on vcc (not a CMOS level) fails, and so does another cell's input on vdd
awk '/^xmdo / { tie = 1 } tie && / vdd rst_div ib_demux1 / { sub(/ vdd rst_div ib_demux1 /, " vcc rst_div ib_demux1 "); tie = 0 } { print }' \
  "$root/levels/lane.spice" > "$t/l6.spice"
cmp -s "$t/l6.spice" "$root/levels/lane.spice" && bad "test l6: the edit did not apply"
"$py" "$pb" rewrite "$t/l6.spice" "$t/cells.spice" "$t/o.spice" "$t/o.txt" 2> /dev/null \
  && bad "the odd demultiplexer's shr on vcc accepted"
sed 's/^xcde0 mde0_p mde0_n de0 ib_conv0 /xcde0 mde0_p mde0_n de0 vdd /' "$root/levels/lane.spice" > "$t/l7.spice"
cmp -s "$t/l7.spice" "$root/levels/lane.spice" && bad "test l7: the edit did not apply"
"$py" "$pb" rewrite "$t/l7.spice" "$t/cells.spice" "$t/o.spice" "$t/o.txt" 2> /dev/null \
  && bad "a converter's ibias pin on vdd accepted"

# ---- summarise ----
# wave.py SRC OUT [SCALE_TOTAL] [FLIP_VEC] [SIGN_TOTAL]: every vcc pin 1 mA, every vdd pin
# 0.5 mA, rx_term's vcc a ramp from 0 at 0 s to 3 mA at 3 ns (mean 1.5 mA over 0.5 to 2.5 ns);
# the supplies' currents are -(the sum) * SCALE_TOTAL * SIGN_TOTAL; FLIP_VEC's sign swapped.
cat > "$t/wave.py" <<'PY'
import sys
src, out = sys.argv[1], sys.argv[2]
scale = float(sys.argv[3]) if len(sys.argv) > 3 else 1.0
flip = sys.argv[4] if len(sys.argv) > 4 else ""
sign = float(sys.argv[5]) if len(sys.argv) > 5 else 1.0
rows = [l.split() for l in open(src) if l.strip() and not l.startswith("#")]
ts = [0.0, 1e-9, 2e-9, 3e-9]
with open(out, "w") as f:
    f.write(" time i(vcc) " + " ".join(r[0] for r in rows) + " i(vdd) v(x)\n")
    for t in ts:
        cur = []
        for r in rows:
            i = 1e-3 if r[3] == "vcc" else 0.5e-3
            if r[4] == "rx_term" and r[3] == "vcc":
                i = 1e-3 * t / 1e-9
            cur.append(i)
        tot = {p: sum(i for r, i in zip(rows, cur) if r[3] == p) for p in ("vcc", "vdd")}
        shown = [-i if r[0] == flip else i for r, i in zip(rows, cur)]
        f.write(" %.9e %.9e " % (t, -tot["vcc"] * scale * sign) + " ".join("%.9e" % i for i in shown)
                + " %.9e 0.6\n" % (-tot["vdd"] * scale * sign))
PY
summ() { "$py" "$pb" summarise "$1" "$t/src.txt" --vcc 2.5 --vdd 1.2 --from 0.5e-9 --to 2.5e-9 --rate 16e9 "${@:2}"; }
figv() { awk -v k="$1" '$1 == k && $2 == "=" { print $3 }' "$t/out"; }
near() { awk -v a="$1" -v b="$2" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(a != "" && d <= 1e-9 + 1e-6 * (b < 0 ? -b : b)) }'; }
"$py" "$t/wave.py" "$t/src.txt" "$t/w.txt"
summ "$t/w.txt" --deser-pj 0.6 > "$t/out" 2> "$t/err" || bad "summarise of a good wave failed: $(cat "$t/err")"
# ctle: 2.5 V * 1 mA + 1.2 V * 0.5 mA = 3.1 mW, 3.1e-3 / 16e9 = 0.19375 pJ a bit
near "$(figv ctle_power_mw)" 3.1 || bad "ctle power $(figv ctle_power_mw) mW, want 3.1"
near "$(figv ctle_energy_pj_per_bit)" 0.19375 || bad "ctle energy $(figv ctle_energy_pj_per_bit), want 0.19375"
near "$(figv ctle_vcc_ma)" 1 || bad "ctle vcc $(figv ctle_vcc_ma) mA, want 1"
near "$(figv ctle_vdd_ma)" 0.5 || bad "ctle vdd $(figv ctle_vdd_ma) mA, want 0.5"
# rx_term: the ramp's mean over 0.5 to 2.5 ns is 1.5 mA: 3.75 + 0.6 = 4.35 mW
near "$(figv rx_term_vcc_ma)" 1.5 || bad "rx_term vcc $(figv rx_term_vcc_ma) mA, want 1.5 (the ramp's mean)"
near "$(figv rx_term_power_mw)" 4.35 || bad "rx_term power $(figv rx_term_power_mw) mW, want 4.35"
# clk_buf x4: vcc only, 4 mA, 10 mW; cml2cmos data x16: 49.6 mW; word clocks x4: 12.4 mW
near "$(figv clk_buf_vdd_ma)" 0 || bad "clk_buf vdd $(figv clk_buf_vdd_ma) mA, want 0"
near "$(figv clk_buf_power_mw)" 10 || bad "clk_buf power $(figv clk_buf_power_mw) mW, want 10"
near "$(figv cml2cmos_data_power_mw)" 49.6 || bad "cml2cmos data power $(figv cml2cmos_data_power_mw) mW, want 49.6"
near "$(figv cml2cmos_word_power_mw)" 12.4 || bad "cml2cmos word power $(figv cml2cmos_word_power_mw) mW, want 12.4"
# the whole: 37 vcc pins (rx_term's at 1.5 mA) and 33 vdd pins: 37.5 * 2.5 + 16.5 * 1.2 = 113.55 mW
near "$(figv blocks_power_mw)" 113.55 || bad "blocks' power $(figv blocks_power_mw) mW, want 113.55"
near "$(figv supplies_power_mw)" 113.55 || bad "supplies' power $(figv supplies_power_mw) mW, want 113.55"
near "$(figv supplies_vcc_ma)" 37.5 || bad "supplies' vcc $(figv supplies_vcc_ma) mA, want 37.5"
near "$(figv supplies_vdd_ma)" 16.5 || bad "supplies' vdd $(figv supplies_vdd_ma) mA, want 16.5"
near "$(figv blocks_minus_supplies_pct)" 0 || bad "difference $(figv blocks_minus_supplies_pct) %, want 0"
near "$(figv energy_pj_per_bit)" "$(awk 'BEGIN { print 113.55e-3 / 16e9 * 1e12 + 0.6 }')" \
  || bad "lane and deserialiser $(figv energy_pj_per_bit) pJ a bit"
grep -q '^| cml2cmos x16 (data) | 16.000 | 8.000 | 49.60 | 3.100 |$' "$t/out" || bad "no table row of the data converters"
"$py" "$t/wave.py" "$t/src.txt" "$t/w.txt" 0.996
summ "$t/w.txt" > "$t/out" 2> /dev/null || bad "supplies 0.4 % under the blocks' sum failed"
"$py" "$t/wave.py" "$t/src.txt" "$t/w.txt" 0.994
summ "$t/w.txt" > "$t/out" 2> "$t/err" && bad "supplies 0.6 % under the blocks' sum accepted"
grep -q 'differs from the supplies' "$t/err" || bad "no message for a sum off the total: $(cat "$t/err")"
"$py" "$t/wave.py" "$t/src.txt" "$t/w.txt" 1 'i(v.xlane.vpw_xbias_vdd)'
summ "$t/w.txt" > "$t/out" 2> /dev/null && bad "a block's current with its sign swapped accepted"
"$py" "$t/wave.py" "$t/src.txt" "$t/w.txt" 1 '' -1
summ "$t/w.txt" > "$t/out" 2> /dev/null && bad "supplies with their sign swapped accepted"
"$py" "$t/wave.py" "$t/src.txt" "$t/w.txt" 0.5
summ "$t/w.txt" > "$t/out" 2> /dev/null && bad "supplies at half the blocks' sum accepted"
"$py" "$t/wave.py" "$t/src.txt" "$t/w.txt"
sed '1s/ i(v.xlane.vpw_xctle_vdd) / i(v.xlane.vpw_xctle_vdx) /' "$t/w.txt" > "$t/w2.txt"
summ "$t/w2.txt" > "$t/out" 2> /dev/null && bad "a missing column accepted"
sed '3s/ 5.000000000e-04 / 5.0000x0000e-04 /' "$t/w.txt" > "$t/w2.txt"
cmp -s "$t/w.txt" "$t/w2.txt" && bad "test garbled: the edit did not apply"
summ "$t/w2.txt" > "$t/out" 2> /dev/null && bad "a garbled number accepted"
head -n 3 "$t/w.txt" > "$t/w2.txt"
summ "$t/w2.txt" > "$t/out" 2> /dev/null && bad "a window past the waveform's end accepted"
: > "$t/w2.txt"
summ "$t/w2.txt" > "$t/out" 2> /dev/null && bad "an empty waveform accepted"
summ "$t/none.txt" > "$t/out" 2> /dev/null && bad "a missing waveform accepted"
grep -v ' bias$' "$t/src.txt" > "$t/src2.txt"
"$py" "$pb" summarise "$t/w.txt" "$t/src2.txt" --vcc 2.5 --vdd 1.2 --from 0.5e-9 --to 2.5e-9 --rate 16e9 \
  > "$t/out" 2> /dev/null && bad "a sources file without the group bias accepted"
summ "$t/w.txt" --deser-pj nan > "$t/out" 2> /dev/null && bad "a deserialiser energy of nan accepted"

[ $fails = 0 ] && echo "test_power_blocks: PASS" || { echo "test_power_blocks: FAIL ($fails)"; exit 1; }
