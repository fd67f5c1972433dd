#!/usr/bin/env bash
# Tests of benches/common/hbt_off.awk (the HBTs that get ngspice's `off` flag before an
# operating point from a .nodeset). Known answers on a tiny listing in ngspice's `listing e`
# format, and inputs that must fail. Last line: "N passed, N failed"; exit 1 on a failure.
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
tool=$root/benches/common/hbt_off.awk
t=$(mktemp -d); trap 'rm -rf "$t"' EXIT
pass=0 fail=0
ok() { pass=$((pass + 1)); }
bad() { fail=$((fail + 1)); echo "FAIL: $*"; }

# Three VBIC HBTs of IS 1.2025e-17 (the kit's npn13G2 at Nx = 1, typ), tVcrit (ngspice's
# formula) 0.90419 V at 27 C, 1.13110 V at 100 C, 0.75889 V at -20 C; xq3 has area 2 (a
# mismatch draw), so its tVcrit is 17.9 mV lower at 27 C (0.88626 V). A Gummel-Poon pnp (the
# kit's schottky diode holds one) and a MOS line are passed over.
#   xq1: Vbe 0.95 V: on at 27 C (above 0.904), off at 100 C (below 1.131); with b and e
#        swapped it would be off at 27 C.
#   xq2: Vbe 0.80 V (emitter on ground): off at both.
#   xq3: Vbe 0.895 V: on at 27 C only because of its area (0.895 > 0.886, < 0.904).
cat > "$t/dev.txt" <<'EOF'
	* tiny deck

  10 : .model x1.xq1:npn13g2_nx_vbic npn level=9 tnom=27 cbeo=    2.0e-16     is=    1.202500000000000e-17     nf=1.018
  11 : q.x1.xq1.qnpn13g2 c1 b1 e1 x1.xq1.s1 x1.xq1.t x1.xq1:npn13g2_nx_vbic dtemp=    0.000000000000000e+00     m=1
  12 : .model x1.xq2:npn13g2_nx_vbic npn level=9 is=1.2025e-17
  13 : q.x1.xq2.qnpn13g2 c2 b2 0 x1.xq2.s1 x1.xq2.t x1.xq2:npn13g2_nx_vbic dtemp=0 m=1
  14 : .model x1.xq3:npn13g2_nx_vbic npn (level=9 is=1.2025e-17)
  15 : q.x1.xq3.qnpn13g2 c3 b3 e3 x1.xq3.s1 x1.xq3.t x1.xq3:npn13g2_nx_vbic dtemp=0 m=1 area=    2.000000000000000e+00
  16 : q.xd.qp1 a b1 c mod1_pnp area=1
  17 : .model mod1_pnp pnp ( tnom=27 is=2e-18 nf=0.93 )
  18 : n.x1.xm1.nsg13_lv_nmos d g s b x1.xm1:sg13g2_lv_nmos_psp w=1e-6 l=1.3e-7
EOF
cat > "$t/ns.nodeset" <<'EOF'
.nodeset v(c1)=2.0 v(b1)=0.95 v(e1)=0 v(c2)=2.0 v(b2)=0.80 v(c3)=2.0 v(b3)=1.0 v(e3)=0.105
EOF

run() { awk "$@" 2> "$t/err"; }

# 1. rule at 27 C: xq2 alone
out=$(run -v mode=rule -v temp=27 -f "$tool" "$t/dev.txt" "$t/ns.nodeset") \
  && [ "$out" = "alter @q.x1.xq2.qnpn13g2[off]=1" ] && grep -q '^hbt_off: 1 of 3 HBTs off (rule, 27 C)$' "$t/err" \
  && ok || bad "rule at 27 C: got '$out' ($(cat "$t/err"))"
