# noise.awk: the noise figures from the logs of the blocks bench's decks noise_fe and noise_ck.
# Input lines:
#   R noisefe CODE VRMS      front end, output noise at the samplers' input over the band, V
#   R noisefe100 CODE VRMS   the same to 100 GHz
#   R noiseck VRMS           clock path, output noise at the sampler clock, V
# Variable: slew (the sampler clock's slope at its rising crossing, V/s).
# Output: noise_mv_rms (the largest over the eight codes), noise_mv_rms_bK, noise_mv_rms_100g
# (the largest to 100 GHz), ck_noise_mv_rms, rj_clk_s_rms (ck noise / slew).
# With -v only=CODE (the front end at one boost code, for a run by hand; bench blocks reads all
# eight) only that code's lines are expected, and noise_mv_rms and
# noise_mv_rms_100g are that code's (printed with noise_mv_rms_bCODE), not the largest of eight.
# Exits non-zero on a missing, repeated or unexpected code, a missing clock line, a field that is not a
# positive number, or no positive slew.
function num(x) { return x ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
function fail(m) { print "noise.awk: " m > "/dev/stderr"; bad = 1; exit 1 }
BEGIN { if (!(slew > 0)) fail("needs -v slew=V_PER_S above 0")
        if (only != "" && only !~ /^[0-7]$/) fail("bad code '" only "'")
        lo = 0; hi = 7; if (only != "") lo = hi = only + 0 }
$1 == "R" && ($2 == "noisefe" || $2 == "noisefe100") {
  if (NF != 4 || !num($3) || !num($4) || !($4 > 0)) fail("line " FNR ": garbled: " $0)
  c = $3 + 0
  if (c != int(c) || c < 0 || c > 7) fail("line " FNR ": code " $3 " is not 0..7")
  if (($2, c) in got) fail($2 " code " c " appears twice")
  if (only != "" && c != only + 0) fail($2 " code " c " is not the expected code " only)
  got[$2, c] = $4 + 0
}
$1 == "R" && $2 == "noiseck" {
  if (NF != 3 || !num($3) || !($3 > 0)) fail("line " FNR ": garbled: " $0)
  if (nck++) fail("two clock noise lines")
  ck = $3 + 0
}
END {
  if (bad) exit 1
  for (c = lo; c <= hi; c++) for (k = 0; k < 2; k++) {
    name = k ? "noisefe100" : "noisefe"
    if (!((name, c) in got)) { print "noise.awk: no " name " line for code " c > "/dev/stderr"; exit 1 }
  }
  if (!nck) { print "noise.awk: no clock noise line" > "/dev/stderr"; exit 1 }
  m = 0; m100 = 0
  for (c = lo; c <= hi; c++) { if (got["noisefe", c] > m) m = got["noisefe", c]; if (got["noisefe100", c] > m100) m100 = got["noisefe100", c] }
  printf "noise_mv_rms = %.5f\n", 1000 * m
  for (c = lo; c <= hi; c++) printf "noise_mv_rms_b%d = %.5f\n", c, 1000 * got["noisefe", c]
  printf "noise_mv_rms_100g = %.5f\n", 1000 * m100
  printf "ck_noise_mv_rms = %.5f\n", 1000 * ck
  printf "rj_clk_s_rms = %.6e\n", ck / slew
}
