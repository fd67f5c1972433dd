#!/usr/bin/env bash
# Bench `pi` (signoff/phase_interp.toml): the interpolator's code-phase curve at one corner,
# on the netlist that signoff gives (the extracted interpolator once it is drawn, else its
# schematic), in the deck of the schematic bench, benches/phase_interp/phase_interp_tb.spice:
# the lane's sine I/Q clocks (bench_clocks_sine, benches/parts/timebase.sh's parameters)
# through 50 ohm, the two clk_buf receivers with the
# second interpolator as their other load, and after the interpolator its clk_buf driving
# the lane's data-clock load (60 fF of wire a side, two cml_sampler instances and the two
# demultiplexers' clock-input capacitance; the deck's header says why not their instances).
# Two of those loads take a cheaper form here, and each transient ends after its crossing
# (below).
#
# Run by signoff as a command bench once a corner. It reads $SIGNOFF_HEADER (the corner's
# kit sections, temperature, .param vdd and vcc) and $SIGNOFF_NETLIST (the subcircuit
# phase_interp), works in $SIGNOFF_DIR and prints on stdout, as "name = number":
#   inl_deg       largest deviation of the 64 phases from steps of 360/64 deg, mean removed
#   monotonic     1 when every one of the 64 steps (63 -> 0 included) is positive
#   minstep_deg, maxstep_deg   the smallest and the largest step
#   dnl_deg       largest |step - 360/64|
#   pi_cpu_s      the CPU seconds of its two ngspice runs
#   bench_cpu_s   the CPU seconds of the whole bench, its children included (benches/common/cpu.sh)
# The phase is that of o_p - o_n (after the clk_buf) against the bench I clock, each code a
# transient from its own operating point at most 2 ps a step, its phase the first rising
# crossing after 1.5 periods, as bench blocks times the same curve at half its step (the
# deck's run settings; the method: docs/notes/ci-cost.md, attempt 19, has why a deck a code
# from a neighbouring code's state was not kept, and docs/notes/phase_interp-pi-bench-op-starts.md
# why no .nodeset start and no shorter settling either), read from 10 ps before that
# (docs/notes/phase_interp-meas-td.md). Cost and figures against the earlier decks:
# docs/runs/phase_interp-pi-bench.md.
# The other cells of the deck (clk_buf, cml_sampler) are the project's schematics,
# cells/NAME.spice, which the deck includes itself: this configuration lists the
# interpolator alone. The deck's device limits (pi_limits.ctl) are left out: they name the
# schematic's inner nodes, which an extracted netlist names otherwise; the schematic's
# limits are run_corners.sh's.
#
# Where the time went, the deck whole (typ, extracted, code 17 by hand, ngspice's rusage):
# its operating point 368 Newton iterations by dynamic gmin stepping from nothing, about a
# third of the code's CPU time, its transient (2.6 periods, 172 time points) 586; of the
# analysis the device models' loading took 80 %, the matrix's factoring 13 %. Two runs side
# by side: 10.0 CPU s of analysis for that code, 4.7 without the second interpolator xpe (a
# whole extracted netlist, there only to load the receivers); with xpe as pi_load (below)
# 8.1 s, and 4.5 with a capacitor in place of the two data samplers (46 npn13G2 with their
# thermal nodes, there only to load the clock driver; their latches also took the operating
# point from 223 to 368 iterations).
# So the bench differs from the hand run of the deck in three ways, each the same at every
# corner:
#   xpe      is the subcircuit pi_load of WORK/pi_load.spice (pi_load.py): the interpolator's
#            schematic (cells/phase_interp.spice, its subcircuits renamed) with every
#            capacitor of $SIGNOFF_NETLIST that touches a clock pin i_p i_n q_p q_n, its far
#            end kept on a port or put on vss. On the extracted netlist that is the pins'
#            wiring, 17.1 to 17.4 fF a pin; the small-signal input capacitance at code 8 (typ,
#            8 GHz, differential) is 31.8 fF a side for the extracted netlist, 32.0 for
#            pi_load and 8.5 for the bare schematic. On the schematic netlist pi_load is the
#            schematic. Alone (typ, by hand) it moved every code's phase by +0.022 to +0.046
#            deg, INL by +0.011 and DNL by +0.005 deg.
#   samplers the block of the deck between "* ---- begin data samplers" and "* ---- end
#            data samplers" becomes one capacitor from each of o_p and o_n to ground: the
#            imaginary part over omega of the two samplers' clock-pin admittance at 8 GHz,
#            differential drive at vcc - 0.19 V (the clk_buf's output level in the deck:
#            vcc - 0.187 V typ, vcc - 0.194 V slow), measured at the corner by a first
#            ngspice run on that same block (WORK/pi_cin.cir): 12.1 fF a node at typ, 15.8 at
#            slow, 13.7 at slow_cold, 9.8 at fast. Their real part (-0.37 mS at typ: an
#            emitter follower's into a capacitive load) is left out, and so is the load's
#            nonlinearity (the clock pins' current fits a capacitor to about half its rms
#            only): the same for every code, so it moves the phases mostly in common. Added to
#            pi_load (typ, by hand): every phase -0.91 to -1.19 deg, -1.04 in common and
#            -0.15 to +0.13 about that, INL -0.015, DNL +0.015 deg.
#   tpred    the deck's setting tpred is 1: each code after the first ends its transient 30
#            deg after the crossing that the code before predicts (its own one LSB later),
#            unless that lies within 30 deg of t0 or tstop, and its p_p - p_n crossing (a
#            row's column, no figure) is the one before the measured one. Against every code
#            to tstop (typ, by hand, 64 codes): every phase the same to the printed digits,
#            30739 Newton iterations of transient against 36786 (44957 in all against 51004),
#            the p_p - p_n phase -0.39 to +0.21 deg and the swings up to 7 mV apart (their
#            period ends earlier).
# The check against the whole deck (the bench as it was, each of the four corners, its rows
# of the codes whose crossing lies within 6 ps after t0 read again with the deck's present
# measure; 2026-12-21, extracted; docs/runs/phase_interp-pi-bench.md, "Cheaper loads"): every
# code's phase moved by -0.74 to -1.27 deg, by a common -0.90 (fast) to -1.13 deg (slow_cold)
# and by -0.16 to +0.16 deg about that; every step by -0.15 to +0.10 deg; INL by -0.004
# (typ) to +0.092 deg (fast), DNL by +0.021 to +0.066 deg, monotonic 1 in both at every
# corner. CPU seconds a corner: the record.
# It exits non-zero when an ngspice run fails (exit status, an error line in its log) or a
# figure can't be measured (the samplers' capacitance missing or garbled, a code's crossing
# not found, a row missing, repeated or garbled: pi_summary.py --codes).
# By hand: SIGNOFF_HEADER=H SIGNOFF_NETLIST=N SIGNOFF_DIR=D bash benches/phase_interp/pi_bench.sh,
# with H from `benches/common/kit.sh header CORNER` and N cells/phase_interp.spice.
set -uo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../common/no_env.sh"; no_obrix_env pi   # (benches/common/no_env.sh)
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
# the deck (a shell variable: the tests of pi_deck, which source this file, set another)
tb=$here/phase_interp_tb.spice
# the line of the second interpolator in the deck, and the markers of the samplers' block
xpe_line="xpe ci_p ci_n cq_p cq_n 0 0 0 vdd 0 0 pe_p pe_n ibpe vcce vdd 0 phase_interp"
samp_begin="* ---- begin data samplers"
samp_end="* ---- end data samplers"
die() { echo "pi_bench: $*" >&2; exit 1; }

