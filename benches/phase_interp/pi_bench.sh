#!/usr/bin/env bash
# Bench `pi` (signoff/phase_interp.toml): the interpolator's code-phase curve at one corner,
# on the netlist that signoff gives (the extracted interpolator once it is drawn, else its
# schematic), in the deck of the schematic bench, benches/phase_interp/phase_interp_tb.spice:
# the lane's sine I/Q clocks (bench_clocks_sine, benches/parts/timebase.sh's parameters)
# through 50 ohm, the two clk_buf receivers with the
# second interpolator as their other load, and after the interpolator its clk_buf driving
# the lane's data-clock load (60 fF of wire a side, two cml_sampler instances and the two
# demultiplexers' clock-input capacitance; the deck's header says why not their instances).
#
# Run by signoff as a command bench once a corner. It reads $SIGNOFF_HEADER (the corner's
# kit sections, temperature, .param vdd and vcc) and $SIGNOFF_NETLIST (the subcircuit
# phase_interp), works in $SIGNOFF_DIR and prints on stdout, as "name = number":
#   inl_deg       largest deviation of the 64 phases from steps of 360/64 deg, mean removed
#   monotonic     1 when every one of the 64 steps (63 -> 0 included) is positive
#   minstep_deg, maxstep_deg   the smallest and the largest step
#   dnl_deg       largest |step - 360/64|
#   pi_cpu_s      the CPU seconds of its ngspice run
# The phase is that of o_p - o_n (after the clk_buf) against the bench I clock, each code a
# transient of 2.6 periods at most 2 ps a step from its own operating point, one crossing
# after 1.5 periods, as bench blocks times the same curve at half its step (the deck's run
# settings; the
# method: docs/notes/ci-cost.md, attempt 19, has why a deck a code from a neighbouring
# code's state was not kept). Cost and figures against the earlier deck (trapezoid clocks,
# 1 ps, 4.75 periods): docs/runs/phase_interp-pi-bench.md.
# The other cells of the deck (clk_buf, cml_sampler) are the project's schematics,
# cells/NAME.spice, which the deck includes itself: this configuration lists the
# interpolator alone. The deck's device limits (pi_limits.ctl) are left out: they name the
# schematic's inner nodes, which an extracted netlist names otherwise; the schematic's
# limits are run_corners.sh's.
# It exits non-zero when the ngspice run fails (exit status, an error line in its log) or a
# figure can't be measured (a code's crossing not found, a row missing, repeated or garbled:
# pi_summary.py --codes).
# By hand: SIGNOFF_HEADER=H SIGNOFF_NETLIST=N SIGNOFF_DIR=D bash benches/phase_interp/pi_bench.sh,
# with H from `benches/common/kit.sh header CORNER` and N cells/phase_interp.spice.
set -uo pipefail
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
tb=${PI_TB:-$here/phase_interp_tb.spice}
die() { echo "pi_bench: $*" >&2; exit 1; }

# pi_deck OUT: the deck $tb with signoff's header and netlist in place of the hand run's
# header.spice and cells/phase_interp.spice, and no device limits. Fails when a line to
# replace is not there exactly once.
pi_deck() {
  awk -v hdr="$SIGNOFF_HEADER" -v net="$SIGNOFF_NETLIST" '
    $0 == ".include header.spice" { print ".include " hdr; f["header"]++; next }
    $0 == ".include cells/phase_interp.spice" { print ".include " net; f["netlist"]++; next }
    $0 == "let lim_on = 1" { print "let lim_on = 0"; f["lim_on"]++; next }
    { print }
    END { split("header netlist lim_on", k, " ")
          for (i in k) if (f[k[i]] != 1) { print "pi_bench: the deck has " f[k[i]] + 0 " lines for " k[i] ", not one" > "/dev/stderr"; bad = 1 }
          exit bad }' "$tb" > "$1"
}

pi_main() {
  : "${SIGNOFF_HEADER:?pi_bench: SIGNOFF_HEADER is not set}"
  : "${SIGNOFF_NETLIST:?pi_bench: SIGNOFF_NETLIST is not set}"
  : "${SIGNOFF_DIR:?pi_bench: SIGNOFF_DIR is not set}"
  local work=$SIGNOFF_DIR rc=0
  mkdir -p "$work" || die "cannot make $work"
  SIGNOFF_HEADER=$(realpath "$SIGNOFF_HEADER") SIGNOFF_NETLIST=$(realpath "$SIGNOFF_NETLIST")
  "$root/benches/common/kit.sh" spiceinit "$work" || die "no .spiceinit in $work"
  pi_deck "$work/pi.cir" || exit 1
  TIMEFORMAT='%U %S'
  { time (cd "$work" && ngspice -b pi.cir > pi.log 2>&1); } 2> "$work/pi.time" || rc=$?
  if [ "$rc" != 0 ] || grep -qiE '^(error|.*fatal)|timestep too small|simulation\(s\) aborted|no such vector' "$work/pi.log"; then
    echo "pi_bench: ngspice failed at ${SIGNOFF_CORNER:-?} (exit $rc); see $work/pi.log" >&2
    grep -iE '^(error|.*fatal)|timestep too small|aborted|no such vector' "$work/pi.log" | head -5 >&2
    exit 1
  fi
  python3 "$here/pi_summary.py" --codes "$work/pi.log" || exit 1
  awk '{ printf "pi_cpu_s = %.1f\n", $1 + $2 }' "$work/pi.time"
}

if [ "${BASH_SOURCE[0]}" = "$0" ]; then
  pi_main "$@"
fi
