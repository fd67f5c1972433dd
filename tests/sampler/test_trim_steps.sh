#!/usr/bin/env bash
# Tests of the sampler fault's step check (tests/sampler/trim_steps.awk): sweeps with known
# crossings, a rising and a falling DAC, one falling step, and missing or garbled inputs,
# which must fail. Last line: "N passed, N failed"; exit non-zero on a failure.
set -uo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
ts=$root/tests/sampler/trim_steps.awk
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
pass=0 fail=0
ok() { pass=$((pass + 1)); echo "ok   $1"; }
bad() { fail=$((fail + 1)); echo "FAIL $1${2:+: $2}"; }
# fig FILE NAME: the value of "NAME = v" in FILE (first value only)
fig() { awk -v k="$2" '$1 == k && $2 == "=" { print $3; exit }' "$1"; }
# near NAME GOT WANT TOL
near() { if awk -v g="$2" -v w="$3" -v t="$4" 'BEGIN { d = g - w; if (d < 0) d = -d; exit !(g != "" && d <= t) }'; then ok "$1"; else bad "$1" "got '$2', want $3 +- $4"; fi; }
# fails NAME FILE: the check must exit 2 on FILE and say why on stderr
fails() { awk -f "$ts" "$2" > "$tmp/out" 2> "$tmp/err"; local rc=$?
  if [ "$rc" != 2 ]; then bad "$1" "exit $rc"; elif [ ! -s "$tmp/err" ]; then bad "$1" "no message"; else ok "$1"; fi; }
# sweeps MODE: the deck's lines for a DAC whose offset is vos(c) = SLOPE (c - 32) mV: the
# joined current at input x (V) is 1e-3 (x + vos) A, sampled from -0.12 to 0.12 V in 10 mV
# steps, in the order of the codes 0..63 (codes written in a shuffled order with MODE
# "shuffle"); MODE "fall" gives SLOPE = -2, else 2; "bump" lowers code 40's offset by 3 mV
sweeps() { awk -v mode="${1:-}" 'BEGIN { slope = (mode == "fall") ? -2 : 2
  print "Circuit: trim steps"
  for (j = 0; j < 64; j++) { c = (mode == "shuffle") ? (j * 37) % 64 : j
    v = slope * (c - 32) / 1000; if (mode == "bump" && c == 40) v -= 0.003
    for (k = 0; k <= 24; k++) { x = -0.12 + k * 0.01; printf "R trim %d %.6e %.6e\n", c, x, 1e-3 * (x + v) }
    printf "R slave %d 1e-12\n", c }
  print "R done" }'; }
# tsteps FILE: the check on FILE (output in $tmp/f, messages in $tmp/err); prints its exit code
tsteps() { awk -f "$ts" "$1" > "$tmp/f" 2> "$tmp/err"; echo "$?"; }

sweeps > "$tmp/in"
near "trim_steps: a rising DAC passes" "$(tsteps "$tmp/in")" 0 0
near "trim_steps: the offset at code 0 is minus the crossing" "$(fig "$tmp/f" trim_offset_mv)" -64 1e-6
near "trim_steps: 64 offsets" "$(awk '$1 == "trim_offset_mv" { print NF - 2 }' "$tmp/f")" 64 0
near "trim_steps: the offset at code 63" "$(awk '$1 == "trim_offset_mv" { print $NF }' "$tmp/f")" 62 1e-6
near "trim_steps: the least step" "$(fig "$tmp/f" trim_step_min_mv)" 2 1e-6
[ -z "$(grep 'does not rise' "$tmp/f")" ] && ok "trim_steps: no line of a step that does not rise" || bad "trim_steps: no line of a step that does not rise"
sweeps shuffle > "$tmp/in"
near "trim_steps: codes in any order pass" "$(tsteps "$tmp/in")" 0 0
near "trim_steps: the offset at code 33, codes in any order" "$(awk '$1 == "trim_offset_mv" { print $(3 + 33) }' "$tmp/f")" 2 1e-6
sweeps fall > "$tmp/in"
near "trim_steps: a falling DAC (swapped legs) fails" "$(tsteps "$tmp/in")" 1 0
near "trim_steps: a falling DAC, 63 steps that do not rise" "$(grep -c '^offset does not rise from code ' "$tmp/f")" 63 0
near "trim_steps: a falling DAC's least step" "$(fig "$tmp/f" trim_step_min_mv)" -2 1e-6
sweeps bump > "$tmp/in"
near "trim_steps: one code 3 mV low fails" "$(tsteps "$tmp/in")" 1 0
near "trim_steps: one code low, one step does not rise" "$(grep -c '^offset does not rise from code ' "$tmp/f")" 1 0
grep -q '^offset does not rise from code 39 to code 40 (-1.0000 mV)$' "$tmp/f" && ok "trim_steps: the step 39 to 40 named, -1 mV" || bad "trim_steps: the step 39 to 40 named, -1 mV"
near "trim_steps: its code" "$(fig "$tmp/f" trim_step_min_code)" 40 0
# a crossing between two points is interpolated: 1 uA at the points around it, of opposite signs
sweeps > "$tmp/in"; { echo "R trim 0 -0.01 -1e-6"; echo "R trim 0 0.01 3e-6"; awk '$2 == "trim" && $3 != 0' "$tmp/in"; } > "$tmp/one"
tsteps "$tmp/one" > /dev/null
near "trim_steps: the crossing interpolated between two points" "$(fig "$tmp/f" trim_offset_mv)" 5 1e-6
# failures of the input
sweeps | grep -v '^R trim 17 ' > "$tmp/in"; fails "trim_steps: a missing code fails" "$tmp/in"
sweeps | awk '!($3 == 5 && seen++)' > "$tmp/in"; fails "trim_steps: a code of one point fails" "$tmp/in"
sweeps | awk '$1 == "R" && $2 == "trim" && $3 == 63 && $4 < -0.03 { next } { print }' > "$tmp/in"; fails "trim_steps: a sweep that does not cross zero fails" "$tmp/in"
sweeps | awk '$1 == "R" && $2 == "trim" && $3 == 20 { $5 = ($4 > -0.05 && $4 < 0.05) ? -$5 : $5 } { print }' > "$tmp/in"; fails "trim_steps: a current that crosses zero three times fails" "$tmp/in"
sweeps | sed 's/^R trim 12 -1.100000e-01 .*/R trim 12 -1.100000e-01 nan/' > "$tmp/in"; fails "trim_steps: a garbled number fails" "$tmp/in"
sweeps | sed 's/^R trim 12 -1.100000e-01 \(.*\)/R trim 12 -1.100000e-01 \1 x/' > "$tmp/in"; fails "trim_steps: a line of six fields fails" "$tmp/in"
sweeps | sed 's/^R trim 12 /R trim 64 /' > "$tmp/in"; fails "trim_steps: code 64 fails" "$tmp/in"
sweeps | awk '$1 == "R" && $2 == "trim" && $3 == 30 && $4 < -0.105 { held = $0; next } { print } $1 == "R" && $2 == "trim" && $3 == 30 && held != "" && $4 > -0.095 && $4 < -0.085 { print held; held = "" }' > "$tmp/in"
fails "trim_steps: inputs that do not rise fail" "$tmp/in"
fails "trim_steps: an empty log fails" /dev/null

echo "$pass passed, $fail failed"
[ "$fail" = 0 ]
