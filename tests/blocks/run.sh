#!/usr/bin/env bash
# Tests of the blocks bench's measurement steps (benches/blocks/*.awk and the parameter-file
# writer of benches/blocks/run.sh) and of the CTLE fault's step check (tests/blocks/
# boost_steps.awk): signals with known answers, worst-of picks in both orders,
# and missing or garbled inputs, which must fail. Last line: "N passed, N failed"; exit
# non-zero on a failure.
set -uo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
b=$root/benches/blocks
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
pass=0 fail=0
ok() { pass=$((pass + 1)); echo "ok   $1"; }
bad() { fail=$((fail + 1)); echo "FAIL $1${2:+: $2}"; }
# fig FILE NAME: the value of "NAME = v" in FILE (first field only)
fig() { awk -v k="$2" '$1 == k && $2 == "=" { print $3; exit }' "$1"; }
# near NAME GOT WANT TOL
near() { if awk -v g="$2" -v w="$3" -v t="$4" 'BEGIN { d = g - w; if (d < 0) d = -d; exit !(g != "" && d <= t) }'; then ok "$1"; else bad "$1" "got '$2', want $3 +- $4"; fi; }
# fails NAME CMD...: the command must exit non-zero and say why on stderr
fails() { local n=$1; shift; if "$@" > "$tmp/out" 2> "$tmp/err"; then bad "$n" "exit 0"; elif [ ! -s "$tmp/err" ]; then bad "$n" "no message"; else ok "$n"; fi; }

# ---- fe_ac.awk
fe() {  # fe RL8_AT_CODE: eight codes, boost 2c dB, least return loss 9 + c/10 in the sweep,
        # the 8 GHz point 8.5 dB at the given code
  { echo "R ctl 2.12 2.10"
    for c in 7 3 0 1 2 4 5 6; do
      awk -v c="$c" -v w="$1" 'BEGIN { printf "R fe %d -1.0 %g %g %g 1E+07 8E+09\n", c, -1 + 2 * c, 9 + c / 10, (c == w) ? 8.5 : 20 }'
    done; }
}
fe 0 | awk -f "$b/fe_ac.awk" > "$tmp/f" 2>&1
near "fe_ac: boost at code 7 is g8 - gdc" "$(fig "$tmp/f" ctle_boost_db)" 14 1e-9
near "fe_ac: boost at code 3" "$(fig "$tmp/f" ctle_boost_db_b3)" 6 1e-9
near "fe_ac: output common mode" "$(fig "$tmp/f" ctl_cm_v)" 2.11 1e-9
near "fe_ac: least return loss, worst at code 0 (8 GHz point)" "$(fig "$tmp/f" return_loss_db)" 8.5 1e-9
fe 7 | awk -f "$b/fe_ac.awk" > "$tmp/f" 2>&1
near "fe_ac: least return loss, worst at code 7" "$(fig "$tmp/f" return_loss_db)" 8.5 1e-9
fe 99 | awk -f "$b/fe_ac.awk" > "$tmp/f" 2>&1
near "fe_ac: least return loss from the sweep at code 0" "$(fig "$tmp/f" return_loss_db)" 9 1e-9
fe 0 | grep -v "^R fe 5 " > "$tmp/in"; fails "fe_ac: a missing code fails" awk -f "$b/fe_ac.awk" "$tmp/in"
{ fe 0; echo "R fe 5 -1 9 9 9 1E+07 8E+09"; } > "$tmp/in"; fails "fe_ac: a repeated code fails" awk -f "$b/fe_ac.awk" "$tmp/in"
fe 0 | sed 's/^R fe 4 -1.0/R fe 4 nan/' > "$tmp/in"; fails "fe_ac: a garbled number fails" awk -f "$b/fe_ac.awk" "$tmp/in"
fe 0 | sed 's/^\(R fe 2 .*\) 8E+09$/\1 4E+09/' > "$tmp/in"; fails "fe_ac: a sweep short of 8 GHz fails" awk -f "$b/fe_ac.awk" "$tmp/in"
fe 0 | grep -v "^R ctl" > "$tmp/in"; fails "fe_ac: no operating point line fails" awk -f "$b/fe_ac.awk" "$tmp/in"
fails "fe_ac: an empty log fails" awk -f "$b/fe_ac.awk" /dev/null
# only="7": a single code (a run by hand; bench blocks reads all eight)
fe 0 | grep -E "^R (ctl|fe 7 )" > "$tmp/in"; awk -v only=7 -f "$b/fe_ac.awk" "$tmp/in" > "$tmp/f" 2>&1
near "fe_ac only=7: boost at code 7" "$(fig "$tmp/f" ctle_boost_db)" 14 1e-9
[ -z "$(fig "$tmp/f" return_loss_db)" ] && ok "fe_ac only=7: no return loss from one code" || bad "fe_ac only=7: no return loss from one code"
fe 0 | grep -E "^R fe 7 " > "$tmp/in"; fails "fe_ac only=7: no operating point line fails" awk -v only=7 -f "$b/fe_ac.awk" "$tmp/in"
fe 0 | grep -E "^R (ctl|fe [37] )" > "$tmp/in"; fails "fe_ac only=7: an unexpected code fails" awk -v only=7 -f "$b/fe_ac.awk" "$tmp/in"
fe 0 | grep -E "^R (ctl|fe 3 )" > "$tmp/in"; fails "fe_ac only=\"3 7\": a missing code fails" awk -v only="3 7" -f "$b/fe_ac.awk" "$tmp/in"
fe 0 > "$tmp/in"; fails "fe_ac only=9: a bad code list fails" awk -v only=9 -f "$b/fe_ac.awk" "$tmp/in"

# ---- boost_steps.awk (the fault check tests/blocks/boost_steps.sh): the boost rises with every code step
# boostfig "B0 .. B7": a fe_ac.fig with those boosts, written in the order 7 3 0 1 2 4 5 6 among
# other figures
bst=$root/tests/blocks/boost_steps.awk
boostfig() { awk -v l="$1" 'BEGIN { split(l, v, " "); print "ctl_cm_v = 2.110000"; printf "ctle_boost_db = %s\n", v[8]
  n = split("7 3 0 1 2 4 5 6", o, " "); for (i = 1; i <= n; i++) printf "ctle_boost_db_b%d = %s\n", o[i], v[o[i] + 1]
  for (c = 0; c < 8; c++) printf "ctle_gdc_db_b%d = -1.0000\n", c; print "return_loss_db = 9.0000" }'; }
