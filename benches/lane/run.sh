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
#   energy_pj_per_bit  (typ only, the energy row's corner; not for its mismatch samples)
#                      lane supplies (vcc and vdd, clock
#                      buffers included) over the energy's window (E_FROM below), per 16 Gb/s bit, plus the
#                      deserialiser bench's share, which this script runs too at typ
#   edge_errors, edge_bits   the eight edge streams compared where the two sent bits around
#                      an edge are equal (the edge sample is determined there)
#   device_overstress  devices over a device limit in any state (obrix-meas stress names each
#                      limit's source), each counted once; and by state (below, "Device stress"):
#                      device_overstress_powerdown (the power-down state),
#                      device_overstress_startup (en rising and rst falling together, the
#                      clocks and data starting, the currents coming up, the dividers
#                      starting) and device_overstress_run (the compared window); every device
#                      over is listed with its figure in stress_worst.txt
#   margin_error_pct   100 |model - lane| / lane of the data samplers' sampling margin (below;
#                      obrix-meas margin-error). A lane margin at or below 0 (a wrong
#                      decision) has no share to take: the bench then prints no
#                      margin_error_pct (so its row has no value and fails at that corner),
#                      says so on stderr and prints the other figures
#   cpu_s_per_bit      CPU seconds of the lane's ngspice runs per simulated bit time (the bit
#                      times of all runs' simulated spans)
# and a few more figures that no row judges (lane_power_mw, deser_energy_pj_per_bit,
# energy_from_s and energy_to_s: the energy's window on the run's time base,
# settled_max_dv_mv: the largest difference of a node voltage between the power-down run's
# last point and the clocked run's start (below, "Start-up timing"), cpu_s_per_bit_run: the clocked run alone over its own span, lane_margin_mv and
# model_margin_mv, the trained codes, each stream's latency, and settle_power_change_pct:
# the lane's power over the first 2 ns of the energy's window against its last 2 ns, which
# shows whether the lane had settled), and, with trained codes, the time base's checks:
#   clock_phase_error_ui   the data clock's rising crossings (ckd = v(xlane.ckd_p) -
#                      v(xlane.ckd_n)) over the compared window, mod 2 UI on the
#                      transmitter's axis, against the model's prediction at the trained
#                      data code, clk_t0_s + pi_delay_s[code] from the parameter file the
#                      model trained on; in UI, wrapped to [-1, 1), positive when the lane's
#                      clock is later (obrix-meas clockphase; clock_phase_lane_ui and
#                      clock_phase_model_ui are the two phases in [0, 2) UI)
#   sample_offset_ui   the lane's sampling instants (the data clock's crossings, both
#                      samplers) less the eye's best phase at the CTLE output (obrix-meas eye,
#                      the same alignment as the margin's), in UI, mean over the compared
#                      window, positive when the samplers decide late (obrix-meas margin;
#                      sample_offset_even_ui and _odd_ui for each sampler)
#   eye_latency_ui, eye_best_phase_ui   the eye's alignment on the transmitter's bit grid:
#                      bit n's best sampling instant is T0 + (n + latency + phase) UI; not a
#                      phase against the data clock.
# It exits non-zero when a simulation fails (every deck runs once, with the settings fixed
# below, the same at every corner and sample: a deck that ngspice stops or that reports an
# error fails the bench, its log kept as it is), the operating point was not found as
# described below, the logic's calibration fails on the model, or a figure can't be measured.
#
# Arguments, for the make targets' own scripts only (signoff passes none, and the bench
# refuses any OBRIX_ variable in its environment, benches/common/no_env.sh):
#   --code-data N   fix the data clock's code (the edge code N + 16, every trim 32) instead
#                   of training on the model (make code-scan, make hmargin-lane's scan, make
#                   power-blocks)
#   --boost N       the boost code with --code-data (default 7)
#   --window S      the compared window in seconds (default 17e-9; the scans shorten it)
#   --lane-level F  the lane level to include in place of levels/lane.spice (an absolute path:
#                   benches/lane/power_blocks.sh's copy with a 0 V source in every block's
#                   supply pin)
#   --save "V..."   more vectors for the run "run" to keep and write to lane.txt
#   --solver S      klu or sparse for every run (default klu; sparse for that copy, whose 70
#                   0 V sources slowed KLU's settle run 17 times: over 392 CPU s for its first
#                   10 ns against 23 s without them, under the sparse solver 37 s)
#   --no-deser      no deserialiser bench before the typ run (no energy_pj_per_bit then; the
#                   margin scan's runs, so that each is one process)
#
# Codes. The lane runs with the codes that its logic finds on the model ("Training" in
# main() below): the model (model/, around the Verilated logic) runs on the parameter file of
# this corner, model/params/CORNER.params (typ for a mismatch sample), whose sequencer trims
# the four samplers by binary search with the input shorted and whose loop trains the data and
# edge interpolator codes; the boost code is the register's (7, the top code, for the
# channel's 15 dB at 8 GHz). That file is bench blocks' own parameter file at the corner,
# committed by `make model-params` (benches/blocks/make_params.sh runs bench blocks through
# signoff sim at each corner and copies it); bench blocks, which signoff runs at every corner
# in the same run, prints params_changed_lines, the lines in which its fresh file differs from
# the committed one, and the project's row model_params_current (signoff/obrix.toml) holds it
# to 0. So the model takes its parameters from the block simulations of the same run at the
# same corner, without the lane running them a second time (docs/notes/ci-cost.md). For a
# mismatch sample the samplers' offsets are first measured in this lane's own devices (the
# run "cal"). The
# sampling margin: at the trained codes, the least distance from zero of the CTLE output
# plus each data sampler's residual offset at its trained trim, signed by the sent bit, at
# the data clock's own crossings: the model's prediction (model_margin_mv) against the
# transistor lane's (lane_margin_mv).
# For the recorded code scan (make code-scan, and make hmargin-lane's scan about the trained
# code) and the power breakdown (make power-blocks) only, the arguments --code-data and
# --boost fix the codes instead (every trim 32, the edge code 16 later); signoff passes none. The scan
# chose code 18 at typ before the logic existed (docs/runs/code-scan-typ.md).
#
# Operating point and start-up (docs/notes/lane-power-down-start.md). The lane's DC
# operating point is solved in its power-down state: the bias block's en held low, so
# every ibias port carries no current, no CML latch can regenerate and the DC solution is
# unique; the dividers' reset rst is held high; the bench clocks stand still at their
# common mode and the transmitter idles at its common mode (so the operating point also
# charges the channel's AC-coupling capacitors). ngspice finds that state by its own
# Newton iteration and gmin or source stepping, with no .nodeset and no per-corner setting,
# every npn13G2 starting off (run "pd"); the clocked run after it starts from that state
# with the HBTs of the rule off (settle(), below; docs/notes/hbt-off-rule.md). Then, as the
# logic starts the lane, en rises and rst falls at the same instant, the clocks start and
# the data arrive, the lane's currents come up, and the bits are compared once it has
# settled (run "run"). The block "Start-up timing" below gives the times and their reasons.
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../common/no_env.sh"; no_obrix_env lane   # (benches/common/no_env.sh)

