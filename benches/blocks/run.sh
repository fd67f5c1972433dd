#!/usr/bin/env bash
# Bench `blocks`: every analog block of the lane on transistors at one corner, then the
# model's parameter file (docs/model.md) written from those figures, then the model run on it.
#
# Run by signoff as a command bench (signoff/obrix.toml) once a corner, no mismatch
# samples. It reads $SIGNOFF_HEADER (the corner's kit sections, temperature, .param vdd and
# vcc) and $SIGNOFF_NETLIST (every leaf block's subcircuit), works in $SIGNOFF_DIR and prints
# on stdout, as "name = number", first the block figures, then the model's:
#   ctle_boost_db      CTLE gain at 8 GHz over its gain at 1 MHz (DC for this circuit) at the
#                      top boost code 7, rx_term in front, the lane's four samplers and their
#                      wire as load; ctle_boost_db_b0 .. _b7 for each code
#   return_loss_db     least differential return loss at the pads, 10 MHz to 8 GHz, cal low,
#                      the least over the eight boost codes (return_loss_db_b0 .. _b7 each)
#   pi_monotonic       1 when each of the 64 code steps (63 -> 0 included) moves the sampler
#                      clock forward, else 0
#   pi_inl_deg         largest deviation from steps of 360/64 deg, mean removed
#   pi_dnl_deg, pi_delay_min_s, pi_delay_max_s, clk_t0_s   (extra)
#   pulse_peak_v_b0 .. _b7   peak of each code's pulse response at full swing (extra)
#   sat_out_max_v      the CTLE's largest differential output in its DC sweep (extra)
#   offset_mv_c0 ..    the sampler's input-referred offset at the measured trim codes (extra)
#   noise_mv_rms       input-referred noise at the samplers (front end .noise)
#   rj_clk_s_rms       clock-path noise at the sampler clock over its slew at the crossing
#   rj_tx_s_rms        the host transmitter's random jitter, an assumption (see blocks_params)
#   latency_ui         bits from a sampler's decision to its word leaving the deserialiser
# then, from build/bin/obrix-model run --params model.params: jtol_1mhz_uipp,
# model_rj_ui_rms, model_noise_mv_rms, lock_time_us, hmargin_ui, model_margin_mv and the
# trained codes (trim_de trim_do trim_ee trim_eo code_data code_edge boost cal_fail).
# Extra figures that no row judges are printed too (each measurement's details, and
# blocks_cpu_s, the CPU seconds of all its ngspice runs).
# It exits non-zero when a simulation fails, a figure can't be measured, or the model is
# missing or fails (after printing the block figures).
#
# The script is a set of functions, one a measurement, each taking the work folder as its
# argument; `source benches/blocks/run.sh` defines them without running anything, so that
# another bench (the lane bench's mismatch samples) can call them in its own ngspice work
# folder. Every function writes its decks, runs them, and leaves its figures in
# WORK/NAME.fig as "name = value" lines; blocks_params joins them into model.params.
#
# The decks are built on the lane's own instances: each one is a copy of the subcircuit
# `lane` of levels/lane.spice with the instances that it does not need left out (the same
# method as the lane bench's parts), so a block is loaded by its real neighbours and
# estimated wires (where a neighbour is left out, the deck's comment says what stands in for
# it), and the cells come from $SIGNOFF_NETLIST. Bench parts (transmitter, channel, I/Q
# clocks) are benches/parts/. Every deck runs one at a time: one ngspice process (one thread)
# at any moment, each measurement's decks in a fixed order, and no argument asks for more
# (signoff already runs the benches, corners and samples side by side, as many as the machine
# has cores, so a bench that ran several decks at once would put more processes than cores on
# it). The cost of each deck is written in WORK/cpu.txt and stated at each function.
# The interpolator's curve (section 3) is measured as bench pi measures its own: one deck of
# the 64 codes, each a transient on the lane's sine I/Q clocks from its own operating point
# found from the deck's start by dynamic gmin stepping, ended after its crossing, the
# crossings read from before the window that they must lie in. Its four decks before took
# 1396 of the bench's 1974 CPU s at typ (about half the codes' operating points ended by
# source stepping, started from the settled state's .nodeset), and read a crossing within a
# time step after t0 early or passed it over; with one deck of the lane's same instances the
# bench took 1005 CPU s (docs/runs/blocks.md, "The interpolator's crossings read as bench pi
# reads them").
#
# Operating points: every deck's comes from the power-down state, as the lane bench's does
# (blocks_settle: an op with the bias block's en low, en rising in an 80 ns transient with
# the clocks still, its last point as .nodeset of the deck with en high), one settle deck a
# part (front end at boost 7, interpolator, offset), the same at every corner
# (docs/notes/blocks-power-down-op.md).
# Order (blocks_main): blocks_fe_ac first (its operating point gives the CTLE's output level
# that the offset and interpolator decks hold), then blocks_offset, blocks_pi, blocks_pulse,
# blocks_sat, blocks_fe_prbs and blocks_fe_delay, then blocks_noise (it takes the clock's slew
# from blocks_pi), blocks_params and blocks_model, one after the other.
# By hand: SIGNOFF_HEADER=H SIGNOFF_NETLIST=N SIGNOFF_DIR=D bash benches/blocks/run.sh, with
# H from `benches/common/kit.sh header CORNER` and N the cells' subcircuits in one file.
blocks_root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)

# ---------------------------------------------------------------------------------------
# Shared helpers

blocks_die() { echo "blocks: $*" >&2; exit 1; }

