# pulse.awk: the pulse responses of the parameter file from the blocks bench's waveforms.
# Input: one file per boost code, pulse_bK (K = 0..7, in any order, the code taken from
# the file's name), each ngspice wrdata output with a header line and rows "time value" on a
# uniform grid from 0 (the differential CTLE output for one 1 of amplitude 1/scale of full
# swing, sent at t0, in a run of 0s).
# Variables: t0 (the bit's start, s), ui (s), scale, n (samples to keep).
# For each code: v0 = the mean of the output from 0 to t0 + 16 UI (before the bit reaches
# the CTLE; the output must stay within 1% of the code's peak of v0 there), p = (v - v0)/2
# x scale. The window starts 6 UI before the earliest peak of the eight codes, on the grid,
# and keeps n samples; every code's waveform must cover it. Output:
#   pulse_dt_s, pulse_t0_s (the window's start less t0: the transmitter's time axis),
#   pulse_b0 .. pulse_b7 (n values each), pulse_peak_v_bK, pulse_tail_v_bK (the largest
#   |p| over the last 16 UI of the window)
# Exits non-zero on a missing code, a garbled or non-uniform file, a waveform that moves
# before the bit arrives, or one too short for the window.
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
  first = -1
  for (c = 0; c < 8; c++) {
    if (t[c, 0] != 0) { print "pulse.awk: code " c " does not start at 0" > "/dev/stderr"; exit 1 }
    for (i = 1; i < rows[c]; i++) if (t[c, i] - t[c, i - 1] < dt * 0.999 || t[c, i] - t[c, i - 1] > dt * 1.001) {
      print "pulse.awk: code " c " is not on a uniform grid at row " i > "/dev/stderr"; exit 1 }
    s = 0; m = 0
    for (i = 0; t[c, i] <= t0 + 16 * ui && i < rows[c]; i++) { s += v[c, i]; m++ }
    if (m < 4) { print "pulse.awk: code " c " has too little before the bit arrives" > "/dev/stderr"; exit 1 }
    v0[c] = s / m; pre[c] = m
    pk = 0; ipk = 0
    for (i = 0; i < rows[c]; i++) { p[c, i] = (v[c, i] - v0[c]) / 2 * scale; a = p[c, i] < 0 ? -p[c, i] : p[c, i]; if (a > pk) { pk = a; ipk = i } }
    peak[c] = p[c, ipk]
    for (i = 0; i < m; i++) { a = p[c, i] < 0 ? -p[c, i] : p[c, i]; if (a > 0.01 * pk) {
      print "pulse.awk: code " c " moves by " a " V before the bit arrives (peak " pk ")" > "/dev/stderr"; exit 1 } }
    if (peak[c] <= 0) { print "pulse.awk: code " c ": the pulse's largest value is negative" > "/dev/stderr"; exit 1 }
    s0 = ipk - int(6 * ui / dt + 0.5)
    if (first < 0 || s0 < first) first = s0
  }
  if (first < pre[0] / 2) { print "pulse.awk: the window would start before the bit was sent" > "/dev/stderr"; exit 1 }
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
  }
}