# The whole bench is one function, read in full before it runs, so that an edit of this
# file during a run can't change what the running bench does (bash reads a script as it
# goes).
main() {

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}"
ARG_CODE_DATA= ARG_BOOST=7 ARG_WINDOW=17e-9 ARG_LEVEL=levels/lane.spice ARG_SAVE= ARG_SOLVER=klu ARG_DESER=1
while [ $# -gt 0 ]; do
  case $1 in
    --code-data) ARG_CODE_DATA=${2:?lane: --code-data needs a value}; shift 2 ;;
    --boost) ARG_BOOST=${2:?lane: --boost needs a value}; shift 2 ;;
    --window) ARG_WINDOW=${2:?lane: --window needs a value}; shift 2 ;;
    --lane-level) ARG_LEVEL=${2:?lane: --lane-level needs a value}; shift 2 ;;
    --save) ARG_SAVE=${2:?lane: --save needs a value}; shift 2 ;;
    --solver) ARG_SOLVER=${2:?lane: --solver needs a value}; shift 2 ;;
    --no-deser) ARG_DESER=; shift ;;
    *) echo "lane: unknown argument '$1' (benches/lane/run.sh's header lists them)" >&2; exit 2 ;;
  esac
done
[ -z "$ARG_CODE_DATA" ] || [[ "$ARG_CODE_DATA" =~ ^[0-9]+$ ]] && (( ${ARG_CODE_DATA:-0} < 64 )) \
  || { echo "lane: --code-data is 0 to 63, not '$ARG_CODE_DATA'" >&2; exit 2; }
[[ "$ARG_BOOST" =~ ^[0-7]$ ]] || { echo "lane: --boost is 0 to 7, not '$ARG_BOOST'" >&2; exit 2; }
[ "$ARG_BOOST" = 7 ] || [ -n "$ARG_CODE_DATA" ] || { echo "lane: --boost goes with --code-data" >&2; exit 2; }
meas=$root/build/bin/obrix-meas
[ -x "$meas" ] || { echo "lane: $meas is not built (make tools)" >&2; exit 2; }
# the extracted interpolator must come from the GDS that signoff's checks read (its hash card,
# benches/common/netlist_gds.py)
python3 "$root/benches/common/netlist_gds.py" "$SIGNOFF_NETLIST" "$root/build/gds/phase_interp.gds" || exit 1

# ---- Codes: the one place where the bench chooses them (see the header) ----
# The lane runs with the codes that the logic finds on the model ("Training" below): the
# four trims, the data and edge interpolator codes and the boost code. --code-data (with
# --boost) fixes the codes instead, for the recorded code scan and the power breakdown only
# (make code-scan, make power-blocks; every trim then 32); signoff passes neither.
CODE_DATA=$ARG_CODE_DATA
BOOST=$ARG_BOOST
TRIM_DE=32 TRIM_DO=32 TRIM_EE=32 TRIM_EO=32
CODE_EDGE=

# ---- Start-up timing (16 Gb/s: UI 62.5 ps) ----
# The lane starts as its logic starts it (rtl/obrix_ctrl.sv: afe_en_o = rst_ni, div_rst_o =
# !rst_ni): from the power-down state, en rises and rst falls at the same instant, and the
# bench clocks and the transmitter start then too. Two ngspice runs, split where nothing
# moves:
#   run "pd": the power-down operating point (en low, rst high, clocks still at their common
#       mode, transmitter idle), held for T_PD. Its last time point (every node) is kept.
#   run "run": the same deck with en and rst stepping at T_START; its operating point is
#       solved with the "pd" run's last node voltages as .nodeset, so Newton starts on the
#       power-down state and converges to it (the bench checks that the two runs' vcc
#       currents agree to 1 % and every node within SETTLED_MAX_MV); then the whole start-up
#       and the compared window, with the edge-limited TMAX. .nodeset only sets where Newton
#       starts.
# On the run's axis:
#   T_START 0.2 ns (TB_T0): en rises and rst falls (100 ps edges, through the logic driver's
#           100 ohm), the bench clocks start and the transmitter sends its first bit (T0 =
#           T_START; the channel delays it by 2.02 ns). The I clock's sources then cross
#           upwards on multiples of 125 ps from the first bit, as in bench blocks, whose
#           clocks start TB_CLK_AFTER_T0 (16 whole periods) after its first bit: the clock is
#           exactly periodic from its start, so the model's clk_t0_s is this run's phase
#           (benches/parts/timebase.sh); every clock pair starts balanced.
#   SETTLE  T_START + T_WORDS: the data and edge bits, the sampling margins, the eye and the
#           clock's phase are compared from here to the end (TSTOP = SETTLE + WINDOW).
#   T_WORDS 57 ns: the bias block holds the demultiplexers' dividers in reset until its
#           outputs and the blocks' mirror lines have come up, and releases them 34.0 /
#           53.6 / 53.2 / 42.8 ns after en (fast / slow / slow_cold / typ; cells/bias.spice,
#           "Divider reset hold"); the words are compared from BITS_AFTER_RST after the
#           latest of those. The bench reads the release (rst_div's fall through vdd/2,
#           div_release_s) and fails when it comes later than BITS_AFTER_RST before SETTLE.
#   BITS_AFTER_RST  3 ns: with the demultiplexers' tails switched in series the words came
#           right between 1.0 and 1.5 ns after the release (docs/runs/lane-window.md, "After
#           the series tail switch"); 3 ns leaves twice that.
#   E_FROM  SETTLE: the energy (and settle_power_change_pct) from here to the end of the run,
#           the compared window.
source "$root/benches/parts/timebase.sh"
UI=$TB_UI
T_PD=1e-9
T0=$TB_T0
T_START=$T0
T_WORDS=57e-9
BITS_AFTER_RST=3e-9
SETTLE=$(awk -v s="$T_START" -v w="$T_WORDS" 'BEGIN { printf "%.6g", s + w }')
E_FROM=$SETTLE
EYE_FROM=$SETTLE
# The calibration run of a mismatch sample (Training, part 2) keeps its own start: its
# settle run (the power-down operating point, en rising at T_EN with the clocks still, T_SET
# of settling: the lane's vcc current comes within 1 % of its value 43 to 61 ns after en
# rises over the corners, docs/runs/lane-logic-start.md, section 2), then its clocked scan.
T_EN=0.1e-9
T_SET=80e-9
# The compared window: 17 ns after SETTLE gives 34 words on each of the eight data
# streams, 272 bits (the row wants 254 or more). --window shortens it for the code scan
# and the power breakdown only (signoff passes no argument).
WINDOW=$ARG_WINDOW
TSTOP=$(awk -v s="$SETTLE" -v w="$WINDOW" 'BEGIN { printf "%.6g", s + w }')
# the energy's window (the compared window, 17 ns as signoff runs the bench) must hold at least the 2 ns at its
# start and the 2 ns at its end that settle_power_change_pct compares
awk -v e="$E_FROM" -v t="$TSTOP" 'BEGIN { exit !(t - e >= 4e-9) }' \
  || { echo "lane: the energy window from $E_FROM to $TSTOP is shorter than 4 ns" >&2; exit 2; }
NBITS=$(awk -v t="$TSTOP" -v u="$UI" -v t0="$T0" 'BEGIN { printf "%d", (t - t0) / u + 16 }')

