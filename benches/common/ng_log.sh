# Sourced by benches/deser/run.sh and benches/sampler/run.sh (tested by
# tests/ngspice_log/test_ng_log.sh).
#
# ng_log_check LOG WHO [EXTRA]: looks in ngspice's log LOG, after a run, for the lines that
# tell of an error or of a stop, with the patterns of benches blocks and pi: a line that
# starts with "error", a line with "fatal", "Timestep too small", "simulation(s) aborted",
# "no such vector", and the operating point's last fallback, the transient operating point
# ("Transient op started", an operating point that Newton's iteration, gmin stepping and
# source stepping all failed to find), plus the extended regular expression EXTRA when it is
# given (case ignored throughout). When one is there it prints on stderr a line naming WHO
# and LOG, then every matched line as it stands, with its line number (the first 40 and the
# count of the others), and returns 1; it returns 0 when there is none, and 1 with a message
# when LOG can't be read. It words, filters or hides none of the simulator's lines.
NG_LOG_ERRORS='^[[:space:]]*error|fatal|timestep too small|simulation\(s\) aborted|no such vector|transient op'

ng_log_check() {
  local log=$1 who=$2 re=$NG_LOG_ERRORS lines rc=0 n
  [ -n "${3:-}" ] && re="$re|$3"
  [ -r "$log" ] || { echo "$who: no ngspice log $log" >&2; return 1; }
  lines=$(grep -n -iE "$re" "$log") || rc=$?
  [ "$rc" = 1 ] && return 0
  [ "$rc" = 0 ] || { echo "$who: can't read the ngspice log $log (grep exit $rc)" >&2; return 1; }
  n=$(printf '%s\n' "$lines" | wc -l)
  echo "$who: ngspice's log $log holds $n line(s) of an error, a stop or a fallback:" >&2
  printf '%s\n' "$lines" | head -n 40 >&2
  [ "$n" -le 40 ] || echo "$who: ... and $((n - 40)) more such lines in $log" >&2
  return 1
}
