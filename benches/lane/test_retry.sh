#!/usr/bin/env bash
# Tests of the lane bench's clocked-run retry (functions spice, spice_checks and clocked of
# benches/lane/run.sh, taken from that file as they stand), with a stand-in ngspice on PATH
# that plays a scripted sequence of ends: a stop ("Timestep too small") then a good run must
# give one retry at TMAX_RETRY with the deck's tran line changed and the stopped log kept; a
# good first run no retry; another failure, or a second stop, must end non-zero without a
# retry (a second one). Prints PASS or the failures; exit 0 only if all pass.
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
t=$(mktemp -d); trap 'rm -rf "$t"' EXIT
fails=0
bad() { echo "test_retry: $*"; fails=$((fails + 1)); }

# the three functions, from their first line to the closing brace at the start of a line
awk '/^spice\(\) \{/ || /^spice_checks\(\) \{/ || /^clocked\(\) \{/ { on = 1 }
     on { print } on && /^\}/ { on = 0 }' "$here/run.sh" > "$t/funcs.sh"
for f in spice spice_checks clocked; do
  grep -q "^$f() {" "$t/funcs.sh" || bad "no function $f in run.sh"
done

# stand-in ngspice: reads the next line of $t/plan (stop, ok, fail) and logs the tran line
mkdir -p "$t/bin"
cat > "$t/bin/ngspice" <<'SH'
#!/usr/bin/env bash
plan=$PLAN; n=$(wc -l < "$plan.done" 2>/dev/null || echo 0)
what=$(sed -n "$((n + 1))p" "$plan"); echo "$what" >> "$plan.done"
grep '^tran' "$2" >> "$plan.trans"
case $what in
  ok) echo "Note: Simulation executed from .control section"; exit 0 ;;
  stop) echo "doAnalyses: TRAN:  Timestep too small; time = 3.345e-09, timestep = 6.25e-24: trouble with xlane.xcweo.xq6:npn13g2_nx_vbic-instance q.x"
        echo "tran simulation(s) aborted"; exit 1 ;;
  *) echo "Error: something else"; exit 1 ;;
esac
SH
chmod +x "$t/bin/ngspice"

# case NAME PLAN... : run clocked on a deck in a fresh folder; prints "rc retries"
case_run() {
  local name=$1; shift
  local d=$t/$name; mkdir -p "$d"
  printf '%s\n' "$@" > "$d/plan"
  printf '* deck\n.control\ntran 1e-12 2.42e-08 0 5e-12\n.endc\n.end\n' > "$d/lane.cir"
  ( cd "$d"; export PATH="$t/bin:$PATH" PLAN="$d/plan"
    dir=$d TMAX=5e-12 TMAX_RETRY=4e-12 SIGNOFF_CORNER=fast
    waitall() { :; }
    source "$t/funcs.sh"
    retries=0; : > cpu.txt
    TIMEFORMAT='%U %S'
    clocked lane.cir lane.log 2> stderr.txt
    echo "0 $retries" ) > "$d/result" 2>/dev/null
  [ -s "$d/result" ] || echo "1 -" > "$d/result"
  cat "$d/result"
}

r=$(case_run stop_ok stop ok)
[ "$r" = "0 1" ] || bad "stop then ok: got '$r', want '0 1'"
[ -f "$t/stop_ok/lane_stopped.log" ] || bad "stop then ok: the stopped log is not kept"
grep -q '^tran 1e-12 2.42e-08 0 4e-12$' "$t/stop_ok/lane.cir" || bad "stop then ok: the deck's tran line is not at 4e-12: $(grep '^tran' "$t/stop_ok/lane.cir")"
[ "$(sed -n 2p "$t/stop_ok/plan.trans")" = "tran 1e-12 2.42e-08 0 4e-12" ] || bad "stop then ok: the second run did not see 4e-12"
[ "$(wc -l < "$t/stop_ok/cpu.txt")" = 2 ] || bad "stop then ok: cpu.txt should hold both runs"
grep -q 'Timestep too small' "$t/stop_ok/stderr.txt" && bad "stop then ok: ngspice's message reached the bench's output"
grep -q 'stopped at 3.345e-09 s in xlane.xcweo.xq6 at the step cap 5e-12' "$t/stop_ok/stderr.txt" \
  || bad "stop then ok: the bench's line does not say where it stopped: $(cat "$t/stop_ok/stderr.txt")"

r=$(case_run ok ok)
[ "$r" = "0 0" ] || bad "ok: got '$r', want '0 0'"
grep -q '5e-12$' "$t/ok/lane.cir" || bad "ok: the deck was changed"

r=$(case_run fail fail ok)
[ "${r%% *}" = 1 ] || bad "other failure: got '$r', want a non-zero end"
[ "$(wc -l < "$t/fail/plan.done")" = 1 ] || bad "other failure: it was run again"

r=$(case_run stop_stop stop stop ok)
[ "${r%% *}" = 1 ] || bad "two stops: got '$r', want a non-zero end"
[ "$(wc -l < "$t/stop_stop/plan.done")" = 2 ] || bad "two stops: not exactly two runs"

if [ "$fails" = 0 ]; then echo "test_retry: PASS"; else exit 1; fi