# ---- Time step ----
# TMAX: the largest step ngspice may take while the lane runs (its value and its history
# below), against the transmitter's 20 ps (0 to 100 %) edges, whose corners are break points
# that the steps land on; inside and between them ngspice's truncation-error control (reltol
# 1e-3, the default, kept) takes smaller steps wherever the circuit's own edges need them.
# History: at 10 ps the run stopped at typ 0.2 ns after the clocks started ("Timestep too
# small" in an npn13G2 of a converter, after "The temperature limiting function received
# NaN"), which the same deck passed at 5 ps. At 7, 8 and 10 ps the clocked run of the whole
# signoff run on 81672c6 stopped again ("Timestep too small" in xlane.xcweo.xq6, a word-clock
# converter's npn13G2, after the same NaN) 2.5 to 4.2 ns into the run at typ and fast
# (docs/notes/ci-cost.md, attempt 10), and the cap became 5 ps, then 4 ps (below). The bench clocks are sinusoids (no corners, benches/parts/clocks.spice), so their steps too come
# from the error control. TMAX_SETTLE: 100 ps while the lane settles with the clocks still.
# At 400 ps the settle runs of the nominal corners took half the CPU time, but the settle
# runs of both typ mismatch samples stopped ("Timestep too small" at xlane.xsee.xqmd1, 27.9
# and 33.2 ns in) in the whole signoff run on 2d7e371 (docs/notes/ci-cost.md, attempt 11),
# so 100 ps stays.
# TSTEP sets only the grid of the written waveforms (linearize), on which the bit and eye
# measurements read crossings.
# TMAX is 4 ps (since 2026-12-21), for every clocked run at every corner and sample: with the
# demultiplexers' series tail switches every nominal corner and typ sample 2 ran to its end at
# 5 ps in the whole run on efa90c4, but typ sample 1's clocked run stopped at 10.67 ns in
# xlane.xcweo.xq6 (note "lane: every deck runs once, and the fast clocked run's stop"); that
# run's own deck at 4 ps, by hand from its folder, ran to its end, 0 of 272 bits wrong. 4 ps was the step of the
# former second runs, which ended every time (docs/runs/lane-retry-fast.md: 1133 CPU s at fast
# against about 1000 at 5 ps, a tenth more). Above it the stop is not the converter's: the
# device named is the last self-heating npn13G2 in the netlist, wherever the NaN comes from,
# and at 10 ps on a 4 ns cut of the typ run the NaN needed the self-heating of the samplers
# and of the demultiplexers or converters; no load or follower change of the converter moved
# it (note "lane: the clocked run's stop above 4 ps names the last self-heating HBT, not a
# converter at fault"; docs/notes/ci-cost.md, attempt 33).
TSTEP=1e-12
TMAX=4e-12
# SETTLED_MAX_MV: how far a node of the run "run" may start from the power-down run's last
# point (below, after the run): 100 mV. Both are the same DC state, solved once under the
# sparse solver from every HBT off and once under KLU from that solution, so a node that moves
# by more than a few mV shows another solution: a CML latch that flipped moves both outputs by
# its swing (0.2 V and more), a CMOS one by the supply.
SETTLED_MAX_MV=100

# ---- The lane level, the kept vectors and the solver (make power-blocks only; signoff
# passes no argument) ----
# --lane-level: the lane level to include in place of levels/lane.spice; --save: more vectors
# that the run "run" keeps and writes to lane.txt (those sources' currents); --solver sparse:
# ngspice's default sparse solver in place of KLU for every run of the bench (the header says
# why that copy needs it).
LANE_LEVEL=$ARG_LEVEL
SAVE_EXTRA=$ARG_SAVE
# The clocked runs (cal, run) use KLU, about 1.7 times faster here than the sparse solver.
# The settle runs use the sparse solver at every corner and sample: with the kit's mismatch
# the power-down operating point failed under KLU in every settle run of both typ samples
# (KLU's solution NaN, then gmin and source stepping failing: the whole runs on 1386952,
# d43ed06 and 6745b2f), and the same decks converged under the sparse solver (note
# "phase_interp: the extracted netlist in the lane, what stops it").
case $ARG_SOLVER in
  klu) SOLVER_OPT=klu SETTLE_SOLVER_OPT=sparse ;; sparse) SOLVER_OPT=sparse SETTLE_SOLVER_OPT=sparse ;;
  *) echo "lane: --solver is klu or sparse, not '$ARG_SOLVER'" >&2; exit 2 ;;
esac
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

# codesrc MODE TARGET: the DC sources of the lane's code and calibration inputs (the logic's
# CMOS levels, vdd for a 1 and 0 for a 0, LSB first), one source a pin, named v<pin>. Every
# run has the same sources, so that its devices draw the same mismatch as the others'
# (ngspice draws follow the deck's elements, not their values). In the run "cal" the
# calibration short is on and the four trims step through the codes of the calibration scan
# (below); otherwise cal is low and every code is the one set in "Codes". A settle run holds
# the codes of the run it settles for (TARGET: cal, with the trims at the scan's first code,
# or run): its last point is the .nodeset of that run, whose operating point must then be
# the settled state itself.
codesrc() {
  local mode=$1 target=$2 i s v code
  lvl() { if (( ($1 >> $2) & 1 )); then echo "{vdd}"; else echo 0; fi; }
  for i in 0 1 2; do echo "vboost$i boost$i 0 dc $(lvl "$BOOST" $i)"; done
  for i in 0 1 2 3 4 5; do echo "vcd$i cd$i 0 dc $(lvl "$CODE_DATA" $i)"; done
  for i in 0 1 2 3 4 5; do echo "vce$i ce$i 0 dc $(lvl "$CODE_EDGE" $i)"; done
  for s in de do ee eo; do
    case $s in de) code=$TRIM_DE ;; do) code=$TRIM_DO ;; ee) code=$TRIM_EE ;; eo) code=$TRIM_EO ;; esac
    [ "$target" = cal ] && code=$CAL_LO
    for i in 0 1 2 3 4 5; do
      if [ "$mode" = cal ]; then
        echo "vt$s$i t$s$i 0 $(awk -v b="$i" -v lo="$CAL_LO" -v hi="$CAL_HI" -v t0="$T_CAL0" -v st="$T_STEP" '
          BEGIN { lv = int(lo / 2 ^ b) % 2; printf "pwl(0 %s", lv ? "{vdd}" : 0
                  for (c = lo + 1; c <= hi; c++) { nv = int(c / 2 ^ b) % 2; if (nv == lv) continue
                    t = t0 + (c - lo) * st; printf " %.6g %s %.6g %s", t, lv ? "{vdd}" : 0, t + 20e-12, nv ? "{vdd}" : 0; lv = nv }
                  print ")" }')"
      else echo "vt$s$i t$s$i 0 dc $(lvl "$code" $i)"; fi
    done
  done
  if [ "$target" = cal ]; then echo "vcal cal 0 dc {vdd}"; else echo "vcal cal 0 dc 0"; fi
}

