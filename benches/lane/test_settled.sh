#!/usr/bin/env bash
# Tests of benches/lane/settled.awk: a known two-point raw file (the last point must be read,
# not the first), a missing vector, a truncated last point, an empty file, a node count under
# the minimum. Prints PASS or the failures; exit 0 only if all pass.
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd); awkf=$here/settled.awk
t=$(mktemp -d); trap 'rm -rf "$t"' EXIT
fails=0
bad() { echo "test_settled: $*"; fails=$((fails + 1)); }
cat > "$t/ok.raw" <<'RAW'
Title: test
Plotname: Transient Analysis
No. Variables: 5
No. Points: 2
Variables:
	0	time	time
	1	v(a)	voltage
	2	v(xlane.b)	voltage
	3	i(vcc)	current
	4	v(n.x#noi)	voltage
Values:
 0	1.0e-09
	1.5
	0.25
	-0.01
	0.3
 1	2.0e-09
	1.75
	-0.5
	-0.02
	0.4

RAW
out=$(awk -v want=nodeset -v min=2 -f "$awkf" "$t/ok.raw") || bad "nodeset of a good file failed"
[ "$out" = ".nodeset v(a)=1.75 v(xlane.b)=-0.5" ] || bad "nodeset gave '$out'"
v=$(awk -v want='i(vcc)' -f "$awkf" "$t/ok.raw") || bad "value of i(vcc) failed"
[ "$v" = "-0.02" ] || bad "i(vcc) gave '$v', want the last point's -0.02"
v=$(awk -v want='v(a)' -f "$awkf" "$t/ok.raw"); [ "$v" = "1.75" ] || bad "v(a) gave '$v'"
awk -v want='i(vdd)' -f "$awkf" "$t/ok.raw" > /dev/null 2>&1 && bad "a missing vector was accepted"
awk -v want=nodeset -v min=3 -f "$awkf" "$t/ok.raw" > /dev/null 2>&1 && bad "2 nodes accepted against a minimum of 3"
head -n 20 "$t/ok.raw" > "$t/short.raw"
awk -v want=nodeset -f "$awkf" "$t/short.raw" > /dev/null 2>&1 && bad "a truncated last point was accepted"
: > "$t/empty.raw"
awk -v want=nodeset -f "$awkf" "$t/empty.raw" > /dev/null 2>&1 && bad "an empty file was accepted"
[ $fails = 0 ] && echo "test_settled: PASS" || { echo "test_settled: FAIL ($fails)"; exit 1; }