# 2. rule at 100 C: all three, in the listing's order
exp=$'alter @q.x1.xq1.qnpn13g2[off]=1\nalter @q.x1.xq2.qnpn13g2[off]=1\nalter @q.x1.xq3.qnpn13g2[off]=1'
out=$(run -v mode=rule -v temp=100 -f "$tool" "$t/dev.txt" "$t/ns.nodeset") && [ "$out" = "$exp" ] \
  && ok || bad "rule at 100 C: got '$out'"
# 3. the temperature from a kit header (.temp 100), as the benches pass it
printf '* slow\n.lib x.lib hbt_wcs\n.temp 100\n.param vdd=1.14\n' > "$t/h.spice"
out=$(run -v mode=rule -v header="$t/h.spice" -f "$tool" "$t/dev.txt" "$t/ns.nodeset") && [ "$out" = "$exp" ] \
  && ok || bad "rule from a header at 100 C: got '$out'"
# 4. tVcrit's known values (table mode): xq1 at 27, 100 and -20 C, xq3 (area 2) at 27 C,
#    within 0.5 mV (IS twice too large moves it by 17.9 mV, a missing sqrt(2) by 9 mV)
tv() { run -v mode=rule -v temp="$1" -v table=1 -f "$tool" "$t/dev.txt" "$t/ns.nodeset" | awk -v n="$2" '$1 == n { print $3 }'; }
near() { awk -v a="$1" -v b="$2" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(a != "" && d < 0.0005) }'; }
near "$(tv 27 q.x1.xq1.qnpn13g2)" 0.904188 && near "$(tv 100 q.x1.xq1.qnpn13g2)" 1.131098 \
  && near "$(tv -20 q.x1.xq1.qnpn13g2)" 0.758888 && near "$(tv 27 q.x1.xq3.qnpn13g2)" 0.886260 \
  && ok || bad "tVcrit values: $(tv 27 q.x1.xq1.qnpn13g2) $(tv 100 q.x1.xq1.qnpn13g2) $(tv -20 q.x1.xq1.qnpn13g2) $(tv 27 q.x1.xq3.qnpn13g2)"
# 5. the sign of Vbe: b minus e (xq3: 0.895 V)
vb=$(run -v mode=rule -v temp=27 -v table=1 -f "$tool" "$t/dev.txt" "$t/ns.nodeset" | awk '$1 == "q.x1.xq3.qnpn13g2" { print $2 }')
near "$vb" 0.895 && ok || bad "Vbe of xq3: '$vb', not 0.895"
# 6. dtemp adds to the circuit's temperature: xq1 at 17 C with dtemp 10 is xq1 at 27 C
sed 's/^  11 : \(.*\)dtemp=    0.000000000000000e+00/  11 : \1dtemp=10/' "$t/dev.txt" > "$t/dev_dt.txt"
a=$(run -v mode=rule -v temp=17 -v table=1 -f "$tool" "$t/dev_dt.txt" "$t/ns.nodeset" | awk '$1 == "q.x1.xq1.qnpn13g2" { print $3 }')
near "$a" 0.904188 && ok || bad "dtemp: tVcrit '$a' at 17 C + 10"
# 7. mode all: every VBIC HBT, the pnp passed over, no .nodeset needed
out=$(run -v mode=all -f "$tool" "$t/dev.txt") && [ "$out" = "$exp" ] && grep -q '^hbt_off: 3 of 3 HBTs off (all)$' "$t/err" \
  && ok || bad "mode all: got '$out'"

# Inputs that must fail, with no alter line printed
fails() { local what=$1; shift; local o
  if o=$(run "$@"); then bad "$what: exit 0"; elif [ -n "$o" ]; then bad "$what: printed '$o'"; else ok; fi; }
