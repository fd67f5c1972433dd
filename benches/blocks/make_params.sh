#!/usr/bin/env bash
# make_params.sh [--jobs N] [CORNER ...]: the committed model parameter files,
# model/params/CORNER.params (make model-params, with N = BLOCKS_JOBS; every corner of the
# specification unless named).
#
# For each corner, bench blocks runs through `signoff sim` (the header, netlist and command
# that `signoff run` gives it), N corners at once (1 unless --jobs says more), each bench one
# ngspice process at a time, in build/model-params/CORNER; its parameter file (model.params of the run folder) is then copied
# to model/params/CORNER.params unchanged. The lane bench trains on those copies, and bench
# blocks in every signoff run prints params_changed_lines against them (the project's row
# model_params_current), so a change of a block or of bench blocks needs this target and a
# commit of the files it writes.
#
# `signoff sim` exits non-zero when a row at the corner is missed, which model_params_current
# is whenever the committed copy is stale: so its exit status is not taken for the bench's.
# A corner counts as made only when the run folder holds the parameter file and the bench's
# log holds the model's figures (model_margin_mv, which bench blocks prints after the file); else
# this script names the corner, copies nothing for it and exits 1.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cd "$root"
jobs=1
if [ "${1:-}" = --jobs ]; then jobs=${2:-}; shift 2 || true; fi
[[ "$jobs" =~ ^[1-4]$ ]] || { echo "make_params: --jobs must be 1 to 4, not '$jobs'" >&2; exit 2; }
corners=("$@")
[ ${#corners[@]} -gt 0 ] || corners=(typ slow slow_cold fast)
for c in "${corners[@]}"; do
  [[ "$c" =~ ^[a-z_]+$ ]] || { echo "make_params: bad corner name '$c'" >&2; exit 2; }
done
mkdir -p model/params build/model-params
# the corners in turn, at most $jobs at once (a new one starts when one ends)
pids=()
for c in "${corners[@]}"; do
  while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do wait -n || true; done
  rm -rf "build/model-params/$c"
  ( signoff sim signoff/obrix.toml blocks --corner "$c" --samples 0 --out "build/model-params/$c" -j 1 \
      > "build/model-params/$c.log" 2>&1 || true ) &
  pids+=($!)
done
for p in "${pids[@]}"; do wait "$p" || true; done
rc=0
for c in "${corners[@]}"; do
  run=build/model-params/$c/spec/blocks/$c
  if [ -s "$run/model.params" ] && grep -q '^model_margin_mv = ' "$run/command.log" 2>/dev/null; then
    cp "$run/model.params" "model/params/$c.params"
    echo "make_params: $c: model/params/$c.params written ($(grep -m1 '^params_changed_lines = ' "$run/command.log" || echo 'no params_changed_lines'), before the copy)"
  else
    echo "make_params: $c: bench blocks did not finish; see build/model-params/$c.log and $run" >&2
    rc=1
  fi
done
exit $rc