# bsteps FILE: the check run on FILE (its output in $tmp/f, its messages in $tmp/err); prints its exit code
bsteps() { awk -f "$bst" "$1" > "$tmp/f" 2> "$tmp/err"; echo "$?"; }
boostfig "1 3 5 7 9 11 13 15" > "$tmp/in"
near "boost_steps: a rising list passes" "$(bsteps "$tmp/in")" 0 0
near "boost_steps: step 3 -> 4 is b4 - b3" "$(fig "$tmp/f" boost_step_db_b4)" 2 1e-9
near "boost_steps: the least step of equal steps" "$(fig "$tmp/f" boost_step_min_db)" 2 1e-9
[ -z "$(grep 'does not rise' "$tmp/f")" ] && ok "boost_steps: no line of a step that does not rise" || bad "boost_steps: no line of a step that does not rise"
boostfig "1 1.5 5 7 9 11 13 15" > "$tmp/in"; bsteps "$tmp/in" > /dev/null
near "boost_steps: the least step, first of unequal steps" "$(fig "$tmp/f" boost_step_min_db)" 0.5 1e-9
boostfig "1 3 5 7 9 11 13 13.25" > "$tmp/in"; bsteps "$tmp/in" > /dev/null
near "boost_steps: the least step, last of unequal steps" "$(fig "$tmp/f" boost_step_min_db)" 0.25 1e-9
boostfig "1 3 5 7 6 11 13 15" > "$tmp/in"
near "boost_steps: one step down fails (exit 1)" "$(bsteps "$tmp/in")" 1 0
near "boost_steps: the step down is its least" "$(fig "$tmp/f" boost_step_min_db)" -1 1e-9
grep -qx 'boost does not rise from code 3 to code 4 (-1.0000 dB)' "$tmp/f" && [ "$(grep -c 'does not rise' "$tmp/f")" = 1 ] \
  && ok "boost_steps: the step down named, and only it" || bad "boost_steps: the step down named, and only it"
boostfig "1 3 5 7 9 11 11 15" > "$tmp/in"
near "boost_steps: a flat step (two equal boosts) fails" "$(bsteps "$tmp/in")" 1 0
grep -qx 'boost does not rise from code 5 to code 6 (0.0000 dB)' "$tmp/f" && ok "boost_steps: the flat step named" || bad "boost_steps: the flat step named"
boostfig "15 13 11 9 7 5 3 1" > "$tmp/in"
near "boost_steps: a falling list (swapped sign) fails" "$(bsteps "$tmp/in")" 1 0
near "boost_steps: every step of a falling list named" "$(grep -c 'does not rise' "$tmp/f")" 7 0
boostfig "1 3 5 7 9 11 13 15" | grep -v '^ctle_boost_db_b5 ' > "$tmp/in"
near "boost_steps: a missing code fails (exit 2)" "$(bsteps "$tmp/in")" 2 0
[ -s "$tmp/err" ] && ok "boost_steps: a missing code says so" || bad "boost_steps: a missing code says so"
{ boostfig "1 3 5 7 9 11 13 15"; echo "ctle_boost_db_b2 = 5.0000"; } > "$tmp/in"
near "boost_steps: a repeated code fails" "$(bsteps "$tmp/in")" 2 0
boostfig "1 3 5 7 9 11 13 15" | sed 's/^ctle_boost_db_b3 = .*/ctle_boost_db_b3 = 7.0.1/' > "$tmp/in"
near "boost_steps: a garbled number fails" "$(bsteps "$tmp/in")" 2 0
boostfig "1 3 5 7 9 11 13 15" | sed 's/^ctle_boost_db_b3 = .*/ctle_boost_db_b3 = nan/' > "$tmp/in"
near "boost_steps: nan fails" "$(bsteps "$tmp/in")" 2 0
boostfig "1 3 5 7 9 11 13 15" | sed 's/^ctle_boost_db_b3 = .*/ctle_boost_db_b3 =/' > "$tmp/in"
near "boost_steps: an empty value fails" "$(bsteps "$tmp/in")" 2 0
boostfig "1 3 5 7 9 11 13 15" | sed 's/^ctle_boost_db_b6 /ctle_boost_db_b9 /' > "$tmp/in"
near "boost_steps: a code out of 0..7 fails" "$(bsteps "$tmp/in")" 2 0
near "boost_steps: an empty file fails" "$(bsteps /dev/null)" 2 0
fails "boost_steps: a missing file fails" awk -f "$bst" "$tmp/no_such.fig"

# ---- pi_curve.awk
# picurve DELAY_AWK_EXPR: 64 codes, two crossings each; the I clock crosses at k*per + 1 ps
# and the sampler clock d(c) later (d taken modulo the period, as the deck measures it)
picurve() {
  awk -v expr="$1" 'BEGIN { per = 125e-12; lsb = per / 64
    for (c = 63; c >= 0; c--) {
      d = 20e-12 + c * lsb
      if (expr == "back" && c == 40) d -= 1.5 * lsb
      if (expr == "bump" && c == 20) d += 3 / 360 * per
      if (expr == "half") d = 20e-12 + c * lsb / 2
      if (expr == "reverse") d = 20e-12 + (63 - c) * lsb
      d -= per * int(d / per)
      for (k = 1; k <= 2; k++) { ti = (k + 1) * per + 1e-12; printf "R pi %d %d %.9e %.9e 2.5E+10\n", c, k, ti + d, ti }
      printf "R pisw %d 0.26 -0.26\n", c
    } }'
}
run_pi() { awk -v per=125e-12 -v t0=0.2e-9 -v n=64 -f "$b/pi_curve.awk" "$@"; }
picurve ideal > "$tmp/in"; run_pi "$tmp/in" > "$tmp/f" 2>&1
near "pi_curve: ideal steps are monotonic" "$(fig "$tmp/f" pi_monotonic)" 1 0
near "pi_curve: ideal steps have no INL" "$(fig "$tmp/f" pi_inl_deg)" 0 1e-3
near "pi_curve: ideal steps have no DNL" "$(fig "$tmp/f" pi_dnl_deg)" 0 1e-3
near "pi_curve: the 63 -> 0 step is one LSB" "$(fig "$tmp/f" pi_wrap_step_deg)" 5.625 1e-3
near "pi_curve: code 0's delay" "$(fig "$tmp/f" pi_delay_min_s)" 20e-12 1e-15
near "pi_curve: code 63's delay, unwrapped past the period" "$(fig "$tmp/f" pi_delay_max_s)" 143.046875e-12 1e-15
near "pi_curve: clk_t0 is the I crossing less t0, in [0, period)" "$(fig "$tmp/f" clk_t0_s)" 51e-12 1e-16
near "pi_curve: slew" "$(fig "$tmp/f" ckd_slew_v_per_s)" 2.5e10 1
[ "$(grep -c '^pi_delay_s = ' "$tmp/f")" = 1 ] && [ "$(awk '/^pi_delay_s = / { print NF - 2 }' "$tmp/f")" = 64 ] \
  && ok "pi_curve: 64 delays on one line" || bad "pi_curve: 64 delays on one line"
