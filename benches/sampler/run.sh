#!/usr/bin/env bash
# Bench `sampler`: one cml_sampler with the kit's mismatch, its offset trimmed by the
# sequencer's binary search and the offset left after trim measured: the search in one
# ngspice session, each bisection of the offset in a session of its own from the state
# that the first one solved, every session the same deck with the same seed, so the
# mismatch draw is the same for every step of a sample (checked in each run, below).
#
# Run by signoff as a command bench (signoff/obrix.toml) once for each corner and each
# mismatch sample: it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR
# and prints on stdout, as "name = number":
#   offset_after_trim_mv  |vos| at the code that the search found (the row's figure)
#   offset_after_trim_paced_mv  the same figure, under the name of the project's row
#                         offset_after_trim_paced: the search runs at the logic's pace
#                         (below, "The procedure")
#   (a mismatch sample prints offset_after_trim_mv, trim_code, cal_fail,
#   hysteresis_after_trim_mv and weak_decisions alone; the nominal run all:)
#   trim_up_mv            vos(63) - vos(32): what the DAC adds at its top code
#   trim_down_mv          |vos(0) - vos(32)|: what it removes at its bottom code
#   raw_offset_mv         vos(32), the untrimmed offset (signed)
#   trim_code             the code that the search found
#   cal_fail              1 when the search ended at 63 with a majority of zeros or at 0
#                         with a majority of ones (offset beyond the trim range), else 0
#   offset_at_0_mv, offset_at_63_mv   vos at the end codes (signed)
#   hysteresis_after_trim_mv  half the difference of the thresholds after runs of ones
#                         and of zeros, at the found code (self-heating memory: after
#                         these long runs at +-150 mV mostly the preamplifier's, which
#                         the search with its input shorted does not see; the cell's
#                         header, Offset after trim)
#   weak_decisions        decisions read with |q_p - q_n| under 50 mV (slow regeneration)
# where vos is the input-referred offset in the sense of the model's parameter file: the
# sampler decides 1 when (d_p - d_n) + vos > 0, so vos is minus the input at which the
# decisions flip. It exits non-zero when ngspice fails, a measure fails, a bisection ends
# at the edge of its range, a figure is missing (benches/sampler/figures.py), or a state
# session's elements or operating point are not the search session's (Sessions, below).
#
# By hand:  benches/sampler/run.sh CORNER RUNDIR [SEED]   (kit sections of
#           benches/common/kit.sh, cells from cells/; SEED turns on mismatch)
# Signoff:  signoff sim signoff/obrix.toml sampler --corner typ -j 1
#           (the nominal run and the 8 samples; without -j signoff runs them at once)
#
# The bench (the circuit is in the deck below and benches/sampler/parts.spice):
#   bias   the lane's bias block (cells/bias.spice) with en high: its ib_samp0 output
#          feeds the sampler, as in levels/lane.spice, so the sampler's tail and DAC
#          currents follow the corner as in the lane (101 uA typ, 84 uA slow, 86 uA
#          slow_cold, 123 uA fast into the sampler's ibias diode, schematic, 2026-12-19).
#   data   the lane's calibration short: rx_term's cal pin shorts the pads, so the CTLE
#          output, which drives the sampler, sits at its output common mode on both
#          sides. Here each d input is driven from that common mode through 88 ohm (the
#          CTLE's stage-2 collector resistor, its output resistance) with the 150 um
#          route of levels/lane.spice (30 fF a side). The common mode is the CTLE's output
#          at the corner (benches/ctle/op.spice, schematic, 2026-12-19): vcc-0.380 V typ,
#          vcc-0.344 V slow, vcc-0.351 V slow_cold, vcc-0.419 V fast. The bisection of the
#          offset adds +-vid/2 to the two sides.
#   clock  the lane's clock driver (clk_buf: 0.26 V peak to peak a side at vcc-0.20 V,
#          78 ohm loads) as an 8 GHz sine of 0.26 V a side at vcc-0.20 V through 80 ohm,
#          with the 300 um route of levels/lane.spice (60 fF a side).
#   load   q drives the lane's 100 um route (20 fF a side) and the input of a
#          cml_demux4: its input buffer, its bias diode and port wire, taken at run time
#          from cells/cml_demux4.spice (the lines of the cml_demux4 subcircuit that touch
#          d_p or d_n, and those that touch ibias and only supplies), fed by the bias
#          block's ib_demux0 (the run fails if they are not found); the rest of
#          the demultiplexer (dividers, latches) is left out, since it loads only its own
#          internal nodes and would cost eight times the sampler's devices.
#   trims  the six trim pins at vdd or vss through 2 kohm, as the logic drives them.
# One decision is the sign of q_p - q_n read 100 ps after a rising clock crossing (q is
# settled then and holds until the next crossing). The clock's rising crossings fall at
# k x 125 ps from the start of each transient.
#
# The procedure (the mismatch draw is the same throughout: see "Sessions" below):
#   1. trim search, as docs/logic.md (Sequence, CAL) and as the lane's calibration runs
#      it: ONE continuous transient from the operating point at code 32 with the input at
#      zero; 4 clock periods pass (16 until 2026-12-21: below, "Cuts"); then six steps,
#      each paused and changed in place
#      (stop when / alter / resume): the trial code (kept bits + this bit, from the top)
#      is applied at a crossing + 110 ps, the next NFLUSH = 192 decisions (24 ns) pass
#      uncounted and the following NDEC = 64 (8 ns) are counted; more ones than zeros
#      means offset plus trim above zero, and the bit is cleared; otherwise (a tie
#      included) it is kept. That is the logic's pace in kind: its step waits
#      cal_step_wait cycles (16 at reset, 128 ns) before it counts, far longer than the
#      master latch's thermal time constant (the npn13G2's rth x cth, a few ns), so that
#      each step's decisions are taken in the thermal state that the step's own decisions
#      leave (the latch's self-heating memory, docs/notes/cml_sampler-thermal-memory.md,
#      decides where the search ends, within that memory divided by the preamplifier's
#      gain; docs/notes/cml_sampler-search-pace.md). Until
#      2026-12-22 the steps flushed 2 decisions and counted 8 (1.25 ns a step). The operating
#      point at zero input is that of half-clocked latches and has several solutions;
#      Newton's iteration (with ngspice's gmin stepping) must find one, else the run fails
#      (the line "doAnalyses: Too many iterations without convergence" that the log shows
#      at the first pause is the message of the operating point's first Newton try, which
#      dynamic gmin stepping then solved, left by ngspice and printed with the pause). No
#      deck is run a second time: until 2026-12-21 a search whose operating point was not
#      found started again with 1 mV of input, and a bisection step that stopped short ran
#      again at a 1 ps step, and none of the 36 runs of the whole signoff run on 6745b2f
#      needed either (retried_steps 0 in every one).
#   2. the offset vos at the found code, then (the nominal run only; a mismatch sample
#      stops after the found code, whose offset is the one its row judges) at codes 32, 63
#      and 0, by bisection of the
#      input: each step is a fresh 0.37 ns transient from its own operating point with the
#      input preset at -150 mV (a long run of zeros before the sample: the operating point
#      is the DC state at that input, the HBTs' temperatures included) or +150 mV (of
#      ones); the input steps to the bisected vid at 180..190 ps, 60 ps before the rising
#      crossing at 250 ps that samples it (one crossing at the preset, at 125 ps, comes
#      first), and the one decision is read at 360 ps (until 2026-12-21 a 0.62 ns
#      transient with the step at 430..440 ps and the sample at 500 ps: "Cuts"). The
#      threshold after zeros and the one after ones are found apart; vos is minus their
#      mean, the hysteresis half their difference. Ranges: +-32 mV in 8 steps (0.25 mV)
#      at the found code, +-128 mV in 9 steps (0.5 mV) at 32, 63 and 0. A threshold at the
#      edge of its range fails the run. The presets exceed the DAC's DC effect at every
#      code, so each operating point is a latched, unique state. A step whose transient
#      stops short (the kit's npn13G2 can end one with "timestep too small") fails the run
#      (docs/notes/cml_sampler-bench-history.md says why the search and the offsets are
#      measured these two ways).
# Sessions. The steps of one bisection (one code, one preset) are one circuit state at
#   their operating point: their input sources differ only from 180 ps on. Each such
#   state is solved once, by the search session after its search (sampler.spice: an `op`
#   at the state's code and preset, written as the ascii raw file stateN.raw; two states
#   in a mismatch sample, eight in the nominal run), and each state's bisection runs in a
#   session of its own (stateN.spice): the same deck (bench.spice, the same elements in
#   the same order, the same header and so the same seed) with that state as its .nodeset
#   (benches/lane/settled.awk) and the npn13G2 whose .nodeset Vbe is under their tVcrit
#   started off (benches/common/hbt_off.awk, mode rule, as bench blocks starts its
#   operating points). Each step's operating point then takes about 8 Newton iterations
#   in place of about 400 ending in dynamic gmin stepping, and the steps' transients save
#   q alone (in one session the search's `delete all` had removed the deck's .save, so
#   every bisection transient kept all 807 vectors). Checks in every run, each failing the
#   run: each state session's flattened listing (`listing e`, which holds every device's
#   drawn mismatch values) equals the search session's line for line but for the .nodeset
#   lines and the .end line's number; and each state session first solves its state once
#   more, and benches/sampler/same_state.py compares that operating point with the search
#   session's on every node voltage, within twice ngspice's convergence tolerance (1e-3 of
#   the value plus 1e-6 V: the two start from different points). Those operating points
#   came within 0.57 of one tolerance at typ, 0.12 at slow and 0.68 at slow_cold (the
#   nominal run and samples 1 and 2 at each), while sample 2's seed in sample 1's deck (a
#   scratch deck by hand at typ, not kept) put 231 of 794 node voltages beyond one
#   tolerance, one 423 times over.
#   Check of the change against the bench in one session (this script as in commit
#   710c37d), schematic, 2026-12-20, `signoff sim signoff/obrix.toml sampler --corner typ
#   --samples 2 -j 2` and `... --corner slow --samples 0 -j 1` on each: every printed
#   figure equal (not only within a bisection step), and every one of the 102 bisection
#   decisions at typ and 70 at slow the same, q at the read within 0.6 mV of the
#   one-session bench's.
#   Cost (user CPU s, schematic, 2026-12-20, on a machine shared with other runs, which
#   moves a run's figure by up to a fifth): side by side, the script of 710c37d and this
#   one started at once by hand (`bash benches/sampler/run.sh CORNER DIR [SEED]`), the
#   nominal run at typ 103 and 81, again 131 and 101; at slow 171 and 96; seeds 1 and 2
#   at typ 33 and 27.5, 29 and 25; every run with the same figures. Through signoff, the
#   typ command above 201 with the old script, 136 to 168 in three runs of this one.
#   What is left is transient time: in a sample the trim search's transient about 10 s,
#   each state session about 7 (0.8 of them loading the deck, 0.75 a step).
# Cuts (2026-12-21; docs/notes/ci-cost.md, attempt 29): the search's start from 16 clock
#   periods to 4 and each bisection step's transient from 0.62 to 0.37 ns, both at the 5 ps
#   step. Checked against the bench before them (main at bd8c5cf) with `signoff sim
#   signoff/obrix.toml sampler --corner typ -j 1`, schematic: the nominal run and the 8
#   samples found the same codes, and every printed figure is the same but the nominal
#   run's trim_down_mv, 63.75 against 64 mV (its threshold at code 0 after ones one
#   bisection step, 0.5 mV, apart); the hysteresis (7 to 7.375 mV) is the same in every
#   run, so it is the operating point's (thermal) state that holds it, not the count of
#   decisions at the preset. Not kept: a 10 ps step for the search (every run's search
#   stopped with "Timestep too small" in an npn13G2 of the sampler) and for the
#   bisections (one sample's bisection stopped so, in the demultiplexer's input stage;
#   figures one step apart in four runs). The figures and CPU seconds: docs/runs/sampler.md.
# Processes: one ngspice process at a time. The search session, then each state session
#   after the one before has ended (no two ngspice processes of this bench at once);
#   signoff runs the corners and samples side by side.
# Recipe for the lane bench (each of its four samplers trimmed in its own ngspice
# session, the samplers in place in levels/lane.spice):
#   - input short: the lane's `cal` pin at vdd (rx_term shorts the pads) with the bench
#     transmitter idle, so the CTLE output sits at its common mode with its own offset
#     (which the trim takes up too, as on the chip).
#   - trim pins: the sampler's six lane ports (data even tde0..5, data odd tdo0..5, edge
#     even tee0..5, edge odd teo0..5), each from its own DC source through about 2 kohm;
#     a step changes them with `alter vtde3 dc = V` (V = vdd or 0) while the transient is
#     paused (`stop when time > T`, then `resume`; `delete all` clears the pause before
#     the next one); the other samplers' trims stay at 32 until their own session.
#   - decisions: that sampler's q in the lane (xlane.sde_p - xlane.sde_n; sdo, see or seo
#     for the others), read 100 ps after each rising crossing of its own clock (the odd
#     samplers take the swapped clock: their crossings are the falling ones of ckd or
#     cke); the code changes 110 ps after a crossing, NFLUSH decisions pass, NDEC are
#     counted (this bench's pace), six steps from the top bit, one continuous transient after the lane's
#     own start (the lane reaches its operating point from its power-down state, so the
#     search starts once the bias has settled).
#   - the offset left: with the found code, bisect a DC differential drive at the pads
#     (a bench source across the idle transmitter) in the same session; where a fresh
#     operating point of the whole lane per step is too costly, precede each step by a
#     run of about 16 decisions at the preset (+-150 mV at the sampler input, divided by
#     the CTLE's DC gain at the boost code when driven at the pads) in the same paused
#     transient; measure after zeros and after ones and take the mean. (That shorter
#     preset was not tried here: it leaves a smaller hysteresis than a long run, with
#     the same mean if the memory is symmetric.)
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../common/no_env.sh"; no_obrix_env sampler   # (benches/common/no_env.sh)
source "$(dirname "${BASH_SOURCE[0]}")/../common/ng_log.sh"   # ng_log_check (benches/common/ng_log.sh)

