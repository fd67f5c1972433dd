# offset_fit.awk: the sampler's offset at all 64 trim codes from the blocks bench's
# bisections at a few codes.
# Input lines:
#   R offstep CODE PRE VID QV   one bisection step: the sampler's output QV (V) at input VID
#   R offth CODE PRE TH         the threshold (mV) found after a run of PRE's sign
# Variable: codes (the measured codes, a space-separated list; each needs two thresholds, one
# after a run of 0s, PRE < 0, and one after a run of 1s, PRE > 0).
# A code's offset is the input-referred offset of docs/model.md (the sampler decides 1 when
# v_in + offset > 0), so the negative of the mean of its two thresholds (the input at which q
# flips); its hysteresis is half the thresholds' difference.
# Curve: the measured value at a measured code; between two measured codes, the straight
# line through them; below the lowest and above the highest, the nearest segment extended.
# The DAC steers 2 x (c - 32) equal unit currents, but into the preamplifier's outputs,
# whose pair compresses as the DAC's current nears its tail current, so the offset is not a
# straight line in the code: it rises faster towards codes 0 and 63 than about code 32
# (cells/cml_sampler.spice, Offset DAC). The least-squares line over the measured codes,
# offset(c) = a + k c, is printed as a figure of that bend. Output:
#   offset_mv (64 values, code 0 first), offset_mv_cK and offset_hys_mv_cK for each measured
#   code, offset_fit_resid_max_mv (the largest |measured - line| at the measured codes),
#   offset_fit_a_mv, offset_fit_k_mv (the line's step), offset_span_mv (code 63 less code 0)
# Exits non-zero on a missing or extra threshold, a step whose output is not decided (QV = 0:
# its measure failed), a field that is not a number, fewer than two codes, or an offset that
# does not rise from code 0 to code 63.
function num(x) { return x ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
function fail(m) { print "offset_fit.awk: " m > "/dev/stderr"; bad = 1; exit 1 }
BEGIN {
  nc = split(codes, cl, " ")
  if (nc < 2) fail("needs -v codes=\"...\" with at least two codes")
  for (i = 1; i <= nc; i++) { if (cl[i] !~ /^[0-9]+$/ || cl[i] > 63) fail("code " cl[i] " is not 0..63"); want[cl[i] + 0] = 1 }
}
$1 == "R" && $2 == "offstep" {
  if (NF != 6) fail("line " FNR ": expected 6 fields")
  for (i = 3; i <= 6; i++) if (!num($i)) fail("line " FNR ": field " i " is not a number: " $i)
  if ($6 == 0) fail("line " FNR ": code " $3 ": the sampler's output was not read (a failed measure)")
}
$1 == "R" && $2 == "offth" {
  if (NF != 5 || !num($3) || !num($4) || !num($5)) fail("line " FNR ": garbled: " $0)
  c = $3 + 0; s = ($4 < 0) ? "up" : "dn"
  if (!(c in want)) fail("line " FNR ": code " c " is not in the list")
  if ((c, s) in th) fail("code " c ": two thresholds after the same run")
  th[c, s] = $5 + 0
}
END {
  if (bad) exit 1
  for (c in want) if (!((c, "up") in th) || !((c, "dn") in th)) { print "offset_fit.awk: code " c " lacks a threshold" > "/dev/stderr"; exit 1 }
  n = 0; sx = 0; sy = 0; sxx = 0; sxy = 0
  for (c in want) {
    off[c] = -(th[c, "up"] + th[c, "dn"]) / 2; hys[c] = (th[c, "up"] - th[c, "dn"]) / 2
    n++; sx += c; sy += off[c]; sxx += c * c; sxy += c * off[c]
  }
  den = n * sxx - sx * sx
  if (n < 2 || den == 0) { print "offset_fit.awk: fewer than two distinct codes" > "/dev/stderr"; exit 1 }
  k = (n * sxy - sx * sy) / den; a = (sy - k * sx) / n
  res = 0
  for (c in want) { e = off[c] - (a + k * c); if (e < 0) e = -e; if (e > res) res = e }
  # the measured codes in rising order: m[1] < m[2] < ... < m[n]
  n = 0; for (c = 0; c < 64; c++) if (c in want) m[++n] = c
  j = 1
  for (c = 0; c < 64; c++) {
    while (j < n - 1 && c > m[j + 1]) j++
    lo = m[j]; hi = m[j + 1]
    curve[c] = (c in want) ? off[c] : off[lo] + (off[hi] - off[lo]) * (c - lo) / (hi - lo)
  }
  if (!(curve[63] > curve[0])) { print "offset_fit.awk: the offset does not rise from code 0 (" curve[0] ") to code 63 (" curve[63] ")" > "/dev/stderr"; exit 1 }
  line = "offset_mv ="
  for (c = 0; c < 64; c++) line = line sprintf(" %.4f", curve[c])
  print line
  for (i = 1; i <= nc; i++) { c = cl[i] + 0; printf "offset_mv_c%d = %.4f\noffset_hys_mv_c%d = %.4f\n", c, off[c], c, hys[c] }
  printf "offset_fit_resid_max_mv = %.4f\n", res
  printf "offset_fit_a_mv = %.4f\n", a
  printf "offset_fit_k_mv = %.4f\n", k
  printf "offset_span_mv = %.4f\n", curve[63] - curve[0]
}
