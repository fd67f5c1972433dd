#!/usr/bin/env bash
# Bench `lane`: the whole transistor lane at one corner, pad to the sixteen 2 Gb/s
# CMOS outputs, carrying a seeded PRBS7 from the bench transmitter through the channel.
#
# Run by signoff as a command bench (signoff/obrix.toml) once for each corner and
# mismatch sample. It reads $SIGNOFF_HEADER (the corner's kit sections, temperature,
# .param vdd and vcc) and $SIGNOFF_NETLIST (every leaf block's subcircuit), works in
# $SIGNOFF_DIR, and prints on stdout, as "name = number":
#   prbs_errors        data bits wrong at the demultiplexer outputs (eight data streams)
#   prbs_bits          data bits compared after settling
#   eye_height_mv      vertical opening of the differential eye at the CTLE output
#   eye_width_ui       its horizontal opening at 0 V
#   energy_pj_per_bit  lane supplies (vcc and vdd, clock buffers included) over the
#                      compared window, per 16 Gb/s bit, plus the deserialiser bench's
#                      share, which this script runs too (benches share no results)
#   cpu_s_per_bit      CPU seconds of the lane's ngspice run per simulated bit
# and a few more figures that no row judges (lane_power_mw, deser_energy_pj_per_bit,
# the eye's latency and phase, each stream's latency). It exits non-zero when a
# simulation fails or a figure can't be measured.
#
# Fixed codes. The interpolator and trim codes are fixed here, not trained: the logic
# that trains them on the model comes later and replaces them. How they were chosen:
#   CODE_DATA  18: the middle of the error-free codes in the recorded scan of the data-clock
#              code on this transistor lane at typ (make code-scan, 2026-12-19;
#              docs/runs/code-scan-typ.md): codes 8 to 27 carried PRBS7 with no error,
#              codes 7 and 28 gave the first errors, and the window repeats one UI (32
#              codes) later. The scaffold bring-up had used code 8, the window's edge.
#   CODE_EDGE  CODE_DATA + 16, a quarter clock period (half a UI) later, as the contract in
#              docs/blocks.md sets.
#   TRIM       the middle code 32 for all four samplers, which adds no offset by design (the
#              sampler's own offset deck gives +0.77 mV at code 32, typ); a trim search per
#              sample comes with the logic.
#   BOOST      7, the top code, for the channel's 15 dB at 8 GHz; no comparison of the eye
#              over boost codes on the lane has been run yet.
# The environment can point the bench at another code (OBRIX_CODE_DATA, OBRIX_BOOST) for
# that scan only; signoff sets neither.
set -euo pipefail

# The whole bench is one function, read in full before it runs, so that an edit of this
# file during a run can't change what the running bench does (bash reads a script as it
# goes).
main() {

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}"
meas=$root/build/bin/obrix-meas
[ -x "$meas" ] || { echo "lane: $meas is not built (make tools)" >&2; exit 2; }

CODE_DATA=${OBRIX_CODE_DATA:-18}
CODE_EDGE=$(( (CODE_DATA + 16) % 64 ))
TRIM=32
BOOST=${OBRIX_BOOST:-7}

# Timing of the run. 16 Gb/s: UI 62.5 ps. The transmitter starts at T0; the bits are
# compared from SETTLE on, once the clocks, dividers and equaliser have settled.
UI=62.5e-12
T0=0.2e-9
TSTOP=${OBRIX_TSTOP:-22e-9}
SETTLE=5e-9
EYE_FROM=4e-9
NBITS=$(awk -v t="$TSTOP" -v u="$UI" 'BEGIN { printf "%d", t / u + 16 }')

dir=$SIGNOFF_DIR
mkdir -p "$dir"
cd "$dir"
bash "$root/benches/common/kit.sh" spiceinit "$dir"

vdd=$(awk 'tolower($1) == ".param" && $2 ~ /^vdd=/ { sub(/^vdd=/, "", $2); print $2 }' "$SIGNOFF_HEADER")
vcc=$(awk 'tolower($1) == ".param" && $2 ~ /^vcc=/ { sub(/^vcc=/, "", $2); print $2 }' "$SIGNOFF_HEADER")
[ -n "$vdd" ] && [ -n "$vcc" ] || { echo "lane: no .param vdd or vcc in $SIGNOFF_HEADER" >&2; exit 2; }

# A code as the levels of its pins: vdd for a 1, ground (vss) for a 0, LSB first.
pins() { local v=$1 n=$2 i out=""; for ((i = 0; i < n; i++)); do
  if (( (v >> i) & 1 )); then out+=" vdd"; else out+=" 0"; fi; done; echo "$out"; }

# The transmitter's pattern: PRBS7 from seed 1, 1.6 Vppd open-circuit differential swing
# (800 mVppd into 100 ohm), 20 ps edges, in electrical idle before the first bit so that
# the operating point charges the channel's AC-coupling capacitors to the common mode.
"$meas" pwl --order 7 --seed 1 --bits "$NBITS" --ui "$UI" --edge 20e-12 --vcm 0 \
  --vdiff 0.8 --delay "$T0" --lead idle --name tx --nodes "txe_p txe_n" --bitsout sent.txt > tx_pwl.spice

