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
#   cpu_s_per_bit      CPU seconds of the lane's two ngspice runs per simulated bit (the bit
#                      times of both runs' simulated spans, settling included)
# and a few more figures that no row judges (lane_power_mw, deser_energy_pj_per_bit,
# cpu_s_per_bit_run: the clocked run alone over its own span, the eye's latency and phase,
# each stream's latency, and settle_power_change_pct: the lane's power over the first 2 ns
# of the compared window against its last 2 ns, which shows whether the lane had settled). It exits non-zero when a simulation fails, the
# operating point was not found as described below, or a figure can't be measured.
#
# Fixed codes. The interpolator and trim codes are fixed here, not trained: the logic
# that trains them on the model comes later and replaces them. They are chosen in one
# place, the block "Codes" in main() below. How they were chosen:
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
#
# Operating point and start-up (docs/notes/lane-power-down-start.md). The lane's DC
# operating point is solved in its power-down state: the bias block's en held low, so
# every ibias port carries no current, no CML latch can regenerate and the DC solution is
# unique; the dividers' reset rst is held high; the bench clocks stand still at their
# common mode and the transmitter idles at its common mode (so the operating point also
# charges the channel's AC-coupling capacitors). ngspice finds that state by its own
# Newton iteration and gmin stepping, with no .nodeset and no per-corner setting. Then en
# rises and the lane settles with the clocks still (run "settle"); from the settled state
# the clocks start, the data arrive, the reset falls, and the bits are compared (run
# "run"). The block "Start-up timing" below gives the times and their reasons.
set -euo pipefail

# The whole bench is one function, read in full before it runs, so that an edit of this
# file during a run can't change what the running bench does (bash reads a script as it
# goes).
main() {

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}"
meas=$root/build/bin/obrix-meas
[ -x "$meas" ] || { echo "lane: $meas is not built (make tools)" >&2; exit 2; }

# ---- Codes: the one place where the bench chooses them (see the header) ----
CODE_DATA=${OBRIX_CODE_DATA:-18}
CODE_EDGE=$(( (CODE_DATA + 16) % 64 ))
TRIM=32
BOOST=${OBRIX_BOOST:-7}

# ---- Start-up timing (16 Gb/s: UI 62.5 ps) ----
# The lane is simulated in two ngspice runs, one start-up split where nothing moves:
#   run "settle": the power-down operating point (en low, rst high, clocks still at their
#       common mode, transmitter idle), then en rises at T_EN and the lane settles, with the
#       clocks still, for T_SET. Nothing in the lane moves faster than the bias block's loop
#       and the blocks' mirror lines (time constants of nanoseconds), so this run's largest
#       step is TMAX_SETTLE. Its last time point (every node) is kept.
#   run "run": the same deck with en high from the start; its operating point is solved
#       with the settle run's last node voltages as .nodeset, so Newton starts on the
#       settled lane and converges to it (the bench checks that the two runs' vcc currents
#       agree to 1 %); then the clocks start, the data arrive and the reset falls, with the
#       edge-limited TMAX. .nodeset only sets where Newton starts.
# Measured settling after en rises (docs/notes/lane-power-down-start.md, the runs it names):
# the bias block's gate line falls from vdd before its outputs conduct, then every block's
# mirror line charges from its 100 uA; the lane's vcc current came within 1 % of its final
# value 38 ns after en at typ and 48 ns at slow_cold with the working cells of that day, and
# much later (over 150 ns) with the committed bias block, whose start-up is slower. T_SET
# is 80 ns: the slowest of these that settles (48 ns, slow_cold) and a margin for the
# samplers' line, the last to settle; the check settle_power_change_pct below shows
# whether the lane had settled.
#   DIV_SETTLE   9.5 ns: while rst is high every latch of the demultiplexers is unbiased (its
#                tail gate line empty); after the release that line fills from the block's
#                ibias line, and the lane's vcc current rose from 71 mA to within 1 % of its
#                final 89.9 mA 9.3 ns after the release (typ, build/h5/lane_typ_0845); the words
#                were right from 2.5 ns after the release, not yet at 1.5 ns (2 of 272 bits).
# In the run "run" (its own time base, 0 = the end of the settle run):
#   T0      0.2 ns: the transmitter's first bit; the channel delays it by 2.02 ns.
#   T_CLK   T0 + 2 ns: the bench clocks start as the data reach the pads; every clock pair
#           starts balanced at the temperature it runs at.
#   T_RST   T_CLK + 0.5 ns: the dividers' reset falls when the clock buffers and
#           interpolators give full swing (four clock periods).
#   SETTLE  T_RST + DIV_SETTLE + 1 ns: bits (and energy) are compared from here, two words
#           after the demultiplexers settled.
#   EYE_FROM  T0 + 4 ns: the eye at the CTLE output is read from one channel delay plus 2 ns
#           (the channel's and equaliser's memory) after the first bit left.
UI=62.5e-12
T_EN=0.1e-9
T_SET=${OBRIX_T_SET:-80e-9}
DIV_SETTLE=9.5e-9
T0=0.2e-9
T_CLK=$(awk -v t="$T0" 'BEGIN { printf "%.6g", t + 2.0e-9 }')
T_RST=$(awk -v c="$T_CLK" 'BEGIN { printf "%.6g", c + 0.5e-9 }')
SETTLE=$(awk -v r="$T_RST" -v d="$DIV_SETTLE" 'BEGIN { printf "%.6g", r + d + 1.0e-9 }')
EYE_FROM=$(awk -v t="$T0" 'BEGIN { printf "%.6g", t + 4.0e-9 }')
# The compared window: 17 ns after SETTLE gives 34 words on each of the eight data
# streams, 272 bits (the row wants 254 or more). OBRIX_WINDOW shortens it for the code scan
# only (signoff does not set it).
WINDOW=${OBRIX_WINDOW:-17e-9}
TSTOP=$(awk -v s="$SETTLE" -v w="$WINDOW" 'BEGIN { printf "%.6g", s + w }')
NBITS=$(awk -v t="$TSTOP" -v u="$UI" -v t0="$T0" 'BEGIN { printf "%d", (t - t0) / u + 16 }')

