#!/usr/bin/env bash
# The CTLE's boost at 8 GHz over DC at the top code, at every corner of the specification,
# against the row ctle_boost of signoff/obrix.limits.toml: the command of the fault
# ctle_top_bit_cap (signoff/obrix.toml), which signoff runs on a patched copy of the project
# and once on a clean one.
#
# It is the same measurement as the bench blocks' figure ctle_boost_db (benches/blocks/run.sh,
# blocks_fe_ac: the front-end part of the lane from its power-down settled state, an AC deck
# from rin to ctl), run at the top code 7 alone (BLOCKS_FE_CODES=7), with the kit sections of
# benches/common/kit.sh for each corner (the sections that signoff loads for that corner) and
# every cell of cells/ as the netlist. It does not judge the row; signoff judges it from bench
# blocks. It exists because a fault reruns its row at every corner, and the row's bench blocks
# costs about 1000 to 3000 CPU seconds a corner (docs/notes/ci-cost.md), where this check
# costs two decks a corner.
#
# Prints "ctle_boost_db CORNER = X" for each corner, then one line for each corner under the
# row's min: "ctle_boost_db below its row at CORNER". Exits 1 when a corner is under the row,
# and 2 when a deck fails, a figure is missing, or the limits file has no single min for the
# row or no corner.
# Work folders: build/boost_corners/CORNER (relative to the project root it runs in).
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cd "$root"
limits=signoff/obrix.limits.toml
die() { echo "boost_corners: $*" >&2; exit 2; }
[ -r "$limits" ] || die "no $limits"

# the row's min and the corners' names, from the locked limits
min=$(awk '/^\[\[/ { inspec = ($0 == "[[spec]]"); name = "" }
           inspec && $1 == "name" { name = $3; gsub(/"/, "", name) }
           inspec && name == "ctle_boost" && $1 == "min" { print $3; n++ }
           END { if (n != 1) exit 1 }' "$limits") || die "no single min of the row ctle_boost in $limits"
[[ "$min" =~ ^[0-9.]+$ ]] || die "the row ctle_boost's min '$min' is not a number"
corners=$(awk '/^\[\[/ { incorner = ($0 == "[[corner]]") }
               incorner && $1 == "name" { v = $3; gsub(/"/, "", v); print v }' "$limits")
[ -n "$corners" ] || die "no [[corner]] in $limits"

out=$root/build/boost_corners
rm -rf "$out"; mkdir -p "$out"
cat cells/*.spice > "$out/netlist.spice"
pids=() names=()
for c in $corners; do
  mkdir -p "$out/$c"
  bash benches/common/kit.sh header "$c" > "$out/$c/header.spice" || die "no kit header for corner $c"
  ( source benches/blocks/run.sh
    export SIGNOFF_HEADER=$out/$c/header.spice SIGNOFF_NETLIST=$out/netlist.spice SIGNOFF_CORNER=$c
    work=$out/$c
    bash benches/common/kit.sh spiceinit "$work"
    : > "$work/cpu.txt"
    BLOCKS_FE_CODES=7 blocks_fe_ac "$work" ) > "$out/$c.log" 2>&1 &
  pids+=($!); names+=("$c")
done
rc=0
for k in "${!pids[@]}"; do
  wait "${pids[$k]}" || { echo "boost_corners: the front-end decks failed at ${names[$k]}; see $out/${names[$k]}.log" >&2; rc=2; }
done
[ "$rc" = 0 ] || exit 2
under=()
for c in $corners; do
  v=$(awk '$1 == "ctle_boost_db" && $2 == "=" { print $3; n++ } END { if (n != 1) exit 1 }' "$out/$c/fe_ac.fig") \
    || die "no single ctle_boost_db in $out/$c/fe_ac.fig"
  echo "ctle_boost_db $c = $v"
  awk -v v="$v" -v m="$min" 'BEGIN { exit !(v + 0 >= m + 0) }' || under+=("$c")
done
for c in "${under[@]}"; do echo "ctle_boost_db below its row at $c (min $min dB)"; done
[ "${#under[@]}" = 0 ]