main() {
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
# The trim search's pace: each step applies its code, lets NFLUSH clock periods pass and
# counts the next NDEC decisions (below, "The timeline").
NDEC=64
NFLUSH=192
NBIS=9
VRANGE=0.128
# the found code: its offset is small when the trim worked; a narrower range, as finely
NBISF=8
VRANGEF=0.032
TSTEP=5p
# Where the offset is measured (step 2): the nominal run at the found code and at 32, 63 and
# 0 (the trim range rows are the nominal run's); a mismatch sample at the found code alone,
# the one offset that its row (offset after trim) judges: the three other codes' 54
# bisection steps were about two thirds of a sample's CPU time (144 CPU s a run at typ, 129 of
# them the bisections; docs/notes/ci-cost.md, attempt 7) and gave figures that no row reads.
OFFSET_AT="-1 32 63 0" FOUND_ONLY=

deck_only=
if [ -n "${SIGNOFF_HEADER:-}" ]; then
  [ $# -eq 0 ] || { echo "sampler: under signoff the bench takes no argument ('$*')" >&2; exit 2; }
  : "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_CORNER:?}"
  dir=$SIGNOFF_DIR corner=$SIGNOFF_CORNER header=$SIGNOFF_HEADER netlist=$SIGNOFF_NETLIST
  mkdir -p "$dir"
else
  # --deck-only: stop after writing the search deck (a look at it by hand, and the decks of
  # benches/cml_sampler/gain.sh and tests/sampler/trim_steps.sh, which take its circuit)
  if [ "${1:-}" = --deck-only ]; then deck_only=1; shift; fi
  # --flush N: another pace, NFLUSH = N clock periods before each step's count (a hand
  # run's check that a longer step changes no code; signoff passes no argument)
  if [ "${1:-}" = --flush ]; then NFLUSH=${2:?sampler: --flush needs a number}; shift 2
    [[ "$NFLUSH" =~ ^[0-9]+$ ]] && [ "$NFLUSH" -ge 2 ] || { echo "sampler: --flush is a count of 2 or more" >&2; exit 2; }; fi
  corner=${1:?usage: benches/sampler/run.sh [--deck-only] CORNER RUNDIR [SEED]}
  dir=${2:?usage: benches/sampler/run.sh [--deck-only] CORNER RUNDIR [SEED]}
  seed=${3:-}
  mkdir -p "$dir"
  dir=$(cd "$dir" && pwd)
  bash "$root/benches/common/kit.sh" header "$corner" "$seed" > "$dir/header.spice"
  cat "$root/cells/cml_sampler.spice" > "$dir/cells.spice"
  header=$dir/header.spice netlist=$dir/cells.spice
fi
cd "$dir"
bash "$root/benches/common/kit.sh" spiceinit "$dir"
# a mismatch sample: the header loads the kit's _mismatch sections
if grep -q '_mismatch' "$header"; then OFFSET_AT="-1" FOUND_ONLY=--found-only; fi

case $corner in
  typ) cmdrop=0.380 ;; slow) cmdrop=0.344 ;; slow_cold) cmdrop=0.351 ;; fast) cmdrop=0.419 ;;
  *) echo "sampler: no CTLE output common mode known for corner '$corner'" >&2; exit 2 ;;