# the decks' time base (benches/parts/timebase.sh): the lane's clocks start at the deck's 0,
# 2 ns after the transmitter's first bit, so t0 = -2 ns and the I crossings at k per + 1 ps
# lie 1 ps after a multiple of the period on the transmitter's axis; a first bit 50 ps
# earlier (t0 = -2.05 ns) puts them 50 ps later (51 ps), not earlier (76 ps)
picurve ideal > "$tmp/in"
awk -v per=125e-12 -v t0=-2e-09 -v n=64 -f "$b/pi_curve.awk" "$tmp/in" > "$tmp/f" 2>&1
near "pi_curve: clk_t0 with the lane's clock start (t0 = -2 ns)" "$(fig "$tmp/f" clk_t0_s)" 1e-12 1e-16
awk -v per=125e-12 -v t0=-2.05e-9 -v n=64 -f "$b/pi_curve.awk" "$tmp/in" > "$tmp/f" 2>&1
near "pi_curve: clk_t0 with a first bit 50 ps earlier" "$(fig "$tmp/f" clk_t0_s)" 51e-12 1e-16
near "pi_curve: the delays do not depend on t0" "$(fig "$tmp/f" pi_delay_min_s)" 20e-12 1e-15
fails "pi_curve: no t0 fails" awk -v per=125e-12 -v n=64 -f "$b/pi_curve.awk" "$tmp/in"
fails "pi_curve: a garbled t0 fails" awk -v per=125e-12 -v t0=2ns -v n=64 -f "$b/pi_curve.awk" "$tmp/in"
picurve back > "$tmp/in"; run_pi "$tmp/in" > "$tmp/f" 2>&1
near "pi_curve: a step backwards is not monotonic" "$(fig "$tmp/f" pi_monotonic)" 0 0
picurve reverse > "$tmp/in"; run_pi "$tmp/in" > "$tmp/f" 2>&1
near "pi_curve: a reversed curve (swapped sign) is not monotonic" "$(fig "$tmp/f" pi_monotonic)" 0 0
picurve bump > "$tmp/in"; run_pi "$tmp/in" > "$tmp/f" 2>&1
near "pi_curve: a 3 deg bump at one code gives 3 - 3/64 deg of INL" "$(fig "$tmp/f" pi_inl_deg)" 2.953125 1e-3
picurve half > "$tmp/in"; run_pi "$tmp/in" > "$tmp/f" 2>&1
near "pi_curve: half steps give 31.5 x 2.8125 deg of INL" "$(fig "$tmp/f" pi_inl_deg)" 88.59375 1e-3
near "pi_curve: half steps leave the 63 -> 0 step non-monotonic" "$(fig "$tmp/f" pi_monotonic)" 0 0
picurve ideal | grep -v "^R pi 17 " > "$tmp/in"; fails "pi_curve: a missing code fails" run_pi "$tmp/in"
picurve ideal | sed 's/^R pi 9 1 [^ ]*/R pi 9 1 -1/' > "$tmp/in"; fails "pi_curve: a failed crossing (-1) fails" run_pi "$tmp/in"
picurve ideal | sed 's/^R pi 9 2 \([^ ]*\) /R pi 9 2 9.9e-10 /' > "$tmp/in"; fails "pi_curve: a delay beyond a period fails" run_pi "$tmp/in"
picurve ideal | sed 's/^R pi 5 2 \([^ ]*\) \([^ ]*\) .*/R pi 5 2 \1 \2 xyz/' > "$tmp/in"; fails "pi_curve: a garbled field fails" run_pi "$tmp/in"
fails "pi_curve: an empty log fails" run_pi /dev/null