# ---- Time step ----
# TMAX: the largest step ngspice may take while the lane runs, 5 ps, a quarter of the
# transmitter's 20 ps (0 to 100 %) edges, whose corners are break points that the steps
# land on; inside and between them ngspice's truncation-error control (reltol 1e-3, the
# default, kept) takes smaller steps wherever the circuit's own edges need them. At 10 ps
# the run stopped at typ 0.2 ns after the clocks started ("Timestep too small" in an
# npn13G2 of a converter, after "The temperature limiting function received NaN"), which
# the same deck passed at 5 ps (build/h5/r2test_5e-12). The bench
# clocks are sinusoids (no corners, benches/parts/clocks.spice), so their steps too come
# from the error control. TMAX_SETTLE: 100 ps while the lane settles with the clocks still.
# TSTEP sets only the grid of the written waveforms (linearize), on which the bit and eye
# measurements read crossings.
TSTEP=1e-12
TMAX=${OBRIX_TMAX:-5e-12}
TMAX_SETTLE=100e-12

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

trims=$(pins $TRIM 6)
# deck MODE: the lane deck of one run ("settle" or "run"), without its .control
deck() {
  local mode=$1 en rst ck
  if [ "$mode" = settle ]; then
    en="pwl(0 0 $T_EN 0 $(awk -v t="$T_EN" 'BEGIN { print t + 100e-12 }') {vdd})"
    rst="{vdd}"; ck=1
  else
    en="{vdd}"
    rst="pwl(0 {vdd} $T_RST {vdd} $(awk -v t="$T_RST" 'BEGIN { print t + 100e-12 }') 0)"; ck=$T_CLK
  fi
  cat <<EOF
* Obrix lane bench, corner ${SIGNOFF_CORNER:-?}${SIGNOFF_SEED:+ seed $SIGNOFF_SEED}, run "$mode": PRBS7 through the channel, pad to CMOS outputs
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include levels/lane.spice
.include benches/parts/tx.spice
.include benches/parts/channel.spice
.include benches/parts/clocks.spice
EOF
  if [ "$mode" = run ]; then echo ".include tx_pwl.spice"; echo ".include settled.spice"
  else printf 'vtx_p txe_p 0 0\nvtx_n txe_n 0 0\n'; fi
  cat <<EOF

* KLU (about 1.7 times faster here than the default solver) and 1e10 ohm from every node
* to ground (0.25 nA at 2.5 V).
.option klu rshunt=1e10

* Supplies (bench): the lane's only power sources, measured for energy.
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* The logic's two start-up signals (CMOS at vdd, 100 ohm of driver, 100 ps edges). Run
* "settle": en low through the operating point, rising at $T_EN, rst high. Run "run": en
* high, rst high through the operating point, falling at $T_RST.
ven en_s 0 $en
ren en_s en 100
vrst rst_s 0 $rst
rrst rst_s rst 100

* Transmitter (idle in the run "settle"), channel, bench clocks (sinusoids, still at their
* common mode until tstart; in the run "settle" they do not start)
xtx txe_p txe_n txo_p txo_n tx
xch txo_p txo_n pad_p pad_n channel
xclk cki_p cki_n ckq_p ckq_n bench_clocks_sine vcm={vcc-0.3} tstart=$ck

* The lane: calibration short off, codes tied to vdd or vss (the logic's CMOS levels):
* boost $BOOST, data clock $CODE_DATA, edge clock $CODE_EDGE, trims $TRIM.
xlane vcc vdd 0 pad_p pad_n cki_p cki_n ckq_p ckq_n 0 en rst $(pins $BOOST 3)
+ $(pins $CODE_DATA 6) $(pins $CODE_EDGE 6)
+ $trims $trims
+ $trims $trims
+ de0 de1 de2 de3 do0 do1 do2 do3 ee0 ee1 ee2 ee3 eo0 eo1 eo2 eo3
+ wde wdo wee weo lane

* Each CMOS output is loaded by the deserialiser inputs it drives: a stream by one deser8 d
* input (about 9 fF, charge over an edge at typ, docs/notes/deser8-*) and 10 fF of wire; a
* word clock by the ck inputs of its group's four deser8 and 30 fF of wire.
EOF
  for n in de0 de1 de2 de3 do0 do1 do2 do3 ee0 ee1 ee2 ee3 eo0 eo1 eo2 eo3; do echo "cld_$n $n 0 19f"; done
  for n in wde wdo wee weo; do echo "cld_$n $n 0 66f"; done
}

# Run "settle": every node kept, but only over its last 50 ps (tstart); its last point
# becomes the .nodeset of the run "run".
{ deck settle; cat <<EOF

.control
set filetype=ascii
option numdgt=10
tran $TMAX_SETTLE $T_SET $(awk -v t="$T_SET" 'BEGIN { print t - 50e-12 }') $TMAX_SETTLE
write settled.raw
.endc
.end
EOF
} > settle.cir

# Run "run": only the vectors that the measurements below read are kept (ngspice otherwise
# keeps every node's waveform of the whole lane in memory): the eight data streams and their
# two word clocks (bits), the CTLE output (eye), the two supply currents (energy).
vecs="v(de0) v(de1) v(de2) v(de3) v(do0) v(do1) v(do2) v(do3) v(wde) v(wdo) v(xlane.ctl_p) v(xlane.ctl_n) i(vcc) i(vdd)"
{ deck run; cat <<EOF

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save $vecs
tran $TSTEP $TSTOP 0 $TMAX
linearize $vecs
wrdata lane.txt $vecs
.endc
.end
EOF
} > lane.cir

# The deserialiser bench runs beside the lane for its share of the energy, over 4 words
# (512 bits) instead of its own 16 to save time; its energy per bit is a steady figure.
mkdir -p deser
( cd "$root"; rc=0; DESER_WORDS=4 SIGNOFF_DIR=$dir/deser bash benches/deser/run.sh > "$dir/deser/figures.txt" \
    2> "$dir/deser/stderr.txt" || rc=$?; echo $rc > "$dir/deser/rc" ) &
deser_pid=$!

# spice DECK LOG: run one deck and check its log; its CPU seconds go to a line of cpu.txt
TIMEFORMAT='%U %S'
spice() {
  { time ngspice -b "$1" > "$2" 2>&1; } 2>> cpu.txt || {
    echo "lane: ngspice failed at ${SIGNOFF_CORNER:-?} ($1); see $dir/$2" >&2; tail -20 "$2" >&2
    wait $deser_pid || true; exit 1; }
  if grep -qiE '^(error|.*fatal)' "$2"; then echo "lane: ngspice reported an error; see $dir/$2" >&2; exit 1; fi
  # The operating point must be found by Newton's iteration (with ngspice's gmin or source
  # stepping), never by the transient-operating-point fallback, which would start the run
  # from another state.
  if grep -qi 'transient op' "$2"; then
    echo "lane: the operating point of $1 was not found (ngspice fell back to the transient operating point); see $dir/$2" >&2; exit 1; fi
}
: > cpu.txt
spice settle.cir settle.log
# The settle run's last time point as .nodeset lines, and its vcc current
# (benches/lane/settled.awk; tests: benches/lane/test_settled.sh).
awk -v want=nodeset -v min=100 -f "$root/benches/lane/settled.awk" settled.raw > settled.spice \
  || { echo "lane: no settled state from the settle run; see $dir/settle.log" >&2; exit 1; }
ivcc_settled=$(awk -v want='i(vcc)' -f "$root/benches/lane/settled.awk" settled.raw) \
  || { echo "lane: no vcc current in settled.raw" >&2; exit 1; }
spice lane.cir lane.log
[ -s lane.txt ] || { echo "lane: ngspice wrote no waveforms" >&2; exit 1; }
# The run "run" must start where the settle run ended: its vcc current at t = 0 within 1 %.
ivcc_run0=$(awk 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == "i(vcc)") c = i; next }
  NR == 2 { print $c; exit }' lane.txt)
