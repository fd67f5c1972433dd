# calscan.awk: the lane bench's calibration scan of its four samplers, read from a waveform.
#
# In the lane bench's run "cal" (benches/lane/run.sh) the input is shorted (cal high) and the
# four trims step together through the codes lo..hi, one code every `step` seconds from t0.
# Each sampler decides 1 when its input plus its input-referred offset is above zero, and that
# offset rises with the trim code (docs/logic.md, docs/model.md), so along the scan each
# sampler's decisions go from 0 to 1 once. This script reads those decisions and turns them
# into the offset curve of each sampler for the model.
#
#   awk -v mode=flips -v lo=8 -v hi=56 -v t0=3.2e-9 -v step=250e-12 -f calscan.awk cal.txt
#       cal.txt: wrdata output with a header line of vector names (set wr_vecnames,
#       wr_singlescale): time, then v(xlane.sXX_p) and v(xlane.sXX_n) for XX = de do ee eo.
#       For each code c it reads the sampler outputs q_p - q_n at the first row at or after
#       t0 + (c - lo + 1) step - 15 ps (the end of that code's step: every step holds two
#       clock periods, so the read decision was made with the code in place), and prints
#         flip_XX = C         the lowest code from which every code of the scan decides 1:
#                             the sampler's offset crosses zero between C - 1 and C
#         decisions_XX = ...  the decisions along the scan, lo first, for the log
#       It fails (exit 1, message on stderr) when a sampler decides 1 already at lo or still
#       0 at hi (its offset lies outside the scan), when a column is missing, or when the
#       file ends before the last read time.
#
#   awk -v mode=shift -v flips=FILE -f calscan.awk model.params
#       model.params: the model's parameter file (docs/model.md) with the offset curves of the
#       nominal sampler. FILE: the flips printed above. Prints the parameter file with each
#       offset_mv_XX replaced by that curve shifted so that it crosses zero at C - 0.5, linear
#       between codes: the sample's own offset at the scan's resolution, with the nominal
#       curve's steps. A missing sampler, a flip outside 1..63 or a curve of other than 64
#       values fails.
#
# Tests: benches/lane/test_calscan.sh.

function die(msg) { print "calscan.awk: " msg > "/dev/stderr"; failed = 1; exit 1 }

BEGIN {
  if (mode != "flips" && mode != "shift") die("mode must be flips or shift")
  split("de do ee eo", names, " ")
  if (mode == "flips") {
    if (lo == "" || hi == "" || t0 == "" || step == "") die("lo, hi, t0 and step are needed")
    lo += 0; hi += 0; if (hi <= lo) die("hi must be above lo")
    for (c = lo; c <= hi; c++) tread[c] = t0 + (c - lo + 1) * step - 15e-12
    next_c = lo
  } else {
    if (flips == "") die("flips=FILE is needed")
    while ((getline line < flips) > 0) {
      n = split(line, f, " ")
      if (n == 3 && f[2] == "=" && f[1] ~ /^flip_/) { k = substr(f[1], 6); flip[k] = f[3] + 0 }
    }
    close(flips)
    for (i = 1; i <= 4; i++) {
      k = names[i]
      if (!(k in flip)) die("no flip_" k " in " flips)
      if (flip[k] < 1 || flip[k] > 63) die("flip_" k " = " flip[k] " is outside 1..63")
    }
  }
}

mode == "flips" && FNR == 1 {
  for (i = 1; i <= NF; i++) col[$i] = i
  for (j = 1; j <= 4; j++) {
    k = names[j]
    cp[k] = col["v(xlane.s" k "_p)"]; cn[k] = col["v(xlane.s" k "_n)"]
    if (!cp[k] || !cn[k]) die("no column v(xlane.s" k "_p) or v(xlane.s" k "_n) in " FILENAME)
  }
  if (!col["time"]) die("no time column in " FILENAME)
  ct = col["time"]; ncol = NF
  next
}

mode == "flips" {
  if (NF != ncol) die(FILENAME ": line " FNR " has " NF " fields, not " ncol)
  while (next_c <= hi && $ct + 0 >= tread[next_c]) {
    for (j = 1; j <= 4; j++) { k = names[j]; d[k, next_c] = ($cp[k] - $cn[k] > 0) ? 1 : 0 }
    next_c++
  }
  next
}

mode == "shift" && $1 ~ /^offset_mv_(de|do|ee|eo)$/ && $2 == "=" {
  k = substr($1, 11)
  if (NF != 66) die("offset_mv_" k " has " NF - 2 " values, not 64")
  for (c = 0; c < 64; c++) v[c] = $(c + 3)
  x = flip[k] - 0.5; c0 = int(x); z = v[c0] + (x - c0) * (v[c0 + 1] - v[c0])
  out = $1 " ="
  for (c = 0; c < 64; c++) out = out " " sprintf("%.4f", v[c] - z)
  print out; seen[k] = 1
  next
}

mode == "shift" { print; next }

END {
  if (failed) exit 1
  if (mode == "flips") {
    if (next_c <= hi) die(FILENAME " ends before the read time of code " next_c)
    for (j = 1; j <= 4; j++) {
      k = names[j]; s = ""; for (c = lo; c <= hi; c++) s = s d[k, c]
      if (d[k, lo]) die("sampler " k " decides 1 already at code " lo ": its offset lies above the scan (" s ")")
      if (!d[k, hi]) die("sampler " k " still decides 0 at code " hi ": its offset lies below the scan (" s ")")
      c = hi; while (c > lo && d[k, c - 1]) c--
      print "flip_" k " = " c
      print "decisions_" k " = " s
    }
  } else {
    for (j = 1; j <= 4; j++) if (!seen[names[j]]) die("no offset_mv_" names[j] " in " FILENAME)
  }
}
