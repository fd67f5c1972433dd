# fe_ac.awk: the boost and return-loss figures from the log of the blocks bench's deck fe_ac.
# Input: lines "R fe CODE GDC_DB G8_DB RLMIN_DB RL8_DB FSTART FSTOP", one for each boost code
# 0..7 (the gain in dB at 1 MHz and 8 GHz, the least return loss of the 10 MHz to 8 GHz
# sweep and the return loss at 8 GHz exactly, the sweep's first and last frequencies).
# and one line "R ctl VP VN", the CTLE's output pins at the operating point (boost code 7).
# Output: ctl_cm_v (their mean), ctle_boost_db (code 7: G8 - GDC), ctle_boost_db_bK, ctle_gdc_db_bK,
# return_loss_db (the least over the codes of min(RLMIN, RL8)), return_loss_db_bK.
# With -v only="CODES" (some of the codes, e.g. "7", for a run by hand; bench blocks reads all eight)
# exactly those codes are expected, and only ctle_boost_db (when 7 is among them, with ctl_cm_v)
# and ctle_boost_db_bK, ctle_gdc_db_bK of those codes are printed: no return_loss_db, which is
# the least over all eight codes.
# Exits non-zero with a message when a code is missing, repeated or not expected, a field is not
# a number, or the sweep does not span 10 MHz to 8 GHz.
function num(x) { return x ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
function fail(m) { print "fe_ac.awk: " m > "/dev/stderr"; bad = 1; exit 1 }
$1 == "R" && $2 == "fe" {
  if (NF != 9) fail("line " FNR ": expected 9 fields, got " NF)
  for (i = 3; i <= 9; i++) if (!num($i)) fail("line " FNR ": field " i " is not a number: " $i)
  c = $3 + 0
  if (c != int(c) || c < 0 || c > 7) fail("line " FNR ": boost code " $3 " is not 0..7")
  if (c in seen) fail("boost code " c " appears twice")
  if (only != "" && !(c in want)) fail("boost code " c " is not among the expected codes " only)
  seen[c] = 1
  if ($8 > 1.0001e7 || $9 < 0.9999 * 8e9) fail("code " c ": the sweep spans " $8 " to " $9 " Hz, not 10 MHz to 8 GHz")
  boost[c] = $5 - $4; gdc[c] = $4
  rl[c] = ($6 < $7) ? $6 : $7
}
$1 == "R" && $2 == "ctl" {
  if (NF != 4 || !num($3) || !num($4)) fail("line " FNR ": garbled operating point line")
  if (nctl++) fail("two operating point lines")
  ctlcm = ($3 + $4) / 2
}
BEGIN {
  if (only != "") {
    n = split(only, w, " ")
    for (i = 1; i <= n; i++) {
      if (w[i] !~ /^[0-7]$/ || (w[i] in want)) { print "fe_ac.awk: bad list of codes '" only "'" > "/dev/stderr"; bad = 1; exit 1 }
      want[w[i] + 0] = 1
    }
  } else for (c = 0; c < 8; c++) want[c] = 1
}
END {
  if (bad) exit 1
  for (c = 0; c < 8; c++) if ((c in want) && !(c in seen)) { print "fe_ac.awk: no line for boost code " c > "/dev/stderr"; exit 1 }
  if ((7 in want) && !nctl) { print "fe_ac.awk: no operating point line (R ctl)" > "/dev/stderr"; exit 1 }
  if (only != "") {
    if (nctl) printf "ctl_cm_v = %.6f\n", ctlcm
    if (7 in want) printf "ctle_boost_db = %.4f\n", boost[7]
    for (c = 0; c < 8; c++) if (c in want) printf "ctle_boost_db_b%d = %.4f\n", c, boost[c]
    for (c = 0; c < 8; c++) if (c in want) printf "ctle_gdc_db_b%d = %.4f\n", c, gdc[c]
    exit 0
  }
  least = rl[0]
  for (c = 1; c < 8; c++) if (rl[c] < least) least = rl[c]
  printf "ctl_cm_v = %.6f\n", ctlcm
  printf "ctle_boost_db = %.4f\n", boost[7]
  for (c = 0; c < 8; c++) printf "ctle_boost_db_b%d = %.4f\n", c, boost[c]
  for (c = 0; c < 8; c++) printf "ctle_gdc_db_b%d = %.4f\n", c, gdc[c]
  printf "return_loss_db = %.4f\n", least
  for (c = 0; c < 8; c++) printf "return_loss_db_b%d = %.4f\n", c, rl[c]
}
