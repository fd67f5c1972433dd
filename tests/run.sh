#!/usr/bin/env bash
# The project's own tests: each suite prints a last line 'N passed, N failed' and exits
# non-zero on a failure. This script runs them all, sums their counts and prints the sum
# as its own last line. A suite that crashes, or ends without that line, counts as a
# failure: a test that can't run never passes. A checker whose --selftest prints one
# verdict (the cml_demux4 checkers) counts as one test, passed when it exits 0.
set -uo pipefail
build=${1:?usage: tests/run.sh BUILD_DIR}
cd "$(dirname "$0")/.."
export PYTHONDONTWRITEBYTECODE=1

suites=(
  "measurements|make -s -C tools/meas test BUILD=$build"
  "channel|/usr/bin/python3 tests/channel/test_channel.py"
  "cml_demux4 check_words|/usr/bin/python3 benches/cml_demux4/check_words.py --selftest && echo '1 passed, 0 failed' || { echo '0 passed, 1 failed'; exit 1; }"
  "cml_demux4 check_limits|/usr/bin/python3 benches/cml_demux4/check_limits.py --selftest && echo '1 passed, 0 failed' || { echo '0 passed, 1 failed'; exit 1; }"
  "cml2cmos limits|/usr/bin/python3 benches/cml2cmos/limits.py --selftest && echo '1 passed, 0 failed' || { echo '0 passed, 1 failed'; exit 1; }"
  "cml_demux4 check_pair|/usr/bin/python3 benches/cml_demux4/check_pair.py --selftest && echo '1 passed, 0 failed' || { echo '0 passed, 1 failed'; exit 1; }"
  "cml_demux4 clock_delay|/usr/bin/python3 benches/cml_demux4/clock_delay.py --selftest && echo '1 passed, 0 failed' || { echo '0 passed, 1 failed'; exit 1; }"
  "sampler|/usr/bin/python3 tests/sampler/test_sampler.py"
  "sampler trim steps|bash tests/sampler/test_trim_steps.sh"
  "ngspice log checks (deser, sampler)|bash tests/ngspice_log/test_ng_log.sh"
  "logic|make -s rtl-test BUILD=$build"
  "model|make -s -C model test BUILD=$build"
  "blocks|bash tests/blocks/run.sh"
  "blocks fe_delay|/usr/bin/python3 tests/blocks/test_fe_delay.py"
  "hbt_off|bash tests/hbt_off/test_hbt_off.sh"
  "phase_interp summary|/usr/bin/python3 benches/phase_interp/test_pi_summary.py > /dev/null 2>&1 && echo '1 passed, 0 failed' || { echo '0 passed, 1 failed'; exit 1; }"
  "layout merge_parallel|/usr/bin/python3 tests/layout/test_merge_parallel.py"
  "layout isolation wells|/usr/bin/python3 tests/layout/test_iso_wells.py $build/gds/phase_interp.gds"
  "netlist tied to its GDS|/usr/bin/python3 benches/common/test_netlist_gds.py $build"
  "phase_interp bench pi|/usr/bin/python3 benches/phase_interp/test_pi_bench.py > /dev/null 2>&1 && echo '1 passed, 0 failed' || { echo '0 passed, 1 failed'; exit 1; }"
  "modes and margin scan|/usr/bin/python3 tests/modes/test_modes.py"
  "flow figures|/usr/bin/python3 tests/flow/test_flow_figures.py"
  "signoff commands refuse OBRIX_ variables|bash benches/common/test_no_env.sh"
  "signoff CPU table|/usr/bin/python3 benches/common/test_cpu_table.py"
  "CI process count|bash tools/ci/test_proc_count.sh"
  "lane scripts|p=0; f=0; for t in benches/lane/test_*.sh; do if bash \"\$t\"; then p=\$((p + 1)); else f=\$((f + 1)); fi; done; echo \"\$p passed, \$f failed\"; [ \$f = 0 ]"
)
passed=0 failed=0
for s in "${suites[@]}"; do
  name=${s%%|*} cmd=${s#*|}
  echo "== $name: $cmd"
  t0=$SECONDS
  out=$(bash -c "$cmd" 2>&1); rc=$?
  printf '%s\n' "$out"
  echo "-- $name: $((SECONDS - t0)) s"
  last=$(printf '%s\n' "$out" | grep -E '^[0-9]+ passed, [0-9]+ failed' | tail -1)
  if [ -z "$last" ]; then
    echo "-- $name: no 'N passed, N failed' line (exit $rc): counted as one failure"
    failed=$((failed + 1)); continue
  fi
  p=${last%% passed*}; f=${last#*, }; f=${f%% failed*}
  passed=$((passed + p)); failed=$((failed + f))
  if [ "$rc" != 0 ] && [ "$f" = 0 ]; then
    echo "-- $name: exit $rc with no failure counted: counted as one failure"; failed=$((failed + 1))
  fi
done
echo "$passed passed, $failed failed"
[ "$failed" = 0 ]