esac
vdd=$(awk 'tolower($1) == ".param" && $2 ~ /^vdd=/ { sub(/^vdd=/, "", $2); print $2 }' "$header")
[ -n "$vdd" ] || { echo "sampler: no .param vdd in $header" >&2; exit 2; }

# The demultiplexer's input stage, from its cell: continuation lines joined, then the
# element lines of the cml_demux4 subcircuit that touch d_p or d_n, and those that touch
# ibias and only supplies (its bias diode and decoupling).
awk '
  /^\+/ { line = line " " substr($0, 2); next }
  { if (line != "") emit(line); line = $0 }
  END { if (line != "") emit(line); if (found < 2) exit 1 }
  function emit(l,   n, t, i, k, d, b, other) {
    n = split(l, t, /[ \t]+/)
    if (tolower(t[1]) == ".subckt" && t[2] == "cml_demux4") { insub = 1; return }
    if (tolower(t[1]) == ".ends") { insub = 0; return }
    if (!insub || t[1] ~ /^\*/ || l ~ /^[ \t]*$/) return
    for (k = 2; k <= n && t[k] !~ /=/; k++) ;
    d = 0; b = 0; other = 0
    for (i = 2; i < k - 1; i++) {
      if (t[i] == "d_p" || t[i] == "d_n") d = 1
      else if (t[i] == "ibias") b = 1
      else if (t[i] != "vss" && t[i] != "vcc" && t[i] != "vdd") other = 1
    }
    if (d || (b && !other)) { print l; found++ }
  }