# pi_samplers: the lines of the deck's samplers' block, markers left out. Fails when a
# marker is not there exactly once, or the block is empty.
pi_samplers() {
  awk -v b="$samp_begin" -v e="$samp_end" '
    $0 == b { nb++; inb = 1; next }
    $0 == e { ne++; inb = 0; next }
    inb { print; n++ }
    END { if (nb != 1 || ne != 1 || n == 0) {
            print "pi_bench: the deck has " nb + 0 " begin and " ne + 0 " end lines of the data samplers and " n + 0 " lines between (one of each around a block wanted)" > "/dev/stderr"; exit 1 } }' "$tb"
}

# pi_cin_deck OUT: the samplers' block alone, their clock pins driven differentially at
# vcc - 0.19 V, 0.5 V a side at 8 GHz; prints "csamp_p = C" and "csamp_n = C" (F: the
# imaginary part of each node's admittance over omega).
pi_cin_deck() {
  local block
  block=$(pi_samplers) || return 1
  cat > "$1" <<EOF
* bench pi: the clock-pin capacitance of the data samplers of phase_interp_tb.spice
.include $SIGNOFF_HEADER
.include cells/cml_sampler.spice
vvdd vdd 0 {vdd}
vop o_p 0 dc {vcc-0.19} ac 0.5
von o_n 0 dc {vcc-0.19} ac 0.5 180
$block
.control
set noaskquit
* as the sampler's own benches run it once the bias is on (cells/cml_sampler.spice)
option rshunt=1e10
ac lin 1 8e9 8e9
let csp = imag(-i(vop))/(2*pi*8e9*0.5)
let csn = imag(i(von))/(2*pi*8e9*0.5)
echo "csamp_p = \$&csp"
echo "csamp_n = \$&csn"
.endc
.end
EOF
}

# pi_cap LOG NAME: the value of the one line "NAME = VALUE" of LOG, a capacitance between
# 1 and 100 fF; fails otherwise.
pi_cap() {
  awk -v n="$2" '
    $1 == n && $2 == "=" && NF == 3 { v = $3; k++ }
    END { if (k != 1 || v !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ || v + 0 < 1e-15 || v + 0 > 1e-13) {
            print "pi_bench: " n ": " k + 0 " lines, value \"" v "\" (one capacitance of 1 to 100 fF wanted)" > "/dev/stderr"; exit 1 }
          print v }' "$1"
}