awk -v a="$ivcc_settled" -v b="$ivcc_run0" 'BEGIN { d = (a - b) / a; if (d < 0) d = -d; exit !(d <= 0.01) }' || {
  echo "lane: the run did not start from the settled lane: vcc current $ivcc_run0 A at its start against $ivcc_settled A at the end of the settle run" >&2; exit 1; }

th=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
"$meas" bits --wave lane.txt --sent sent.txt --ui "$UI" --t0 "$T0" --settle "$SETTLE" \
  --threshold "$th" --clock 'v(wde)' --data 'v(de0),v(de1),v(de2),v(de3)' \
  --clock 'v(wdo)' --data 'v(do0),v(do1),v(do2),v(do3)' --positions 8 --max-latency 128 > bits.txt
"$meas" eye --wave lane.txt --p 'v(xlane.ctl_p)' --n 'v(xlane.ctl_n)' --sent sent.txt \
  --ui "$UI" --t0 "$T0" --from "$EYE_FROM" --to "$TSTOP" --max-latency 64 --csv eye.csv > eye.txt
"$meas" energy --wave lane.txt --from "$SETTLE" --to "$TSTOP" --rate 16e9 \
  --supply "i(vcc):$vcc" --supply "i(vdd):$vdd" > energy.txt
"$meas" energy --wave lane.txt --from "$SETTLE" --to "$(awk -v s="$SETTLE" 'BEGIN { print s + 2e-9 }')" \
  --rate 16e9 --supply "i(vcc):$vcc" --supply "i(vdd):$vdd" > energy_first.txt