# Operating point. Newton's iteration does not find the whole lane's DC operating point
# from scratch (gmin stepping, source stepping and the transient operating point all
# fail: docs/notes/lane-operating-point.md), but it does from a good first guess. So the
# script first solves two parts of the lane alone, each a copy of levels/lane.spice with
# some instances left out and bench DC sources on the nets they drove:
#   part "data":  the data path with bias and the converters (the clock path out; the
#                 data and edge clocks held at a CML level of vcc - 0.15 V, both sides equal);
#   part "clock": the clock path with bias, rx_term and ctle (samplers, demultiplexers and
#                 converters out).
# Their node voltages become .nodeset values of the whole lane, whose operating point
# ngspice then solves as usual; .nodeset only sets where Newton starts, not the answer.
part() {  # part NAME "instances to drop (regex)" "extra lines"
  awk -v drop="$2" -v extra="$3" '
    $1 == ".subckt" && $2 == "lane" { inlane = 1 }
    inlane && $1 ~ ("^(" drop ")$") { skip = 1; next }
    skip && /^\+/ { next }
    { skip = 0 }
    inlane && $1 == ".ends" { n = split(extra, e, ";"); for (i = 1; i <= n; i++) print e[i]; inlane = 0 }
    { print }' "$root/levels/lane.spice" > "part_$1.spice"
  sed -e "s#^\.include levels/lane.spice#.include part_$1.spice#" \
      -e '/^\.control/,$d' lane_base.cir > "part_$1.cir"
  printf '.control\nop\nprint all > part_%s.txt\n.endc\n.end\n' "$1" >> "part_$1.cir"
  ngspice -b "part_$1.cir" > "part_$1.log" 2>&1 \
    || { echo "lane: the operating point of part $1 failed; see $dir/part_$1.log" >&2; exit 1; }
  [ -s "part_$1.txt" ] || { echo "lane: the operating point of part $1 failed; see $dir/part_$1.log" >&2; exit 1; }
}
trims=$(pins $TRIM 6)
cat > lane_base.cir <<EOF
* Obrix lane bench, corner ${SIGNOFF_CORNER:-?}${SIGNOFF_SEED:+ seed $SIGNOFF_SEED}: PRBS7 through the channel, pad to CMOS outputs
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include levels/lane.spice
.include benches/parts/tx.spice
.include benches/parts/channel.spice
.include benches/parts/clocks.spice
.include tx_pwl.spice

* KLU (about 1.7 times faster here than the default solver) and 1e10 ohm from every node
* to ground (0.25 nA at 2.5 V) for nodes with no DC path.
.option klu rshunt=1e10

* Supplies (bench): the lane's only power sources, measured for energy.
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* Transmitter, channel, bench clocks
xtx txe_p txe_n txo_p txo_n tx
xch txo_p txo_n pad_p pad_n channel
xclk cki_p cki_n ckq_p ckq_n bench_clocks vcm={vcc-0.3}

* The lane: calibration short off, bias on, codes tied to vdd or vss (the logic's
* CMOS levels): boost $BOOST, data clock $CODE_DATA, edge clock $CODE_EDGE, trims $TRIM.
xlane vcc vdd 0 pad_p pad_n cki_p cki_n ckq_p ckq_n 0 vdd $(pins $BOOST 3)
+ $(pins $CODE_DATA 6) $(pins $CODE_EDGE 6)
+ $trims $trims
+ $trims $trims
+ de0 de1 de2 de3 do0 do1 do2 do3 ee0 ee1 ee2 ee3 eo0 eo1 eo2 eo3
+ wde wdo wee weo lane

* Each CMOS output is loaded by the deserialiser inputs it drives: a stream by one deser8 d
* input (about 9 fF, charge over an edge at typ, docs/notes/deser8-*) and 10 fF of wire; a
* word clock by the ck inputs of its group's four deser8 and 30 fF of wire.
EOF
for n in de0 de1 de2 de3 do0 do1 do2 do3 ee0 ee1 ee2 ee3 eo0 eo1 eo2 eo3; do
  echo "cld_$n $n 0 19f" >> lane_base.cir
done
for n in wde wdo wee weo; do echo "cld_$n $n 0 66f" >> lane_base.cir; done
echo ".control" >> lane_base.cir   # the parts' decks end here

part data "xcb[iqde]|xpi[de]" \
  "vhold_ckd_p ckd_p vss {vcc-0.15};vhold_ckd_n ckd_n vss {vcc-0.15};vhold_cke_p cke_p vss {vcc-0.15};vhold_cke_n cke_n vss {vcc-0.15}"
