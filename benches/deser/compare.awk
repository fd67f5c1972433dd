# Compares the deser bench's outputs with the bits sent.
# Input: the waveform table (header row of names, then rows: time and values; a name may
# repeat, e.g. "time"). Variables: vdd, ui (ps), nrel, words, sent (file of "NAME BITS").
# Reads all 128 outputs at each falling crossing of v(ckw) through vdd/2 (linear
# interpolation between rows); word m (1..words) is the crossing found within 1 ns after
# the nominal falling edge, ui*(nrel + 8m + 5) ps. Output data(8k+i) of word m must be bit
# nrel + 8m - 7 + k of stream d(i) (edge: e(i)). A level within 0.1*vdd of the threshold,
# or a word whose crossing is missing, counts as errors. Prints bit_errors and bits.
function die(msg) { print "compare.awk: " msg > "/dev/stderr"; bad = 1; exit 1 }
BEGIN {
  if (vdd == "" || ui == "" || nrel == "" || words == "" || sent == "") die("missing variable")
  while ((getline line < sent) > 0) {
    split(line, f, " "); if (f[2] !~ /^[01]+$/) die("bad line in " sent)
    stream[f[1]] = f[2]; ns++
  }
  close(sent)
  if (ns != 16) die("expected 16 streams in " sent ", found " ns)
  th = vdd / 2; nc = 0
}
NR == 1 {
  for (c = 1; c <= NF; c++) col[$c] = c
  if (!("v(ckw)" in col)) die("no v(ckw) column")
  for (n = 0; n < 64; n++) {
    if (!(("v(data" n ")") in col) || !(("v(edge" n ")") in col)) die("missing output column " n)
  }
  ck = col["v(ckw)"]; ncol = NF
  next
}
{
  if (NF != ncol) die("row " NR " has " NF " fields, expected " ncol)
  for (c = 1; c <= NF; c++) if ($c !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) die("row " NR " is not numeric")
  if (NR > 2 && prevck >= th && $ck < th) {
    a = (th - prevck) / ($ck - prevck)
    nc++; tc[nc] = prevt + a * ($1 - prevt)
    for (n = 0; n < 64; n++) {
      cd = col["v(data" n ")"]; ce = col["v(edge" n ")"]
      val[nc, "data" n] = prev[cd] + a * ($cd - prev[cd])
      val[nc, "edge" n] = prev[ce] + a * ($ce - prev[ce])
    }
  }
  prevt = $1; prevck = $ck
  for (c = 1; c <= NF; c++) prev[c] = $c
  rows++
}
END {
  if (bad) exit 1
  if (rows < 100) { print "compare.awk: too few rows (" rows ")" > "/dev/stderr"; exit 1 }
  errors = 0; bits = 0
  for (m = 1; m <= words; m++) {
    t0 = ui * (nrel + 8 * m + 5) * 1e-12; found = 0
    for (j = 1; j <= nc; j++) if (tc[j] >= t0 && tc[j] <= t0 + 1e-9) { found = j; break }
    if (!found) print "word " m ": no falling edge of ckw within 1 ns of " t0 " s" > "/dev/stderr"
    for (s = 0; s < 16; s++) {
      kind = (s < 8) ? "d" : "e"; i = s % 8; name = kind i
      out = (kind == "d") ? "data" : "edge"
      for (k = 0; k < 8; k++) {
        want = substr(stream[name], nrel + 8 * m - 7 + k + 1, 1)
        if (want == "") { print "compare.awk: stream " name " too short" > "/dev/stderr"; exit 1 }
        bits++
        if (!found) { errors++; serr[name]++; continue }
        v = val[found, out (8 * k + i)]
        if (v > th - 0.1 * vdd && v < th + 0.1 * vdd) { errors++; serr[name]++; continue }
        got = (v > th) ? "1" : "0"
        if (got != want) { errors++; serr[name]++ }
      }
    }
  }
  for (name in serr) print "stream " name ": " serr[name] " errors" > "/dev/stderr"
  print "bit_errors = " errors
  print "bits = " bits
}