# blocks_param NAME: the value of .param NAME in $SIGNOFF_HEADER
blocks_param() {
  local v
  v=$(awk -v n="$1" 'tolower($1) == ".param" { for (i = 2; i <= NF; i++) if (index($i, n "=") == 1) { sub(/^[^=]*=/, "", $i); v = $i } }
                     END { if (v != "") print v }' "$SIGNOFF_HEADER")
  [ -n "$v" ] || blocks_die "no .param $1 in $SIGNOFF_HEADER"
  echo "$v"
}

# blocks_pins VALUE N: a code as the levels of its pins (vdd for a 1, 0 for a 0), LSB first
blocks_pins() { local v=$1 n=$2 i out=""; for ((i = 0; i < n; i++)); do
  if (( (v >> i) & 1 )); then out+=" vdd"; else out+=" 0"; fi; done; echo "$out"; }

# blocks_part OUT "instances to drop (regex)" "extra lines;separated;by;semicolons":
# a copy of levels/lane.spice whose subcircuit lane lacks the dropped instances and has the
# extra lines (bench sources on nets that the dropped instances drove) before its .ends.
blocks_part() {
  awk -v drop="$2" -v extra="$3" '
    $1 == ".subckt" && $2 == "lane" { inlane = 1 }
    inlane && $1 ~ ("^(" drop ")$") { skip = 1; dropped++; next }
    skip && /^\+/ { next }
    { skip = 0 }
    inlane && $1 == ".ends" { n = split(extra, e, ";"); for (i = 1; i <= n; i++) print e[i]; inlane = 0; done = 1 }
    { print }
    END { if (!done) { print "blocks_part: no subcircuit lane in levels/lane.spice" > "/dev/stderr"; exit 1 } }' \
    "$blocks_root/levels/lane.spice" > "$1"
}

# blocks_xlane: the instance line of the lane, each port on the bench net of its own name
# (vss on ground). The bench names every input it drives after the lane's port; a port that
# this bench does not know stops it, so that a new port is never left floating unseen.
blocks_xlane() {
  awk '
    $1 == ".subckt" && $2 == "lane" { on = 1; for (i = 3; i <= NF; i++) p[++n] = $i; next }
    on && /^\+/ { for (i = 2; i <= NF; i++) p[++n] = $i; next }
    on { exit }
    END {
      if (!n) { print "blocks: no port list of lane in levels/lane.spice" > "/dev/stderr"; exit 1 }
      known = "^(vcc|vdd|vss|pad_[pn]|ck[iq]_[pn]|cal|en|rst|boost[0-2]|c[de][0-5]|t(de|do|ee|eo)[0-5]|(de|do|ee|eo)[0-3]|w(de|do|ee|eo))$"
      line = "xlane"
      for (i = 1; i <= n; i++) {
        if (p[i] !~ known) { print "blocks: the lane has a port " p[i] " that this bench does not drive" > "/dev/stderr"; exit 1 }
        line = line " " (p[i] == "vss" ? "0" : p[i])
        if (i % 16 == 0 && i < n) line = line "\n+"
      }
      print line " lane"
    }' "$blocks_root/levels/lane.spice"
}

# blocks_codes BOOST DATA EDGE TRIM: DC sources on the lane's code and control inputs
# (CMOS levels, vdd or 0), named v<pin> so that a deck can alter them; cal low, en high, the
# dividers' reset (when the lane has one) released.
blocks_codes() {
  local boost=$1 data=$2 edge=$3 trim=$4 i s
  lvl() { if (( ($1 >> $2) & 1 )); then echo '{vdd}'; else echo 0; fi; }
  echo "* codes and controls (CMOS levels from the bench): cal low, en high, reset released"
  echo "vcal cal 0 0"
  echo "ven en 0 {vdd}"
  echo "vrst rst 0 0"
  for ((i = 0; i < 3; i++)); do echo "vboost$i boost$i 0 $(lvl "$boost" $i)"; done
  for ((i = 0; i < 6; i++)); do echo "vcd$i cd$i 0 $(lvl "$data" $i)"; echo "vce$i ce$i 0 $(lvl "$edge" $i)"; done
  for s in de do ee eo; do for ((i = 0; i < 6; i++)); do echo "vt$s$i t$s$i 0 $(lvl "$trim" $i)"; done; done
}

# blocks_deck WORK NAME PART: the head of deck WORK/NAME.cir (title, kit header, cells, the
# part, supplies, bench parts); the caller appends the bench and its .control section.
blocks_deck() {
  local work=$1 name=$2 part=$3
  cat > "$work/$name.cir" <<EOF
* Obrix bench blocks, deck $name, corner ${SIGNOFF_CORNER:-?}${SIGNOFF_SEED:+ seed $SIGNOFF_SEED}
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $part
.include $blocks_root/benches/parts/tx.spice
.include $blocks_root/benches/parts/channel.spice
.include $blocks_root/benches/parts/clocks.spice
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
* bench clocks start at blk_ckstart (0; the settle deck of blocks_settle holds them still)
.param blk_ckstart=0
EOF
}

# Operating point from the power-down state (the lane bench's method: its header and
# docs/notes/lane-power-down-start.md), one helper for every deck that needs an operating
# point, the same at every corner.
# blocks_settle WORK SRC OUT: WORK/SRC.cir holds a deck's head and bench (no .control yet,
# no .nodeset). The settle deck WORK/SRC_pd.cir is that deck with the bias block's en low
# through its operating point (every CML tail off, so the DC solution is unique and ngspice
# finds it by its own iteration) rising at BLOCKS_EN_T, and the bench clocks held at their
# common mode (blk_ckstart = 1 s); a transient of BLOCKS_SET_T lets the blocks settle (the
# bias block settles in 21 to 30 ns after en rises: docs/notes/bias-enable-settling.md) at
# a largest step of BLOCKS_SET_TMAX; its last point (ngspice ascii raw) becomes .nodeset
# lines for the lane's nodes (benches/lane/settled.awk, then the xlane. nodes only) in
# WORK/OUT.nodeset, which the deck with en high includes, so that its operating point starts
# on the settled lane. Decks on the same part share one OUT.nodeset. Cost: 6 to 20 CPU s a
# settle deck (typ, slow, fast; cpu.txt, *_pd). The settle deck also lists its devices
# (`listing e`), and blocks_hbt_off (below) starts the HBTs of the rule off at the operating
# points from OUT: at slow that took the front end's eight AC decks from 573.5 to 21.9 CPU s
# (every op source or gmin stepping before, none after) and the bench from a time-out at 60
# minutes to 1793.6 CPU s (one process, schematic: docs/runs/op-cost.md); the interpolator's
# transients, each after a change of code, still step (the offset searches start from their
# own pre-level's operating point: blocks_offset).
BLOCKS_EN_T=0.1e-9
BLOCKS_SET_T=80e-9
BLOCKS_SET_TMAX=100e-12
blocks_settle() {
  local work=$1 src=$2 out=$3
  grep -q '^ven en 0 {vdd}$' "$work/$src.cir" || { echo "blocks: deck $src has no source ven to hold low" >&2; return 1; }
  grep -q '^\.param blk_ckstart=0$' "$work/$src.cir" || { echo "blocks: deck $src has no .param blk_ckstart" >&2; return 1; }
  ! grep -qiE '^\.(control|nodeset)|^\.include .*\.nodeset' "$work/$src.cir" \
    || { echo "blocks: deck $src already has its control section or a .nodeset" >&2; return 1; }
  local e1 e2 t1
  e1=$(awk -v t="$BLOCKS_EN_T" 'BEGIN { printf "%.6g", t }')
  e2=$(awk -v t="$BLOCKS_EN_T" 'BEGIN { printf "%.6g", t + 100e-12 }')
  t1=$(awk -v t="$BLOCKS_SET_T" 'BEGIN { printf "%.6g", t - 50e-12 }')
  sed -e "s/^ven en 0 {vdd}\$/ven en 0 pwl(0 0 $e1 0 $e2 {vdd})/" -e 's/^\.param blk_ckstart=0$/.param blk_ckstart=1/' \
    -e "1s/\$/ (settle deck: en low, then rising at $e1 s)/" "$work/$src.cir" > "$work/${src}_pd.cir"
  cat >> "$work/${src}_pd.cir" <<EOC
.control
listing e > ${src}_pd.devices
set filetype=ascii
option numdgt=10
tran $BLOCKS_SET_TMAX $BLOCKS_SET_T $t1 $BLOCKS_SET_TMAX
write ${src}_pd.raw
.endc
.end
EOC
  blocks_ng "$work" "${src}_pd" || return 1
  blocks_settled "$work/${src}_pd.raw" "$work/$out" || { echo "blocks: no settled state from deck ${src}_pd" >&2; return 1; }
  blocks_hbt_off "$work" "${src}_pd.devices" "$out" || return 1
}

# blocks_hbt_off WORK DEVICES OUT: Newton's start at the operating points from the settled
# state OUT. ngspice 45 starts every npn13G2 (VBIC) at Vbe = tVcrit whatever the .nodeset
# says, 1.08 to 1.14 V at 100 C, and so needed gmin or source stepping from a complete
# .nodeset; the `off` flag on every HBT whose settled Vbe is below its tVcrit starts those
# at the .nodeset instead (the rule and its reason: benches/common/hbt_off.awk, and
# docs/notes/hbt-off-rule.md). The alter lines of that rule, from WORK/DEVICES (ngspice's
# flattened list of the settle deck, whose elements are those of every deck on its part) and
# WORK/OUT.nodeset at the header's temperature, go into a .control section of their own at
# the end of OUT.nodeset and of OUT.lane.nodeset: every deck includes its .nodeset before its
# own .control section, and ngspice runs a deck's .control sections in their order, so the
# flags are set before the deck's first analysis. Fails (with the tool's message) on a
# missing or garbled listing or state.
blocks_hbt_off() {
  local work=$1 dev=$2 out=$3 f
  awk -v mode=rule -v header="$SIGNOFF_HEADER" -f "$blocks_root/benches/common/hbt_off.awk" \
    "$work/$dev" "$work/$out.nodeset" > "$work/$out.hbt_off" 2> "$work/$out.hbt_off.log" \
    || { echo "blocks: no HBT start for the state $out:" >&2; cat "$work/$out.hbt_off.log" >&2; return 1; }
  for f in "$work/$out.nodeset" "$work/$out.lane.nodeset"; do
    { echo "* npn13G2 started off where the settled Vbe is below tVcrit ($(cat "$work/$out.hbt_off.log"))"
      echo ".control"; cat "$work/$out.hbt_off"; echo ".endc"; } >> "$f"
  done
}

# blocks_settled RAW OUT: from a settle deck's ascii raw file, OUT.nodeset (.nodeset lines,
# eight a line, for every node voltage of the last point, device-internal nodes and branches
# left out: for the decks on the same bench lines as the settle deck), OUT.lane.nodeset (the
# nodes inside the lane alone, names xlane.*, at least 50 of them: for decks of the same part
# on other bench lines) and OUT.ivcc (the last point's current of the bench supply vvcc).
# Fails with a message on a garbled file or too few nodes. With the lane's nodes alone, the
# operating point of deck fe_ac failed dynamic gmin stepping at slow (its bench nets, the pads
# among them, then start at 0 V): docs/notes/blocks-power-down-op.md.
blocks_settled() {
  local raw=$1 out=$2
  awk -v want=nodeset -f "$blocks_root/benches/lane/settled.awk" "$raw" > "$out.nodeset" || return 1
  awk '{ for (i = 2; i <= NF; i++) if ($i ~ /^v\(xlane\./) { printf "%s %s", (n % 8 ? "" : (n ? "\n" : "") ".nodeset"), $i; n++ } }
       END { if (n) print ""; if (n < 50) { print "blocks: " n + 0 " lane nodes in the settled state, fewer than 50" > "/dev/stderr"; exit 1 } }' \
    "$out.nodeset" > "$out.lane.nodeset" || return 1
  awk -v want='i(vvcc)' -f "$blocks_root/benches/lane/settled.awk" "$raw" > "$out.ivcc" || return 1
}

# blocks_ivcc_check LOG IVCC: the operating point of a deck with en high must be the settled
# state that its .nodeset came from: the line "R ivcc I" of LOG (the deck's vvcc current at its
# operating point) within 1 % of the value in file IVCC (the settle deck's last point).
# Prints op_ivcc_change_pct; fails with a message otherwise, or on a missing or repeated line.
blocks_ivcc_check() {
  awk -v a="$(cat "$2" 2>/dev/null)" '$1 == "R" && $2 == "ivcc" { b = $3; n++ }
    END { if (a == "" || a + 0 == 0 || n != 1) { print "blocks: no single vcc current in " FILENAME " or none in the settled state" > "/dev/stderr"; exit 1 }
          d = (a - b) / a; if (d < 0) d = -d
          if (!(d <= 0.01)) { print "blocks: the operating point is not the settled state: vcc current " b " A against " a " A at the end of the settle deck" > "/dev/stderr"; exit 1 }
          printf "op_ivcc_change_pct = %.4f\n", 100 * d }' "$1"
}

# blocks_ng WORK NAME: ngspice -b WORK/NAME.cir (log WORK/NAME.log, CPU seconds appended to
# WORK/cpu.txt), in the foreground: the bench's decks run one at a time.
# Fails on a non-zero exit or on an error line in the log.
blocks_ng() {
  local work=$1 name=$2 rc=0
  TIMEFORMAT='%U %S'
  { time (cd "$work" && ngspice -b "$name.cir" > "$name.log" 2>&1) ; } 2> "$work/$name.time" || rc=$?
  awk -v n="$name" '{ printf "%s %.1f\n", n, $1 + $2 }' "$work/$name.time" >> "$work/cpu.txt"
  if [ "$rc" != 0 ] || grep -qiE '^(error|.*fatal)|timestep too small|simulation\(s\) aborted|no such vector' "$work/$name.log"; then
    echo "blocks: ngspice failed on deck $name at ${SIGNOFF_CORNER:-?}; see $work/$name.log" >&2
    grep -iE '^(error|.*fatal)|timestep too small|aborted|no such vector' "$work/$name.log" | head -5 >&2
    return 1
  fi
}

# blocks_fig FILE NAME: the one value printed as "NAME = value" in FILE
blocks_fig() {
  awk -v k="$2" '$1 == k && $2 == "=" { v = $3; n++ } END { if (n != 1) exit 1; print v }' "$1" \
    || blocks_die "no single '$2' in $1"
}

# Time base shared with the lane bench: benches/parts/timebase.sh (16 Gb/s, UI 62.5 ps; the
# bench I/Q clocks, their source and their start TB_CLK_AFTER_T0 after the transmitter's first
# bit). The parameter file's times are on the transmitter's time axis. The interpolator decks
# start the lane bench's clock source at blk_ckstart (0), so their transmitter's axis has its
# origin at BLOCKS_TX_T0 = blk_ckstart - TB_CLK_AFTER_T0 on the deck's axis, and clk_t0_s is
# an I crossing less BLOCKS_TX_T0, reduced to one clock period.
source "$blocks_root/benches/parts/timebase.sh"
BLOCKS_UI=$TB_UI
BLOCKS_TX_T0=$(awk -v a="$TB_CLK_AFTER_T0" 'BEGIN { printf "%.6g", 0 - a }')

# ---------------------------------------------------------------------------------------
# 3. The interpolator's 64-code curve, on the lane's own instances: the bench I/Q clocks
# as the lane bench drives them (the one source and start of benches/parts/timebase.sh,
# tb_clocks: bench_clocks_sine of benches/parts/clocks.spice, started at the deck's 0, which
# is TB_CLK_AFTER_T0 after the transmitter's first bit, as in the lane) into the clk_buf receivers
# xcbi/xcbq, both interpolators xpid (data, measured) and xpie (edge, at data + 16 as in the
# lane: the receivers' other load), and the data clock driver xcbd, which drives in the lane
# the clock inputs of the samplers xsde/xsdo and of the demultiplexers xmde/xmdo and 60 fF of
# wire a side. The two samplers are there as instances; their data inputs ctl_p/ctl_n are
# held through 88 ohm (the CTLE's load resistors) at the CTLE's output operating point at
# the corner (from deck fe_ac), 10 mV apart so that each decision is defined. The two
# demultiplexers are there as their clock inputs' capacitance, a plain C of 2 x 15.8 fF a
# side: 15.8 fF a side is the largest clock-input load of cml_demux4 over the four corners in
# its own header (its ac_cin deck, schematic) (docs/notes/blocks-pi-demux-load.md). The
# edge driver xcbe drives its wire only (its samplers and demultiplexers are left out; they
# load the edge path, not the data path). The converters, rx_term and the CTLE are left out.
# Power-down start: blocks_settle on the part at codes 0/16 (deck pi_op: pi.nodeset, its
# HBT off rule pi.hbt_off and its vcc current pi.ivcc; pi.nodeset is the start of deck
# noise_ck). Each code is a fresh transient from its own operating point (below),
# at most 2.6 periods long (the clocks start balanced at the deck's 0,
# benches/parts/clocks.spice), and its delay is
# (the first rising crossing of ckd_p - ckd_n after t0 = 1.5 periods) - (the bench I clock's
# rising crossing at the lane's pins cki_p - cki_n before it). The 64 codes run in one deck,
# in order, as bench pi runs its curve (benches/phase_interp/phase_interp_tb.spice):
#  - crossings read as bench pi reads them: ngspice 45's `meas ... when ... td=T` reads a
#    crossing that lies within about a time step after T early (0.07 to 0.21 ps) and passes
#    over one in the step that holds T (docs/notes/phase_interp-meas-td.md). So the sampler
#    clock's crossings are read from t0 - 10 ps (BLOCKS_PI_TDM, more than two 4 ps steps
#    before t0), one read before t0 passed over; the I clock's crossing is read from
#    t0 - 1 period - 10 ps (52.5 ps, where the I clock is at its falling half: its rising
#    crossing near 1 period lies some 70 ps after that start), moved on by a period when
#    it lies a whole period or more before the sampler clock's (the bench clock is exactly
#    periodic). The deck before read the sampler clock from t0 itself and the I clock from
#    10 ps more than a period before the sampler clock's crossing, so a crossing within a
#    step after either start was read early;
#  - each code's transient after the first ends BLOCKS_PI_TMG (30 deg) after the crossing
#    that the code before it predicts (its own crossing one LSB later, reduced to the period
#    after t0), unless that lies within BLOCKS_PI_TMG of t0 or of 2.6 periods (then 2.6
#    periods): bench pi's setting tpred, against steps of 2.0 to 11.7 deg a code at the four
#    corners (its check: every phase the same to the printed digits against every code to
#    2.6 periods, typ, docs/runs/phase_interp-pi-bench.md, "Cheaper loads"). The swing
#    (R pisw) is taken over the last whole period of each transient, as bench pi does;
#  - each code's operating point from the deck's own start, as bench pi finds it: no
#    .nodeset, straight to dynamic gmin stepping (`.option noopiter`), with the npn13G2 that
#    the settled state holds below tVcrit started off (blocks_hbt_off's rule on pi.nodeset,
#    the file pi.hbt_off). From pi.nodeset (the deck before) the operating point of a code
#    other than the settled ones failed Newton, then at about half the codes dynamic and
#    true gmin stepping too, and ended by source stepping: 2248 and 2251 iterations, 30.5 and
#    23.5 CPU s, for codes 17 and 6 at typ, against 288 and 402 iterations, 2.3 and 5.6 CPU s
#    from the deck's start with the off rule, every node printed the same (vcc current
#    30.3173 and 30.3438 mA in both, the data samplers' outputs within 4 uV; single-code
#    decks on the whole run's own files, extracted, docs/runs/blocks.md, "The interpolator's
#    crossings read as bench pi reads them"). A .nodeset holds its nodes only at the start of
#    ngspice's iteration, and from a code's neighbour's state the code logic's CMOS nodes
#    start on the wrong rail (docs/notes/phase_interp-pi-bench-op-starts.md,
#    docs/notes/ci-cost.md). Every code's operating point must still be the settled state's:
#    its vcc current (the transient's first point) within 1 % of pi.ivcc (blocks_pi fails
#    otherwise, and prints the largest difference as pi_op_ivcc_change_pct: the codes move
#    that current by about 0.1 % at typ);
# Bench pi's step (2 ps) and its cheaper loads (the second interpolator and the data
# samplers as their capacitance) are not taken: this bench keeps the lane's own instances,
# and its step, so that pi_delay_s means what it meant (the model's parameter).
# Against the four decks before (typ, extracted, 2026-12-21, docs/runs/blocks.md, "The
# interpolator's crossings read as bench pi reads them"): 479.5 CPU s against 1396.0, the
# bench 1004.9 against 1973.7; every code's sampler-clock crossing the same to the printed
# digits but codes 14 (1.1 ps after t0: passed over before, for the next period's) and 15
# (3.6 ps after t0: read 0.445 ps, 1.28 deg, early before), and the I crossing of codes 48
# and 49 (4.0 and 1.7 ps after the deck's start before: read 0.028 ps early). The I crossing
# is now always the first period's (125.415 ps at typ), moved on by a period where the
# sampler clock's lies a period or more after it; the second period's own lay 0.006 ps
# earlier (250.409 ps), which the deck before took for codes 0 to 14 and 50 to 63. So those
# codes' pi_delay_s moved by -0.006 ps and clk_t0_s (code 0's I crossing) by +0.006 ps:
# clk_t0_s + pi_delay_s is the sampler clock's crossing on the transmitter's axis at every
# code, where it lay 0.006 ps early at codes 15 to 47 before. INL 7.2887 against 7.2622 deg,
# DNL and the least and largest step unchanged; the model's trained codes the same.
# clk_t0_s is the I crossing of the first code less BLOCKS_TX_T0 (-2 ns: the transmitter's
# first bit on the deck's axis), reduced to one period; the lane bench's clock_phase_error_ui
# compares it and the curve with the lane's own data clock. With the sinusoidal clocks
# (schematic, typ, codes 0, 18 and 51, docs/runs/timebase.md): the phase has settled by the
# first crossing after 1.5 periods (at a 1 ps step the crossings after 1.5 to 5.5 periods
# gave the same delay within 0.004, 0.015 and 0.017 ps; at 4 ps those after 0.5 to 5.5
# periods within the step's own scatter of 0.06 to 0.08 ps); largest step BLOCKS_PI_TMAX =
# 4 ps: against 1 ps the delays are 0.39, 0.10 and 0.34 ps longer (1.1 deg at most), a
# near-common shift that moves clk_t0_s + pi_delay_s by 0.006 UI (bench pi, extracted, found
# single codes up to 0.57 ps off at 4 ps: docs/runs/phase_interp-pi-bench.md). The
# sinusoidal clocks have no corners for the steps to land on: a code's transient took 1.6
# CPU s at 4 ps against about 5.6 with the trapezoid clocks, and its operating point (gmin
# stepping from pi.nodeset) 4.9 CPU s (typ, schematic, docs/runs/timebase.md).
# Not stepped codes in one transient: the interpolator's phase follows a code step over
# more than 1 ns (code 0 -> 1 moved the phase by 0.3 of its 1.5 ps in 8 periods), so a
# stepped deck costs more than fresh transients (docs/notes/blocks-pi-code-step.md).
BLOCKS_PI_PER=$TB_PER
BLOCKS_PI_T0=1.5      # periods before the measured crossing
BLOCKS_PI_NX=1        # crossings measured a code (one: each transient ends after it)
BLOCKS_PI_STOP=2.6    # periods simulated a code, at most
BLOCKS_PI_TMAX=4e-12  # largest time step
BLOCKS_PI_TDM=10e-12  # crossings are read from this long before their window's start
BLOCKS_PI_TMG=12      # a transient ends a period over this after its predicted crossing
BLOCKS_PI_DEMUX_CK=31.6f

# blocks_pi_setup WORK: the part (after deck fe_ac), its bench lines and its operating point
blocks_pi_setup() {
  local work=$1 cm hold
  cm=$(blocks_fig "$work/fe_ac.fig" ctl_cm_v)
  hold="rhd_p ctl_p hdp 88;vhd_p hdp vss $(awk -v c="$cm" 'BEGIN { printf "%.6f", c + 0.005 }')"
  hold+=";rhd_n ctl_n hdn 88;vhd_n hdn vss $(awk -v c="$cm" 'BEGIN { printf "%.6f", c - 0.005 }')"
  hold+=";cmx_p ckd_p vss $BLOCKS_PI_DEMUX_CK;cmx_n ckd_n vss $BLOCKS_PI_DEMUX_CK"
  {
    tb_clocks '{blk_ckstart}'
    blocks_codes 7 0 16 32
    blocks_xlane
    echo ".option klu rshunt=1e10"
  } > "$work/pi.body"
  blocks_part "$work/part_pi.spice" "xterm|xctle|xs(ee|eo)|xm(de|do|ee|eo)|xc(de|do|ee|eo)[0-3]|xcw(de|do|ee|eo)" "$hold"
  blocks_deck "$work" pi_op part_pi.spice
  cat "$work/pi.body" >> "$work/pi_op.cir"
  blocks_settle "$work" pi_op pi
}

# blocks_pi_deck WORK NAME "CODES": one deck that runs the listed data codes, in the order
# given (each code's transient end is predicted from the code before it)
blocks_pi_deck() {
  local work=$1 name=$2 codes=$3
  [ "$BLOCKS_PI_NX" = 1 ] || { echo "blocks: the interpolator deck measures one crossing a code" >&2; return 1; }
  blocks_deck "$work" "$name" part_pi.spice
  {
    cat "$work/pi.body"
    echo "* every code's operating point from the deck's start, straight to dynamic gmin stepping"
    echo ".option noopiter"
    echo "* npn13G2 started off where the settled state's Vbe is below tVcrit ($(cat "$work/pi.hbt_off.log"))"
    echo ".control"
    cat "$work/pi.hbt_off"
    echo ".endc"
    cat <<EOC
.control
set noaskquit
let per = $BLOCKS_PI_PER
let t0 = $BLOCKS_PI_T0*per
let tstop = $BLOCKS_PI_STOP*per
let tdm = t0 - $BLOCKS_PI_TDM
let tdi = t0 - per - $BLOCKS_PI_TDM
let tmg = per/$BLOCKS_PI_TMG
let tkprev = -1
let vddv = $(blocks_param vdd)
foreach c $codes
  let cd = \$c
  let ce = cd + 16 - 64*floor((cd + 16)/64)
  foreach b 0 1 2 3 4 5
    let lv = (cd - 2*floor(cd/2))*vddv
    alter vcd\$b dc = \$&lv
    let lv = (ce - 2*floor(ce/2))*vddv
    alter vce\$b dc = \$&lv
    let cd = floor(cd/2)
    let ce = floor(ce/2)
  end
  let tsc = tstop
  if tkprev > 0
    let tpr = tkprev + per/64
    if tpr >= t0 + per
      let tpr = tpr - per
    end
    if tpr > t0 + tmg
      if tpr + tmg < tstop
        let tsc = tpr + tmg
      end
    end
  end
  tran 1p \$&tsc 0 $BLOCKS_PI_TMAX
  let iv = i(vvcc)[0]
  echo "R ivcc \$c \$&iv"
$(blocks_pi_meas 'v(xlane.ckd_p) - v(xlane.ckd_n)' 'v(cki_p) - v(cki_n)')
  destroy all
end
.endc
.end
EOC
  } >> "$work/$name.cir"
}

# blocks_pi_meas VCK VI: the control lines that read a code's transient (after its tran, with
# per, t0, tdm, tdi, tsc and the code c set): the sampler clock VCK's first rising crossing
# after t0, read from tdm with one read before t0 passed over, its slope there, the I clock
# VI's rising crossing before it, read from tdi; "R pi" and "R pisw" lines for pi_curve.awk;
# tkprev = the crossing (for the next code's end). tests/blocks/run.sh runs them on known
# sine waves in a deck of its own.
blocks_pi_meas() {
  cat <<EOC
  let vck = $1
  let vi = $2
  let dck = deriv(vck)
  let ta = -1
  meas tran ta when vck=0 rise=1 td=\$&tdm
  let kk = 1
  if ta >= 0
    if ta < t0
      let kk = 2
    end
  end
  let tck = -1
  let ti = -1
  let sl = -1
  meas tran tck when vck=0 rise=\$&kk td=\$&tdm
  meas tran sl find dck when vck=0 rise=\$&kk td=\$&tdm
  meas tran ti when vi=0 rise=1 td=\$&tdi
  if tck - ti >= per
    let ti = ti + per
  end
  echo "R pi \$c $BLOCKS_PI_NX \$&tck \$&ti \$&sl"
  let tkprev = tck
  let tw = tsc - per
  let hi = -1
  let lo = -1
  meas tran hi max vck from=\$&tw to=\$&tsc
  meas tran lo min vck from=\$&tw to=\$&tsc
  echo "R pisw \$c \$&hi \$&lo"
EOC
}

# blocks_pi WORK: the whole curve (after blocks_fe_ac), one deck of the 64 codes. Writes
# WORK/pi.fig: pi_monotonic, pi_inl_deg, pi_dnl_deg, clk_t0_s, the 64 delays (as pi_delay_s,
# for the parameter file) and the sampler clock's slew at its rising crossing (for
# rj_clk_s_rms).
blocks_pi() {
  local work=$1
  blocks_pi_setup "$work" || return 1
  blocks_pi_deck "$work" pi "$(seq -s ' ' 0 63)"
  blocks_ng "$work" pi || return 1
  awk -v per="$BLOCKS_PI_PER" -v t0="$BLOCKS_TX_T0" -v n=64 \
    -f "$blocks_root/benches/blocks/pi_curve.awk" "$work/pi.log" > "$work/pi.fig" || return 1
  blocks_pi_ivcc "$work/pi.log" "$work/pi.ivcc" >> "$work/pi.fig"
}

# blocks_pi_ivcc LOG IVCC: every code's operating point is the settled state: its vcc current
# (the lines "R ivcc CODE I" of LOG, one for each of the 64 codes) within 1 % of the value in
# file IVCC (the settle deck's last point). Prints pi_op_ivcc_change_pct, the largest
# difference; fails with a message on a code outside 1 %, a missing, repeated or garbled line.
blocks_pi_ivcc() {
  awk -v a="$(cat "$2" 2>/dev/null)" '
    function num(x) { return x ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
    $1 == "R" && $2 == "ivcc" {
      if (NF != 4 || !num($4) || $3 !~ /^[0-9]+$/ || $3 + 0 > 63 || ($3 in got)) { bad = "garbled or repeated line: " $0; exit }
      got[$3] = 1; n++
      d = (a - $4) / a; if (d < 0) d = -d
      if (!(d <= 0.01)) { bad = "code " $3 ": vcc current " $4 " A against " a " A at the end of the settle deck: the operating point is not the settled state"; exit }
      if (d > dmax) dmax = d }
    END { if (bad == "" && (a == "" || !num(a) || a + 0 == 0)) bad = "no settled vcc current"
          if (bad == "" && n != 64) bad = n + 0 " codes with a vcc current, not 64"
          if (bad != "") { print "blocks: " bad " (" FILENAME ")" > "/dev/stderr"; exit 1 }
          printf "pi_op_ivcc_change_pct = %.4f\n", 100 * dmax }' "$1"
}

# ---------------------------------------------------------------------------------------
# The front-end part: rx_term, the CTLE and the four samplers of the lane with their wire
# (the CTLE's load as in the lane), and the bias block; the clock path, demultiplexers and
# converters are left out, and the samplers' clock nets ckd/cke are held on both sides at
# vcc - 0.19 V, the clock driver's output common mode (the clk_buf header, schematic, typ:
# vcc-0.195 to vcc-0.210 V over the corners) by bench DC sources. With the clock held, each
# sampler's master sits half on (its clock reaches it through capacitors), as in the CTLE's
# own ac deck. The operating point of this part converges by itself (typ, slow, slow_cold,
# fast; schematic).
BLOCKS_FE_DROP="xcb[iqde]|xpi[de]|xm(de|do|ee|eo)|xc(de|do|ee|eo)[0-3]|xcw(de|do|ee|eo)"
BLOCKS_FE_HOLD="vhck_dp ckd_p vss {vcc-0.19};vhck_dn ckd_n vss {vcc-0.19};vhck_ep cke_p vss {vcc-0.19};vhck_en cke_n vss {vcc-0.19}"

# blocks_boost_loop BODY [CODES]: a control-language loop over boost codes ($code; all eight
# unless CODES), altering the boost sources; the caller gives the body
blocks_boost_loop() {
  cat <<EOC
foreach code ${2:-0 1 2 3 4 5 6 7}
  let cb = \$code
  foreach b 0 1 2
    let lv = (cb - 2*floor(cb/2))*$(blocks_param vdd)
    alter vboost\$b dc = \$&lv
    let cb = floor(cb/2)
  end
$1
  destroy all
end
EOC
}

# 1 and 2. Boost and return loss: an AC deck of the front-end part. The pads are driven by a
# balanced AC source behind 50 ohm a side through 100 nF board capacitors (the channel reaches
# the pads AC-coupled); cal low. At each boost code: the differential gain from the CTLE's
# input pins (rin_p - rin_n) to its output pins (ctl_p - ctl_n) at 1 MHz and at 8 GHz, and
# the differential return loss at the pads, -20 log10 |(Zd - 100)/(Zd + 100)| with
# Zd = (v(pad_p) - v(pad_n)) / i into pad_p, on 20 points a decade from 10 MHz to 8 GHz and
# at 8 GHz exactly; its least value over the band. ctle_boost_db is code 7's boost;
# return_loss_db the least over the band and the eight codes (the CTLE's input capacitance
# grows with the code). One deck a code (fe_ac_b0 .. fe_ac_b7), each from boost 7's settled
# state (below). Cost: 2 to 3 CPU s an AC deck and 15 for the settle deck fe_c7_pd, against
# 108 for eight settle decks, one a code, in the same hour (typ, bench blocks whole, 2026-12-20,
# docs/runs/blocks.md "Cheaper decks").
blocks_fe_ac() {
  local work=$1 codes="0 1 2 3 4 5 6 7"
  {
    echo "* pads: balanced AC port, 50 ohm a side, through 100 nF board capacitors"
    echo "vsp sp 0 dc 0 ac 0.5"
    echo "vsn sn 0 dc 0 ac -0.5"
    echo "rsp sp bp 50"
    echo "rsn sn bn 50"
    echo "cbp bp ip 100n"
    echo "cbn bn in 100n"
    echo "vip ip pad_p 0"
    echo "vin in pad_n 0"
    blocks_codes 7 0 16 32
    blocks_xlane
    echo ".option klu rshunt=1e10"
  } > "$work/fe_ac.body"
  blocks_part "$work/part_fe.spice" "$BLOCKS_FE_DROP" "$BLOCKS_FE_HOLD"
  blocks_deck "$work" fe_ac part_fe.spice
  cat "$work/fe_ac.body" >> "$work/fe_ac.cir"
  # the operating point from the power-down state at boost 7 alone (settle deck fe_c7_pd,
  # state fe_b7), shared by every deck on part_fe at every boost code (AC, pulse, sat and
  # noise decks). Before the HBT off rule (blocks_hbt_off) the other codes' operating points
  # from boost 7's state failed gmin stepping at slow and fell back to source stepping
  # (docs/notes/blocks-power-down-op.md), so each code had a settle deck of its own. With the
  # rule, every op of the decks fe_ac_bK, noise_fe_bK and pulse_cK (K = 0 to 6) from fe_b7
  # converged by plain Newton (no gmin or source stepping, no transient op; the pulse decks'
  # ops 10 to 13 iterations) at typ, slow, slow_cold and fast, and gave the same figures as
  # from each code's own settle deck: fe_ac.fig and the noise of every code equal to the
  # printed digits, the pulse decks' operating points within 4 uV at every node
  # (schematic, 2026-12-20, docs/runs/blocks.md "Cheaper decks"); that leaves out seven
  # settle decks of about 15 CPU s each at every corner.
  cp "$work/fe_ac.cir" "$work/fe_c7.cir"
  blocks_settle "$work" fe_c7 fe_b7 || return 1
  local c
  # one deck a code, each from boost 7's settled state, one after the other
  for c in $codes; do
  cp "$work/fe_ac.cir" "$work/fe_ac_b$c.cir"
  {
    echo ".include fe_b7.nodeset"
    echo ".control"
    blocks_boost_loop '  op
  let ivcc = i(vvcc)
  echo "R ivcc $&ivcc"
  if $code = 7
    let cp = v(xlane.ctl_p)
    let cn = v(xlane.ctl_n)
    echo "R ctl $&cp $&cn"
  end
  ac lin 1 1e6 1e6
  let gdc = db((v(xlane.ctl_p) - v(xlane.ctl_n))/(v(xlane.rin_p) - v(xlane.rin_n)))
  set gdcs = "$&gdc"
  ac lin 1 8e9 8e9
  let g8 = db((v(xlane.ctl_p) - v(xlane.ctl_n))/(v(xlane.rin_p) - v(xlane.rin_n)))
  let zd = (v(pad_p) - v(pad_n))/i(vip)
  let rl8 = -db((zd - 100)/(zd + 100))
  set g8s = "$&g8"
  set rl8s = "$&rl8"
  ac dec 20 1e7 8e9
  let zd = (v(pad_p) - v(pad_n))/i(vip)
  let rl = -db((zd - 100)/(zd + 100))
  let rlmin = vecmin(rl)
  let f0 = frequency[0]
  let n = length(rl)
  let f1 = frequency[n - 1]
  echo "R fe $code $gdcs $g8s $&rlmin $rl8s $&f0 $&f1"' "$c"
    echo ".endc"
    echo ".end"
  } >> "$work/fe_ac_b$c.cir"
  blocks_ng "$work" "fe_ac_b$c" || return 1
  done
  for c in $codes; do cat "$work/fe_ac_b$c.log"; done | awk -f "$blocks_root/benches/blocks/fe_ac.awk" > "$work/fe_ac.fig" || return 1
  # each operating point must be the settled state of boost 7: the vcc currents within 1 %
  # (the boost code moves the DC current by 0.0005 % at typ; the largest change over the
  # codes is printed)
  for c in $codes; do
    blocks_ivcc_check "$work/fe_ac_b$c.log" "$work/fe_b7.ivcc" || return 1
  done | sort -k3,3g | tail -1 >> "$work/fe_ac.fig"
  [ "${PIPESTATUS[0]}" = 0 ] || return 1
}

# ---------------------------------------------------------------------------------------
# 4a. The front end's pulse response at each boost code: the bench transmitter
# (benches/parts/tx.spice, 50 ohm a side and 200 fF of pad) and the channel
# (benches/parts/channel.spice, AC-coupled) into the front-end part. Its emf sends one 1
# (s = +1) in a run of 0s at an eighth of the full swing: +-50 mV a side against the full
# +-0.4 V (1.6 Vppd open circuit, as the lane bench's transmitter), 20 ps linear edges
# centred on the bit's boundaries as `obrix-meas pwl` makes them; the bit starts at
# BLOCKS_PULSE_T0 on the simulation's axis. The response to the run of 0s alone is the
# operating point's constant (the transmitter sits at its 0 level from the operating point
# on, and the part is time-invariant with its clocks held), taken as the mean of the output
# before the bit arrives; p = (v - v0) / 2 x 8 (docs/model.md "What the fields mean to the
# model"). The output ctl_p - ctl_n is sampled every UI/16 (linearized) and the pulse file
# keeps BLOCKS_PULSE_N samples from 6 UI before the code's peak (the same start for every
# code: the earliest). Largest step BLOCKS_PULSE_TMAX 2 ps. At 3 ps every code's pulse
# agreed with it within 0.23 % of its peak at typ (code 4; 0.28 mV of the 131.5 mV excursion
# at code 7) and 0.19 % at slow, with the same trained codes from the model at both corners,
# but the model's figures moved (jtol_1mhz_uipp 0.71875 against 0.75 at typ, one step of the
# model's search; model_margin_mv 185.9 against 186.9 at typ, 160.6 against 161.2 at slow:
# the margin that the lane's model_agreement compares, 19.1 % at typ in the whole signoff run
# on 81672c6 against its 20 %); at 4 ps the pulses moved by up to 0.58 % of the peak (code
# 4, typ) and the model's trained data code by 2 (11 against 13). So 2 ps is kept, for 322
# CPU s for the eight decks against 222 at 3 ps (typ, bench blocks whole, two runs at once;
# schematic, 2026-12-20, docs/runs/blocks.md "Cheaper decks").
BLOCKS_PULSE_T0=0.1e-9
BLOCKS_PULSE_STOP=6.2e-9
BLOCKS_PULSE_SCALE=8
BLOCKS_PULSE_N=1024
BLOCKS_PULSE_TMAX=2e-12

blocks_pulse_deck() {
  local work=$1 name=$2 codes=$3 a
  a=$(awk -v s="$BLOCKS_PULSE_SCALE" 'BEGIN { printf "%.6g", 0.4 / s }')
  local t0=$BLOCKS_PULSE_T0 ui=$BLOCKS_UI
  local ta tb tc td
  ta=$(awk -v t="$t0" 'BEGIN { printf "%.6e", t - 10e-12 }'); tb=$(awk -v t="$t0" 'BEGIN { printf "%.6e", t + 10e-12 }')
  tc=$(awk -v t="$t0" -v u="$ui" 'BEGIN { printf "%.6e", t + u - 10e-12 }'); td=$(awk -v t="$t0" -v u="$ui" 'BEGIN { printf "%.6e", t + u + 10e-12 }')
  blocks_deck "$work" "$name" part_fe.spice
  {
    echo "* transmitter emf: one 1 in a run of 0s, +-$a V a side"
    echo "vtx_p txe_p 0 pwl(0 -$a $ta -$a $tb $a $tc $a $td -$a)"
    echo "vtx_n txe_n 0 pwl(0 $a $ta $a $tb -$a $tc -$a $td $a)"
    echo "xtx txe_p txe_n txo_p txo_n tx"
    echo "xch txo_p txo_n pad_p pad_n channel"
    blocks_codes 7 0 16 32
    blocks_xlane
    echo ".option klu rshunt=1e10"
    echo ".include fe_b7.lane.nodeset"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "option numdgt=10"
    local dt
    dt=$(awk -v u="$ui" 'BEGIN { printf "%.8e", u / 16 }')
    local vdd; vdd=$(blocks_param vdd)
    cat <<EOC
foreach code $codes
  let cb = \$code
  foreach b 0 1 2
    let lv = (cb - 2*floor(cb/2))*$vdd
    alter vboost\$b dc = \$&lv
    let cb = floor(cb/2)
  end
  tran $dt $BLOCKS_PULSE_STOP 0 $BLOCKS_PULSE_TMAX
  linearize v(xlane.ctl_p) v(xlane.ctl_n)
  let vo = v(xlane.ctl_p) - v(xlane.ctl_n)
  wrdata pulse_b\$code vo
  echo "R pulse \$code done"
  destroy all
end
.endc
.end
EOC
  } >> "$work/$name.cir"
}

blocks_pulse() {
  local work=$1 p1 p2 k
  blocks_part "$work/part_fe.spice" "$BLOCKS_FE_DROP" "$BLOCKS_FE_HOLD"
  for k in 0 1 2 3 4 5 6 7; do
    blocks_pulse_deck "$work" "pulse_c$k" "$k"
    blocks_ng "$work" "pulse_c$k" || return 1
  done
  for k in 0 1 2 3 4 5 6 7; do [ -s "$work/pulse_b$k" ] || { echo "blocks: no waveform pulse_b$k" >&2; return 1; }; done
  awk -v t0="$BLOCKS_PULSE_T0" -v ui="$BLOCKS_UI" -v scale="$BLOCKS_PULSE_SCALE" -v n="$BLOCKS_PULSE_N" \
    -f "$blocks_root/benches/blocks/pulse.awk" "$work"/pulse_b[0-7] > "$work/pulse.fig"
}

# 4c. The front end's large-signal delay (fe_delay_s, docs/model.md). The model's CTLE output
# is the small-signal pulses' sum through the static curve of 4b; at the transmitter's full
# swing the CTLE's output crosses later than that sum says (its stages are driven into
# compression; the lane bench's CTLE output at typ, slow and slow_cold of the whole run on
# a73ee15 came 3.5, 3.5 and 4.5 ps after the model's, by the shift of least rms difference,
# docs/notes/model-front-end-delay.md). The deck fe_prbs: the front-end part as for the pulses
# (boost 7, clocks held), the bench transmitter sending the lane bench's PRBS7 (seed 1, full
# swing, 20 ps edges, idle before its first bit) from BLOCKS_PULSE_T0 to BLOCKS_PRBS_STOP at
# the pulses' step cap; the output on the pulses' grid (UI/16). benches/blocks/fe_delay.py
# then finds the shift d of least rms difference between the model's output (pulse_b7 and the
# curve) and this output over BLOCKS_PRBS_FROM to the end: fe_delay_s = d. The window starts
# 3 ns after the first bit (the channel's 2.02 ns and the front end's main cursor). Cost: one
# deck of 12.1 ns, about twice a pulse deck.
BLOCKS_PRBS_STOP=12.1e-9
BLOCKS_PRBS_FROM=3.1e-9
blocks_fe_prbs() {
  local work=$1 meas=$blocks_root/build/bin/obrix-meas nbits
  # its own copy of the front-end part (a deck reads only the part written for it)
  blocks_part "$work/part_fe_prbs.spice" "$BLOCKS_FE_DROP" "$BLOCKS_FE_HOLD"
  [ -x "$meas" ] || { echo "blocks: $meas is not built (make tools)" >&2; return 1; }
  nbits=$(awk -v t="$BLOCKS_PRBS_STOP" -v u="$BLOCKS_UI" 'BEGIN { printf "%d", t / u + 16 }')
  "$meas" pwl --order 7 --seed 1 --bits "$nbits" --ui "$BLOCKS_UI" --edge 20e-12 --vcm 0 \
    --vdiff 0.8 --delay "$BLOCKS_PULSE_T0" --lead idle --name tx --nodes "txe_p txe_n" \
    --bitsout "$work/fe_prbs_sent.txt" > "$work/fe_prbs_tx.spice" \
    || { echo "blocks: obrix-meas pwl failed for fe_prbs" >&2; return 1; }
  blocks_deck "$work" fe_prbs part_fe_prbs.spice
  local dt; dt=$(awk -v u="$BLOCKS_UI" 'BEGIN { printf "%.8e", u / 16 }')
  {
    echo "* transmitter: the lane bench's PRBS7 at full swing"
    echo ".include fe_prbs_tx.spice"
    echo "xtx txe_p txe_n txo_p txo_n tx"
    echo "xch txo_p txo_n pad_p pad_n channel"
    blocks_codes 7 0 16 32
    blocks_xlane
    echo ".option klu rshunt=1e10"
    echo ".include fe_b7.lane.nodeset"
    cat <<EOC
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran $dt $BLOCKS_PRBS_STOP 0 $BLOCKS_PULSE_TMAX
linearize v(xlane.ctl_p) v(xlane.ctl_n)
let vo = v(xlane.ctl_p) - v(xlane.ctl_n)
wrdata fe_prbs.txt vo
.endc
.end
EOC
  } >> "$work/fe_prbs.cir"
  blocks_ng "$work" fe_prbs
}
# blocks_fe_delay WORK: the fit, after pulse.fig, sat.fig and the deck fe_prbs
blocks_fe_delay() {
  local work=$1
  /usr/bin/python3 "$blocks_root/benches/blocks/fe_delay.py" --pulse "$work/pulse.fig" --sat "$work/sat.fig" \
    --sent "$work/fe_prbs_sent.txt" --wave "$work/fe_prbs.txt" --ui "$BLOCKS_UI" --t0 "$BLOCKS_PULSE_T0" \
    --from "$BLOCKS_PRBS_FROM" --to "$(awk -v t="$BLOCKS_PRBS_STOP" 'BEGIN { print t - 0.1e-9 }')" > "$work/fe_delay.fig"
}

# 4b. The CTLE's large-signal curve at boost 7: a DC sweep of the front-end part, a floating
# bench source across the pads through 50 ohm a side (rx_term sets the common mode), from
# -2 V to +2 V in 50 mV steps (the pads then see up to +-1 V differential; the CTLE's output
# is fully steered well before). The linear prediction is the small-signal slope at 0 times
# the input; both curves are taken relative to the output at 0 V. Cost: 5 CPU s (slow), 3
# (typ).
blocks_sat() {
  local work=$1
  blocks_part "$work/part_fe.spice" "$BLOCKS_FE_DROP" "$BLOCKS_FE_HOLD"
  blocks_deck "$work" sat part_fe.spice
  {
    echo "rsp pad_p sp 50"
    echo "vsd sp sn dc 0"
    echo "rsn sn pad_n 50"
    blocks_codes 7 0 16 32
    blocks_xlane
    echo ".option klu rshunt=1e10"
    echo ".include fe_b7.lane.nodeset"
    cat <<'EOC'
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
dc vsd -2 2 0.05
let vo = v(xlane.ctl_p) - v(xlane.ctl_n)
wrdata sat.txt vo
.endc
.end
EOC
  } >> "$work/sat.cir"
  blocks_ng "$work" sat || return 1
  awk -f "$blocks_root/benches/blocks/sat.awk" "$work/sat.txt" > "$work/sat.fig"
}

# ---------------------------------------------------------------------------------------
# 5. The samplers' offset at each trim code. The four samplers of the lane with their wire
# (xsde, xsdo, xsee, xseo), their data inputs ctl_p/ctl_n held through 88 ohm a side (the
# CTLE's load resistors) by bench sources at the CTLE's output common mode at the corner
# (from deck fe_ac), their clocks ckd/cke from bench clocks inside the part at the clock
# driver's output level (vcc - 0.19 V common mode, 0.26 V peak to peak a side, 35 ps edges,
# 50 ohm: the clk_buf header's figures after an interpolator, schematic). Each sampler's
# output carries its wire and 15.8 fF a side for its demultiplexer's data input (the largest
# of cml_demux4's header over the corners), a plain C: the demultiplexer instances are left
# out (with them in, no operating point: docs/notes/blocks-pi-demux-load.md). Without
# mismatch the four samplers are one cell, so the data-even sampler's curve is measured and
# copied to all four (blocks_params says so in the file).
# The offset at a code, as the cell's own offset deck measures it: a bisection of the DC
# differential input vid = d_p - d_n at which the data-even sampler's q flips, in
# BLOCKS_OFF_STEPS steps over +-100 mV, each a fresh 0.37 ns transient: the input sits at the
# opposite of the searched side (-sgn x 50 mV) at the operating point and over the decision
# at 125 ps, steps to vid at 150-160 ps, is captured at the clock's rising crossing at
# 250 ps, and q is read at 360 ps (the slave holds it until the next rising edge). The
# search runs after a run of 0s and after a run of 1s. The offset is docs/model.md's (the
# sampler decides 1 when v_in + offset > 0): the negative of the two thresholds' mean. A
# higher code must give a higher offset (docs/logic.md, CAL). Operating points: one deck a
# search (a code and a pre-level, off_0 .. off_9), whose nine steps all have one operating
# point (the input sits at the pre-level from 0 to 0.15 ns; only the PWL's later values
# change). Deck off_K_op solves it once: the trim code set, the input at the pre-level, an op
# from off.nodeset, the power-down start (blocks_settle) of deck off_op, the same part with
# its input at 0 (from scratch, some pre-levels' operating points failed: slow, schematic,
# 2026-12-19); its solution (an ascii raw, benches/lane/settled.awk as in blocks_settled, and
# the HBT off rule of blocks_hbt_off) is the .nodeset (off_K_pre.nodeset) of the nine steps of
# off_K. Each step's op then converges by plain Newton, where 45 of the 54 stepped by
# dynamic gmin from off.nodeset (typ and slow); every threshold (the R offth lines) and
# offset.fig equal to the printed digits against the nine ops from off.nodeset, at typ and at
# slow (bench blocks whole, schematic, 2026-12-20, docs/runs/blocks.md "Cheaper decks").
# Measured codes: BLOCKS_OFF_CODES, the two ends, the middle and the two quarters; the other
# 59 lie on the straight segments between them (benches/blocks/offset_fit.awk). The DAC
# steers 2 (c - 32) equal units, but into the preamplifier's outputs, whose pair compresses
# as the DAC's current nears its tail current: the offset rises faster towards the end codes
# than about code 32 (cells/cml_sampler.spice, Offset DAC). At typ the five codes gave
# -69.14, -29.88, 0.00, +29.88 and +66.41 mV (make model-params, schematic, 2026-12-23): the
# least-squares line through codes 0, 32 and 63 alone (the bench until then) puts code 16 at
# -34.62 mV and code 48 at +34.23 mV, 4.7 and 4.3 mV off. The bench prints the least-squares
# line's largest distance from the measured codes (offset_fit_resid_max_mv: 3.74 mV typ,
# 4.50 slow, 5.36 slow_cold, 3.04 fast in that run) as a figure of that bend. Largest step
# BLOCKS_OFF_TMAX 2 ps: at 5 ps code 0's threshold after a run of 0s moved by 0.39 mV, one
# bisection step (69.34 against 68.95 mV, typ, scratch decks offt5 and offt2, not kept) for
# 13 % less CPU time, so 2 ps is kept. Cost (typ, bench blocks whole before and after the
# operating point a search, the two runs at once, 2026-12-20, docs/runs/blocks.md "Cheaper
# decks"): 1.3 to 3.7 CPU s an op deck off_K_op, 36 to 39 a search of nine steps (now mostly
# its nine 0.37 ns transients), 245 for the six with their ops, against 36 to 62 a search and
# 315 for the six with nine ops each from off.nodeset; 8 to 11 for the settle deck off_op_pd.
BLOCKS_OFF_CODES="0 16 32 48 63"
BLOCKS_OFF_STEPS=9
BLOCKS_OFF_TMAX=2e-12

blocks_offset_deck() {
  local work=$1 name=$2 code=$3 pre=$4 kind=$5 cm vdd
  cm=$(blocks_fig "$work/fe_ac.fig" ctl_cm_v)
  vdd=$(blocks_param vdd)
  blocks_deck "$work" "$name" part_off.spice
  {
    echo "* data: bench sources at the CTLE's output common mode ($cm V), reached through 88 ohm a side"
    echo "vdp blk_dp 0 pwl(0 $cm 0.15n $cm 0.16n $cm)"
    echo "vdn blk_dn 0 pwl(0 $cm 0.15n $cm 0.16n $cm)"
    blocks_codes 7 0 16 32
    blocks_xlane
    echo ".option klu rshunt=1e10"
    [ "$kind" != settle ] || return 0
    if [ "$kind" = op ]; then echo ".include off.nodeset"; else echo ".include ${name}_pre.nodeset"; fi
    cat <<EOC
.control
let cb = $code
foreach b 0 1 2 3 4 5
  let lv = (cb - 2*floor(cb/2))*$vdd
  alter vtde\$b dc = \$&lv
  let cb = floor(cb/2)
end
let pp = $cm + $pre/2
let pn = $cm - $pre/2
EOC
    if [ "$kind" = op ]; then
      cat <<EOC
alter @vdp[pwl] = [ 0 \$&pp 0.15e-9 \$&pp 0.16e-9 \$&pp ]
alter @vdn[pwl] = [ 0 \$&pn 0.15e-9 \$&pn 0.16e-9 \$&pn ]
set filetype=ascii
option numdgt=10
op
write $name.raw
.endc
.end
EOC
      return 0
    fi
    cat <<EOC
let lo = -0.1
let hi = 0.1
let k = 0
while k < $BLOCKS_OFF_STEPS
  let mid = (lo + hi)/2
  let mp = $cm + mid/2
  let mn = $cm - mid/2
  alter @vdp[pwl] = [ 0 \$&pp 0.15e-9 \$&pp 0.16e-9 \$&mp ]
  alter @vdn[pwl] = [ 0 \$&pn 0.15e-9 \$&pn 0.16e-9 \$&mn ]
  tran 2p 0.37n 0 $BLOCKS_OFF_TMAX
  let qd = v(xlane.sde_p) - v(xlane.sde_n)
  let qv = 0
  meas tran qv find qd at=0.36n
  echo "R offstep $code $pre \$&mid \$&qv"
  if qv > 0
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
let th = 1000*(lo + hi)/2
echo "R offth $code $pre \$&th"
.endc
.end
EOC
  } >> "$work/$name.cir"
}

blocks_offset() {
  local work=$1 k i=0 part
  blocks_part "$work/part_off.spice" "xterm|xctle|xcb[iqde]|xpi[de]|xm(de|do|ee|eo)|xc(de|do|ee|eo)[0-3]|xcw(de|do|ee|eo)" \
    "rhd_p ctl_p blk_dp 88;rhd_n ctl_n blk_dn 88;xckb ckd_p ckd_n cke_p cke_n bench_clocks vcm={vcc-0.19} vsw=0.26 tedge=35p tstart={blk_ckstart};cq1 sde_p vss 15.8f;cq2 sde_n vss 15.8f;cq3 sdo_p vss 15.8f;cq4 sdo_n vss 15.8f;cq5 see_p vss 15.8f;cq6 see_n vss 15.8f;cq7 seo_p vss 15.8f;cq8 seo_n vss 15.8f"
  sed -i '1i .global blk_dp blk_dn' "$work/part_off.spice"
  blocks_offset_deck "$work" off_op "" "" settle
  blocks_settle "$work" off_op off || return 1
  # one search a deck (a code, after a run of 0s or of 1s): first its operating point at its
  # pre-level (deck off_K_op, from off.nodeset), whose solution is the .nodeset of the search.
  # settled.awk takes a raw file's first vector for its scale: in an op's raw that is v(vcc)
  # (the deck's first node), which the supply vvcc holds, so the .nodeset lacks only that node.
  # The device list is the settle deck's (the same elements as every deck on part_off).
  local list=($BLOCKS_OFF_CODES) pre
  for ((k = 0; k < ${#list[@]}; k++)); do
    for pre in -0.05 0.05; do
      blocks_offset_deck "$work" "off_${i}_op" "${list[k]}" "$pre" op
      blocks_ng "$work" "off_${i}_op" || return 1
      blocks_settled "$work/off_${i}_op.raw" "$work/off_${i}_pre" \
        || { echo "blocks: no state from deck off_${i}_op" >&2; return 1; }
      blocks_hbt_off "$work" off_op_pd.devices "off_${i}_pre" || return 1
      blocks_offset_deck "$work" "off_$i" "${list[k]}" "$pre" search
      blocks_ng "$work" "off_$i" || return 1
      i=$((i + 1))
    done
  done
  local logs=() j
  for ((j = 0; j < i; j++)); do logs+=("$work/off_$j.log"); done
  cat "${logs[@]}" | awk -v codes="$BLOCKS_OFF_CODES" -f "$blocks_root/benches/blocks/offset_fit.awk" > "$work/offset.fig"
}

# ---------------------------------------------------------------------------------------
# 6. Noise (after blocks_pi). Two .noise analyses at the operating point (the sparse solver: KLU breaks
# .noise). The rms is ngspice's own integral of the output noise over the band.
#  Front end (deck noise_fe): the front-end part with the pads' 50 ohm source resistors (the
#   transmitter's termination, a real noise source); output v(ctl_p) - v(ctl_n), the four
#   samplers' input, at each boost code; noise_mv_rms is the largest over the codes (the top
#   code's, in practice). Band BLOCKS_NOISE_FE_BAND: from 1 MHz (slower noise is a drift of
#   the offset over the model's runs) to 40 GHz, 2.5 times the bit rate: the samplers'
#   tracking bandwidth (their 10 to 15 ps aperture) passes no more; the deck also prints the
#   integral to 100 GHz, and the share above 40 GHz is recorded in docs/runs/blocks.md.
#  Clock path (deck noise_ck): the interpolator part of deck pi at code 0 (the clocks at
#   their common mode at the operating point: every pair at its crossing point, where the
#   sampler decides; the noise of a switching stage is highest there, so the figure is an
#   upper bound); output v(ckd_p) - v(ckd_n), band 10 MHz (the clock and data recovery loop
#   tracks slower phase noise) to 100 GHz (above the clock buffers' bandwidth). rj_clk_s_rms
#   is that rms over the slew of ckd_p - ckd_n at its rising crossing (deck pi, the mean
#   over the codes). Cost: 43 and 35 CPU s (slow, before the power-down start); 7.4 and
#   2.5 CPU s (typ, docs/runs/blocks.md). At slow the front end's noise to 100 GHz
#   is 3% above its noise to 40 GHz at the top code (1.644 against 1.596 mV).
BLOCKS_NOISE_FE_BAND="1e6 40e9"
BLOCKS_NOISE_CK_BAND="1e7 100e9"

blocks_noise() {
  local work=$1 p1 p2 f1 f2 vdd
  vdd=$(blocks_param vdd)
  read -r f1 f2 <<< "$BLOCKS_NOISE_FE_BAND"
  blocks_part "$work/part_fe.spice" "$BLOCKS_FE_DROP" "$BLOCKS_FE_HOLD"
  local c codes="0 1 2 3 4 5 6 7"
  for c in $codes; do
  blocks_deck "$work" "noise_fe_b$c" part_fe.spice
  {
    grep -v '^\.option' "$work/fe_ac.body"
    echo ".option rshunt=1e10"
    echo ".include fe_b7.nodeset"
    echo ".control"
    blocks_boost_loop "  noise v(xlane.ctl_p,xlane.ctl_n) vsp dec 20 $f1 $f2
  echo \"R noisefe \$code \$&onoise_total\"
  noise v(xlane.ctl_p,xlane.ctl_n) vsp dec 20 $f1 100e9
  echo \"R noisefe100 \$code \$&onoise_total\"" "$c"
    echo ".endc"
    echo ".end"
  } >> "$work/noise_fe_b$c.cir"
  done
  read -r f1 f2 <<< "$BLOCKS_NOISE_CK_BAND"
  blocks_deck "$work" noise_ck part_pi.spice
  {
    grep -v '^\.option' "$work/pi.body"
    echo ".include pi.nodeset"
    echo "* the noise analysis's input reference (the output noise does not depend on it)"
    echo "vnref nref 0 dc 0 ac 1"
    echo "rnref nref 0 1k"
    echo ".option rshunt=1e10"
    echo ".control"
    echo "noise v(xlane.ckd_p,xlane.ckd_n) vnref dec 20 $f1 $f2"
    echo 'echo "R noiseck $&onoise_total"'
    echo ".endc"
    echo ".end"
  } >> "$work/noise_ck.cir"
  for c in $codes; do blocks_ng "$work" "noise_fe_b$c" || return 1; done
  blocks_ng "$work" noise_ck || return 1
  { for c in $codes; do cat "$work/noise_fe_b$c.log"; done; cat "$work/noise_ck.log"; } \
    | awk -v slew="$(blocks_fig "$work/pi.fig" ckd_slew_v_per_s)" \
    -f "$blocks_root/benches/blocks/noise.awk" > "$work/noise.fig"
}

# ---------------------------------------------------------------------------------------
# 6b. rj_tx_s_rms: the specification names no jitter of the host transmitter, so this bench
# assumes 0.625 ps rms (0.01 UI at 16 Gb/s) as an operating condition of this IP; it is an
# assumption, not a measurement.
BLOCKS_RJ_TX=0.625e-12
# latency_ui: from a word's last decision to the word leaving the deserialiser (the model
# adds it after a 64-decision word's last decision: docs/model.md). From the structure and
# the lane's recorded run: the lane bench at typ recorded stream latencies of 47 to 53 UI from
# the transmitted bit to the demultiplexers' CMOS outputs (the 6 UI between them are the
# demultiplexer's word of four of its sampler's bits, 2 UI apart: 47 UI is the word's last
# bit; docs/runs/lane-typ.md); its decision falls about 34 UI after the bit is sent (the
# channel's 2.03 ns and the front end: the pulse's main cursor, pulse_peak_t_ui below); so
# 13 UI from the decision to the converter's output. deser8 then captures the word on the
# rising edge of the 2 GHz word clock, in the middle of the word (4 UI), and its 64-bit word
# leaves on the next rising edge of the 250 MHz clock, at most one 2 GHz period later
# (8 UI): 13 + 4 + 8 = 25 UI, rounded up to whole UI.
BLOCKS_LATENCY_UI=25

# 7. The parameter file (docs/model.md, format 1) from the figures, then the model.
# blocks_params WORK: writes WORK/model.params; fails when a figure is missing.
blocks_params() {
  local work=$1 f k
  f=$work/model.params
  {
    echo "# Obrix model parameters, corner ${SIGNOFF_CORNER:-?}${SIGNOFF_SEED:+ seed $SIGNOFF_SEED}, written by benches/blocks/run.sh"
    echo "# from ngspice runs of the lane's blocks on transistors (schematic) at this corner; docs/model.md"
    echo "# A generated file: its committed copies, model/params/CORNER.params, are this file as bench"
    echo "# blocks writes it at each corner, copied by make model-params (benches/blocks/make_params.sh)."
    echo "format = 1"
    echo "ui_s = $BLOCKS_UI"
    grep -E '^pulse_(dt_s|t0_s|b[0-7]) = ' "$work/pulse.fig"
    echo "fe_delay_s = $(blocks_fig "$work/fe_delay.fig" fe_delay_s)"
    grep -E '^sat_(lin|out)_v = ' "$work/sat.fig"
    grep -E '^pi_delay_s = ' "$work/pi.fig"
    echo "clk_t0_s = $(blocks_fig "$work/pi.fig" clk_t0_s)"
    echo "# the four samplers are one cell without mismatch: the data-even sampler's measured"
    echo "# curve (its bisection at a few codes and a fit of one weight a bit) for all four"
    for k in de do ee eo; do grep -E '^offset_mv = ' "$work/offset.fig" | sed "s/^offset_mv =/offset_mv_$k =/"; done
    echo "noise_mv_rms = $(blocks_fig "$work/noise.fig" noise_mv_rms)"
    echo "rj_clk_s_rms = $(blocks_fig "$work/noise.fig" rj_clk_s_rms)"
    echo "# rj_tx_s_rms: an assumption of this IP's operating conditions (the specification names no"
    echo "# transmitter jitter): 0.625 ps rms, 0.01 UI"
    echo "rj_tx_s_rms = $BLOCKS_RJ_TX"
    echo "# latency_ui: from the structure and the lane's recorded stream latencies (benches/blocks/run.sh)"
    echo "latency_ui = $BLOCKS_LATENCY_UI"
  } > "$f"
  local need
  for need in format ui_s pulse_dt_s pulse_t0_s fe_delay_s pulse_b0 pulse_b1 pulse_b2 pulse_b3 pulse_b4 pulse_b5 pulse_b6 pulse_b7 \
              sat_lin_v sat_out_v pi_delay_s clk_t0_s offset_mv_de offset_mv_do offset_mv_ee offset_mv_eo \
              noise_mv_rms rj_clk_s_rms rj_tx_s_rms latency_ui; do
    [ "$(grep -cE "^$need = [-+.0-9]" "$f")" = 1 ] && [ "$(grep -c "^$need = " "$f")" = 1 ] \
      || blocks_die "the parameter file lacks $need, or has it without a value or twice"
  done
}

# blocks_model WORK: runs the model on WORK/model.params; its figures in WORK/model.fig
blocks_model() {
  local work=$1 bin=$blocks_root/build/bin/obrix-model
  [ -x "$bin" ] || { echo "blocks: the model $bin is not built (make model); the block figures are above" >&2; return 1; }
  (cd "$work" && "$bin" run --params model.params > model.txt 2> model.err) \
    || { echo "blocks: the model failed on $work/model.params; see $work/model.err" >&2; cat "$work/model.err" >&2; return 1; }
  local k
  for k in jtol_1mhz_uipp model_rj_ui_rms model_noise_mv_rms lock_time_us hmargin_ui model_margin_mv; do
    echo "$k = $(blocks_fig "$work/model.txt" "$k")"
  done > "$work/model.fig"
  for k in trim_de trim_do trim_ee trim_eo code_data code_edge boost cal_fail; do
    if grep -q "^$k = " "$work/model.txt"; then echo "$k = $(blocks_fig "$work/model.txt" "$k")"; fi
  done >> "$work/model.fig"
}

# ---------------------------------------------------------------------------------------
# The bench: the measurements in order of their dependences, one deck at a time.
blocks_main() {
  : "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}"
  local work=$SIGNOFF_DIR
  [ $# -eq 0 ] || blocks_die "unknown argument '$1' (the bench takes none)"
  # the extracted interpolator must come from the GDS that signoff's checks read (its hash card)
  python3 "$blocks_root/benches/common/netlist_gds.py" "$SIGNOFF_NETLIST" "$blocks_root/build/gds/phase_interp.gds" || blocks_die "the netlist's phase_interp is not the extraction of build/gds/phase_interp.gds"
  mkdir -p "$work"
  work=$(cd "$work" && pwd)
  bash "$blocks_root/benches/common/kit.sh" spiceinit "$work"
  : > "$work/cpu.txt"
  # fe_ac first (the others take the CTLE's output level from it), then the rest in turn
  blocks_fe_ac "$work" || blocks_die "deck fe_ac failed"
  # (called outside a test of their status, so that the shell's errexit holds inside them, as it
  # did when each ran as a job of its own; each names what failed)
  blocks_offset "$work"
  blocks_pi "$work"
  blocks_pulse "$work"
  blocks_sat "$work"
  blocks_fe_prbs "$work"
  blocks_fe_delay "$work" || blocks_die "the front end's large-signal delay (benches/blocks/fe_delay.py) failed"
  blocks_noise "$work" || blocks_die "the noise decks failed"
  # the block figures
  grep -hE '^(ctle_boost_db|ctle_boost_db_b[0-7]|return_loss_db|return_loss_db_b[0-7]|op_ivcc_change_pct) = ' "$work/fe_ac.fig"
  grep -hE '^(pi_monotonic|pi_inl_deg|pi_dnl_deg|pi_step_min_deg|pi_step_max_deg|pi_delay_min_s|pi_delay_max_s|clk_t0_s|ckd_slew_v_per_s|ckd_swing_min_v|pi_op_ivcc_change_pct) = ' "$work/pi.fig"
  grep -hE '^(pulse_peak_v_b[0-7]|pulse_tail_v_b[0-7]|pulse_dt_s|pulse_t0_s) = ' "$work/pulse.fig"
  grep -hE '^(sat_gain|sat_out_max_v|sat_out_min_v|sat_points) = ' "$work/sat.fig"
  grep -hE '^(fe_delay_s|fe_fit_rms_mv|fe_fit_rms0_mv|fe_fit_points) = ' "$work/fe_delay.fig"
  grep -hE '^(offset_mv_c[0-9]+|offset_hys_mv_c[0-9]+|offset_fit_resid_max_mv|offset_span_mv) = ' "$work/offset.fig"
  grep -hE '^(noise_mv_rms|noise_mv_rms_b[0-7]|noise_mv_rms_100g|ck_noise_mv_rms|rj_clk_s_rms) = ' "$work/noise.fig"
  echo "rj_tx_s_rms = $BLOCKS_RJ_TX"
  echo "latency_ui = $BLOCKS_LATENCY_UI"
  awk '{ s += $2 } END { printf "blocks_cpu_s = %.1f\n", s }' "$work/cpu.txt"
  blocks_params "$work"
  # The lane bench trains on the committed copy of this file (model/params/CORNER.params):
  # params_changed_lines, the lines in which the two differ, is the figure of the project's row
  # model_params_current (0: the lane's model has this run's parameters). A missing committed
  # copy prints no figure (benches/blocks/params_current.awk says so), so the row fails.
  awk -f "$blocks_root/benches/blocks/params_current.awk" "$work/model.params" \
    "$blocks_root/model/params/${SIGNOFF_CORNER:-none}.params" || true
  blocks_model "$work" || exit 1
  cat "$work/model.fig"
  source "$blocks_root/benches/common/cpu.sh"; bench_cpu_s "$work" || exit 1   # (benches/common/cpu.sh)
}

if [[ "${BASH_SOURCE[0]}" == "$0" ]]; then
  set -euo pipefail
  source "$blocks_root/benches/common/no_env.sh"; no_obrix_env blocks   # (benches/common/no_env.sh)
  blocks_main "$@"; exit
fi