"$meas" energy --wave lane.txt --from "$(awk -v s="$TSTOP" 'BEGIN { print s - 2e-9 }')" --to "$TSTOP" \
  --rate 16e9 --supply "i(vcc):$vcc" --supply "i(vdd):$vdd" > energy_last.txt

wait $deser_pid || true
rc=$(cat deser/rc)
[ "$rc" = 0 ] || { echo "lane: the deserialiser bench failed ($rc); see $dir/deser" >&2; cat deser/stderr.txt >&2; exit 1; }

fig() { awk -v k="$1" '$1 == k && $2 == "=" { print $3; n++ } END { if (n != 1) exit 1 }' "$2" \
  || { echo "lane: no single '$1' in $2" >&2; exit 1; }; }
errors=$(fig bit_errors bits.txt); bits=$(fig bits bits.txt)
e_lane=$(fig energy_pj_per_bit energy.txt); p_lane=$(fig power_mw energy.txt)
p_first=$(fig power_mw energy_first.txt); p_last=$(fig power_mw energy_last.txt)
e_deser=$(fig deser_energy_pj_per_bit deser/figures.txt)
height=$(fig eye_height_mv eye.txt); width=$(fig eye_width_ui eye.txt)
latency=$(fig eye_latency_ui eye.txt); phase=$(fig eye_phase_ui eye.txt)
cpu=$(awk '{ s += $1 + $2 } END { if (NR != 2) exit 1; print s }' cpu.txt) || { echo "lane: cpu.txt lacks a run" >&2; exit 1; }

echo "prbs_errors = $errors"
echo "prbs_bits = $bits"
echo "eye_height_mv = $height"
echo "eye_width_ui = $width"
awk -v a="$e_lane" -v b="$e_deser" 'BEGIN { printf "energy_pj_per_bit = %.4f\n", a + b }'
# CPU seconds of both runs over the bit times of both runs' simulated spans
awk -v c="$cpu" -v a="$T_SET" -v t="$TSTOP" -v ui="$UI" 'BEGIN { printf "cpu_s_per_bit = %.4f\n", c / ((a + t) / ui) }'
# and the run "run" alone over its own span (the clocked part, without the settling)
awk -v c="$(awk 'NR == 2 { print $1 + $2 }' cpu.txt)" -v t="$TSTOP" -v ui="$UI" 'BEGIN { printf "cpu_s_per_bit_run = %.4f\n", c / (t / ui) }'
echo "lane_power_mw = $p_lane"
echo "lane_energy_pj_per_bit = $e_lane"
echo "deser_energy_pj_per_bit = $e_deser"
awk -v a="$p_first" -v b="$p_last" 'BEGIN { printf "settle_power_change_pct = %.3f\n", 100 * (a - b) / b }'
echo "eye_latency_ui = $latency"
echo "eye_phase_ui = $phase"
grep -E '^(latency|errors)_[0-9]+ = ' bits.txt | sed 's/^/stream_/'
}

main "$@"
exit