# pi_deck OUT LOAD CSP CSN: the deck $tb with signoff's header and netlist in place of the
# hand run's header.spice and cells/phase_interp.spice, no device limits, each code's
# transient ended after its predicted crossing (tpred, below), the second interpolator as
# pi_load of the file LOAD, and the samplers' block as CSP on o_p and CSN on o_n. Fails
# when a line to replace is not there exactly once.
pi_deck() {
  awk -v hdr="$SIGNOFF_HEADER" -v net="$SIGNOFF_NETLIST" -v load="$2" -v csp="$3" -v csn="$4" \
      -v xpe="$xpe_line" -v b="$samp_begin" -v e="$samp_end" '
    $0 == ".include header.spice" { print ".include " hdr; f["header"]++; next }
    $0 == ".include cells/phase_interp.spice" { print ".include " net; f["netlist"]++; next }
    $0 == "let lim_on = 1" { print "let lim_on = 0"; f["lim_on"]++; next }
    $0 == "let tpred = 0" { print "let tpred = 1"; f["tpred"]++; next }
    $0 == xpe { print ".include " load; sub(/ phase_interp$/, " pi_load"); print; f["xpe"]++; next }
    $0 == b { f["samplers"]++; inb = 1
              print "* the data samplers as their clock pins'"'"' capacitance at this corner (pi_cin.log)"
              print "cmsp o_p 0 " csp
              print "cmsn o_n 0 " csn
              next }
    $0 == e { f["samplers_end"]++; inb = 0; next }
    inb { next }
    { print }
    END { split("header netlist lim_on tpred xpe samplers samplers_end", k, " ")
          for (i in k) if (f[k[i]] != 1) { print "pi_bench: the deck has " f[k[i]] + 0 " lines for " k[i] ", not one" > "/dev/stderr"; bad = 1 }
          if (inb) { print "pi_bench: the data samplers'"'"' block has no end" > "/dev/stderr"; bad = 1 }
          exit bad }' "$tb" > "$1"
}

# pi_ng NAME: ngspice on WORK/NAME.cir into WORK/NAME.log, its user and system seconds
# appended to WORK/pi.time; fails on a non-zero exit or an error line in the log (the
# first of them are printed on stderr as they stand).
pi_ng() {
  local name=$1 rc=0
  TIMEFORMAT='%U %S'
  { time (cd "$work" && ngspice -b "$name.cir" > "$name.log" 2>&1); } 2>> "$work/pi.time" || rc=$?
  if [ "$rc" != 0 ] || grep -qiE '^(error|.*fatal)|timestep too small|simulation\(s\) aborted|no such vector' "$work/$name.log"; then
    echo "pi_bench: ngspice failed on $name.cir at ${SIGNOFF_CORNER:-?} (exit $rc); see $work/$name.log" >&2
    grep -iE '^(error|.*fatal)|timestep too small|aborted|no such vector' "$work/$name.log" | head -5 >&2
    return 1
  fi
}

pi_main() {
  : "${SIGNOFF_HEADER:?pi_bench: SIGNOFF_HEADER is not set}"
  : "${SIGNOFF_NETLIST:?pi_bench: SIGNOFF_NETLIST is not set}"
  : "${SIGNOFF_DIR:?pi_bench: SIGNOFF_DIR is not set}"
  work=$SIGNOFF_DIR
  local csp csn
  mkdir -p "$work" || die "cannot make $work"
  SIGNOFF_HEADER=$(realpath "$SIGNOFF_HEADER") SIGNOFF_NETLIST=$(realpath "$SIGNOFF_NETLIST")
  "$root/benches/common/kit.sh" spiceinit "$work" || die "no .spiceinit in $work"
  : > "$work/pi.time"
  python3 "$here/pi_load.py" "$root/cells/phase_interp.spice" "$SIGNOFF_NETLIST" "$work/pi_load.spice" || exit 1
  # the extracted interpolator must come from the GDS that signoff's checks read (its hash card)
  python3 "$root/benches/common/netlist_gds.py" "$SIGNOFF_NETLIST" "$root/build/gds/phase_interp.gds" || exit 1
  pi_cin_deck "$work/pi_cin.cir" || exit 1
  pi_ng pi_cin || exit 1
  csp=$(pi_cap "$work/pi_cin.log" csamp_p) || exit 1
  csn=$(pi_cap "$work/pi_cin.log" csamp_n) || exit 1
  pi_deck "$work/pi.cir" "$work/pi_load.spice" "$csp" "$csn" || exit 1
  pi_ng pi || exit 1
  python3 "$here/pi_summary.py" --codes "$work/pi.log" || exit 1
  awk '{ s += $1 + $2 } END { printf "pi_cpu_s = %.1f\n", s }' "$work/pi.time"
  source "$root/benches/common/cpu.sh"; bench_cpu_s "$work" || exit 1   # (benches/common/cpu.sh)
}

if [ "${BASH_SOURCE[0]}" = "$0" ]; then
  pi_main "$@"; exit
fi
