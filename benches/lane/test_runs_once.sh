#!/usr/bin/env bash
# Tests that the lane bench runs every deck once and shows ngspice's messages as they are
# (functions spice and spice_checks of benches/lane/run.sh, taken from that file as they
# stand), with a stand-in ngspice on PATH that plays one scripted end a call: a good run passes
# after one call; a run that ngspice stops ("Timestep too small") or whose operating point
# fails ends the bench non-zero after one call, the deck unchanged and ngspice's own line on
# the bench's stderr; a run that exits 0 with an error line or with the transient-operating-
# point fallback, "Timestep too small" or "simulation(s) aborted" in its log fails too, each
# with the matched line on stderr as ngspice wrote it. Also that run.sh holds no second-run path (no
# TMAX_RETRY, no sparse rerun, no clocked or settle_spice function) and reads no OBRIX_
# variable. Prints PASS or the failures; exit 0 only if all pass.
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
t=$(mktemp -d); trap 'rm -rf "$t"' EXIT
fails=0
bad() { echo "test_runs_once: $*"; fails=$((fails + 1)); }

awk '/^NG_ERR=/ { print; next } /^spice\(\) \{/ || /^spice_checks\(\) \{/ { on = 1 } on { print } on && /^\}/ { on = 0 }' \
  "$here/run.sh" > "$t/funcs.sh"
grep -q '^NG_ERR=' "$t/funcs.sh" || bad "no NG_ERR (the failed-run pattern) in run.sh"
for f in spice spice_checks; do grep -q "^$f() {" "$t/funcs.sh" || bad "no function $f in run.sh"; done
grep -qE 'TMAX_RETRY|^clocked\(\)|^settle_spice\(\)|sparse_settles|retries' "$here/run.sh" \
  && bad "run.sh still holds a second-run path: $(grep -nE 'TMAX_RETRY|^clocked\(\)|^settle_spice\(\)|sparse_settles|retries' "$here/run.sh" | head -3)"
grep -qE '\$\{?OBRIX_' "$here/run.sh" && bad "run.sh reads an OBRIX_ variable: $(grep -nE '\$\{?OBRIX_' "$here/run.sh" | head -3)"

mkdir -p "$t/bin"
cat > "$t/bin/ngspice" <<'SH'
#!/usr/bin/env bash
echo call >> "$PLAN.calls"
case $(cat "$PLAN") in
  ok) echo "Note: Simulation executed from .control section"; exit 0 ;;
  stop) echo "doAnalyses: TRAN:  Timestep too small; time = 3.345e-09, timestep = 6.25e-24: trouble with xlane.xcweo.xq6:npn13g2_nx_vbic-instance q.x"
        echo "tran simulation(s) aborted"; exit 1 ;;
  opfail) echo "Warning: source stepping failed"; echo "Error: Transient op failed, timestep too small"; exit 1 ;;
  errline) echo "Error: no such vector v(x)"; exit 0 ;;
  tranop) echo "Note: Transient op started"; echo "Note: Transient op finished successfully"; exit 0 ;;
  stop0) echo "doAnalyses: TRAN:  Timestep too small; time = 2.602e-09, timestep = 1.25e-23: trouble with xlane.xcweo.xq6:npn13g2_nx_vbic-instance q.x"; exit 0 ;;
  abort0) echo "tran simulation(s) aborted"; exit 0 ;;
esac
SH
chmod +x "$t/bin/ngspice"

# case_run NAME END: spice on a deck in a fresh folder; prints the exit status
case_run() {
  local d=$t/$1; mkdir -p "$d"; echo "$2" > "$d/plan"
  printf '* deck\n.option klu rshunt=1e10\n.control\ntran 1e-12 2.42e-08 0 5e-12\n.endc\n.end\n' > "$d/lane.cir"
  cp "$d/lane.cir" "$d/lane.cir.orig"
  ( cd "$d"; export PATH="$t/bin:$PATH" PLAN="$d/plan"
    dir=$d SIGNOFF_CORNER=fast
    waitall() { :; }
    source "$t/funcs.sh"
    : > cpu.txt; TIMEFORMAT='%U %S'
    spice lane.cir lane.log 2> stderr.txt ) > /dev/null 2>&1
  echo $?
}
calls() { wc -l < "$t/$1/plan.calls" | tr -d ' '; }

[ "$(case_run ok ok)" = 0 ] || bad "a good run failed"
[ "$(calls ok)" = 1 ] || bad "a good run: $(calls ok) calls, not 1"
for end in stop opfail errline tranop stop0 abort0; do
  rc=$(case_run "$end" "$end")
  [ "$rc" != 0 ] || bad "$end: the bench went on"
  [ "$(calls "$end")" = 1 ] || bad "$end: $(calls "$end") calls of ngspice, not 1"
  cmp -s "$t/$end/lane.cir" "$t/$end/lane.cir.orig" || bad "$end: the deck was changed"
done
grep -q 'Timestep too small; time = 3.345e-09' "$t/stop/stderr.txt" || bad "stop: ngspice's line is not on the bench's stderr as it is"
grep -q 'Error: Transient op failed, timestep too small' "$t/opfail/stderr.txt" || bad "opfail: ngspice's line is not on the bench's stderr"
grep -q '^Error: no such vector v(x)$' "$t/errline/stderr.txt" || bad "errline: ngspice's error line is not on the bench's stderr as it is"
grep -q '^Note: Transient op started$' "$t/tranop/stderr.txt" || bad "tranop: ngspice's line is not on the bench's stderr as it is"
grep -q '^doAnalyses: TRAN:  Timestep too small; time = 2.602e-09' "$t/stop0/stderr.txt" || bad "stop0: a stop in a log that ended 0 is not on the bench's stderr as it is"
grep -q '^tran simulation(s) aborted$' "$t/abort0/stderr.txt" || bad "abort0: the aborted line is not on the bench's stderr as it is"

if [ "$fails" = 0 ]; then echo "test_runs_once: PASS"; else exit 1; fi
