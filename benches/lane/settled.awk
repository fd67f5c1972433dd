# settled.awk: the last time point of an ngspice ascii raw file (write with filetype=ascii).
#   awk -v want=nodeset [-v min=N] -f settled.awk FILE.raw   prints .nodeset lines (eight a line)
#       for every node voltage of the last point; device-internal nodes (# in the name) and
#       branch currents are left out; fails (exit 1, message) with fewer than min nodes.
#   awk -v want=NAME -f settled.awk FILE.raw                 prints the last value of vector NAME
# A file whose last point lacks values, or with no variables, fails with a message.
/^No\. Variables:/ { nv = $3 }
/^Variables:/ { invar = 1; next }
/^Values:/ { invar = 0; inval = 1; next }
invar { name[$1] = $2; next }
inval && NF == 2 { k = 0; val[0] = $2; next }
inval && NF == 1 { k++; val[k] = $1 }
END {
  if (!nv || !inval || k != nv - 1) { print "settled.awk: " FILENAME ": garbled raw file" > "/dev/stderr"; exit 1 }
  if (want == "nodeset") {
    for (i = 1; i < nv; i++) { n = name[i]; sub(/^v\(/, "", n); sub(/\)$/, "", n)
      if (n ~ /[#(]/ || n ~ /branch/) continue
      printf "%s v(%s)=%s", (c % 8 ? "" : (c ? "\n" : "") ".nodeset"), n, val[i]; c++ }
    if (c) print ""
    if (c < min + 0) { print "settled.awk: " FILENAME ": " c + 0 " nodes, fewer than " min > "/dev/stderr"; exit 1 }
    exit 0 }
  for (i = 0; i < nv; i++) if (name[i] == want) { print val[i]; exit 0 }
  print "settled.awk: " FILENAME ": no vector " want > "/dev/stderr"; exit 1 }
