#!/usr/bin/env bash
# Tests of the lane bench's clocked-run retry and its settle runs' sparse solver (functions
# spice, spice_checks, clocked and settle_spice of benches/lane/run.sh, taken from that file as
# they stand), with a stand-in ngspice on PATH
# that plays a scripted sequence of ends: a stop ("Timestep too small") then a good run must
# give one retry at TMAX_RETRY with the deck's tran line changed and the stopped log kept; a
# good first run no retry; another failure, or a second stop, must end non-zero without a
# retry (a second one); a settle run whose operating point fails is run once more with
# `.option sparse` in place of `.option klu`, and another failure is not. Prints PASS or the
# failures; exit 0 only if all pass.
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
t=$(mktemp -d); trap 'rm -rf "$t"' EXIT
fails=0
bad() { echo "test_retry: $*"; fails=$((fails + 1)); }

# the three functions, from their first line to the closing brace at the start of a line
awk '/^spice\(\) \{/ || /^spice_checks\(\) \{/ || /^clocked\(\) \{/ || /^settle_spice\(\) \{/ { on = 1 }
     on { print } on && /^\}/ { on = 0 }' "$here/run.sh" > "$t/funcs.sh"
for f in spice spice_checks clocked settle_spice; do
  grep -q "^$f() {" "$t/funcs.sh" || bad "no function $f in run.sh"
done

# stand-in ngspice: reads the next line of $t/plan (stop, ok, fail) and logs the tran line
mkdir -p "$t/bin"
cat > "$t/bin/ngspice" <<'SH'
#!/usr/bin/env bash
plan=$PLAN; n=$(wc -l < "$plan.done" 2>/dev/null || echo 0)
what=$(sed -n "$((n + 1))p" "$plan"); echo "$what" >> "$plan.done"
grep '^tran' "$2" >> "$plan.trans"
grep '^\.option' "$2" >> "$plan.options"
case $what in
  ok) echo "Note: Simulation executed from .control section"; exit 0 ;;
  stop) echo "doAnalyses: TRAN:  Timestep too small; time = 3.345e-09, timestep = 6.25e-24: trouble with xlane.xcweo.xq6:npn13g2_nx_vbic-instance q.x"
        echo "tran simulation(s) aborted"; exit 1 ;;
  opfail) echo "Warning: source stepping failed"; echo "Error: Transient op failed, timestep too small"; exit 1 ;;
  *) echo "Error: something else"; exit 1 ;;
esac
SH
chmod +x "$t/bin/ngspice"

# case NAME PLAN... : run clocked (settle_spice with FN=settle_spice) on a deck in a fresh
# folder; prints "rc retries" (or "rc sparse_settles")
case_run() {
  local name=$1; shift
  local fn=${FN:-clocked}
  local d=$t/$name; mkdir -p "$d"
  printf '%s\n' "$@" > "$d/plan"
  printf '* deck\n.option klu rshunt=1e10\n.control\ntran 1e-12 2.42e-08 0 5e-12\n.endc\n.end\n' > "$d/lane.cir"
  ( cd "$d"; export PATH="$t/bin:$PATH" PLAN="$d/plan"
    dir=$d TMAX=5e-12 TMAX_RETRY=4e-12 SIGNOFF_CORNER=fast
    waitall() { :; }
    source "$t/funcs.sh"
    retries=0; sparse_settles=0; : > cpu.txt
    TIMEFORMAT='%U %S'
    "$fn" lane.cir lane.log 2> stderr.txt
    if [ "$fn" = clocked ]; then echo "0 $retries"; else echo "0 $sparse_settles"; fi ) > "$d/result" 2>/dev/null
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

r=$(case_run stop_clocked opfail ok)
[ "${r%% *}" = 1 ] || bad "clocked run, its operating point failed: got '$r', want a non-zero end (no sparse run there)"

r=$(FN=settle_spice case_run settle_op opfail ok)
[ "$r" = "0 1" ] || bad "settle, operating point failed then ok: got '$r', want '0 1'"
[ "$(sed -n 2p "$t/settle_op/plan.options")" = ".option sparse rshunt=1e10" ] || bad "settle: the second run was not with the sparse solver"
[ "$(sed -n 1p "$t/settle_op/plan.options")" = ".option klu rshunt=1e10" ] || bad "settle: the first run was not with KLU"
[ -f "$t/settle_op/lane_klu.log" ] || bad "settle: the KLU log is not kept"
grep -qiE 'error|timestep too small' "$t/settle_op/stderr.txt" && bad "settle: ngspice's message reached the bench's output"
r=$(FN=settle_spice case_run settle_fail fail ok)
[ "${r%% *}" = 1 ] || bad "settle, another failure: got '$r', want a non-zero end"
[ "$(wc -l < "$t/settle_fail/plan.done")" = 1 ] || bad "settle, another failure: it was run again"
r=$(FN=settle_spice case_run settle_twice opfail opfail ok)
[ "${r%% *}" = 1 ] || bad "settle, two failed operating points: got '$r', want a non-zero end"
r=$(FN=settle_spice case_run settle_ok ok)
[ "$r" = "0 0" ] || bad "settle, ok: got '$r', want '0 0'"

if [ "$fails" = 0 ]; then echo "test_retry: PASS"; else exit 1; fi