# deck MODE TARGET: the lane deck of one run ("settle", "cal" or "run"; TARGET: the run
# that a settle run starts, else the mode itself), without its .control. The settle run of
# the run "run" is its power-down run "pd" (en low, rst high, clocks still); that of the run
# "cal" lets the lane settle with en rising at T_EN and the clocks still.
deck() {
  local mode=$1 target=${2:-$1} en rst ck
  local edge_end; edge_end() { awk -v t="$1" 'BEGIN { print t + 100e-12 }'; }
  if [ "$mode" = settle ] && [ "$target" = run ]; then
    en=0; rst="{vdd}"; ck=1
  elif [ "$mode" = settle ]; then
    en="pwl(0 0 $T_EN 0 $(edge_end "$T_EN") {vdd})"
    rst="{vdd}"; ck=1
  elif [ "$mode" = run ]; then
    # the logic's start: en rises and rst falls together at T_START, the clocks start then
    en="pwl(0 0 $T_START 0 $(edge_end "$T_START") {vdd})"
    rst="pwl(0 {vdd} $T_START {vdd} $(edge_end "$T_START") 0)"; ck=$T_START
  else
    # the run "cal" starts from the settled lane (en high): its clocks start at T_CLK_CAL and
    # its reset falls at T_RST_CAL (the calibration scan, below)
    en="{vdd}"
    rst="pwl(0 {vdd} $T_RST_CAL {vdd} $(edge_end "$T_RST_CAL") 0)"; ck=$T_CLK_CAL
  fi
  cat <<EOF
* Obrix lane bench, corner ${SIGNOFF_CORNER:-?}${SIGNOFF_SEED:+ seed $SIGNOFF_SEED}, run "$mode": PRBS7 through the channel, pad to CMOS outputs
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $LANE_LEVEL
.include benches/parts/tx.spice
.include benches/parts/channel.spice
.include benches/parts/clocks.spice
EOF
  if [ "$mode" = run ]; then echo ".include tx_pwl.spice"; else printf 'vtx_p txe_p 0 0\nvtx_n txe_n 0 0\n'; fi
  [ "$mode" = settle ] || echo ".include settled_$mode.spice"
  cat <<EOF

* The solver ($([ "$mode" = settle ] && echo "the settle runs': $SETTLE_SOLVER_OPT" || echo "the clocked runs': $SOLVER_OPT"); benches/lane/run.sh, "Time step") and 1e10 ohm from every
* node to ground (0.25 nA at 2.5 V).
.option $([ "$mode" = settle ] && echo "$SETTLE_SOLVER_OPT" || echo "$SOLVER_OPT") rshunt=1e10

* Supplies (bench): the lane's only power sources, measured for energy.
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* The logic's two start-up signals (CMOS at vdd, 100 ohm of driver, 100 ps edges). Run
* "settle" before "run" (power-down): en low, rst high. Run "run": en low and rst high
* through the operating point, en rising and rst falling together at $T_START. Run "settle"
* before "cal": en low through the operating point, rising at $T_EN, rst high. Run "cal": en
* high, rst high through the operating point, falling at ${T_RST_CAL:-}.
ven en_s 0 $en
ren en_s en 100
vrst rst_s 0 $rst
rrst rst_s rst 100

* Transmitter (idle in the runs "settle" and "cal"), channel, bench clocks (sinusoids, still
* at their common mode until tstart; in the runs "settle" they do not start)
xtx txe_p txe_n txo_p txo_n tx
xch txo_p txo_n pad_p pad_n channel
$(tb_clocks "$ck")

* The lane and its code inputs: boost $BOOST, data clock $CODE_DATA, edge clock $CODE_EDGE,
* trims $TRIM_DE $TRIM_DO $TRIM_EE $TRIM_EO (de do ee eo)$([ "$mode" = cal ] && echo ", here replaced by the calibration scan, with the input shorted" || true).
$(codesrc "$mode" "$target")
xlane vcc vdd 0 pad_p pad_n cki_p cki_n ckq_p ckq_n cal en rst boost0 boost1 boost2
+ cd0 cd1 cd2 cd3 cd4 cd5 ce0 ce1 ce2 ce3 ce4 ce5
+ tde0 tde1 tde2 tde3 tde4 tde5 tdo0 tdo1 tdo2 tdo3 tdo4 tdo5
+ tee0 tee1 tee2 tee3 tee4 tee5 teo0 teo1 teo2 teo3 teo4 teo5
+ de0 de1 de2 de3 do0 do1 do2 do3 ee0 ee1 ee2 ee3 eo0 eo1 eo2 eo3
+ wde wdo wee weo lane

* Each CMOS output is loaded by the deserialiser inputs it drives: a stream by one deser8 d
* input (about 9 fF, charge over an edge at typ, docs/notes/deser8-*) and 10 fF of wire; a
* word clock by the ck inputs of its group's four deser8 and 30 fF of wire. The deser8 of
* 2026-12-21 (its inputs through an inverter each) takes less: d 4.5 fF and ck 1.8 fF at typ
* (note "deser8: shift register's clock cut short at slow_cold by the retimer's clock load"): these loads are the heavier estimate, kept.
EOF
  for n in de0 de1 de2 de3 do0 do1 do2 do3 ee0 ee1 ee2 ee3 eo0 eo1 eo2 eo3; do echo "cld_$n $n 0 19f"; done
  for n in wde wdo wee weo; do echo "cld_$n $n 0 66f"; done
}

# settle TARGET: the run "settle" for the run TARGET (cal or run), with its codes: every vector
# kept over the whole run, from its operating point (the power-down state) on, and written in
# binary to settle_TARGET.raw; its last point becomes the .nodeset of TARGET's deck
# (settled_TARGET.spice, obrix-meas lastpoint), its vcc current the check of TARGET's start,
# and the whole file the stress check of the power-down state (below). For the run "run" it
# is the power-down run "pd", T_PD long; for the run "cal", T_SET of settling.
settle() {
  local target=$1 span=$T_SET
  [ "$target" = run ] && span=$T_PD
  # Newton's start (benches/common/hbt_off.awk, its header and docs/notes/hbt-off-rule.md).
  # The power-down operating point has no .nodeset: every npn13G2 starts off (mode all), where
  # ngspice's own start (every HBT at Vbe = tVcrit, 0.86 to 1.14 V) failed every method with the
  # kit's mismatch. The device list comes from a parse of the deck alone (`listing e`; ngspice
  # ends non-zero without an analysis, the listing is checked), as for the stress check below.
  { deck settle "$target"; printf '\n.control\nlisting e > settle_%s.devices\n.endc\n.end\n' "$target"; } > "list_$target.cir"
  ngspice -b "list_$target.cir" > "list_$target.log" 2>&1 || true
  awk -v mode=all -f "$root/benches/common/hbt_off.awk" "settle_$target.devices" > "settle_$target.hbt_off" 2> "settle_$target.hbt_off.log" \
    || { echo "lane: no device list of the settle deck; see $dir/list_$target.log" >&2; cat "settle_$target.hbt_off.log" >&2; exit 1; }
  { deck settle "$target"; cat <<EOF

.control
$(cat "settle_$target.hbt_off")
set filetype=binary
tran $TMAX_SETTLE $span 0 $TMAX_SETTLE
write settle_$target.raw
.endc
.end
EOF
  } > "settle_$target.cir"
  spice "settle_$target.cir" "settle_$target.log"
  # (obrix-meas lastpoint, tools/meas/settled.hpp; tests: tests/meas/test_settled.cpp)
  "$meas" lastpoint --raw "settle_$target.raw" --nodeset "settled_$target.spice" --min 100 > "settled_$target.txt" \
    || { echo "lane: no settled state from the settle run; see $dir/settle_$target.log" >&2; exit 1; }
  ivcc_settled=$("$meas" lastpoint --raw "settle_$target.raw" --value 'i(vcc)' | awk '$1 == "value" { print $3 }') \
    && [ -n "$ivcc_settled" ] || { echo "lane: no vcc current in settle_$target.raw" >&2; exit 1; }
  # TARGET's operating point starts from this .nodeset: the HBTs whose settled Vbe is below
  # their tVcrit start off (the rule, mode rule), in a .control section of its own at the end
  # of settled_TARGET.spice, which TARGET's deck includes before its own .control section
  # (ngspice runs a deck's .control sections in order: the flags are set before the analysis).
  awk -v mode=rule -v header="$SIGNOFF_HEADER" -f "$root/benches/common/hbt_off.awk" "settle_$target.devices" \
    "settled_$target.spice" > "settled_$target.hbt_off" 2> "settled_$target.hbt_off.log" \
    || { echo "lane: no HBT start for the run $target:" >&2; cat "settled_$target.hbt_off.log" >&2; exit 1; }
  { echo "* npn13G2 started off where the settled Vbe is below tVcrit ($(cat "settled_$target.hbt_off.log"))"
    echo ".control"; cat "settled_$target.hbt_off"; echo ".endc"; } >> "settled_$target.spice"
}