# ---- the interpolator deck's reading of its crossings (blocks_pi_meas in run.sh), in ngspice
# on known sine waves: the I clock "vi" crosses rising at k x 125 ps, the sampler clock "vck"
# at TC + k x 125 ps; the deck's settings as blocks_pi_deck sets them (t0 = 187.5 ps, at most
# 4 ps a step). The wanted crossing is the first rising one after t0, and the delay is taken
# against the I crossing before it.
pimeas() {  # pimeas TC TSC: the R pi and R pisw lines of one "code" (7) on the sine waves
  local ph d=$tmp/pm
  mkdir -p "$d"
  ph=$(awk -v tc="$1" 'BEGIN { p = 360 * (2 - tc / 125e-12); p -= 360 * int(p / 360); if (p < 0) p += 360; printf "%.9f", p }')
  { echo "* bench blocks' crossing reading on sine waves"
    echo "vvi ip 0 sin(0 0.15 8e9 0 0 0)"
    echo "rvi ip 0 1k"
    echo "vvc cp 0 sin(0 0.3 8e9 0 0 $ph)"
    echo "rvc cp 0 1k"
    echo ".control"
    (source "$b/run.sh"
     echo "let per = $BLOCKS_PI_PER"
     echo "let t0 = $BLOCKS_PI_T0*per"
     echo "let tdm = t0 - $BLOCKS_PI_TDM"
     echo "let tdi = t0 - per - $BLOCKS_PI_TDM"
     echo "let tsc = $2"
     echo "set c = 7"
     echo "tran 1p \$&tsc 0 $BLOCKS_PI_TMAX"
     blocks_pi_meas 'v(cp)' 'v(ip)')
    echo ".endc"
    echo ".end"; } > "$d/m.cir"
  (cd "$d" && ngspice -b m.cir 2>&1) | grep -E '^R pi(sw)? '
}
# pidelay LINES: the code's delay TCK - TI (ps) and its crossing TCK (ps)
pidelay() { awk '$2 == "pi" { printf "%.4f %.4f\n", ($5 - $6) * 1e12, $5 * 1e12 }' <<< "$1"; }
if command -v ngspice > /dev/null; then
  out=$(pimeas 188.5e-12 325e-12)
  read -r dl tc <<< "$(pidelay "$out")"
  near "pi deck: a crossing 1 ps after t0 is read where it is" "$tc" 188.5 0.01
  near "pi deck: its delay against the I crossing before it (125 ps)" "$dl" 63.5 0.01
  out=$(pimeas 187.8e-12 325e-12)
  read -r dl tc <<< "$(pidelay "$out")"
  near "pi deck: a crossing 0.3 ps after t0 is read where it is" "$tc" 187.8 0.01
  out=$(pimeas 184.5e-12 325e-12)
  read -r dl tc <<< "$(pidelay "$out")"
  near "pi deck: a crossing 3 ps before t0 is passed over for the next one" "$tc" 309.5 0.01
  near "pi deck: its delay against the I crossing at 250 ps" "$dl" 59.5 0.01
  out=$(pimeas 178.0e-12 325e-12)
  read -r dl tc <<< "$(pidelay "$out")"
  near "pi deck: a crossing just after the reading's start (t0 - 10 ps) is passed over" "$tc" 303 0.01
  out=$(pimeas 250e-12 262e-12)
  read -r dl tc <<< "$(pidelay "$out")"
  near "pi deck: a crossing in the I clock's own period gives a delay of 0" "$dl" 0 0.01
  near "pi deck: the swing over the last period, 0.6 V peak to peak" \
    "$(awk '$2 == "pisw" { print $4 - $5 }' <<< "$(pimeas 188.5e-12 325e-12)")" 0.6 0.002
  near "pi deck: the slope at the crossing, 2 pi 8 GHz x 0.3 V" \
    "$(awk '$2 == "pi" { print $7 / 1e10 }' <<< "$(pimeas 188.5e-12 325e-12)")" 1.50796 0.03
  out=$(pimeas 300e-12 290e-12)
  near "pi deck: a crossing after the transient's end gives no delay (pi_curve.awk then fails)" \
    "$(awk '$2 == "pi" { print ($5 < 0) ? 1 : 0 }' <<< "$out")" 1 0
else bad "pi deck: ngspice is not on the path, the crossing reading was not run"; fi

# ---- the time base that bench blocks and the lane bench share (benches/parts/timebase.sh)
if (source "$b/run.sh"; [ "$BLOCKS_TX_T0" = -2e-09 ] && [ "$BLOCKS_PI_PER" = "$TB_PER" ] && [ "$BLOCKS_UI" = "$TB_UI" ] \
    && [ "$(tb_clocks '{blk_ckstart}')" = 'xclk cki_p cki_n ckq_p ckq_n bench_clocks_sine vcm={vcc-0.3} vsw=0.3 per=125e-12 tstart={blk_ckstart}' ]); then
  ok "timebase: the interpolator decks' clock line and transmitter origin (-2 ns)"
else bad "timebase: the interpolator decks' clock line and transmitter origin (-2 ns)"; fi
near "timebase: neither bench has a clock instance of its own on the lane's clock pins" \
  "$(cat "$b/run.sh" "$root/benches/lane/run.sh" | grep -cE '^[^#]*cki_p cki_n ckq_p ckq_n bench_clocks')" 0 0
near "timebase: both benches read it" "$(grep -lE '^ *source "\$(root|blocks_root)/benches/parts/timebase.sh"' "$b/run.sh" "$root/benches/lane/run.sh" | wc -l)" 2 0
fails "timebase: tb_clocks without a start fails" bash -c "source '$root/benches/parts/timebase.sh'; tb_clocks"