part clock "xs(de|do|ee|eo)|xm(de|do|ee|eo)|xc(de|do|ee|eo)[0-3]|xcw(de|do|ee|eo)" ""
# clock-path nets from part "clock", every other net from part "data"
awk 'FNR == 1 { f++ }
     $2 == "=" && $1 ~ /^xlane\./ && $1 !~ /[#(]/ {
       clk = ($1 ~ /^xlane\.(xcb[iqde]|xpi[de])\./ || $1 ~ /^xlane\.(ci|cq|pd|pe|ckd|cke)_[pn]$/)
       if ((f == 1) == clk) v[$1] = $3 }
     END { n = 0; for (k in v) { printf "%s v(%s)=%s", (n % 8 ? "" : (n ? "\n" : "") ".nodeset"), k, v[k]; n++ }
           print ""; if (n < 100) exit 1 }' part_clock.txt part_data.txt > nodeset.spice \
  || { echo "lane: too few nodes from the parts' operating points" >&2; exit 1; }
{ sed '/^\.control/,$d' lane_base.cir; echo ".include nodeset.spice"; } > lane.cir
cat >> lane.cir <<EOF

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 1p $TSTOP 0 2p
linearize v(de0) v(de1) v(de2) v(de3) v(do0) v(do1) v(do2) v(do3) v(wde) v(wdo) v(xlane.ctl_p) v(xlane.ctl_n) i(vcc) i(vdd)
wrdata lane.txt v(de0) v(de1) v(de2) v(de3) v(do0) v(do1) v(do2) v(do3) v(wde) v(wdo) v(xlane.ctl_p) v(xlane.ctl_n) i(vcc) i(vdd)
.endc
.end
EOF

# The deserialiser bench runs beside the lane for its share of the energy, over 4 words
# (512 bits) instead of its own 16 to save time; its energy per bit is a steady figure.
mkdir -p deser
( cd "$root"; rc=0; DESER_WORDS=4 SIGNOFF_DIR=$dir/deser bash benches/deser/run.sh > "$dir/deser/figures.txt" \
    2> "$dir/deser/stderr.txt" || rc=$?; echo $rc > "$dir/deser/rc" ) &
deser_pid=$!

TIMEFORMAT='%U %S'
{ time ngspice -b lane.cir > lane.log 2>&1; } 2> cpu.txt || {
  echo "lane: ngspice failed at ${SIGNOFF_CORNER:-?}; see $dir/lane.log" >&2; tail -20 lane.log >&2; wait $deser_pid || true; exit 1; }
grep -qiE '^(error|.*fatal)' lane.log && { echo "lane: ngspice reported an error; see $dir/lane.log" >&2; exit 1; }
[ -s lane.txt ] || { echo "lane: ngspice wrote no waveforms" >&2; exit 1; }

th=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
"$meas" bits --wave lane.txt --sent sent.txt --ui "$UI" --t0 "$T0" --settle "$SETTLE" \
  --threshold "$th" --clock 'v(wde)' --data 'v(de0),v(de1),v(de2),v(de3)' \
  --clock 'v(wdo)' --data 'v(do0),v(do1),v(do2),v(do3)' --positions 8 --max-latency 128 > bits.txt
"$meas" eye --wave lane.txt --p 'v(xlane.ctl_p)' --n 'v(xlane.ctl_n)' --sent sent.txt \
  --ui "$UI" --t0 "$T0" --from "$EYE_FROM" --to "$TSTOP" --max-latency 64 --csv eye.csv > eye.txt
"$meas" energy --wave lane.txt --from "$SETTLE" --to "$TSTOP" --rate 16e9 \
  --supply "i(vcc):$vcc" --supply "i(vdd):$vdd" > energy.txt

wait $deser_pid || true
rc=$(cat deser/rc)
[ "$rc" = 0 ] || { echo "lane: the deserialiser bench failed ($rc); see $dir/deser" >&2; cat deser/stderr.txt >&2; exit 1; }

fig() { awk -v k="$1" '$1 == k && $2 == "=" { print $3; n++ } END { if (n != 1) exit 1 }' "$2" \
  || { echo "lane: no single '$1' in $2" >&2; exit 1; }; }
errors=$(fig bit_errors bits.txt); bits=$(fig bits bits.txt)
e_lane=$(fig energy_pj_per_bit energy.txt); p_lane=$(fig power_mw energy.txt)
e_deser=$(fig deser_energy_pj_per_bit deser/figures.txt)
height=$(fig eye_height_mv eye.txt); width=$(fig eye_width_ui eye.txt)
latency=$(fig eye_latency_ui eye.txt); phase=$(fig eye_phase_ui eye.txt)
read -r cu cs < cpu.txt

echo "prbs_errors = $errors"
echo "prbs_bits = $bits"
echo "eye_height_mv = $height"
echo "eye_width_ui = $width"
awk -v a="$e_lane" -v b="$e_deser" 'BEGIN { printf "energy_pj_per_bit = %.4f\n", a + b }'
awk -v u="$cu" -v s="$cs" -v t="$TSTOP" -v ui="$UI" 'BEGIN { printf "cpu_s_per_bit = %.4f\n", (u + s) / (t / ui) }'
echo "lane_power_mw = $p_lane"
echo "lane_energy_pj_per_bit = $e_lane"
echo "deser_energy_pj_per_bit = $e_deser"
echo "eye_latency_ui = $latency"
echo "eye_phase_ui = $phase"
grep -E '^(latency|errors)_[0-9]+ = ' bits.txt | sed 's/^/stream_/'
}

main "$@"
exit