' "$root/cells/cml_demux4.spice" > demux_in.body || {
  echo "sampler: no input stage of cml_demux4 found in cells/cml_demux4.spice" >&2; exit 2; }
grep -q -E '(^| )d_p( |$)' demux_in.body && grep -q -E '(^| )d_n( |$)' demux_in.body &&
  grep -q -E '^[^ ]+ ibias ibias ' demux_in.body || {
  echo "sampler: the cml_demux4 input stage lacks d_p, d_n or its ibias diode" >&2; exit 2; }
vcc=$(awk 'tolower($1) == ".param" && $2 ~ /^vcc=/ { sub(/^vcc=/, "", $2); print $2 }' "$header")
[ -n "$vcc" ] || { echo "sampler: no .param vcc in $header" >&2; exit 2; }
vcm=$(awk -v c="$vcc" -v d="$cmdrop" 'BEGIN { printf "%.4f", c - d }')

# The timeline of the one transient: 8 GHz clock, rising crossings at k*T. The deck
# starts at code 32 with the input at zero and lets KSET crossings pass (the first step's
# code applied 110 ps after crossing KSET); then each step applies its code and input at
# k*T + 110 ps, lets the crossings k+1 .. k+NFLUSH pass, and counts the decisions at
# k+NFLUSH+1 .. k+NFLUSH+NDEC (q read at crossing + 100 ps); the next step starts
# NDEC+NFLUSH crossings later.
T=125e-12
KSET=4
# The offset steps (one transient each, from its own operating point at the preset
# input): the input steps from the preset to vid at TSW1..TSW2, 60 ps before the rising
# crossing at 250 ps that samples it; q is read at TREAD.
TSW1=0.18e-9
TSW2=0.19e-9
TREAD=0.36e-9
TREAD2=0.37e-9
TSTEP2=5p
NSTEP=6
tstop=$(awk -v k=$KSET -v n=$NSTEP -v d=$NDEC -v f=$NFLUSH -v t=$T 'BEGIN { printf "%.6e", (k + n * (d + f) + 2) * t }')
count_block="  let qdv = v(q_p) - v(q_n)
  let ones = 0
  let nf = \$nfail
  let wk = \$weak
  foreach d $(seq -s ' ' $((NFLUSH + 1)) $((NDEC + NFLUSH)))
    let tk = (\$kidx + \$d) * $T + 100e-12
    let qk = 99
    meas tran qk find qdv at=\$&tk
    if qk = 99
      let nf = nf + 1
    end
    if qk > 0
      let ones = ones + 1
    end
    if abs(qk) < 0.05
      let wk = wk + 1
    end
  end
  set nfail = \"\$&nf\"
  set weak = \"\$&wk\"
  let zeros = $NDEC - ones
  let kn = \$kidx + $((NDEC + NFLUSH))
  set kidx = \"\$&kn\""