# Run "run": only the vectors that the measurements below read are kept (ngspice otherwise
# keeps every node's waveform of the whole lane in memory): the eight data streams and their
# two word clocks (bits), the eight edge streams and theirs (edge bits), the CTLE output
# (eye, margin), the data clock at the samplers (margin), the two supply currents (energy).
vecs="v(de0) v(de1) v(de2) v(de3) v(do0) v(do1) v(do2) v(do3) v(wde) v(wdo)"
vecs+=" v(ee0) v(ee1) v(ee2) v(ee3) v(eo0) v(eo1) v(eo2) v(eo3) v(wee) v(weo)"
vecs+=" v(xlane.ctl_p) v(xlane.ctl_n) v(xlane.ckd_p) v(xlane.ckd_n) v(xlane.rst_div) i(vcc) i(vdd)"
[ -z "$SAVE_EXTRA" ] || vecs+=" $SAVE_EXTRA"

# The deserialiser bench runs before the lane at typ for its share of the energy (the energy
# row is the typical corner's), over 4 words (512 bits) instead of its own 16 to save time;
# its energy per bit is a steady figure. Not for a mismatch sample: the energy row is the
# nominal typical run's, and the deserialiser bench draws no mismatch of the lane's. It runs
# to its end before the lane's first deck, and the model's training after it, so that this
# bench runs one process at a time (signoff runs the benches side by side, one a core).
deser_ran=
# --no-deser leaves it out (no energy_pj_per_bit then), for the margin scan at fixed codes
# only (benches/lane/hmargin_scan.sh, so that its lane runs are one process each); signoff
# passes no argument.
if [ "${SIGNOFF_CORNER:-}" = typ ] && [ -n "$ARG_DESER" ] && ! grep -q '_mismatch' "$SIGNOFF_HEADER"; then
  mkdir -p deser
  ( cd "$root"; rc=0; SIGNOFF_DIR=$dir/deser bash benches/deser/run.sh --words 4 > "$dir/deser/figures.txt" \
      2> "$dir/deser/stderr.txt" || rc=$?; echo $rc > "$dir/deser/rc" )
  deser_ran=1
fi

# ---- Training, part 1: the model on this corner's parameter file ----
# model/params/CORNER.params (the header says how it is made and checked): copied into the
# run folder as model.params, so that the run keeps what it trained on, then the model, whose
# logic calibrates the samplers and trains the loop (its codes in model.txt). About 40 CPU s.
train=1; [ -n "$CODE_DATA" ] && train=
if [ -n "$train" ]; then
  params_src=$root/model/params/${SIGNOFF_CORNER:?}.params
  [ -s "$params_src" ] || { echo "lane: no parameter file $params_src for corner $SIGNOFF_CORNER (make model-params)" >&2; exit 2; }
  cp "$params_src" model.params
  ( rc=0; "$root/build/bin/obrix-model" run --params model.params > model.txt 2> model.err || rc=$?; echo $rc > model.rc )
fi

# spice DECK LOG: run one deck and check its log; its CPU seconds go to a line of cpu.txt
TIMEFORMAT='%U %S'
# NG_ERR: the lines of an ngspice log that show a failed run, as bench blocks and bench pi
# read them: an error or fatal line, a stopped transient ("Timestep too small", "simulation(s)
# aborted"); a failure prints every such line as ngspice wrote it (the first 20)
NG_ERR='^(error|.*fatal)|timestep too small|simulation\(s\) aborted'
spice() {
  { time ngspice -b "$1" > "$2" 2>&1; } 2>> cpu.txt || {
    echo "lane: ngspice failed at ${SIGNOFF_CORNER:-?} ($1); see $dir/$2; its error lines:" >&2
    grep -iE "$NG_ERR" "$2" | head -20 >&2 || true
    echo "lane: the last lines of $2:" >&2; tail -20 "$2" >&2
    exit 1; }
  spice_checks "$1" "$2"
}
# spice_checks DECK LOG: the checks of an ended run's log
spice_checks() {
  if grep -qiE "$NG_ERR" "$2"; then
    echo "lane: ngspice reported an error in $1; see $dir/$2; its error lines:" >&2
    grep -iE "$NG_ERR" "$2" | head -20 >&2; exit 1; fi
  # The operating point must be found by Newton's iteration (with ngspice's gmin or source
  # stepping), never by the transient-operating-point fallback, which would start the run
  # from another state.
  if grep -qi 'transient op' "$2"; then
    echo "lane: the operating point of $1 was not found (ngspice fell back to the transient operating point); see $dir/$2; its lines:" >&2
    grep -i 'transient op' "$2" | head -20 >&2; exit 1; fi
}
: > cpu.txt

# mfig FILE NAME: the single value of NAME in a figures file
mfig() { awk -v k="$2" '$1 == k && $2 == "=" { print $3; n++ } END { if (n != 1) exit 1 }' "$1" \
  || { echo "lane: no single '$2' in $1" >&2; return 1; }; }