# ---- pulse.awk
# pulsefiles DIR [MODE]: eight waveforms 0..7.5 ns on a 3.90625 ps grid: v0 = 0.01 V, then a
# triangle of height h = 0.01 (c + 1) V peaking at sample 589 + 3c (UI 62.5 ps, t0 0.1 ns)
pulsefiles() {
  local d=$1 mode=${2:-} c
  mkdir -p "$d"; rm -f "$d"/pulse_b*
  for c in 0 1 2 3 4 5 6 7; do
    [ "$mode" = missing ] && [ $c = 4 ] && continue
    awk -v c="$c" -v mode="$mode" 'BEGIN { dt = 62.5e-12 / 16; print " time vo"
      np = (mode == "short" && c == 3) ? 700 : 1920
      for (i = 0; i < np; i++) { t = i * dt; if (mode == "jitter" && c == 2 && i == 50) t += dt / 3
        tp = (589 + 3 * c) * dt; h = 0.01 * (c + 1); v = 0.01
        a = 1 - ((t - tp) < 0 ? tp - t : t - tp) / 100e-12; if (a > 0) v += h * a
        if (mode == "early" && c == 6 && i == 30) v += 0.5 * h
        if (mode == "basehi" && c == 0 && i == 450) v += 2e-6
        if (mode == "baselo" && c == 0 && i == 450) v += 1e-6
        if (mode == "precursor" && c == 6) { a = 1 - (i < 479 ? 479 - i : i - 479) / 8; if (a > 0) v += 0.05 * h * a }
        printf "%.10e %.10e\n", t, v } }' > "$d/pulse_b$c"
  done
}
run_pulse() { awk -v t0=0.1e-9 -v ui=62.5e-12 -v scale=8 -v n=1024 -f "$b/pulse.awk" "$@"; }
pulsefiles "$tmp/p"; run_pulse "$tmp"/p/pulse_b[0-7] > "$tmp/f" 2>&1
near "pulse: peak = (v - v0)/2 x scale, code 0" "$(fig "$tmp/f" pulse_peak_v_b0)" 0.04 1e-9
near "pulse: peak, code 7" "$(fig "$tmp/f" pulse_peak_v_b7)" 0.32 1e-9
near "pulse: dt is UI/16" "$(fig "$tmp/f" pulse_dt_s)" 3.90625e-12 1e-20
near "pulse: the window starts 6 UI before the earliest peak, less t0" "$(fig "$tmp/f" pulse_t0_s)" 1.82578125e-9 1e-16
[ "$(awk '/^pulse_b3 = / { print NF - 2 }' "$tmp/f")" = 1024 ] && ok "pulse: 1024 samples a code" || bad "pulse: 1024 samples a code"
awk '/^pulse_b7 = / { m = 0; for (i = 3; i <= NF; i++) if ($i > m) { m = $i; k = i - 3 } print m, k }' "$tmp/f" > "$tmp/pk"
read -r pm pk < "$tmp/pk"
near "pulse: code 7's peak sits 96 + 21 samples into the window" "$pk" 117 0
pulsefiles "$tmp/p" missing; fails "pulse: a missing code fails" run_pulse "$tmp"/p/pulse_b*
pulsefiles "$tmp/p" short; fails "pulse: a waveform too short for the window fails" run_pulse "$tmp"/p/pulse_b[0-7]
# the baseline: the mean of the 8 UI before the window (samples 365 to 492 here), each sample
# within 1% of the peak over the window's 64 cursors: 6.25e-6 V of p for code 0 (peak 0.04)
pulsefiles "$tmp/p" early; run_pulse "$tmp"/p/pulse_b[0-7] > "$tmp/f" 2>&1
near "pulse: a kick at the deck's start, over before the baseline stretch, is left out of v0" "$(fig "$tmp/f" pulse_peak_v_b6)" 0.28 1e-9
near "pulse: the start's movement is reported (0.5 h of code 6 x 8/2)" "$(fig "$tmp/f" pulse_start_move_v_b6)" 0.14 1e-9
pulsefiles "$tmp/p" baselo; run_pulse "$tmp"/p/pulse_b[0-7] > "$tmp/f" 2>&1
near "pulse: 1 uV in the baseline stretch (p 3.97e-6 V, under the bound) passes and is reported" "$(fig "$tmp/f" pulse_base_move_v_b0)" 3.96875e-6 1e-10
pulsefiles "$tmp/p" basehi; fails "pulse: 2 uV in the baseline stretch (p 7.94e-6 V, over the bound) fails" run_pulse "$tmp"/p/pulse_b[0-7]
pulsefiles "$tmp/p" precursor; fails "pulse: a precursor that starts before the window fails" run_pulse "$tmp"/p/pulse_b[0-7]
pulsefiles "$tmp/p" jitter; fails "pulse: a non-uniform grid fails" run_pulse "$tmp"/p/pulse_b[0-7]
pulsefiles "$tmp/p"; sed -i '40s/.*/1.5e-10 abc/' "$tmp/p/pulse_b1"; fails "pulse: a garbled row fails" run_pulse "$tmp"/p/pulse_b[0-7]

# ---- sat.awk
# satfile MODE: y = 0.4 tanh(x) + 3 mV from -2 to 2 in 50 mV steps
satfile() { awk -v mode="${1:-}" 'BEGIN { print " v-sweep vo"
  for (i = -40; i <= 40; i++) { x = i * 0.05; y = 0.4 * (exp(2 * x) - 1) / (exp(2 * x) + 1) + 0.003
    if (mode == "flat" && i >= 38) y = 0.4 * (exp(2 * 1.85) - 1) / (exp(2 * 1.85) + 1) + 0.003
    if (mode == "nozero" && i == 0) continue
    printf "%.6f %.10e\n", x, y } }'; }
satfile > "$tmp/in"; awk -f "$b/sat.awk" "$tmp/in" > "$tmp/f" 2>&1
near "sat: slope at 0 of 0.4 tanh(x) by central difference" "$(fig "$tmp/f" sat_gain)" 0.399667 1e-6
near "sat: the output's top, relative to x = 0" "$(fig "$tmp/f" sat_out_max_v)" 0.385611 1e-6
near "sat: the output's bottom, relative to x = 0" "$(fig "$tmp/f" sat_out_min_v)" -0.385611 1e-6
near "sat: 81 points" "$(fig "$tmp/f" sat_points)" 81 0
awk '/^sat_lin_v = / { print $3 }' "$tmp/f" > "$tmp/v"; near "sat: the linear prediction at x = -2" "$(cat "$tmp/v")" -0.799334 1e-6
satfile flat > "$tmp/in"; awk -f "$b/sat.awk" "$tmp/in" > "$tmp/f" 2>&1
near "sat: a flat end is cut where the output stops rising" "$(fig "$tmp/f" sat_points)" 78 0
satfile nozero > "$tmp/in"; fails "sat: no row at 0 fails" awk -f "$b/sat.awk" "$tmp/in"
satfile | awk 'NR == 10 { $2 = "x" } { print }' > "$tmp/in"; fails "sat: a garbled row fails" awk -f "$b/sat.awk" "$tmp/in"
satfile | awk 'NR == 1 { print; next } { $2 = -$2; print }' > "$tmp/in"; fails "sat: a falling curve (swapped sign) fails" awk -f "$b/sat.awk" "$tmp/in"
fails "sat: an empty file fails" awk -f "$b/sat.awk" /dev/null

# ---- offset_fit.awk
# offlog MODE: thresholds (the input at which q flips, the negative of the offset) of a linear
# DAC, offset = 2 + 1.8 (c - 32) mV, hysteresis +-3 mV, at the codes 0 16 32 48 63; MODE "bend"
# adds 1 mV at code 32; "neg" flips the sign
codes="0 16 32 48 63"
offlog() { awk -v mode="${1:-}" -v codes="$codes" 'BEGIN { n = split(codes, cl, " ")
  for (i = 1; i <= n; i++) { c = cl[i]; o = 2 + 1.8 * (c - 32); if (mode == "bend" && c == 32) o += 1
    if (mode == "neg") o = -o
    if (mode == "lack" && c == 48) { printf "R offth %d -0.05 %.4f\n", c, -o + 3; continue }
    printf "R offstep %d -0.05 0 %s\n", c, (mode == "nomeas" && c == 16) ? "0" : "0.36"
    printf "R offth %d -0.05 %.4f\nR offth %d 0.05 %.4f\n", c, -o + 3, c, -o - 3 } }'; }
