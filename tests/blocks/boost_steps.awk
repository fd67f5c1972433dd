# boost_steps.awk: does the CTLE's boost at 8 GHz rise with every step of the boost code?
# Input: the front-end figures of bench blocks (benches/blocks/run.sh, blocks_fe_ac, file
# fe_ac.fig), of which it reads the lines "ctle_boost_db_bK = X" (K = 0..7: the gain at
# 8 GHz over the gain at 1 MHz, in dB, at boost code K); other lines are passed over.
# Output: boost_step_db_bK = X for K = 1..7 (the boost at code K less the boost at code
# K - 1), boost_step_min_db = X (the least of the seven steps) and, for each step that does
# not rise (X <= 0), a line "boost does not rise from code K-1 to code K (X dB)".
# Exit: 0 when every step rises; 1 when a step does not; 2 with a message on stderr when a
# code's line is missing or repeated, its value is not a number, or there is no input.
function num(x) { return x ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
function fail(m) { print "boost_steps.awk: " m > "/dev/stderr"; bad = 1; exit 2 }
$1 ~ /^ctle_boost_db_b/ {
  k = substr($1, 16)
  if (k !~ /^[0-7]$/) fail("line " FNR ": no boost code 0..7 in '" $1 "'")
  if (NF != 3 || $2 != "=" || !num($3)) fail("line " FNR ": garbled: " $0)
  if (k in b) fail("boost code " k " appears twice")
  b[k] = $3 + 0
}
END {
  if (bad) exit 2
  for (k = 0; k < 8; k++) if (!(k in b)) { print "boost_steps.awk: no figure ctle_boost_db_b" k > "/dev/stderr"; exit 2 }
  least = ""
  for (k = 1; k < 8; k++) {
    s[k] = b[k] - b[k - 1]
    printf "boost_step_db_b%d = %.4f\n", k, s[k]
    if (least == "" || s[k] < least) least = s[k]
  }
  printf "boost_step_min_db = %.4f\n", least
  falls = 0
  for (k = 1; k < 8; k++) if (!(s[k] > 0)) { printf "boost does not rise from code %d to code %d (%.4f dB)\n", k - 1, k, s[k]; falls++ }
  exit falls ? 1 : 0
}