ncal=0
if [ -n "$train" ]; then
  [ "$(cat model.rc)" = 0 ] || { echo "lane: the model failed on model.params; see $dir/model.err" >&2
    tail -20 model.err >&2; exit 1; }
  model_out=model.txt
  # ---- Training, part 2 (mismatch samples only): the samplers' offsets in this lane ----
  # The parameter file is the nominal corner's (bench blocks draws no mismatch), so its
  # offset curves are not this lane's samplers'; nor would a block deck's be with the kit's
  # mismatch, since a sample's devices draw their mismatch in the order of the deck's
  # elements. The other blocks' figures stay the nominal ones. The run "cal" is this lane's deck (the
  # same elements as the runs "settle" and "run"; only the sources' values differ) with the
  # input shorted (cal high) and the four trims stepping together through codes CAL_LO to
  # CAL_HI, two clock periods a code, from T_CAL0, once the clocks run. The code from which
  # each sampler decides 1 gives its offset to half a trim step (benches/lane/calscan.awk);
  # the nominal sampler's curve of the parameter file, shifted to cross zero there, stands for
  # the sample's. The model then trains again on those curves. The scan reads the samplers'
  # outputs directly; its data clock is the code trained on the nominal file. At a corner
  # without mismatch the four samplers are the nominal one and this run is not needed.
  # The scan's span: 11.45 ns (15.45 ns before 2026-12-21; at typ sample 1 the run "cal" took
  # 563 and 631 CPU s in two runs against 659 with the longer scan, the same flips and trims):
  #   - its clocks start at T0 (0.2 ns), the reset falls 0.5 ns and the first code ends 1 ns
  #     after them. Nothing in the run "cal" waits for the transmitter: it idles (the input
  #     is shorted at the termination), no bit is compared with a sent one, and the
  #     decisions are read at the end of each code's step, two clock periods after its
  #     change, a whole number of clock periods from the clocks' start.
  #   - codes 12 to 52 in place of 8 to 56: about -43 to +45 mV about the nominal sampler's
  #     zero (2.19 mV a code at typ, model/params/typ.params), where the flips of the typ
  #     samples of the whole runs lay between 25 and 45 (docs/notes/ci-cost.md, attempt
  #     18) and the sampler bench's raw offsets over its samples between -15.8 and +17 mV
  #     (docs/runs/sampler.md); a flip outside the scan fails the bench (calscan.awk), it
  #     is never taken for a trim.
  #   The check, typ sample 1 with the scan of before and this one: docs/notes/ci-cost.md,
  #   attempt 31.
  if grep -q '_mismatch' "$SIGNOFF_HEADER"; then
    CAL_LO=12 CAL_HI=52 T_STEP=250e-12
    T_CLK_CAL=$T0
    T_RST_CAL=$(awk -v c="$T_CLK_CAL" 'BEGIN { printf "%.6g", c + 0.5e-9 }')
    T_CAL0=$(awk -v c="$T_CLK_CAL" 'BEGIN { printf "%.6g", c + 1e-9 }')
    TSTOP_CAL=$(awk -v a="$T_CAL0" -v n=$((CAL_HI - CAL_LO + 1)) -v s="$T_STEP" 'BEGIN { printf "%.6g", a + n * s }')
    cvecs="v(xlane.sde_p) v(xlane.sde_n) v(xlane.sdo_p) v(xlane.sdo_n) v(xlane.see_p) v(xlane.see_n) v(xlane.seo_p) v(xlane.seo_n)"
    CODE_DATA=$(mfig "$model_out" code_data) || { exit 1; }
    CODE_EDGE=$(mfig "$model_out" code_edge) || { exit 1; }
    { deck cal; cat <<EOF

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save $cvecs
tran $TSTEP $TSTOP_CAL 0 $TMAX
linearize $cvecs
wrdata cal.txt $cvecs
.endc
.end
EOF
    } > cal.cir
    settle cal
    spice cal.cir cal.log; ncal=2
    awk -v mode=flips -v lo=$CAL_LO -v hi=$CAL_HI -v t0="$T_CAL0" -v step="$T_STEP" \
      -f "$root/benches/lane/calscan.awk" cal.txt > cal_flips.txt \
      || { echo "lane: the calibration scan failed; see $dir/cal.txt" >&2; exit 1; }
    awk -v mode=shift -v flips=cal_flips.txt -f "$root/benches/lane/calscan.awk" model.params > model_cal.params \
      || { echo "lane: the sample's offset curves could not be written" >&2; exit 1; }
    "$root/build/bin/obrix-model" run --params model_cal.params > model_cal.txt 2> model_cal.err \
      || { echo "lane: the model failed on model_cal.params; see $dir/model_cal.err" >&2; exit 1; }
    model_out=model_cal.txt
  fi
  cal_fail=$(mfig "$model_out" cal_fail) || { exit 1; }
  [ "$cal_fail" = 0 ] || { echo "lane: the logic's calibration failed on the model ($dir/$model_out)" >&2; exit 1; }
  { TRIM_DE=$(mfig "$model_out" trim_de) && TRIM_DO=$(mfig "$model_out" trim_do) &&
    TRIM_EE=$(mfig "$model_out" trim_ee) && TRIM_EO=$(mfig "$model_out" trim_eo) &&
    CODE_DATA=$(mfig "$model_out" code_data) && CODE_EDGE=$(mfig "$model_out" code_edge) &&
    BOOST=$(mfig "$model_out" boost) && model_margin=$(mfig "$model_out" model_margin_mv); } \
    || { exit 1; }
  for v in "$TRIM_DE" "$TRIM_DO" "$TRIM_EE" "$TRIM_EO" "$CODE_DATA" "$CODE_EDGE"; do
    [[ "$v" =~ ^[0-9]+$ ]] && (( v < 64 )) || { echo "lane: the model gave a code '$v' outside 0..63" >&2; exit 1; }
  done
  [[ "$BOOST" =~ ^[0-7]$ ]] || { echo "lane: the model gave a boost code '$BOOST'" >&2; exit 1; }
else
  TRIM_DE=32 TRIM_DO=32 TRIM_EE=32 TRIM_EO=32
  CODE_EDGE=$(( (CODE_DATA + 16) % 64 ))
fi

{ deck run; cat <<EOF

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save $vecs
tran $TSTEP $TSTOP 0 $TMAX
write stress.raw
meas tran div_release when v(xlane.rst_div)=$(awk -v v="$vdd" 'BEGIN { print v / 2 }') fall=1
linearize $vecs
let ckd = v(xlane.ckd_p) - v(xlane.ckd_n)
wrdata lane.txt $vecs ckd
.endc
.end
EOF
} > lane.cir
settle run
# Device stress (obrix-meas stress, tools/meas/stress.cpp, whose code names each limit and
# its source): ngspice's flattened netlist from a parse of the deck alone (no analysis, so
# ngspice ends non-zero with "incomplete or empty netlist"; the listing is checked; the settle
# deck has the same elements, so the same devices and nodes), then a .save of every device
# terminal node, whose waveforms the run "run" writes to stress.raw. Three states are checked
# (below, after the run), each device over a limit listed with its figure:
#   power-down  the power-down run "pd" (en low, no current in any ibias port, rst high,
#               clocks still, the transmitter idle), from its operating point to its end
#   start-up    the run "run" up to SETTLE: en rising and rst falling at T_START, the clocks
#               and the data starting, the bias and every block's currents coming up and the
#               demultiplexers' dividers starting
#   run         the run "run" from SETTLE to its end, the compared window
# device_overstress counts the devices over a limit in any of them, each once.
{ sed '/^\.control/,$d' lane.cir; printf '.control\nlisting e > devices.txt\n.endc\n.end\n'; } > devices.cir
ngspice -b devices.cir > devices.log 2>&1 || true
grep -qE '^ *[0-9]+ : [nq]\.' devices.txt 2>/dev/null \
  || { echo "lane: the netlist listing failed; see $dir/devices.log" >&2; exit 1; }
"$meas" stress --devices devices.txt --save-list stress_save.spice > stress_nodes.txt \
  || { echo "lane: no device list for the stress check" >&2; exit 1; }
{ sed '/^\.control/,$d' lane.cir; echo ".include stress_save.spice"; sed -n '/^\.control/,$p' lane.cir; } > lane_s.cir
mv lane_s.cir lane.cir
spice lane.cir lane.log
[ -s lane.txt ] || { echo "lane: ngspice wrote no waveforms" >&2; exit 1; }
# The dividers' release: rst_div's fall through vdd/2 (ngspice's meas in the run's log, read
# only as its one "div_release = VALUE" line: with none, or with more than one, the bench
# fails). The words are compared from BITS_AFTER_RST after it at the latest, or the bench
# fails.
release=$(awk '$1 == "div_release" && $2 == "=" { print $3; n++ } END { if (n != 1) exit 1 }' lane.log) \
  || { echo "lane: no single div_release in $dir/lane.log" >&2; exit 1; }