run_off() { awk -v codes="$codes" -f "$b/offset_fit.awk" "$@"; }
offlog > "$tmp/in"; run_off "$tmp/in" > "$tmp/f" 2>&1
near "offset: the measured code 32 (the negative of the thresholds' mean)" "$(fig "$tmp/f" offset_mv_c32)" 2 1e-6
near "offset: its hysteresis" "$(fig "$tmp/f" offset_hys_mv_c32)" 3 1e-6
near "offset: a linear DAC fits with no residual" "$(fig "$tmp/f" offset_fit_resid_max_mv)" 0 1e-3
near "offset: a step" "$(fig "$tmp/f" offset_fit_k_mv)" 1.8 1e-6
awk '/^offset_mv = / { print $3 + 0, $(3 + 45) + 0, NF - 2 }' "$tmp/f" > "$tmp/v"; read -r o0 o45 nn < "$tmp/v"
near "offset: code 0 of the curve" "$o0" -55.6 1e-3
near "offset: code 45 (not measured) on the segment from code 32 to 48" "$o45" 25.4 1e-3
near "offset: 64 codes" "$nn" 64 0
offlog bend > "$tmp/in"; run_off "$tmp/in" > "$tmp/f" 2>&1
near "offset: 1 mV off the line at code 32 leaves 0.8 mV of residual" "$(fig "$tmp/f" offset_fit_resid_max_mv)" 0.8 1e-3
near "offset: the measured code keeps its value" "$(fig "$tmp/f" offset_mv_c32)" 3 1e-6
# codes 24 and 40 lie on the segments through the bent code 32 (3 mV), not on the line:
# 16 -> -26.8, 48 -> 30.8 mV, so 24 -> -11.9 and 40 -> 16.9 mV
awk '/^offset_mv = / { print $(3 + 24) + 0, $(3 + 40) + 0 }' "$tmp/f" > "$tmp/v"; read -r o24 o40 < "$tmp/v"
near "offset: code 24 between the measured codes 16 and 32" "$o24" -11.9 1e-3
near "offset: code 40 between the measured codes 32 and 48" "$o40" 16.9 1e-3
# codes 16 32 48 alone: codes 0 and 63 from the end segments extended (a linear DAC: -55.6, 57.8)
codes3="16 32 48"
offlog | grep -E "^R off(th|step) (16|32|48) " > "$tmp/in"
awk -v codes="$codes3" -f "$b/offset_fit.awk" "$tmp/in" > "$tmp/f" 2>&1
awk '/^offset_mv = / { print $3 + 0, $(3 + 63) + 0 }' "$tmp/f" > "$tmp/v"; read -r o0 o63 < "$tmp/v"
near "offset: code 0 below the lowest measured code, its segment extended" "$o0" -55.6 1e-3
near "offset: code 63 above the highest measured code, its segment extended" "$o63" 57.8 1e-3
offlog neg > "$tmp/in"; fails "offset: a curve falling with the code (swapped sign) fails" run_off "$tmp/in"
offlog lack > "$tmp/in"; fails "offset: a code with one threshold fails" run_off "$tmp/in"
offlog nomeas > "$tmp/in"; fails "offset: an undecided step (failed measure) fails" run_off "$tmp/in"
offlog | grep -v "^R offth 16 " > "$tmp/in"; fails "offset: a code without thresholds fails" run_off "$tmp/in"
offlog | grep "^R offth 32 " > "$tmp/in"; fails "offset: one code is too few to fit" awk -v codes="32" -f "$b/offset_fit.awk" "$tmp/in"
offlog | sed 's/^R offth 0 0.05 .*/R offth 0 0.05 1..2/' > "$tmp/in"; fails "offset: a garbled threshold fails" run_off "$tmp/in"

# ---- noise.awk
noiselog() { for c in 0 1 2 3 4 5 6 7; do
    awk -v c="$c" -v top="$1" 'BEGIN { v = (c == top) ? 0.003 : 0.001 + c * 1e-4; printf "R noisefe %d %g\nR noisefe100 %d %g\n", c, v, c, v * 1.05 }'
  done; echo "R noiseck 0.005"; }
noiselog 0 > "$tmp/in"; awk -v slew=2.5e10 -f "$b/noise.awk" "$tmp/in" > "$tmp/f" 2>&1
near "noise: the largest over the codes (code 0)" "$(fig "$tmp/f" noise_mv_rms)" 3 1e-6
near "noise: rj_clk = clock noise over slew" "$(fig "$tmp/f" rj_clk_s_rms)" 2e-13 1e-18
noiselog 7 > "$tmp/in"; awk -v slew=2.5e10 -f "$b/noise.awk" "$tmp/in" > "$tmp/f" 2>&1
near "noise: the largest over the codes (code 7)" "$(fig "$tmp/f" noise_mv_rms)" 3 1e-6
near "noise: code 3's own figure" "$(fig "$tmp/f" noise_mv_rms_b3)" 1.3 1e-6
noiselog 7 | grep -v "R noisefe 2 " > "$tmp/in"; fails "noise: a missing code fails" awk -v slew=2.5e10 -f "$b/noise.awk" "$tmp/in"
noiselog 7 | grep -v "R noiseck" > "$tmp/in"; fails "noise: no clock line fails" awk -v slew=2.5e10 -f "$b/noise.awk" "$tmp/in"
noiselog 7 > "$tmp/in"; fails "noise: no slew fails" awk -f "$b/noise.awk" "$tmp/in"
noiselog 7 | sed 's/^R noiseck .*/R noiseck -0.005/' > "$tmp/in"; fails "noise: a negative rms fails" awk -v slew=2.5e10 -f "$b/noise.awk" "$tmp/in"
# only=7: one code: that code's figure, not the largest of eight
noiselog 0 | grep -E "^R (noiseck|noisefe(100)? 7 )" > "$tmp/in"; awk -v slew=2.5e10 -v only=7 -f "$b/noise.awk" "$tmp/in" > "$tmp/f" 2>&1
near "noise only=7: code 7's figure (code 0 is the largest but absent)" "$(fig "$tmp/f" noise_mv_rms)" 1.7 1e-6
near "noise only=7: code 7's own figure" "$(fig "$tmp/f" noise_mv_rms_b7)" 1.7 1e-6
noiselog 0 > "$tmp/in"; fails "noise only=7: another code's line fails" awk -v slew=2.5e10 -v only=7 -f "$b/noise.awk" "$tmp/in"
noiselog 0 | grep -E "^R (noiseck|noisefe 7 )" > "$tmp/in"; fails "noise only=7: a missing 100 GHz line fails" awk -v slew=2.5e10 -v only=7 -f "$b/noise.awk" "$tmp/in"
noiselog 0 | grep -E "^R (noiseck|noisefe(100)? 7 )" > "$tmp/in"; fails "noise only=8: a bad code fails" awk -v slew=2.5e10 -v only=8 -f "$b/noise.awk" "$tmp/in"

