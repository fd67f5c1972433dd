# params_current.awk: how far the committed parameter file is from the one just written.
#   awk -f params_current.awk FRESH COMMITTED
# FRESH is the model's parameter file that bench blocks has just written at a corner (its
# work folder's model.params); COMMITTED is the copy under model/params/ that the lane bench
# trains on (made by `make model-params`). Prints
#   params_changed_lines = N
# the number of line positions at which the two files differ, a line present in one file
# only counting as one (0: the lane trains on exactly this run's file). Both files must be
# parameter files (a "format = " line each, docs/model.md); a missing, empty or garbled file
# fails (exit 1, a message on stderr) and prints no figure.
FNR == 1 { nf++ }
nf == 1 { a[FNR] = $0; na = FNR; if ($1 == "format" && $2 == "=") fa = 1; next }
nf == 2 { b[FNR] = $0; nb = FNR; if ($1 == "format" && $2 == "=") fb = 1 }
END {
  if (ARGC != 3) { print "params_current.awk: give FRESH and COMMITTED" > "/dev/stderr"; exit 1 }
  if (nf != 2 || !na || !nb) { print "params_current.awk: a file is missing or empty (" ARGV[1] ", " ARGV[2] ")" > "/dev/stderr"; exit 1 }
  if (!fa || !fb) { print "params_current.awk: no 'format =' line in " (fa ? ARGV[2] : ARGV[1]) > "/dev/stderr"; exit 1 }
  n = na > nb ? na : nb
  for (i = 1; i <= n; i++) if (!(i in a) || !(i in b) || a[i] != b[i]) d++
  printf "params_changed_lines = %d\n", d
}
