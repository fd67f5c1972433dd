# Writes the deser bench deck on stdout and the bits sent to bitsfile.
# Variables: vdd ui nrel nbits tstop e_from e_to (ps) header netlist level bitsfile.
# Each stream carries its own segment of one PRBS15 (x^15 + x^14 + 1, seed 1): stream k
# starts 2000*k + 100 bits into the sequence.
function prbs15(n,    s, i, b, out) {
  s = 1; out = ""
  for (i = 0; i < n; i++) {
    b = (int(s / 16384) + int(s / 8192)) % 2     # taps 15 and 14
    out = out (int(s / 16384) % 2)
    s = (s * 2) % 32768 + b
  }
  return out
}
function pwl(bits, phase,    n, t, prev, b, s) {
  prev = substr(bits, 1, 1) + 0
  s = sprintf("pwl(0 %g", prev * vdd)
  for (n = 1; n < length(bits); n++) {
    b = substr(bits, n + 1, 1) + 0
    if (b != prev) {
      t = n * ui + phase
      s = s sprintf(" %gp %g %gp %g", t - 30, prev * vdd, t + 30, b * vdd)
      prev = b
    }
  }
  return s ")"
}
BEGIN {
  # group phases (ps): data even, data odd, edge even, edge odd; phases=lane gives the
  # lane's offsets, else all four clocks are in phase (fewer time steps: half the run time)
  ph["de"] = 0; ph["do"] = 0; ph["ee"] = 0; ph["eo"] = 0
  if (phases == "lane") { ph["do"] = 62.5; ph["ee"] = 31.25; ph["eo"] = 93.75 }
  seq = prbs15(2000 * 15 + 100 + nbits)
  print "* deser bench: sixteen deser8 of levels/deser.spice, 2 Gb/s PRBS15 streams"
  print ".include " header
  print ".include " netlist
  print ".include " level
  printf "vvdd vdd 0 %g\n", vdd
  for (k = 0; k < 16; k++) {
    kind = (k < 8) ? "d" : "e"; i = k % 8
    grp = kind ((i % 2 == 0) ? "e" : "o")
    bits = substr(seq, 2000 * k + 101, nbits)
    print kind i, bits > bitsfile
    printf "v%s%i s%s%i 0 %s\n", kind, i, kind, i, pwl(bits, ph[grp])
    printf "r%s%i s%s%i %s%i 1k\n", kind, i, kind, i, kind, i
  }
  close(bitsfile)
  split("de do ee eo", g, " ")
  for (j = 1; j <= 4; j++) {
    printf "vck_%s sck_%s 0 pulse(0 %g %gp 60p 60p 190p %gp)\n", g[j], g[j], vdd, ui / 2 + ph[g[j]] - 30, ui
    printf "rck_%s sck_%s ck_%s 1k\n", g[j], g[j], g[j]
  }
  t1 = nrel * ui + 290
  printf "vrst srst 0 pwl(0 %g %gp %g %gp 0)\n", vdd, t1, vdd, t1 + 100
  print "rrst srst rst 200"
  print "xdeser vdd 0 rst ck_de ck_do ck_ee ck_eo d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 ckw"
  line = "+"; for (n = 0; n < 64; n++) line = line " data" n; print line
  line = "+"; for (n = 0; n < 64; n++) line = line " edge" n; print line
  print "+ deser"
  print "* the logic's inputs (estimates): 2 fF on each output, 5 fF on ckw"
  for (n = 0; n < 64; n++) { printf "cldata%d data%d 0 2f\n", n, n; printf "cledge%d edge%d 0 2f\n", n, n }
  print "clckw ckw 0 5f"
  printf ".tran 20p %gp\n", tstop
  print ".control"
  print "run"
  printf "meas tran qvdd integ i(vvdd) from=%gp to=%gp\n", e_from, e_to
  v1 = "v(ckw)"; for (n = 0; n < 32; n++) v1 = v1 " v(data" n ")"
  v2 = ""; for (n = 32; n < 64; n++) v2 = v2 " v(data" n ")"
  v3 = ""; for (n = 0; n < 32; n++) v3 = v3 " v(edge" n ")"
  v4 = ""; for (n = 32; n < 64; n++) v4 = v4 " v(edge" n ")"
  print "linearize " v1
  print "set wr_singlescale"
  print "set wr_vecnames"
  print "wrdata out1.dat " v1
  print "setplot tran1"
  print "linearize " v2
  print "wrdata out2.dat " v2
  print "setplot tran1"
  print "linearize " v3
  print "wrdata out3.dat " v3
  print "setplot tran1"
  print "linearize " v4
  print "wrdata out4.dat " v4
  print ".endc"
  print ".end"
}