fails "missing listing" -v mode=rule -v temp=27 -f "$tool" "$t/none.txt" "$t/ns.nodeset"
: > "$t/empty.txt"
fails "empty listing" -v mode=all -f "$tool" "$t/empty.txt"
fails "missing .nodeset file" -v mode=rule -v temp=27 -f "$tool" "$t/dev.txt" "$t/none.nodeset"
fails "no .nodeset file given" -v mode=rule -v temp=27 -f "$tool" "$t/dev.txt"
sed 's/v(b2)=0.80/v(b2)=0.8x/' "$t/ns.nodeset" > "$t/g1.nodeset"
fails "garbled .nodeset value" -v mode=rule -v temp=27 -f "$tool" "$t/dev.txt" "$t/g1.nodeset"
sed 's/ v(b3)=1.0//' "$t/ns.nodeset" > "$t/g2.nodeset"
fails "HBT node missing from the .nodeset" -v mode=rule -v temp=27 -f "$tool" "$t/dev.txt" "$t/g2.nodeset"
printf 'garbage line\n' > "$t/g3.nodeset"
fails "a line that is not .nodeset" -v mode=rule -v temp=27 -f "$tool" "$t/dev.txt" "$t/g3.nodeset"
fails "no temperature" -v mode=rule -f "$tool" "$t/dev.txt" "$t/ns.nodeset"
fails "temperature not a number" -v mode=rule -v temp=hot -f "$tool" "$t/dev.txt" "$t/ns.nodeset"
printf '.temp 27\n.temp 100\n' > "$t/h2.spice"
fails "header with two .temp lines" -v mode=rule -v header="$t/h2.spice" -f "$tool" "$t/dev.txt" "$t/ns.nodeset"
fails "unknown mode" -v mode=some -f "$tool" "$t/dev.txt" "$t/ns.nodeset"
grep -v '^  12 :' "$t/dev.txt" > "$t/nomodel.txt"
fails "HBT without its model card" -v mode=all -f "$tool" "$t/nomodel.txt"
sed 's/is=1.2025e-17/is=x/' "$t/dev.txt" > "$t/badis.txt"
fails "garbled IS" -v mode=all -f "$tool" "$t/badis.txt"
grep -vE '^  1[1-5] :' "$t/dev.txt" > "$t/nohbt.txt"
fails "no HBT in the listing" -v mode=all -f "$tool" "$t/nohbt.txt"

# bench blocks' use of it (blocks_hbt_off in benches/blocks/run.sh): the rule's alter lines
# in a .control section at the end of the state's .nodeset and .lane.nodeset; a failure
# leaves both files as they were
cp "$t/ns.nodeset" "$t/st.nodeset"; cp "$t/ns.nodeset" "$t/st.lane.nodeset"
printf '.temp 27\n' > "$t/h27.spice"
sb() { (SIGNOFF_HEADER=$1; shift; source "$root/benches/blocks/run.sh"; "$@") 2> "$t/err"; }
if sb "$t/h27.spice" blocks_hbt_off "$t" dev.txt st; then
  for f in st.nodeset st.lane.nodeset; do
    [ "$(sed -n '/^\.control$/,/^\.endc$/p' "$t/$f")" = $'.control\nalter @q.x1.xq2.qnpn13g2[off]=1\n.endc' ] \
      && [ "$(head -1 "$t/$f")" = "$(head -1 "$t/ns.nodeset")" ] && ok || bad "blocks_hbt_off: $f is $(cat "$t/$f")"
  done
else bad "blocks_hbt_off on a good state: $(cat "$t/err")"; bad "blocks_hbt_off (second file)"; fi
cp "$t/ns.nodeset" "$t/st2.nodeset"; cp "$t/ns.nodeset" "$t/st2.lane.nodeset"
if sb "$t/h27.spice" blocks_hbt_off "$t" none.txt st2; then bad "blocks_hbt_off with no listing: exit 0"
elif cmp -s "$t/st2.nodeset" "$t/ns.nodeset" && cmp -s "$t/st2.lane.nodeset" "$t/ns.nodeset"; then ok
else bad "blocks_hbt_off with no listing changed the state files"; fi

echo "$pass passed, $fail failed"
[ "$fail" = 0 ]