# Sets the six trim pins to the code held in \$c (LSB first, vdd for a 1), as the
# logic drives them; used at every place that changes the code.
code_pins_block="  foreach p 0 1 2 3 4 5
    let lvl = (\$c - 2 * floor(\$c / 2)) * \$vddv
    alter vt\$p dc = \$&lvl
    let cn = floor(\$c / 2)
    set c = \"\$&cn\"
  end"
# Runs the step: pause at the end of its last decision's read, then count.
run_block="  let te = (\$kidx + $((NDEC + NFLUSH))) * $T + 110e-12
  delete all
  stop when time > \$&te
  resume"

# The bench's circuit, the same text in every session of the run: the search session and
# each state session include it unchanged, so that each draws the same mismatch (Sessions).
cat > bench.spice <<EOF
sampler bench: offset trim search and offset after trim, one sample
.include $header
.include $netlist
.include $root/cells/bias.spice
.include $root/cells/cml_demux4.spice
.include $root/benches/sampler/parts.spice
.subckt sampler_demux_in d_p d_n ibias vcc vdd vss
$(cat demux_in.body)
.ends sampler_demux_in
.param vcm={vcc-$cmdrop} ckcm={vcc-0.2} ack=0.26
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}
VEN en 0 {vdd}
xbias is0 id0 en vcc vdd 0 sampler_bias
VDP sdp 0 PWL(0 {vcm} 1n {vcm})
VDN sdn 0 PWL(0 {vcm} 1n {vcm})
RDP sdp d_p 88
RDN sdn d_n 88
CWDP d_p 0 30f
CWDN d_n 0 30f
VCP sckp 0 SIN({ckcm} {ack/2} 8G 0 0 0)
VCN sckn 0 SIN({ckcm} {ack/2} 8G 0 0 180)
RCP sckp ck_p 80
RCN sckn ck_n 80
CWCP ck_p 0 60f
CWCN ck_n 0 60f
VT0 st0 0 DC 0
RT0 st0 trim0 2k
VT1 st1 0 DC 0
RT1 st1 trim1 2k
VT2 st2 0 DC 0
RT2 st2 trim2 2k
VT3 st3 0 DC 0
RT3 st3 trim3 2k
VT4 st4 0 DC 0
RT4 st4 trim4 2k
VT5 st5 0 DC 0
RT5 st5 trim5 2k
XS d_p d_n ck_p ck_n trim0 trim1 trim2 trim3 trim4 trim5 q_p q_n is0 vcc vdd 0 cml_sampler
CWQP q_p 0 20f
CWQN q_n 0 20f
XL q_p q_n id0 vcc vdd 0 sampler_demux_in
.save v(q_p) v(q_n)
EOF

