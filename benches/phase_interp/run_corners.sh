#!/usr/bin/env bash
# The interpolator's schematic runs at the four corners, one ngspice process at a time:
# the code-phase bench (phase_interp_tb.spice) and the power-down and enable bench
# (pi_power.spice) at typ, slow, slow_cold and fast, each into RUNDIR/CORNER_{tb,power},
# then pi_summary.py on each corner's two logs (RUNDIR/CORNER.summary).
#
#   benches/phase_interp/run_corners.sh RUNDIR [CORNER ...]
#
# Exit status 1 when a run or a summary fails (the summary names what is missing).
set -uo pipefail
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
dir=${1:?usage: run_corners.sh RUNDIR [CORNER ...]}
shift
corners=${*:-typ slow slow_cold fast}
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)
python3 "$here/inline_limits.py" --check || exit 1
rc=0
for c in $corners; do
  for b in tb power; do
    deck=$here/phase_interp_tb.spice
    [ $b = power ] && deck=$here/pi_power.spice
    (cd "$root" && "$root/benches/common/kit.sh" run "$deck" "$c" "$dir/${c}_$b") \
      > "$dir/${c}_$b.log" 2>&1 || { echo "run_corners: $c $b: ngspice failed" >&2; rc=1; }
  done
  if python3 "$here/pi_summary.py" "$dir/${c}_tb.log" "$dir/${c}_power.log" > "$dir/$c.summary"; then
    echo "== $c"; cat "$dir/$c.summary"
  else
    rc=1
  fi
done
exit $rc
