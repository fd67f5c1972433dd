# pi_curve.awk: the interpolator's code curve from the logs of the blocks bench's pi decks.
# Input lines:
#   R pi CODE K TCK TI SLEW   K-th measured rising crossing of the sampler clock (ckd_p - ckd_n)
#                             at TCK, the bench I clock's rising crossing before it at TI (s),
#                             the clock's slope at TCK (V/s)
#   R pisw CODE HI LO         extremes of ckd_p - ckd_n after the start-up (V)
# Variables: per (the clock period, s), t0 (the start of the transmitter's first bit on the
# deck's time axis, s: the decks start the lane bench's clocks at 0, TB_CLK_AFTER_T0 after
# that bit, so t0 is -TB_CLK_AFTER_T0, before the deck's start; benches/parts/timebase.sh),
# n (the number of codes, 64). All three are required.
# A code's delay is the mean over its crossings of TCK - TI, which must lie in [0, per).
# The curve is unwrapped from code 0 on: each step is taken in (-per/2, per/2]; the step
# from the last code back to code 0 closes the period. Output, as "name = value":
#   pi_monotonic      1 when every one of the n steps, last -> 0 included, is above zero
#   pi_inl_deg        the largest |phase - (phase0 + c 360/n) - mean| over the codes, degrees
#   pi_dnl_deg        the largest |step - 360/n|, degrees
#   pi_step_min_deg, pi_step_max_deg, pi_wrap_step_deg, pi_span_deg (extra)
#   clk_t0_s          the first code's first I crossing less t0 (on the transmitter's axis),
#                     reduced to [0, per)
#   pi_delay_s        the n unwrapped delays, code 0 first (one line)
#   pi_delay_min_s, pi_delay_max_s
#   ckd_slew_v_per_s  the mean slope of the sampler clock at its rising crossings
#   ckd_swing_min_v   the least differential peak-to-peak swing over the codes
# Exits non-zero with a message on a missing or repeated code or crossing, a field that is
# not a number, a negative (failed) crossing time, or a delay outside [0, per).
function num(x) { return x ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
function fail(m) { print "pi_curve.awk: " m > "/dev/stderr"; bad = 1; exit 1 }
BEGIN { if (!(per > 0) || !(n > 1) || t0 == "" || !num(t0)) fail("needs -v per=PERIOD -v n=CODES -v t0=TIME") }
$1 == "R" && $2 == "pi" {
  if (NF != 7) fail("line " FNR ": expected 7 fields, got " NF)
  for (i = 3; i <= 7; i++) if (!num($i)) fail("line " FNR ": field " i " is not a number: " $i)
  c = $3 + 0; k = $4 + 0
  if (c != int(c) || c < 0 || c >= n) fail("line " FNR ": code " $3 " is not 0.." n - 1)
  if ((c, k) in got) fail("code " c " crossing " k " appears twice")
  got[c, k] = 1
  if ($5 <= 0 || $6 <= 0) fail("code " c " crossing " k ": a crossing was not found (" $5 ", " $6 ")")
  d = $5 - $6
  if (d < 0 || d >= per) fail("code " c " crossing " k ": delay " d " s outside [0, period)")
  sum[c] += d; cnt[c]++
  if ($7 <= 0) fail("code " c " crossing " k ": the clock's slope " $7 " is not positive at a rising crossing")
  slew += $7; nslew++
  if (c == 0 && (!(0 in ti0) || $6 < ti0[0])) ti0[0] = $6
}
$1 == "R" && $2 == "pisw" {
  if (NF != 5 || !num($3) || !num($4) || !num($5)) fail("line " FNR ": garbled swing line")
  sw = $4 - $5
  if (!nsw++ || sw < swmin) swmin = sw
}
END {
  if (bad) exit 1
  for (c = 0; c < n; c++) if (!cnt[c]) { print "pi_curve.awk: no crossing for code " c > "/dev/stderr"; exit 1 }
  for (c = 1; c < n; c++) if (cnt[c] != cnt[0]) { print "pi_curve.awk: code " c " has " cnt[c] " crossings, code 0 " cnt[0] > "/dev/stderr"; exit 1 }
  if (nsw != n) { print "pi_curve.awk: " nsw " swing lines for " n " codes" > "/dev/stderr"; exit 1 }
  lsb = 360 / n
  for (c = 0; c < n; c++) ph[c] = 360 * (sum[c] / cnt[c]) / per
  u[0] = ph[0]; mono = 1; smin = 1e9; smax = -1e9; dnl = 0
  for (c = 1; c <= n; c++) {
    d = ph[c % n] - ph[c - 1]
    while (d <= -180) d += 360
    while (d > 180) d -= 360
    if (c < n) u[c] = u[c - 1] + d
    else wrap = d
    if (d <= 0) mono = 0
    if (d < smin) smin = d
    if (d > smax) smax = d
    e = d - lsb; if (e < 0) e = -e
    if (e > dnl) dnl = e
  }
  m = 0
  for (c = 0; c < n; c++) { err[c] = u[c] - u[0] - lsb * c; m += err[c] }
  m /= n; inl = 0
  for (c = 0; c < n; c++) { e = err[c] - m; if (e < 0) e = -e; if (e > inl) inl = e }
  ct = ti0[0] - t0; ct -= per * int(ct / per); if (ct < 0) ct += per
  printf "pi_monotonic = %d\n", mono
  printf "pi_inl_deg = %.4f\n", inl
  printf "pi_dnl_deg = %.4f\n", dnl
  printf "pi_step_min_deg = %.4f\n", smin
  printf "pi_step_max_deg = %.4f\n", smax
  printf "pi_wrap_step_deg = %.4f\n", wrap
  printf "pi_span_deg = %.4f\n", u[n - 1] - u[0] + wrap
  printf "clk_t0_s = %.6e\n", ct
  line = "pi_delay_s ="
  for (c = 0; c < n; c++) { dl[c] = u[c] / 360 * per; line = line sprintf(" %.6e", dl[c]) }
  print line
  printf "pi_delay_min_s = %.6e\n", dl[0]
  printf "pi_delay_max_s = %.6e\n", dl[n - 1]
  printf "ckd_slew_v_per_s = %.6e\n", slew / nslew
  printf "ckd_swing_min_v = %.6f\n", swmin
}