awk -v r="$release" -v s="$SETTLE" -v b="$BITS_AFTER_RST" 'BEGIN { exit !(r + 0 > 0 && s - r >= b) }' \
  || { echo "lane: the dividers' release at $release s leaves less than $BITS_AFTER_RST s before the compared window at $SETTLE s" >&2; exit 1; }
# The run "run" must start where the power-down run ended: its vcc current at t = 0 within 1 %.
ivcc_run0=$(awk 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == "i(vcc)") c = i; next }
  NR == 2 { print $c; exit }' lane.txt)
awk -v a="$ivcc_settled" -v b="$ivcc_run0" 'BEGIN { d = (a - b) / a; if (d < 0) d = -d; exit !(d <= 0.01) }' || {
  echo "lane: the run did not start from the power-down state: vcc current $ivcc_run0 A at its start against $ivcc_settled A at the end of the power-down run" >&2; exit 1; }
# and every node voltage that both files hold (every device terminal node of the lane: the
# stress check's .save list) within SETTLED_MAX_MV of the power-down run's last point: a latch
# that had flipped (a CML latch swings 0.2 V and more, a CMOS one the supply) or a line left
# elsewhere would pass a match of the vcc current alone (obrix-meas settled)
settled_dv=$("$meas" settled --settled settle_run.raw --run stress.raw --max-mv "$SETTLED_MAX_MV" --min-nodes 1000 \
  2> settled_check.txt | awk '$1 == "settled_max_dv_mv" { print $3 }') || true
[ -n "$settled_dv" ] || { echo "lane: the run did not start from the power-down state (node voltages):" >&2
  cat settled_check.txt >&2; exit 1; }

# stress_check NAME RAW FROM TO: one state's check (every device over a limit listed in
# stress_NAME_worst.txt with its figure, then the ten nearest to a limit; their names in
# over_NAME.txt)
stress_check() {
  "$meas" stress --devices devices.txt --raw "$2" --from "$3" --to "$4" --top 10 --over-list "over_$1.txt" \
    > "stress_$1.txt" 2> "stress_$1_worst.txt" \
    || { echo "lane: the device-stress check ($1) failed; see $dir/stress_$1_worst.txt" >&2; exit 1; }
}
stress_check powerdown settle_run.raw 0 "$T_PD"
stress_check startup stress.raw 0 "$SETTLE"
stress_check run stress.raw "$SETTLE" "$TSTOP"
rm -f stress.raw settle_run.raw settle_cal.raw
sort -u over_powerdown.txt over_startup.txt over_run.txt > over_any.txt
cat stress_powerdown_worst.txt stress_startup_worst.txt stress_run_worst.txt > stress_worst.txt

th=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
# The data streams, and the edge streams where the two sent bits around an edge are equal
# (there the edge sample is determined and must equal them).
"$meas" bits --wave lane.txt --sent sent.txt --ui "$UI" --t0 "$T0" --settle "$SETTLE" \
  --threshold "$th" --clock 'v(wde)' --data 'v(de0),v(de1),v(de2),v(de3)' \
  --clock 'v(wdo)' --data 'v(do0),v(do1),v(do2),v(do3)' \
  --edge-clock 'v(wee)' --edge-data 'v(ee0),v(ee1),v(ee2),v(ee3)' \
  --edge-clock 'v(weo)' --edge-data 'v(eo0),v(eo1),v(eo2),v(eo3)' --positions 8 --max-latency 128 > bits.txt
# The 16 Gb/s streams as the deserialiser joins each sampler pair's two words
# (levels/deser.spice: d(2j) the even demultiplexer's q(j), d(2j+1) the odd one's), with one
# latency for the whole joined stream (obrix-meas joined): the data stream, and the edge
# stream's determined edges. The pair's order (the odd word clock one UI after the even one)
# holds only for a start that leaves the two words in that order; `bits` above searches each
# stream's latency on its own and cannot see it.
"$meas" joined --wave lane.txt --sent sent.txt --ui "$UI" --t0 "$T0" --settle "$SETTLE" \
  --threshold "$th" --even-clock 'v(wde)' --even-data 'v(de0),v(de1),v(de2),v(de3)' \
  --odd-clock 'v(wdo)' --odd-data 'v(do0),v(do1),v(do2),v(do3)' --kind data --max-latency 128 > joined_data.txt \
  || { echo "lane: the joined data stream could not be measured" >&2; exit 1; }
"$meas" joined --wave lane.txt --sent sent.txt --ui "$UI" --t0 "$T0" --settle "$SETTLE" \
  --threshold "$th" --even-clock 'v(wee)' --even-data 'v(ee0),v(ee1),v(ee2),v(ee3)' \
  --odd-clock 'v(weo)' --odd-data 'v(eo0),v(eo1),v(eo2),v(eo3)' --kind edge --max-latency 128 > joined_edge.txt \
  || { echo "lane: the joined edge stream could not be measured" >&2; exit 1; }
"$meas" eye --wave lane.txt --p 'v(xlane.ctl_p)' --n 'v(xlane.ctl_n)' --sent sent.txt \
  --ui "$UI" --t0 "$T0" --from "$EYE_FROM" --to "$TSTOP" --max-latency 64 --csv eye.csv > eye.txt
"$meas" energy --wave lane.txt --from "$E_FROM" --to "$TSTOP" --rate 16e9 \
  --supply "i(vcc):$vcc" --supply "i(vdd):$vdd" > energy.txt
"$meas" energy --wave lane.txt --from "$E_FROM" --to "$(awk -v s="$E_FROM" 'BEGIN { print s + 2e-9 }')" \
  --rate 16e9 --supply "i(vcc):$vcc" --supply "i(vdd):$vdd" > energy_first.txt
"$meas" energy --wave lane.txt --from "$(awk -v s="$TSTOP" 'BEGIN { print s - 2e-9 }')" --to "$TSTOP" \
  --rate 16e9 --supply "i(vcc):$vcc" --supply "i(vdd):$vdd" > energy_last.txt

# The sampling margin of the two data samplers on the transistor lane, measured as the model
# measures its own (model/README.md): at the lane's own data-clock crossings (ckd_p - ckd_n:
# the even sampler decides at its rising crossings, the odd one at its falling ones), the
# least distance of the CTLE output plus each sampler's residual offset from zero, signed by
# the sent bit, over the compared window; the residual offsets are the trained trims' values
# on the offset curves the model trained on. margin_error_pct = 100 |model - lane| / lane.
if [ -n "$train" ]; then
  pfile=${model_out%.txt}.params
  off() { awk -v k="offset_mv_$1" -v c="$2" '$1 == k && $2 == "=" { print $(c + 3); n++ } END { if (n != 1) exit 1 }' "$pfile" \
    || { echo "lane: no offset_mv_$1 in $pfile" >&2; return 1; }; }
  off_de=$(off de "$TRIM_DE") && off_do=$(off do "$TRIM_DO") || { exit 1; }
  "$meas" margin --wave lane.txt --p 'v(xlane.ctl_p)' --n 'v(xlane.ctl_n)' --sent sent.txt \
    --ui "$UI" --t0 "$T0" --from "$SETTLE" --to "$TSTOP" --clock ckd \
    --even-offset-mv "$off_de" --odd-offset-mv "$off_do" --max-latency 64 > margin.txt \
    || { echo "lane: the margin measurement failed" >&2; exit 1; }
  # The data clock's phase in this lane against the model's prediction for it at the trained
  # code, clk_t0_s + pi_delay_s[code] on the transmitter's axis (obrix-meas clockphase: the
  # rising crossings of ckd over the compared window, mod 2 UI, the error wrapped to [-1, 1) UI).
  "$meas" clockphase --wave lane.txt --clock ckd --ui "$UI" --t0 "$T0" --from "$SETTLE" --to "$TSTOP" \
    --params "$pfile" --code "$CODE_DATA" > clockphase.txt \
    || { echo "lane: the clock phase measurement failed" >&2; exit 1; }
