#!/usr/bin/env bash
# make stress-hot: the lane bench's device-stress counts at ff and 100 C, a corner that the
# specification does not hold (its fast corner is ff at -20 C, its slow one ss at 100 C), where
# the power-down nodes float highest (leakage grows with temperature, the fast devices' and
# supplies' extremes) and the drain-to-bulk junctions are worst. Not a sign-off run: the bench
# benches/lane/run.sh is run directly, with a header and a netlist written here as signoff
# writes its own (the fast corner's kit sections, .temp 100, vdd 1.26 V and vcc 2.625 V, the
# fast corner's supplies; every leaf cell of signoff/obrix.toml's list, the interpolator as
# extracted, build/extracted/phase_interp.merged.spice, as every bench of that configuration
# simulates it). No model parameters exist at this corner, so the lane runs at fixed codes
# (--code-data, every trim 32; --no-deser): the stress counts, not the bits, are the figures.
#
#   bash benches/lane/stress_hot.sh OUT [CODE]     (CODE: the data clock's code, default 18)
#
# Prints the bench's figures (device_overstress_powerdown, _startup, _run among them); the
# devices over are listed in OUT/lane/stress_worst.txt. Exits as the bench does.
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../common/no_env.sh"; no_obrix_env stress_hot
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
out=${1:?usage: stress_hot.sh OUT [CODE]}
code=${2:-18}
models=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/ngspice/models
[ -d "$models" ] || { echo "stress_hot: no kit models in $models" >&2; exit 2; }
merged=$root/build/extracted/phase_interp.merged.spice
[ -s "$merged" ] || { echo "stress_hot: $merged is not built (make layout)" >&2; exit 2; }
mkdir -p "$out/lane"
out=$(cd "$out" && pwd)
cat > "$out/header.spice" <<HDR
* ff at 100 C (no corner of the specification; benches/lane/stress_hot.sh)
.lib $models/cornerMOSlv.lib mos_ff
.lib $models/cornerMOShv.lib mos_ff
.lib $models/cornerRES.lib res_bcs
.lib $models/cornerCAP.lib cap_bcs
.lib $models/cornerHBT.lib hbt_bcs
.lib $models/cornerDIO.lib dio_ff
.include $models/sg13g2_bondpad.lib
.option seed=1
.temp 100
.param vdd=1.26
.param vcc=2.625
HDR
# the cells in signoff/obrix.toml's order, read from its [library] list
cells=$(awk '/^\[library\]/ { on = 1; next } /^\[/ { on = 0 } on { print }' "$root/signoff/obrix.toml" \
  | tr -d '\n' | sed -n 's/.*cells *= *\[\([^]]*\)\].*/\1/p' | tr -d '" ' | tr ',' ' ')
[ -n "$cells" ] || { echo "stress_hot: no cell list in signoff/obrix.toml" >&2; exit 2; }
{ echo "* The cells of bench lane at ff 100 C (benches/lane/stress_hot.sh)"
  for c in $cells; do
    if [ "$c" = phase_interp ]; then echo "* phase_interp, extracted"; cat "$merged"
    else [ -s "$root/cells/$c.spice" ] || { echo "stress_hot: no cells/$c.spice" >&2; exit 2; }; cat "$root/cells/$c.spice"; fi
  done; } > "$out/cells.spice"
cd "$root"
SIGNOFF_HEADER=$out/header.spice SIGNOFF_NETLIST=$out/cells.spice SIGNOFF_DIR=$out/lane SIGNOFF_CORNER=ff_hot \
  bash benches/lane/run.sh --code-data "$code" --no-deser > "$out/figures.txt" 2> "$out/stderr.txt" || rc=$?
cat "$out/figures.txt"
[ "${rc:-0}" = 0 ] || { echo "stress_hot: the lane bench failed ($rc); see $out/stderr.txt" >&2; tail -20 "$out/stderr.txt" >&2; exit "$rc"; }