# The search session: the trim search, then each state of the offset steps solved once.
{ cat bench.spice; cat <<EOF
.control
set noaskquit
option rshunt=1e10
set vcmv = $vcm
set vddv = $vdd
set nfail = 0
set weak = 0
set kept = 0
* code 32 and the input at zero at the operating point, then KSET crossings
alter vt5 dc = \$vddv
set kidx = $KSET
let te = $KSET * $T + 110e-12
stop when time > \$&te
tran $TSTEP $tstop
* 1. trim search from the top bit, input at zero
foreach w 32 16 8 4 2 1
  let tr = \$kept + \$w
  set trial = "\$&tr"
  set c = \$trial
$code_pins_block
$run_block
$count_block
  if ones > zeros
    echo "SAMPLER search weight \$w trial \$trial ones \$&ones cleared"
  else
    set kept = \$trial
    echo "SAMPLER search weight \$w trial \$trial ones \$&ones kept"
  end
end
echo "SAMPLER code \$kept"
echo "SAMPLER failed_measures \$nfail weak_decisions \$weak"
* 2. the states of the offset steps (Sessions, above): at the found code (-1), then 32, 63,
*    0, each after a long run of zeros (pre -150 mV) and of ones (pre +150 mV); one op a
*    state, every vector written (ascii raw) for the .nodeset of the state's own session
delete all
save all
set filetype=ascii
listing e > sampler.devices
set ns = 0
foreach which $OFFSET_AT
  if \$which < 0
    set code = \$kept
  else
    set code = \$which
  end
  set c = \$code
$code_pins_block
  foreach pre -0.15 0.15
    let pp = \$vcmv + \$pre / 2
    let pn = \$vcmv - \$pre / 2
    alter @vdp[pwl] = [ 0 \$&pp $TSW1 \$&pp $TSW2 \$vcmv ]
    alter @vdn[pwl] = [ 0 \$&pn $TSW1 \$&pn $TSW2 \$vcmv ]
    let nsn = \$ns + 1
    set ns = "\$&nsn"
    op
    write state{\$ns}.raw
    echo "SAMPLER state \$ns which \$which code \$code pre \$pre"
    destroy all
  end
end
echo "SAMPLER done"
.endc
.end
EOF
} > sampler.spice