# ---- blocks_params (run.sh): every field present once, or it fails
w=$tmp/params
mkdir -p "$w"
{ echo "pulse_dt_s = 3.9e-12"; echo "pulse_t0_s = 1.8e-9"; for c in 0 1 2 3 4 5 6 7; do echo "pulse_b$c = 0 0.1 0"; done; } > "$w/pulse.fig"
printf 'sat_lin_v = -1 0 1\nsat_out_v = -0.4 0 0.4\n' > "$w/sat.fig"
printf 'pi_delay_s = 1e-12 2e-12\nclk_t0_s = 5e-11\n' > "$w/pi.fig"
printf 'offset_mv = 1 2 3\n' > "$w/offset.fig"
printf 'noise_mv_rms = 2\nrj_clk_s_rms = 2e-13\n' > "$w/noise.fig"
printf 'fe_delay_s = 3.5e-12\nfe_fit_rms_mv = 40\n' > "$w/fe_delay.fig"
if (source "$b/run.sh"; blocks_params "$w") > /dev/null 2>&1 && [ "$(grep -c '^offset_mv_[de][eo] = 1 2 3$' "$w/model.params")" = 4 ] \
   && grep -q '^rj_tx_s_rms = 0.625e-12$' "$w/model.params" && grep -q '^format = 1$' "$w/model.params" \
   && grep -q '^fe_delay_s = 3.5e-12$' "$w/model.params"; then
  ok "params: every field once, the one sampler curve for all four, the large-signal delay"
else bad "params: every field once, the one sampler curve for all four, the large-signal delay"; fi
printf 'fe_fit_rms_mv = 40\n' > "$w/fe_delay.fig"
fails "params: a missing large-signal delay (fe_delay_s) fails" bash -c "source '$b/run.sh'; blocks_params '$w'"
printf 'fe_delay_s = 3.5e-12\n' > "$w/fe_delay.fig"
printf 'noise_mv_rms = 2\n' > "$w/noise.fig"
fails "params: a missing figure (rj_clk_s_rms) fails" bash -c "source '$b/run.sh'; blocks_params '$w'"

# ---- blocks_settled and blocks_ivcc_check (run.sh): the power-down start's state
# rawfile N LAST: an ascii raw file of two points with N lane nodes (xlane.nK = K/100 V at the
# last point, 0 at the first), one bench node, one device-internal node and the vvcc current
# (-0.02 A last, -0.01 A first); LAST "cut" drops the last value
rawfile() { awk -v n="$1" -v cut="${2:-}" 'BEGIN {
  nv = n + 4; print "Title: t"; print "Plotname: Transient Analysis"; print "No. Variables: " nv; print "No. Points: 2"; print "Variables:"
  print "\t0\ttime\ttime"; for (k = 1; k <= n; k++) print "\t" k "\tv(xlane.n" k ")\tvoltage"
  print "\t" n + 1 "\tv(pad_p)\tvoltage"; print "\t" n + 2 "\tv(xlane.xq1#dint)\tvoltage"; print "\t" n + 3 "\ti(vvcc)\tcurrent"
  print "Values:"
  for (p = 0; p < 2; p++) { printf " %d\t%g\n", p, (p + 1) * 1e-9
    for (k = 1; k <= n; k++) printf "\t%g\n", p ? k / 100 : 0
    printf "\t%g\n\t%g\n", p ? 1.5 : 0, p ? 0.7 : 0
    if (!(p && cut)) printf "\t%g\n", p ? -0.02 : -0.01 } }'; }
sb() { bash -c "source '$b/run.sh'; $1"; }
rawfile 60 > "$tmp/s.raw"
if sb "blocks_settled '$tmp/s.raw' '$tmp/s'" > /dev/null 2>&1; then
  near "settled: 60 lane nodes in the lane's .nodeset" "$(grep -o 'v(xlane\.n[0-9]*)' "$tmp/s.lane.nodeset" | sort -u | wc -l)" 60 0
  near "settled: the last point's value (xlane.n37 = 0.37 V)" "$(grep -o 'v(xlane\.n37)=[^ ]*' "$tmp/s.lane.nodeset" | sed 's/.*=//')" 0.37 1e-9
  near "settled: no bench node, no device-internal node in the lane's" "$(grep -cE 'pad_p|#' "$tmp/s.lane.nodeset")" 0 0
  near "settled: eight a line" "$(head -1 "$tmp/s.lane.nodeset" | grep -o 'v(' | wc -l)" 8 0
  near "settled: the whole .nodeset has the bench node too (61)" "$(grep -o 'v([^)]*)' "$tmp/s.nodeset" | sort -u | wc -l)" 61 0
  near "settled: the bench node's last value (pad_p = 1.5 V)" "$(grep -o 'v(pad_p)=[^ ]*' "$tmp/s.nodeset" | sed 's/.*=//')" 1.5 1e-9
  near "settled: no device-internal node in the whole" "$(grep -c '#' "$tmp/s.nodeset")" 0 0
  near "settled: the vcc current of the last point" "$(cat "$tmp/s.ivcc")" -0.02 1e-12
