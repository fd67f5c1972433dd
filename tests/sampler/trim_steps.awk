# trim_steps.awk: does the sampler's input-referred offset rise with every step of its trim
# code, 0 to 63?
# Input: the lines "R trim CODE VID IJ" of tests/sampler/trim_steps.sh's deck, one a point of
# each code's DC sweep: VID the differential input d_p - d_n (V), IJ the current of the
# 0 V source that joins the master's outputs (A); other lines are passed over. At each code
# the offset is vos = -VID at the input where IJ crosses zero, by linear interpolation
# between the two sweep points around that crossing (vos in the sense of docs/model.md: the
# sampler decides 1 when d_p - d_n + vos > 0). Every code's sweep is the same list of
# inputs, so the interpolation is the same map at every code.
# Output: trim_offset_mv = v0 .. v63 (mV), trim_step_min_mv = X (the least of the 63 steps
# vos(K) - vos(K-1)) with trim_step_min_code = K, and, for each step that does not rise
# (X <= 0), a line "offset does not rise from code K-1 to code K (X mV)".
# Exit: 0 when every step rises; 1 when a step does not; 2 with a message on stderr when a
# code is missing, a line is garbled or not a number, a code's sweep has fewer than two
# points, its inputs do not rise, its current does not cross zero exactly once, or there is
# no input.
function num(x) { return x ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
function fail(m) { print "trim_steps.awk: " m > "/dev/stderr"; bad = 1; exit 2 }
$1 == "R" && $2 == "trim" {
  if (NF != 5 || !num($4) || !num($5)) fail("line " FNR ": garbled: " $0)
  if ($3 !~ /^[0-9]+$/ || $3 + 0 > 63) fail("line " FNR ": no trim code 0..63 in '" $3 "'")
  c = $3 + 0
  k = n[c]++
  x[c, k] = $4 + 0
  y[c, k] = $5 + 0
}
END {
  if (bad) exit 2
  for (c = 0; c < 64; c++) {
    if (n[c] < 2) { print "trim_steps.awk: code " c ": " (n[c] + 0) " sweep points, not two or more" > "/dev/stderr"; exit 2 }
    for (k = 1; k < n[c]; k++) if (!(x[c, k] > x[c, k - 1])) { print "trim_steps.awk: code " c ": the inputs do not rise at point " k > "/dev/stderr"; exit 2 }
    cross = 0
    for (k = 1; k < n[c]; k++) {
      a = y[c, k - 1]; b = y[c, k]
      if ((a < 0 && b >= 0) || (a > 0 && b <= 0) || (a == 0 && k == 1)) {
        cross++
        z = (a == b) ? x[c, k - 1] : x[c, k - 1] + (x[c, k] - x[c, k - 1]) * (0 - a) / (b - a)
      }
    }
    if (cross != 1) { print "trim_steps.awk: code " c ": the joined current crosses zero " cross " times over the sweep, not once" > "/dev/stderr"; exit 2 }
    vos[c] = -1000 * z
  }
  line = "trim_offset_mv ="
  for (c = 0; c < 64; c++) line = line sprintf(" %.4f", vos[c])
  print line
  least = ""
  for (c = 1; c < 64; c++) {
    s[c] = vos[c] - vos[c - 1]
    if (least == "" || s[c] < least) { least = s[c]; at = c }
  }
  printf "trim_step_min_mv = %.4f\n", least
  printf "trim_step_min_code = %d\n", at
  falls = 0
  for (c = 1; c < 64; c++) if (!(s[c] > 0)) { printf "offset does not rise from code %d to code %d (%.4f mV)\n", c - 1, c, s[c]; falls++ }
  exit falls ? 1 : 0
}