# state_deck N WHICH CODE PRE: the session of one state's bisection (Sessions, above):
# bench.spice, stateN.nodeset (the state's node voltages and, in a .control section of its
# own that runs first, the off flags), the state solved once more and written
# (stateN.check.raw, compared with stateN.raw), then the bisection's steps, each a fresh
# transient whose operating point starts from the .nodeset.
state_deck() {
  local n=$1 which=$2 code=$3 pre=$4 vr ks
  if [ "$which" -lt 0 ]; then vr=$VRANGEF ks=$(seq -s ' ' 1 $NBISF); else vr=$VRANGE ks=$(seq -s ' ' 1 $NBIS); fi
  cat bench.spice
  cat <<EOF
.include state$n.nodeset
.control
set noaskquit
listing e > state$n.devices
option rshunt=1e10
set vcmv = $vcm
set vddv = $vdd
set nfail = 0
set weak = 0
set c = $code
$code_pins_block
let pp = \$vcmv + $pre / 2
let pn = \$vcmv - $pre / 2
alter @vdp[pwl] = [ 0 \$&pp $TSW1 \$&pp $TSW2 \$vcmv ]
alter @vdn[pwl] = [ 0 \$&pn $TSW1 \$&pn $TSW2 \$vcmv ]
save all
op
set filetype=ascii
write state$n.check.raw
destroy all
* delete all removes every save (save all, and the .save of bench.spice); the steps save q alone
delete all
save v(q_p) v(q_n)
set lo = -$vr
set hi = $vr
foreach k $ks
  let mid = (\$lo + \$hi) / 2
  set midv = "\$&mid"
  let xp = \$vcmv + mid / 2
  let xn = \$vcmv - mid / 2
  alter @vdp[pwl] = [ 0 \$&pp $TSW1 \$&pp $TSW2 \$&xp ]
  alter @vdn[pwl] = [ 0 \$&pn $TSW1 \$&pn $TSW2 \$&xn ]
  tran $TSTEP2 $TREAD2
  let qdv = v(q_p) - v(q_n)
  let qk = 99
  meas tran qk find qdv at=$TREAD
  let nf = \$nfail
  let wk = \$weak
  if qk = 99
    let nf = nf + 1
  end
  if abs(qk) < 0.05
    let wk = wk + 1
  end
  set nfail = "\$&nf"
  set weak = "\$&wk"
  if qk > 0
    set hi = \$midv
  else
    set lo = \$midv
  end
  destroy all
end
let thmv = 1000 * (\$lo + \$hi) / 2
let edge = ((\$lo + $vr) lt 1e-9) + (($vr - \$hi) lt 1e-9)
echo "SAMPLER threshold which $which code $code pre $pre th_mv \$&thmv edge \$&edge"
echo "SAMPLER failed_measures \$nfail weak_decisions \$weak"
echo "SAMPLER done"
.endc
.end
EOF
}