else bad "settled: a good raw file"; fi
rawfile 20 > "$tmp/s.raw"; fails "settled: fewer than 50 lane nodes fail" sb "blocks_settled '$tmp/s.raw' '$tmp/s'"
rawfile 60 cut > "$tmp/s.raw"; fails "settled: a truncated last point fails" sb "blocks_settled '$tmp/s.raw' '$tmp/s'"
: > "$tmp/s.raw"; fails "settled: an empty raw file fails" sb "blocks_settled '$tmp/s.raw' '$tmp/s'"
echo "-0.0200" > "$tmp/iv"
echo "R ivcc -0.0201" > "$tmp/l"
near "ivcc: 0.5 % apart passes" "$(sb "blocks_ivcc_check '$tmp/l' '$tmp/iv'" 2>/dev/null | awk '{ print $3 }')" 0.5 1e-9
echo "R ivcc -0.0199" > "$tmp/l"
near "ivcc: 0.5 % apart the other way passes" "$(sb "blocks_ivcc_check '$tmp/l' '$tmp/iv'" 2>/dev/null | awk '{ print $3 }')" 0.5 1e-9
echo "R ivcc -0.0204" > "$tmp/l"; fails "ivcc: 2 % above fails" sb "blocks_ivcc_check '$tmp/l' '$tmp/iv'"
echo "R ivcc -0.0196" > "$tmp/l"; fails "ivcc: 2 % below fails" sb "blocks_ivcc_check '$tmp/l' '$tmp/iv'"
echo "R ivcc 0.0200" > "$tmp/l"; fails "ivcc: a swapped sign fails" sb "blocks_ivcc_check '$tmp/l' '$tmp/iv'"
printf 'R ivcc -0.02\nR ivcc -0.02\n' > "$tmp/l"; fails "ivcc: a repeated line fails" sb "blocks_ivcc_check '$tmp/l' '$tmp/iv'"
: > "$tmp/l"; fails "ivcc: no line fails" sb "blocks_ivcc_check '$tmp/l' '$tmp/iv'"
echo "R ivcc -0.02" > "$tmp/l"; fails "ivcc: no settled current fails" sb "blocks_ivcc_check '$tmp/l' '$tmp/none'"

# ---- blocks_pi_ivcc (run.sh): every interpolator code's operating point is the settled state
pilog() { awk -v m="${1:-}" 'BEGIN { for (c = 0; c < 64; c++) { i = -0.0300 - c * 1e-6
  if (m == "off" && c == 40) i = -0.0296; if (m == "swap" && c == 40) i = 0.0300
  if (m == "miss" && c == 40) continue; printf "R ivcc %d %.7f\n", c, i; if (m == "twice" && c == 40) printf "R ivcc %d %.7f\n", c, i } }'; }
echo "-0.0300" > "$tmp/piv"
pilog > "$tmp/pl"
near "pi ivcc: the largest difference over the 64 codes" "$(sb "blocks_pi_ivcc '$tmp/pl' '$tmp/piv'" 2>/dev/null | awk '$1 == "pi_op_ivcc_change_pct" { print $3 }')" 0.21 1e-9
pilog off > "$tmp/pl"; fails "pi ivcc: a code 1.3 % off the settled current fails" sb "blocks_pi_ivcc '$tmp/pl' '$tmp/piv'"
pilog swap > "$tmp/pl"; fails "pi ivcc: a swapped sign fails" sb "blocks_pi_ivcc '$tmp/pl' '$tmp/piv'"
pilog miss > "$tmp/pl"; fails "pi ivcc: a missing code fails" sb "blocks_pi_ivcc '$tmp/pl' '$tmp/piv'"
pilog twice > "$tmp/pl"; fails "pi ivcc: a repeated code fails" sb "blocks_pi_ivcc '$tmp/pl' '$tmp/piv'"
pilog > "$tmp/pl"; fails "pi ivcc: no settled current fails" sb "blocks_pi_ivcc '$tmp/pl' '$tmp/none'"

# ---- params_current.awk: the committed parameter file against the fresh one
pc=$b/params_current.awk
printf '# head\nformat = 1\nui_s = 62.5e-12\npi_delay_s = 1e-12 2e-12\nlatency_ui = 40\n' > "$tmp/pa"
cp "$tmp/pa" "$tmp/pb"
near "params_current: equal files, 0 lines" "$(awk -f "$pc" "$tmp/pa" "$tmp/pb" | awk '{ print $3 }')" 0 0
sed 's/^pi_delay_s = .*/pi_delay_s = 1e-12 2.5e-12/' "$tmp/pa" > "$tmp/pb"
near "params_current: one value changed, 1 line" "$(awk -f "$pc" "$tmp/pa" "$tmp/pb" | awk '{ print $3 }')" 1 0
near "params_current: the same, files swapped" "$(awk -f "$pc" "$tmp/pb" "$tmp/pa" | awk '{ print $3 }')" 1 0
awk 'NR == 3 { l = $0; next } NR == 4 { print; print l; next } { print }' "$tmp/pa" > "$tmp/pb"
near "params_current: two lines swapped, 2 lines" "$(awk -f "$pc" "$tmp/pa" "$tmp/pb" | awk '{ print $3 }')" 2 0
head -n 4 "$tmp/pa" > "$tmp/pb"
near "params_current: a line missing at the end, 1 line" "$(awk -f "$pc" "$tmp/pa" "$tmp/pb" | awk '{ print $3 }')" 1 0
near "params_current: a line added at the end, 1 line" "$(awk -f "$pc" "$tmp/pb" "$tmp/pa" | awk '{ print $3 }')" 1 0
fails "params_current: a missing committed file fails" awk -f "$pc" "$tmp/pa" "$tmp/none"
: > "$tmp/pe"; fails "params_current: an empty committed file fails" awk -f "$pc" "$tmp/pa" "$tmp/pe"
fails "params_current: an empty fresh file fails" awk -f "$pc" "$tmp/pe" "$tmp/pa"
grep -v '^format' "$tmp/pa" > "$tmp/pb"; fails "params_current: a file with no format line fails" awk -f "$pc" "$tmp/pa" "$tmp/pb"
fails "params_current: one file alone fails" awk -f "$pc" "$tmp/pa"

echo "$pass passed, $fail failed"
[ "$fail" = 0 ]
