# sat.awk: the CTLE's large-signal curve for the parameter file, from the blocks bench's DC
# sweep. Input: ngspice wrdata output, a header line and rows "x vout" (x the swept input,
# increasing, through 0; vout the CTLE's differential output).
# The small-signal slope g0 is the central difference at x = 0 (the row at 0 and its two
# neighbours); sat_lin_v = g0 x, sat_out_v = vout(x) - vout(0), over the rows from the
# first to the last at which vout still rises strictly (the model extends the curve with
# its end slopes). Output: sat_lin_v, sat_out_v (one line each), sat_gain (g0),
# sat_out_max_v, sat_out_min_v, sat_points.
# Exits non-zero on a garbled file, no row at 0, a non-increasing x, a slope at 0 that is not
# positive, or fewer than 3 rows left.
function num(x) { return x ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
function fail(m) { print "sat.awk: " m > "/dev/stderr"; bad = 1; exit 1 }
FNR == 1 && !num($1) { next }
{
  if (NF != 2 || !num($1) || !num($2)) fail("line " FNR ": garbled")
  n += 0
  x[n] = $1 + 0; y[n] = $2 + 0
  if (n && x[n] <= x[n - 1]) fail("line " FNR ": the input does not increase")
  n++
}
END {
  if (bad) exit 1
  n += 0
  z = -1
  for (i = 0; i < n; i++) { a = x[i] < 0 ? -x[i] : x[i]; if (a < 1e-9) z = i }
  if (z < 1 || z > n - 2) { print "sat.awk: no row at 0 with a neighbour on each side" > "/dev/stderr"; exit 1 }
  g0 = (y[z + 1] - y[z - 1]) / (x[z + 1] - x[z - 1])
  if (!(g0 > 0)) { print "sat.awk: the slope at 0 is " g0 ", not positive" > "/dev/stderr"; exit 1 }
  lo = z; while (lo > 0 && y[lo - 1] < y[lo]) lo--
  hi = z; while (hi < n - 1 && y[hi + 1] > y[hi]) hi++
  if (hi - lo + 1 < 3) { print "sat.awk: fewer than 3 rising rows" > "/dev/stderr"; exit 1 }
  if (hi - lo + 1 > 200) { print "sat.awk: more than 200 rows" > "/dev/stderr"; exit 1 }
  l1 = "sat_lin_v ="; l2 = "sat_out_v ="
  for (i = lo; i <= hi; i++) { l1 = l1 sprintf(" %.6e", g0 * x[i]); l2 = l2 sprintf(" %.6e", y[i] - y[z]) }
  print l1; print l2
  printf "sat_gain = %.6f\n", g0
  printf "sat_out_max_v = %.6f\n", y[hi] - y[z]
  printf "sat_out_min_v = %.6f\n", y[lo] - y[z]
  printf "sat_points = %d\n", hi - lo + 1
}
