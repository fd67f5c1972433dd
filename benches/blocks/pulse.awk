# pulse.awk: the pulse responses of the parameter file from the blocks bench's waveforms.
# Input: one file per boost code, pulse_bK (K = 0..7, in any order, the code taken from
# the file's name), each ngspice wrdata output with a header line and rows "time value" on a
# uniform grid from 0 (the differential CTLE output for one 1 of amplitude 1/scale of full
# swing, sent at t0, in a run of 0s).
# Variables: t0 (the bit's start, s), ui (s), scale, n (samples to keep).
# For each code: p = (v - v0)/2 x scale, v0 the response to the run of 0s alone (below).
# The window starts 6 UI before the earliest peak of the eight codes, on the grid, and
# keeps n samples; every code's waveform must cover it. Output:
#   pulse_dt_s, pulse_t0_s (the window's start less t0: the transmitter's time axis),
#   pulse_b0 .. pulse_b7 (n values each), pulse_peak_v_bK, pulse_tail_v_bK (the largest
#   |p| over the last 16 UI of the window), pulse_base_move_v_bK (the largest |p| over the
#   baseline stretch, below) and pulse_start_move_v_bK (the largest |p| before it: the
#   deck's start, which no figure uses)
#
# The baseline, and what its check protects. The model sums p over every cursor of the
# window ("Obrix model: the parameter file that the block benches write", section What the
# fields mean to the model: v_lin = sum_k s_k p(t - k UI),
# s_k = +-1), so an error e in v0, which is on every sample of p, adds up to
# e x (n dt / ui) to its sum: 64 e for the bench's 1024 samples at UI/16. v0 is therefore
# the mean of the 8 UI just before the window's start (the baseline stretch), the level of
# the run of 0s where the window begins, and every sample of that stretch must lie within
# B = 1% of the code's peak / (n dt / ui) of v0: a baseline error whose sum over the window
# stays within 1% of the peak. (A drift that stays within B over the stretch's 8 UI moves
# the level by at most 16 B = 0.25% of the peak over a 64 UI window.) The check stops a
# front end that has not settled when the window begins, and a window that starts inside
# the pulse's own precursor; both would bias every pulse that the model sums.
# What happens before the stretch enters no figure, and may move: the deck's operating
# point can be a state that the circuit leaves in its first ns (with the clock held, each
# sampler's master is a half-clocked latch with a loop gain above 1, whose balanced DC state
# ngspice's source stepping can find; the four masters then fall into a latched state and
# kick the CTLE's output). At slow, code 0, that start moved p by up to 1.96 mV from the
# settled level (peak 0.135 V) between 0.25 and 1.1 ns, and the stretch (1.34 to 1.84 ns)
# stayed within 0.67 uV; taken into v0, as this script once did (the mean from 0 to
# t0 + 16 UI), the start put 0.57 mV on every sample of the pulse. The note "cml_sampler:
# the pulse deck's start at slow" gives the run.
# Exits non-zero on a missing code, a garbled or non-uniform file, a baseline stretch that
# moves by more than B or does not fit before the window, or a waveform too short for it.
function num(x) { return x ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
function fail(m) { print "pulse.awk: " m > "/dev/stderr"; bad = 1; exit 1 }
BEGIN { if (!(ui > 0) || !(scale > 0) || !(n >= 16) || t0 == "") fail("needs -v t0= -v ui= -v scale= -v n=") }
FNR == 1 {
  f = FILENAME; sub(/.*\//, "", f)
  if (f !~ /^pulse_b[0-7]$/) fail("file " FILENAME " is not named pulse_bK")
  code = substr(f, 8, 1) + 0
  if (code in rows) fail("code " code " given twice")
  rows[code] = 0
  next
}
{
  if (NF != 2 || !num($1) || !num($2)) fail(FILENAME " line " FNR ": garbled")
  i = rows[code]++
  t[code, i] = $1 + 0; v[code, i] = $2 + 0
}
END {
  if (bad) exit 1
  for (c = 0; c < 8; c++) if (!(c in rows) || rows[c] < 3) { print "pulse.awk: no waveform for code " c > "/dev/stderr"; exit 1 }
  dt = t[0, 1] - t[0, 0]
  if (!(dt > 0) || dt > ui / 8 * 1.000001) { print "pulse.awk: sample spacing " dt " is not in (0, ui/8]" > "/dev/stderr"; exit 1 }
  nb = int(8 * ui / dt + 0.5)
  ncur = n * dt / ui
  # pass 1: a provisional baseline (the mean up to t0 + 16 UI, before the bit can reach the
  # CTLE) places each code's peak and so the window's start
  first1 = -1
  for (c = 0; c < 8; c++) {
    if (t[c, 0] != 0) { print "pulse.awk: code " c " does not start at 0" > "/dev/stderr"; exit 1 }
    for (i = 1; i < rows[c]; i++) if (t[c, i] - t[c, i - 1] < dt * 0.999 || t[c, i] - t[c, i - 1] > dt * 1.001) {
      print "pulse.awk: code " c " is not on a uniform grid at row " i > "/dev/stderr"; exit 1 }
    s = 0; m = 0
    for (i = 0; t[c, i] <= t0 + 16 * ui && i < rows[c]; i++) { s += v[c, i]; m++ }
    if (m < 4) { print "pulse.awk: code " c " has too little before the bit arrives" > "/dev/stderr"; exit 1 }
    pre[c] = m
    ipk = peakidx(c, s / m)
    s0 = ipk - int(6 * ui / dt + 0.5)
    if (first1 < 0 || s0 < first1) first1 = s0
  }
  if (first1 < pre[0] / 2) { print "pulse.awk: the window would start before the bit was sent" > "/dev/stderr"; exit 1 }
  if (first1 - nb < 0) { print "pulse.awk: no 8 UI before the window for its baseline" > "/dev/stderr"; exit 1 }
  # pass 2: each code's baseline over the stretch [first1 - nb, first1), then its peak again
  first = -1
  for (c = 0; c < 8; c++) {
    s = 0
    for (i = first1 - nb; i < first1; i++) s += v[c, i]
    v0[c] = s / nb
    ipk = peakidx(c, v0[c])
    for (i = 0; i < rows[c]; i++) p[c, i] = (v[c, i] - v0[c]) / 2 * scale
    peak[c] = p[c, ipk]; pk = peak[c] < 0 ? -peak[c] : peak[c]
    if (peak[c] <= 0) { print "pulse.awk: code " c ": the pulse's largest value is negative" > "/dev/stderr"; exit 1 }
    bound = 0.01 * pk / ncur
    bm = 0
    for (i = first1 - nb; i < first1; i++) { a = p[c, i] < 0 ? -p[c, i] : p[c, i]; if (a > bm) bm = a }
    if (bm > bound) {
      print "pulse.awk: code " c " moves by " bm " V in the 8 UI before the window (the bound is " bound " V: 1% of the peak " pk " over " ncur " cursors)" > "/dev/stderr"; exit 1 }
    basemove[c] = bm
    sm = 0
    for (i = 0; i < first1 - nb; i++) { a = p[c, i] < 0 ? -p[c, i] : p[c, i]; if (a > sm) sm = a }
    startmove[c] = sm
    s0 = ipk - int(6 * ui / dt + 0.5)
    if (first < 0 || s0 < first) first = s0
  }
  if (first != first1) { print "pulse.awk: the window's start moves with the baseline (" first1 " then " first ")" > "/dev/stderr"; exit 1 }
  for (c = 0; c < 8; c++) if (first + n > rows[c]) {
    print "pulse.awk: code " c " has " rows[c] " samples, the window needs " first + n > "/dev/stderr"; exit 1 }
  printf "pulse_dt_s = %.8e\n", dt
  printf "pulse_t0_s = %.8e\n", t[0, first] - t0
  for (c = 0; c < 8; c++) {
    line = "pulse_b" c " ="
    tail = 0
    for (i = first; i < first + n; i++) {
      line = line sprintf(" %.6e", p[c, i])
      if (i >= first + n - int(16 * ui / dt + 0.5)) { a = p[c, i] < 0 ? -p[c, i] : p[c, i]; if (a > tail) tail = a }
    }
    print line
    printf "pulse_peak_v_b%d = %.6f\n", c, peak[c]
    printf "pulse_tail_v_b%d = %.6f\n", c, tail
    printf "pulse_base_move_v_b%d = %.6e\n", c, basemove[c]
    printf "pulse_start_move_v_b%d = %.6e\n", c, startmove[c]
  }
}
# peakidx(C, B): the index of code C's largest |v - B|
function peakidx(c, b,   i, a, best, k) {
  best = -1; k = 0
  for (i = 0; i < rows[c]; i++) { a = v[c, i] - b; if (a < 0) a = -a; if (a > best) { best = a; k = i } }
  return k
}