fi

e_deser=
if [ -n "$deser_ran" ]; then
  rc=$(cat deser/rc)
  [ "$rc" = 0 ] || { echo "lane: the deserialiser bench failed ($rc); see $dir/deser" >&2; cat deser/stderr.txt >&2; exit 1; }
  e_deser=$(awk '$1 == "deser_energy_pj_per_bit" && $2 == "=" { print $3; n++ } END { if (n != 1) exit 1 }' deser/figures.txt) \
    || { echo "lane: no single deser_energy_pj_per_bit in deser/figures.txt" >&2; exit 1; }
fi

fig() { awk -v k="$1" '$1 == k && $2 == "=" { print $3; n++ } END { if (n != 1) exit 1 }' "$2" \
  || { echo "lane: no single '$1' in $2" >&2; exit 1; }; }
errors=$(fig bit_errors bits.txt); bits=$(fig bits bits.txt)
e_lane=$(fig energy_pj_per_bit energy.txt); p_lane=$(fig power_mw energy.txt)
p_first=$(fig power_mw energy_first.txt); p_last=$(fig power_mw energy_last.txt)
edge_errors=$(fig edge_errors bits.txt); edge_bits=$(fig edge_bits bits.txt)
jd_err=$(fig joined_errors joined_data.txt); jd_bits=$(fig joined_bits joined_data.txt)
je_err=$(fig joined_errors joined_edge.txt); je_bits=$(fig joined_bits joined_edge.txt)
overstress=$(wc -l < over_any.txt)
over_pd=$(fig device_overstress stress_powerdown.txt)
over_su=$(fig device_overstress stress_startup.txt)
over_run=$(fig device_overstress stress_run.txt)
height=$(fig eye_height_mv eye.txt); width=$(fig eye_width_ui eye.txt)
latency=$(fig eye_latency_ui eye.txt); phase=$(fig eye_phase_ui eye.txt)
cpu=$(awk -v n=$((2 + ncal)) '{ s += $1 + $2 } END { if (NR != n) exit 1; print s }' cpu.txt) || { echo "lane: cpu.txt lacks a run" >&2; exit 1; }

echo "prbs_errors = $errors"
echo "prbs_bits = $bits"
echo "eye_height_mv = $height"
echo "eye_width_ui = $width"
# energy per bit of the lane run plus the deserialiser bench's share, at typ (the row's corner)
[ -z "$e_deser" ] || awk -v a="$e_lane" -v b="$e_deser" 'BEGIN { printf "energy_pj_per_bit = %.4f\n", a + b }'
echo "edge_errors = $edge_errors"
echo "edge_bits = $edge_bits"
# the joined streams (the row joined_errors: their wrong data bits and wrong determined edges)
echo "joined_errors = $((jd_err + je_err))"
echo "joined_data_errors = $jd_err"
echo "joined_data_bits = $jd_bits"
echo "joined_edge_errors = $je_err"
echo "joined_edge_bits = $je_bits"
for side in data edge; do
  for k in joined_latency joined_missing_odd joined_errors_even joined_errors_odd odd_lag_ui; do
    v=$(fig "$k" "joined_$side.txt"); k=${k#joined_}; echo "joined_${side}_$k = $v"
  done
done
echo "device_overstress = $overstress"
echo "device_overstress_powerdown = $over_pd"
echo "device_overstress_startup = $over_su"
echo "device_overstress_run = $over_run"
echo "settled_max_dv_mv = $settled_dv"
# the dividers' release on the run's axis, and after en rose
echo "div_release_s = $release"
awk -v r="$release" -v t="$T_START" 'BEGIN { printf "div_release_after_en_s = %.6g\n", r - t }'
if [ -n "$train" ]; then
  m_lane=$(fig margin_mv margin.txt)
  echo "lane_margin_mv = $m_lane"
  echo "model_margin_mv = $model_margin"
  # obrix-meas margin-error: 100 |model - lane| / lane; a lane margin at or below zero (a
  # wrong decision) has no share to take: no figure, so that the row model_agreement has no
  # value at this corner and fails there, while the rows of the other figures are judged
  if "$meas" margin-error --model-mv "$model_margin" --lane-mv "$m_lane" > margin_error.txt; then
    v=$(fig margin_error_pct margin_error.txt); echo "margin_error_pct = $v"
  else
    echo "lane: no margin_error_pct (the lane's margin is $m_lane mV): the row model_agreement has no value here" >&2
  fi
  for k in clock_phase_error_ui clock_phase_lane_ui clock_phase_model_ui; do
    v=$(fig "$k" clockphase.txt); echo "$k = $v"; done
  for k in sample_offset_ui sample_offset_even_ui sample_offset_odd_ui; do
    v=$(fig "margin_$k" margin.txt); echo "$k = $v"; done
  for k in TRIM_DE TRIM_DO TRIM_EE TRIM_EO CODE_DATA CODE_EDGE BOOST; do echo "trained_${k,,} = ${!k}"; done
  grep -E '^flip_(de|do|ee|eo) = ' cal_flips.txt 2>/dev/null | sed 's/^/cal_/' || true
fi
# CPU seconds of every ngspice run of the lane (pd, the settle run and the scan "cal" where
# they ran, run) over the bit times of all their simulated spans (the settle run's 80 ns are
# bit times simulated with the clocks still, and cheap: its steps are 100 ps)
awk -v c="$cpu" -v a="$(awk -v p="$T_PD" -v t="$T_SET" -v n=$((ncal / 2)) 'BEGIN { print p + n * t }')" -v k="${TSTOP_CAL:-0}" -v t="$TSTOP" -v ui="$UI" \
  'BEGIN { printf "cpu_s_per_bit = %.4f\n", c / ((a + k + t) / ui) }'
# and the clocked run "run" alone over its own span, the figure of a clocked bit
awk -v c="$(tail -n 1 cpu.txt | awk '{ print $1 + $2 }')" -v t="$TSTOP" -v ui="$UI" 'BEGIN { printf "cpu_s_per_bit_run = %.4f\n", c / (t / ui) }'
echo "lane_power_mw = $p_lane"
echo "lane_energy_pj_per_bit = $e_lane"
# the energy's window on the run's own time base (s)
echo "energy_from_s = $E_FROM"
echo "energy_to_s = $TSTOP"
[ -z "$e_deser" ] || echo "deser_energy_pj_per_bit = $e_deser"
awk -v a="$p_first" -v b="$p_last" 'BEGIN { printf "settle_power_change_pct = %.3f\n", 100 * (a - b) / b }'
echo "eye_latency_ui = $latency"
# the eye's best sampling phase on the transmitter's bit grid (not a phase against the data
# clock: sample_offset_ui above is the data clock's distance from it)
echo "eye_best_phase_ui = $phase"
grep -E '^(latency|errors)_[0-9]+ = ' bits.txt | sed 's/^/stream_/'
source "$root/benches/common/cpu.sh"; bench_cpu_s "$dir" || exit 1   # (benches/common/cpu.sh)
}

main "$@"; exit