# --deck-only (a hand run's argument, never signoff's) stops the bench after writing its search
# deck; the state decks follow from the search's result.
[ -n "$deck_only" ] && { echo "sampler: deck written to $dir/sampler.spice" >&2; exit 0; }
sampler_ng() {
  local rc
  set +e
  PDK=ihp-sg13g2 ngspice -b "$1.spice" < /dev/null > "$1.log" 2>&1
  rc=$?
  set -e
  # ngspice's error and stop lines, and a transient-op fallback, are printed as they stand
  # (benches/common/ng_log.sh), whatever its exit code
  if [ $rc -ne 0 ]; then
    ng_log_check "$dir/$1.log" sampler || true
    echo "sampler: ngspice exited $rc on $1.spice (log $dir/$1.log)" >&2; return 1
  fi
  ng_log_check "$dir/$1.log" sampler \
    || { echo "sampler: ngspice exited 0 on $1.spice with the lines above in its log (log $dir/$1.log)" >&2; return 1; }
}
sampler_ng sampler
# one state session after the other (one ngspice process, as every bench of the lane)
logs=(sampler.log)
nstates=0
while read -r _ _ n _ which _ code _ pre; do
  [ -s "state$n.raw" ] || { echo "sampler: the search session wrote no state$n.raw" >&2; exit 1; }
  awk -v want=nodeset -v min=50 -f "$root/benches/lane/settled.awk" "state$n.raw" > "state$n.nodeset" \
    || { echo "sampler: no .nodeset from state$n.raw" >&2; exit 1; }
  awk -v mode=rule -v header="$header" -f "$root/benches/common/hbt_off.awk" \
    sampler.devices "state$n.nodeset" > "state$n.hbt_off" 2> "state$n.hbt_off.log" \
    || { echo "sampler: no npn13G2 start for state $n:" >&2; cat "state$n.hbt_off.log" >&2; exit 1; }
  { echo "* npn13G2 started off where the state's Vbe is below tVcrit ($(cat "state$n.hbt_off.log"))"
    echo ".control"; cat "state$n.hbt_off"; echo ".endc"; } >> "state$n.nodeset"
  state_deck "$n" "$which" "$code" "$pre" > "state$n.spice"
  sampler_ng "state$n"
  # the same elements with the same drawn values: the session's flattened listing is the
  # search session's, line for line, but for the .nodeset lines it adds and the line number
  # of its .end
  cmp -s <(grep -v -E '^ *[0-9]+ : \.(nodeset |end$)' "state$n.devices") \
         <(grep -v -E '^ *[0-9]+ : \.end$' sampler.devices) \
    || { echo "sampler: the session of state $n lists other elements or other drawn values than the search session (state$n.devices, sampler.devices)" >&2; exit 1; }
  rm -f "state$n.devices"   # 3 MB a session, equal to sampler.devices
  python3 "$root/benches/sampler/same_state.py" "state$n.raw" "state$n.check.raw" > "state$n.same" \
    || { echo "sampler: state $n (code $code, pre $pre)" >&2; exit 1; }
  logs+=("state$n.log")
  nstates=$((nstates + 1))
done < <(grep -E '^SAMPLER state [0-9]+ which -?[0-9]+ code [0-9]+ pre -?[0-9.]+$' sampler.log)
[ $nstates -gt 0 ] || { echo "sampler: the search session solved no state (see $dir/sampler.log)" >&2; exit 1; }
python3 "$root/benches/sampler/figures.py" $FOUND_ONLY --ndec "$NDEC" "${logs[@]}" > figures.txt
cat figures.txt
# the same offset under the name of the project's row offset_after_trim_paced
# (signoff/obrix.toml): the offset at the code that the search at the logic's pace found
awk '$1 == "offset_after_trim_mv" && $2 == "=" { print "offset_after_trim_paced_mv = " $3; n++ } END { if (n != 1) exit 1 }' figures.txt \
  || { echo "sampler: no single offset_after_trim_mv in $dir/figures.txt" >&2; exit 1; }
source "$root/benches/common/cpu.sh"; bench_cpu_s "$dir" || exit 1   # (benches/common/cpu.sh)
}

# main and exit on one line: bash reads a script as it runs, so nothing after this line
# is read even if the file is edited during a run.
main "$@"; exit $?
