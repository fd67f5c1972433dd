#!/usr/bin/env bash
# flow/run.sh: the logic (rtl/, top obrix_ctrl) through Yosys and the kit's stock ORFS flow
# ($FLOW_HOME, platform ihp-sg13g2) with flow/config.mk and flow/constraint.sdc, from a
# clean build/flow/ to the routed design's final report (6_report: extraction by OpenRCX,
# then timing at the slow and fast corners); no GDS is streamed. Then flow/flow_figures.py
# reads the reports and prints, as "name = number":
#   setup_slack_ns, hold_slack_ns  the worst of the slow and fast corners, final timing
#   route_violations               the detailed router's violation count at its end
#   core_area_um2                  the core's area
# and then, from flow/kit_lib_slack.tcl on the routed design (two OpenROAD sessions of about
# 10 s each): the same design timed again with the kit's own sg13g2_stdcell Liberty
# ($PDK_ROOT/ihp-sg13g2/libs.ref), the files that the flow signs off with (flow/config.mk),
# which must give the final report's slow setup and fast hold slack within 1 ps, else the
# run fails; and with the ORFS platform's copies of the same conditions (an earlier revision,
# other pin capacitances):
#   setup_slack_kit_lib_ns, hold_slack_kit_lib_ns
#   setup_slack_platform_lib_ns, hold_slack_platform_lib_ns
# Exits non-zero when a tool is missing, the flow fails, or a report is missing or can't
# be read. Runs from anywhere; it is bench `flow` of signoff/obrix.toml (no corners) and
# `make flow`. The flow's log: build/flow/flow.log (and a copy in $SIGNOFF_DIR if set).
set -uo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../benches/common/no_env.sh"; no_obrix_env flow   # (benches/common/no_env.sh)
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"
work=$root/build/flow
: "${FLOW_HOME:?flow: FLOW_HOME is not set (the folder of the ORFS flow)}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no ORFS Makefile in FLOW_HOME=$FLOW_HOME" >&2; exit 2; }
: "${PDK_ROOT:?flow: PDK_ROOT is not set (the folder of the kit, for its Liberty files)}"
for t in yosys openroad make python3; do
  command -v $t >/dev/null || { echo "flow: $t is not on PATH" >&2; exit 2; }
done
rm -rf "$work"
mkdir -p "$work"
export TMPDIR=/tmp        # Yosys's abc writes its scratch files there
log=$work/flow.log
# The final report's log is the target: everything up to it (synthesis, floorplan,
# placement, clock tree, global and detailed routing, fill, extraction and timing).
target=$work/logs/ihp-sg13g2/obrix_ctrl/base/6_report.log
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" FLOW_ROOT="$root" \
  WORK_HOME="$work" "$target" >"$log" 2>&1
rc=$?
echo "flow: ORFS exit $rc after $(( $(date +%s) - start )) s (log $log)" >&2
[ -n "${SIGNOFF_DIR:-}" ] && cp "$log" "$SIGNOFF_DIR/flow.log"
if [ "$rc" != 0 ]; then
  tail -30 "$log" >&2
  echo "flow: FAILED (ORFS exit $rc)" >&2
  exit 1
fi
python3 "$root/flow/flow_figures.py" "$work/logs/ihp-sg13g2/obrix_ctrl/base" \
  "$work/reports/ihp-sg13g2/obrix_ctrl/base" || exit 1

# The routed design timed again, with the kit's Liberty (the flow's own: the check) and the
# platform's.
results=$work/results/ihp-sg13g2/obrix_ctrl/base
plat_lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
relib() {   # relib TAG SLOW_LIB FAST_LIB: the figures of flow/kit_lib_slack.tcl
  RESULTS_DIR=$results SLOW_LIB=$2 FAST_LIB=$3 SLACK_TAG=$1 \
    openroad -no_init -no_splash -exit "$root/flow/kit_lib_slack.tcl" >"$work/relib_$1.log" 2>&1 \
    || { echo "flow: OpenROAD failed timing with the $1 Liberty (log $work/relib_$1.log)" >&2; return 1; }
  grep -E "^(setup|hold)_slack_$1_ns = -?[0-9]+[.][0-9]+$" "$work/relib_$1.log" | sort -u >"$work/relib_$1.fig"
  [ "$(wc -l <"$work/relib_$1.fig")" = 2 ] \
    || { echo "flow: no setup and hold figure in $work/relib_$1.log" >&2; return 1; }
  cat "$work/relib_$1.fig"
}
relib kit_lib "$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
  "$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib" || exit 1
relib platform_lib "$plat_lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
  "$plat_lib/sg13g2_stdcell_fast_1p32V_m40C.lib" || exit 1
# The session with the flow's own files (the kit's) must give the final report's slacks again.
awk -v tol=0.001 '
  FILENAME ~ /corner_slack/ { if ($1 == "setup" && $2 == "slow") s = $3; if ($1 == "hold" && $2 == "fast") h = $3; next }
  $1 == "setup_slack_kit_lib_ns" { s2 = $3 } $1 == "hold_slack_kit_lib_ns" { h2 = $3 }
  END { if (s == "" || h == "" || s2 == "" || h2 == "" || s - s2 > tol || s2 - s > tol || h - h2 > tol || h2 - h > tol) {
          printf "flow: the session of flow/kit_lib_slack.tcl does not time the design as the final report (setup %s against %s, hold %s against %s)\n", s2, s, h2, h > "/dev/stderr"; exit 1 } }' \
  "$work/reports/ihp-sg13g2/obrix_ctrl/base/6_corner_slack.txt" "$work/relib_kit_lib.fig" || exit 1
source "$root/benches/common/cpu.sh"; bench_cpu_s "$work" || exit 1   # (benches/common/cpu.sh)
