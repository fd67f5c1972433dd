#!/usr/bin/env bash
# Does the CTLE's boost at 8 GHz rise with every step of the boost code (0 to 7)? The command
# of the fault ctle_top_bit_cap (signoff/obrix.toml), which signoff runs once on a clean copy
# of the project (it must pass) and once on a copy with the fault's patch (it must fail).
# No row of the specification states this property; the row ctle_boost is judged by signoff
# from bench blocks alone, and this script reads no limit.
#
# The figures are bench blocks' own (benches/blocks/run.sh, blocks_fe_ac: the front-end part
# of the lane from its power-down settled state, one settle deck and one AC deck a code, the
# boost being the differential gain from the CTLE's input pins to its output pins at 8 GHz
# over that at 1 MHz), at the eight codes, with every cell of cells/ as the netlist and the
# kit sections of benches/common/kit.sh at one corner, typ. One corner is enough because
# what it checks is structural: the code's three bits switch binary-weighted parts of the
# degeneration capacitance (one, two and four units), so each code step adds one unit at
# every corner, and the corners scale the capacitors all alike (cap_cmim's bcs and wcs
# sections) and the switches and resistors all alike. A top bit drawn with fewer than three
# units gives code 4 less capacitance than code 3 at every corner, not at one.
# The step check is tests/blocks/boost_steps.awk (its tests: tests/blocks/run.sh).
#
# Prints fe_ac.fig's ctle_boost_db_bK, the decks' CPU seconds (boost_steps_cpu_s), then
# boost_step_db_bK (K = 1..7), boost_step_min_db and one line "boost does not rise from
# code K-1 to code K (X dB)" for each step that does not rise. Exits 1 when a step does not rise; 2 when a deck fails or a figure is missing.
# One ngspice process at a time (bench blocks runs its decks one at a time). Work folder: build/boost_steps/ (relative to the
# project root that the script is in, so that it stays inside a copy).
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../../benches/common/no_env.sh"; no_obrix_env boost_steps   # (benches/common/no_env.sh)
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cd "$root"
die() { echo "boost_steps: $*" >&2; exit 2; }
corner=typ
export PDK=ihp-sg13g2   # the kit of every deck here (the machine may set another)
work=build/boost_steps
rm -rf "$work"; mkdir -p "$work"
work=$(cd "$work" && pwd)
cat cells/*.spice > "$work/netlist.spice" || die "can't read cells/*.spice"
bash benches/common/kit.sh header "$corner" > "$work/header.spice" || die "no kit header for $corner"
bash benches/common/kit.sh spiceinit "$work" || die "can't write $work/.spiceinit"
# bench blocks' front-end decks at all eight codes, one after the other, as the bench runs them
if ! ( source benches/blocks/run.sh
       export SIGNOFF_HEADER=$work/header.spice SIGNOFF_NETLIST=$work/netlist.spice SIGNOFF_CORNER=$corner
       : > "$work/cpu.txt"
       blocks_fe_ac "$work" ) > "$work/fe_ac.out" 2>&1; then
  cat "$work/fe_ac.out" >&2
  die "the front-end decks failed at $corner (see $work)"
fi
grep -E '^ctle_boost_db_b[0-7] = ' "$work/fe_ac.fig" || die "no boost figures in $work/fe_ac.fig"
awk '{ s += $2 } END { printf "boost_steps_cpu_s = %.1f\n", s }' "$work/cpu.txt"
set +e
awk -f tests/blocks/boost_steps.awk "$work/fe_ac.fig"
rc=$?
set -e
[ "$rc" = 0 ] || [ "$rc" = 1 ] || die "the step check could not read $work/fe_ac.fig"
exit "$rc"
