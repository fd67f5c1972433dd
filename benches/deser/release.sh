#!/usr/bin/env bash
# deser8's release deck: one deser8 (cells/deser8.spice) with rst's fall swept across a period
# of ck, to show where the reset retimer takes the release and that every start is clean.
#
#   bash benches/deser/release.sh CORNER RUNDIR [FROM_PS TO_PS STEP_PS]
#        (typ slow slow_cold fast; default 1350 1600 25)
#
# The deck, one run per release instant T: vdd of the corner; ck from a source with 60 ps
# edges through 1 kohm (about a cml2cmos output), its falling edges at k*500 ps and its
# rising edges at k*500 + 250 ps (mid-swing at the source, as in the deser bench), with
# 36 fF beside the cell (30 fF of the group's wire and three more cells' ck inputs, an
# estimate); d carries PRBS15 bits at 2 Gb/s through 1 kohm and 10 fF; rst from 200 ohm
# and 60 fF (the level's wire) with 100 ps edges, crossing vdd/2 at T at its source; 10 fF
# on each q and on ckw. One transient, 0 to 8 ns, step cap 10 ps, from the power-down
# operating point (rst high).
# Prints, for each T: the instant ri (the retimer's output to the set devices) falls, rbc
# (its output to ckn's gate) rises, and ckw's first two rising crossings (vdd/2). The falling
# edge of ck that took the release is the last one at the source before ri's fall; ckw
# rises one period after it, and its second rise must come 4 ns after the first (the
# divider's eight states). Exits non-zero when ngspice fails or any measure fails.
set -euo pipefail
main() {
  local corner=${1:?usage: release.sh CORNER RUNDIR [FROM_PS TO_PS STEP_PS]}
  local dir=${2:?usage: release.sh CORNER RUNDIR [FROM_PS TO_PS STEP_PS]}
  local from=${3:-1350} to=${4:-1600} step=${5:-25}
  local root meas vdd tr out log
  for v in "$from" "$to" "$step"; do
    [[ "$v" =~ ^[0-9]+$ ]] || { echo "deser release: FROM_PS TO_PS STEP_PS must be whole ps" >&2; exit 2; }
  done
  [ "$step" -ge 1 ] && [ "$from" -ge 200 ] && [ "$to" -ge "$from" ] && [ "$to" -le 5000 ] \
    || { echo "deser release: need 200 <= FROM_PS <= TO_PS <= 5000 and STEP_PS >= 1" >&2; exit 2; }
  root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
  meas=$root/build/bin/obrix-meas
  [ -x "$meas" ] || { echo "deser release: $meas is not built (make tools)" >&2; exit 2; }
  mkdir -p "$dir"
  dir=$(cd "$dir" && pwd)
  bash "$root/benches/common/kit.sh" header "$corner" > "$dir/header.spice"
  bash "$root/benches/common/kit.sh" spiceinit "$dir"
  vdd=$(awk '$1 == ".param" && $2 ~ /^vdd=/ { sub(/^vdd=/, "", $2); print $2 }' "$dir/header.spice")
  [ -n "$vdd" ] || { echo "deser release: no vdd in the header" >&2; exit 2; }
  "$meas" nrz --order 15 --seed 1 --skip 85 --bits 20 --ui 500p --edge 60p --low 0 --high "$vdd" \
    --delay 0 --name d --node sd > "$dir/d_pwl.spice"
  echo "# deser8 release deck, $corner: rst at vdd/2 at T (source); times in ns"
  echo "# T_ps ri_fall rbc_rise ckw_rise1 ckw_rise2"
  for tr in $(seq "$from" "$step" "$to"); do
    out=$dir/rel_$tr.cir; log=$dir/rel_$tr.log
    cat > "$out" <<EOF
* deser8 release deck: rst at vdd/2 at ${tr} ps at its source
.include $dir/header.spice
.include $root/cells/deser8.spice
vvdd vdd 0 {vdd}
.include $dir/d_pwl.spice
rd sd d 1k
cwd d 0 10f
vck sck 0 pulse(0 {vdd} 220p 60p 60p 190p 500p)
rck sck ck 1k
cwck ck 0 36f
vrst srst 0 pwl(0 {vdd} $(( tr - 50 ))p {vdd} $(( tr + 50 ))p 0)
rrst srst rst 200
cwrst rst 0 60f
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
.option klu noopiter
.tran 5p 8n 0 10p
.control
run
meas tran t_ri when v(x1.ri)={vdd/2} fall=1
meas tran t_rbc when v(x1.rbc)={vdd/2} rise=1
meas tran t_w1 when v(ckw)={vdd/2} rise=1
meas tran t_w2 when v(ckw)={vdd/2} rise=2
.endc
.end
EOF
    ( cd "$dir" && PDK=ihp-sg13g2 ngspice -b "$out" > "$log" 2>&1 ) \
      || { echo "deser release: ngspice failed at T = $tr ps (see $log)" >&2; exit 1; }
    if grep -qiE 'timestep too small|aborted|singular matrix|^error' "$log"; then
      echo "deser release: ngspice reported an error at T = $tr ps (see $log)" >&2; exit 1
    fi
    local row="$tr" m v
    for m in t_ri t_rbc t_w1 t_w2; do
      v=$(sed -n "s/^$m *= *\([-+0-9.eE]*\).*/\1/p" "$log" | tail -n 1)
      [[ "$v" =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] \
        || { echo "deser release: measure $m failed at T = $tr ps (see $log)" >&2; exit 1; }
      row+=" $(awk -v x="$v" 'BEGIN { printf "%.4f", x * 1e9 }')"
    done
    echo "$row"
  done
}
main "$@"; exit
