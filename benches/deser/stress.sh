#!/usr/bin/env bash
# deser8's own device-stress deck: one deser8 (cells/deser8.spice), its power-down state and
# its running state, with every device checked against its kit limits by obrix-meas stress.
#
#   bash benches/deser/stress.sh CORNER RUNDIR      (typ slow slow_cold fast)
#
# The deck: vdd of the corner; d and ck from sources through 1 kohm (about a cml2cmos
# output) with 60 ps edges, rst through 200 ohm with 100 ps edges, 10 fF on each q and on
# ckw (the logic's input and wire, estimates). In one ngspice session:
#   - four operating points of the power-down state, rst high with ck and d static at each
#     of their four combinations of levels (the sources' dc values, set by alter);
#   - one transient, 0 to 12 ns: its first point, the transient's own operating point, is
#     the power-down state with ck high and d at its first bit; ck runs at 2 GHz from
#     0.47 ns, d carries PRBS15 bits at 2 Gb/s (obrix-meas nrz), rst falls at 1.3 ns (while
#     ck is high at the source, 200 ps before a falling edge: the cell's retimer releases it
#     at that edge), so the cell starts, divides, shifts and presents words; rst rises again
#     at 10.3 ns and the cell returns to its set state with the clock running.
# The five plots go to one rawfile with every node saved, and obrix-meas stress prints
# device_overstress (devices over any limit), devices_checked and worst_margin_mv (the
# least margin of any device to any of its limits, over all five plots), and lists every
# device over a limit.
# Exits non-zero when ngspice or the check fails.
set -euo pipefail
main() {
  local corner=${1:?usage: stress.sh CORNER RUNDIR} dir=${2:?usage: stress.sh CORNER RUNDIR}
  local root meas vdd
  root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
  meas=$root/build/bin/obrix-meas
  [ -x "$meas" ] || { echo "deser stress: $meas is not built (make tools)" >&2; exit 2; }
  mkdir -p "$dir"
  dir=$(cd "$dir" && pwd)
  bash "$root/benches/common/kit.sh" header "$corner" > "$dir/header.spice"
  bash "$root/benches/common/kit.sh" spiceinit "$dir"
  vdd=$(awk '$1 == ".param" && $2 ~ /^vdd=/ { sub(/^vdd=/, "", $2); print $2 }' "$dir/header.spice")
  [ -n "$vdd" ] || { echo "deser stress: no vdd in the header" >&2; exit 2; }
  "$meas" nrz --order 15 --seed 1 --skip 85 --bits 24 --ui 500p --edge 60p --low 0 --high "$vdd" \
    --delay 0 --name d --node sd > "$dir/d_pwl.spice"

  cat > "$dir/listing.cir" <<EOF
* deser8 stress: one instance
.include $dir/header.spice
.include $root/cells/deser8.spice
vvdd vdd 0 {vdd}
.include $dir/d_pwl.spice
rd sd d 1k
vck sck 0 dc {vdd} pulse({vdd} 0 470p 60p 60p 190p 500p)
rck sck ck 1k
vrst srst 0 pwl(0 {vdd} 1.25n {vdd} 1.35n 0 10.25n 0 10.35n {vdd})
rrst srst rst 200
x1 d ck rst q0 q1 q2 q3 q4 q5 q6 q7 ckw vdd 0 deser8
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
cckw ckw 0 10f
EOF
  # the device list (listing e), the four power-down operating points and the run in one
  # session; with no .save, ngspice keeps every node's voltage, so the rawfile holds every
  # terminal node; appendwrite puts the five plots in one rawfile, in the order run
  local ckv dv
  {
    cat "$dir/listing.cir"
    printf '.control\nlisting e > %s/devices.txt\nset appendwrite\n' "$dir"
    for ckv in 0 "$vdd"; do
      for dv in 0 "$vdd"; do
        printf 'alter vck dc=%s\nalter vd dc=%s\nop\nwrite %s/run.raw\n' "$ckv" "$dv" "$dir"
      done
    done
    printf 'tran 5p 12n 0 5p\nwrite %s/run.raw\n.endc\n.end\n' "$dir"
  } > "$dir/stress.cir"
  rm -f "$dir/run.raw"
  ( cd "$dir" && PDK=ihp-sg13g2 ngspice -b stress.cir > stress.log 2>&1 ) \
    || { echo "deser stress: ngspice failed (see $dir/stress.log)" >&2; exit 1; }
  if grep -qiE 'timestep too small|aborted|singular matrix|^error' "$dir/stress.log"; then
    echo "deser stress: ngspice reported an error (see $dir/stress.log)" >&2; exit 1
  fi
  [ "$(grep -ac '^Plotname:' "$dir/run.raw")" -eq 5 ] \
    || { echo "deser stress: $dir/run.raw does not hold the five plots (four operating points, one transient)" >&2; exit 1; }
  "$meas" stress --devices "$dir/devices.txt" --raw "$dir/run.raw" --top 5
}
main "$@"; exit
