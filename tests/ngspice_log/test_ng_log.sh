#!/usr/bin/env bash
# Tests that the deser and sampler benches stop on ngspice's error and stop lines and on a
# transient-op fallback, with or without a non-zero exit, and print those lines as they stand:
#   - ng_log_check (benches/common/ng_log.sh) on small logs: a clean one passes; an error
#     line, "Timestep too small", "simulation(s) aborted", "no such vector" and the
#     transient-op fallback each fail it with the line shown unchanged; a bench's extra
#     pattern ("singular matrix", the deser bench's) matches only where given; a missing
#     log fails;
#   - each bench whole, with a stand-in ngspice on PATH that writes one scripted log and
#     exits 0: the bench ends non-zero with ngspice's own line on its stderr; with a clean
#     log it goes past the check (and stops later, for want of a real simulation, with
#     another message).
# Prints 'N passed, N failed'; exit 0 only if all pass. Needs build/bin/obrix-meas (make tools).
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
t=$(mktemp -d); trap 'rm -rf "$t"' EXIT
passed=0 failed=0
ok() { echo "ok   $1"; passed=$((passed + 1)); }
bad() { echo "FAIL $1"; failed=$((failed + 1)); }
check() { if eval "$2"; then ok "$1"; else bad "$1"; fi; }

source "$root/benches/common/ng_log.sh"

# 1. ng_log_check alone
stop_line='doAnalyses: TRAN:  Timestep too small; time = 3.345e-09, timestep = 6.25e-24: trouble with xdeser.xd0.xs0.xn2:sg13_lv_nmos'
printf 'Note: Simulation executed from .control section\nqvdd = -1.234e-12\n' > "$t/clean.log"
ng_log_check "$t/clean.log" t 2> "$t/err" ; rc=$?
check "a clean log passes, silently" '[ $rc = 0 ] && [ ! -s "$t/err" ]'
for case in "err|Error: no such vector v(ckw)" "stop|$stop_line" "abort|tran simulation(s) aborted" \
            "novec|Warning: no such vector v(x)" "tranop|Note: Transient op started" \
            "fatal|Fatal error: out of memory"; do
  name=${case%%|*} line=${case#*|}
  printf 'Circuit: deck\n%s\nNote: more\n' "$line" > "$t/$name.log"
  ng_log_check "$t/$name.log" t 2> "$t/err"; rc=$?
  check "$name: fails and shows the line as it stands" '[ $rc = 1 ] && grep -qxF "2:$line" "$t/err"'
done
printf 'Warning: singular matrix:  check node xd0.x\n' > "$t/sing.log"
ng_log_check "$t/sing.log" t 2> /dev/null; rc=$?
check "singular matrix passes without the extra pattern" '[ $rc = 0 ]'
ng_log_check "$t/sing.log" t 'singular matrix' 2> "$t/err"; rc=$?
check "singular matrix fails with it" '[ $rc = 1 ] && grep -qF "1:Warning: singular matrix:  check node xd0.x" "$t/err"'
for n in $(seq 1 45); do echo "Error: line $n"; done > "$t/many.log"
ng_log_check "$t/many.log" t 2> "$t/err"; rc=$?
check "45 error lines: the first 40 shown, the rest counted" \
  '[ $rc = 1 ] && grep -qxF "40:Error: line 40" "$t/err" && ! grep -qF "41:Error" "$t/err" && grep -qF "and 5 more" "$t/err"'
ng_log_check "$t/none.log" t 2> "$t/err"; rc=$?
check "a missing log fails" '[ $rc = 1 ] && grep -qF "no ngspice log" "$t/err"'

# 2. the benches whole, with a stand-in ngspice that exits 0
mkdir -p "$t/bin"
cat > "$t/bin/ngspice" <<'SH'
#!/usr/bin/env bash
cat "$NG_PLAN"
exit 0
SH
chmod +x "$t/bin/ngspice"
[ -x "$root/build/bin/obrix-meas" ] || bad "build/bin/obrix-meas is not built (make tools): the deser bench can't be tried"
printf '* test header\n.param vdd=1.2\n.param vcc=2.5\n' > "$t/header.spice"
printf '.subckt deser8 d ck rst q0 q1 q2 q3 q4 q5 q6 q7 ckw vdd vss\n.ends\n.subckt cml_sampler a\n.ends\n' > "$t/cells.spice"
bench() {  # bench NAME PLANLINE: runs bench NAME under the stand-in; prints its exit code
  local d=$t/run_$1_$RANDOM; mkdir -p "$d"; printf '%s\n' "$2" > "$d/plan"
  ( cd "$root"; export PATH="$t/bin:$PATH" NG_PLAN="$d/plan" PDK_ROOT="${PDK_ROOT:-/opt/pdk}" \
      SIGNOFF_HEADER="$t/header.spice" SIGNOFF_NETLIST="$t/cells.spice" SIGNOFF_DIR="$d/w" SIGNOFF_CORNER=typ
    bash "benches/$1/run.sh" > "$d/out" 2> "$t/err" ) ; echo $?
}
for b in deser sampler; do
  for line in "$stop_line" "tran simulation(s) aborted" "Note: Transient op started" "Error: no such vector v(ckw)"; do
    rc=$(bench "$b" "$line")
    check "$b: exit 0 with '${line:0:30}...' stops the bench and shows the line" \
      '[ "$rc" != 0 ] && grep -qF "$line" "$t/err" && grep -qF "exited 0" "$t/err"'
  done
  rc=$(bench "$b" "Note: Simulation executed from .control section")
  check "$b: a clean log goes past the check (stops later, for want of a simulation)" \
    '[ "$rc" != 0 ] && ! grep -qF "exited 0" "$t/err" && ! grep -qF "holds" "$t/err"'
done
rc=$(bench deser "Warning: singular matrix:  check node xdeser.xd0.x")
check "deser: a singular matrix stops it too (its KLU rule)" '[ "$rc" != 0 ] && grep -qF "singular matrix" "$t/err"'

echo "$passed passed, $failed failed"
[ "$failed" = 0 ]
