#!/usr/bin/env bash
# The lane's power and energy per bit broken down by block, at typ, on the schematic
# (ngspice on the transistors of cells/ with the wire loads of levels/lane.spice).
#
#   benches/lane/power_blocks.sh [OUTDIR [CODE [WINDOW]]]   (make power-blocks; default
#                                 build/power-blocks, code 18, window 12e-9)
#
# 1. benches/lane/power_blocks.py rewrite writes OUTDIR/lane_power.spice, a copy of
#    levels/lane.spice in which every block instance's vcc and vdd pins are fed through a 0 V
#    source of their own (a bench instrument, in this run folder only), and OUTDIR/sources.txt,
#    the sources and their groups (rx_term, ctle, cml_sampler x4, phase_interp x2, clk_buf x4,
#    cml_demux4 x4, cml2cmos x16 data and x4 word clocks, bias).
# 2. The lane bench, benches/lane/run.sh, runs on that copy (its --lane-level) at typ with the
#    kit header of benches/common/kit.sh and the cells as committed, keeping the sources'
#    currents (its --save) in its waveforms OUTDIR/lane/lane.txt: its power-down run and its
#    clocked run "run" (the lane started as the logic starts it), whose compared window is
#    WINDOW (its --window; default here 12 ns in place of the bench's 17 ns: the run ends
#    12 ns after E_FROM, the start of the bench's energy window). The
#    codes are the lane bench's --code-data: data clock CODE (default 18, the code scan's choice
#    at typ, docs/runs/code-scan-typ.md), edge clock 16 codes later, every trim 32, boost 7; the
#    model is not run. The solver is ngspice's sparse one (--solver sparse), not the bench's
#    KLU, which the 70 0 V sources slowed down more than 17 times in the bench's former
#    80 ns settle run (its first 10 ns: over 392 CPU s under KLU, 37 s under the sparse
#    solver, 23 s for the lane without the sources under KLU). At typ the bench also runs the
#    deserialiser bench (benches/deser/run.sh, 4 words) and prints its
#    deser_energy_pj_per_bit, which is reused here.
# 3. benches/lane/power_blocks.py summarise reads the waveforms over the bench's energy window
#    (energy_from_s to energy_to_s of its figures) and prints per group the mean vcc and vdd
#    currents, the power and the energy per bit at 16 Gb/s, the groups' sum and the lane
#    supplies' total; it fails when the sum differs from the total by more than 0.5 %.
#    This script also fails when the supplies' total differs by more than 0.1 % from the lane
#    bench's own lane_power_mw (obrix-meas energy on the same waveforms and window).
# Writes OUTDIR/power_blocks.txt (the table and the figures) and prints it, with the run's CPU
# seconds (the lane's ngspice runs, from the bench's cpu.txt). Exits non-zero when a step
# fails. Takes about 30 to 60 minutes of wall time (about 1,500 CPU s, the clocked run most of
# it); at most two ngspice runs at once (the lane's and the deserialiser bench's), one thread
# each.
set -euo pipefail

# One function, read in full before it runs (bash reads a script as it goes).
main() {
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
out=$(realpath -m "${1:-$root/build/power-blocks}")
py=/usr/bin/python3
code=${2:-18}
window=${3:-12e-9}
[ -x "$root/build/bin/obrix-meas" ] || { echo "power_blocks: build/bin/obrix-meas is not built (make tools)" >&2; exit 2; }
mkdir -p "$out"
rm -rf "$out/lane"; mkdir -p "$out/lane"
bash "$root/benches/common/kit.sh" header typ > "$out/header.spice"
for b in rx_term ctle cml_sampler phase_interp clk_buf cml_demux4 cml2cmos deser8 bias; do
  cat "$root/cells/$b.spice"; echo
done > "$out/cells.spice"
"$py" "$root/benches/lane/power_blocks.py" rewrite "$root/levels/lane.spice" "$out/cells.spice" \
  "$out/lane_power.spice" "$out/sources.txt"
save=$(awk '!/^#/ && NF { printf "%s ", $1 }' "$out/sources.txt")
vdd=$(awk '$1 == ".param" && $2 ~ /^vdd=/ { sub(/^vdd=/, "", $2); print $2 }' "$out/header.spice")
vcc=$(awk '$1 == ".param" && $2 ~ /^vcc=/ { sub(/^vcc=/, "", $2); print $2 }' "$out/header.spice")
[ -n "$vdd" ] && [ -n "$vcc" ] || { echo "power_blocks: no vdd or vcc in $out/header.spice" >&2; exit 1; }

echo "power_blocks: lane bench at typ, data code $code, window $window, in $out/lane" >&2
start=$(date +%s)
( cd "$root" && SIGNOFF_CORNER=typ SIGNOFF_HEADER=$out/header.spice \
    SIGNOFF_NETLIST=$out/cells.spice SIGNOFF_DIR=$out/lane \
    bash benches/lane/run.sh --code-data "$code" --window "$window" --lane-level "$out/lane_power.spice" \
      --solver sparse --save "$save" > "$out/lane/figures.txt" 2> "$out/lane/stderr.txt" ) || {
  echo "power_blocks: the lane bench failed; see $out/lane/stderr.txt" >&2; tail -20 "$out/lane/stderr.txt" >&2; exit 1; }
wall=$(( $(date +%s) - start ))

fig() { awk -v k="$1" '$1 == k && $2 == "=" { print $3; n++ } END { if (n != 1) exit 1 }' "$out/lane/figures.txt" \
  || { echo "power_blocks: no single '$1' in $out/lane/figures.txt" >&2; exit 1; }; }
e_from=$(fig energy_from_s); e_to=$(fig energy_to_s); deser=$(fig deser_energy_pj_per_bit)
p_lane=$(fig lane_power_mw)
cpu=$(awk '{ s += $1 + $2; n++ } END { if (n < 2) exit 1; printf "%.0f", s }' "$out/lane/cpu.txt") \
  || { echo "power_blocks: no CPU times in $out/lane/cpu.txt" >&2; exit 1; }

"$py" "$root/benches/lane/power_blocks.py" summarise "$out/lane/lane.txt" "$out/sources.txt" \
  --vcc "$vcc" --vdd "$vdd" --from "$e_from" --to "$e_to" --rate 16e9 --deser-pj "$deser" \
  > "$out/power_blocks.txt" || { cat "$out/power_blocks.txt"; echo "power_blocks: the breakdown failed" >&2; exit 1; }
p_sup=$(awk '$1 == "supplies_power_mw" { print $3 }' "$out/power_blocks.txt")
awk -v a="$p_sup" -v b="$p_lane" 'BEGIN { d = (a - b) / b; if (d < 0) d = -d; exit !(a != "" && d <= 1e-3) }' || {
  echo "power_blocks: the supplies' total $p_sup mW is not the lane bench's lane_power_mw $p_lane mW (0.1 %)" >&2; exit 1; }
{
  echo "lane_power_mw = $p_lane"
  for k in prbs_errors prbs_bits settle_power_change_pct device_overstress device_overstress_powerdown device_overstress_startup device_overstress_run; do echo "$k = $(fig $k)"; done
  echo "code_data = $code"
  echo "window_from_s = $e_from"
  echo "window_to_s = $e_to"
  echo "lane_cpu_s = $cpu"
  echo "wall_s = $wall"
} >> "$out/power_blocks.txt"
cat "$out/power_blocks.txt"
}

main "$@"; exit
