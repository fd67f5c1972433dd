# hbt_off.awk: which npn13G2 HBTs of a deck get ngspice's `off` flag before its operating
# point, as `alter @NAME[off]=1` lines for the deck's .control section (before its analysis).
#
#   awk -v mode=rule -v temp=C -f hbt_off.awk DEVICES NODESET [NODESET ...]
#   awk -v mode=rule -v header=H -f hbt_off.awk DEVICES NODESET [NODESET ...]
#   awk -v mode=all -f hbt_off.awk DEVICES
#
# DEVICES is ngspice's flattened device list of the deck (`listing e`, as the lane bench's
# stress check makes it); NODESET the .nodeset file(s) that the deck includes (lines
# ".nodeset v(NODE)=VALUE ...", as benches/lane/settled.awk and obrix-meas lastpoint write them); C the circuit's
# temperature in degrees C, or H a kit header holding one ".temp C" line. Output: one alter
# line an HBT, in the listing's order; on stderr a summary "hbt_off: N of M HBTs off (...)".
# With -v table=1 it prints instead "NAME VBE TVCRIT on|off" a device (rule mode), for tests
# and notes.
#
# The rule (mode rule): an HBT is off when its base-emitter voltage in the .nodeset (its b and
# e nodes, the second and third nodes of the VBIC device, which are the kit subcircuit's
# ports b and e) is below its tVcrit. Mode all: every HBT off, for a deck whose operating
# point starts from no .nodeset (the power-down settle decks). The same rule at every corner
# and sample: nothing in it depends on the corner but the device's own card and temperature.
#
# The reason (ngspice 45 source, the VBIC device's load and temperature routines): in the first Newton
# iteration of an operating point (MODEINITJCT) every VBIC device that is not off starts at
# Vbe = tVcrit, Vbc = 0, whatever the .nodeset says, and
#     tVcrit = VT(T) ln(VT(T) / (sqrt(2) IS area m)),   VT(T) = k T / q,
# with IS the card's saturation current at its tnom (27 C, not scaled to T) and T the device's
# temperature (the circuit's plus dtemp). Against a real Vbe near 0.71 V at 100 C that is
# 1.08 to 1.14 V: the devices start far in forward bias, their thermal nodes run away and
# ngspice falls back to gmin or source stepping. A device that is off starts at zero junction
# voltages and is held there while the .nodeset holds the nodes (MODEINITFIX); Newton then
# starts from the .nodeset's own Vbe. Where the .nodeset's Vbe is at or above tVcrit (a
# conducting HBT at the cold corners, where tVcrit falls to 0.72 to 0.75 V under the real
# 0.83 V) the kit's own start is kept: every HBT off made the cold corners slower.
# docs/notes/hbt-off-rule.md gives the measurements.
#
# IS, area and m are read from the listing (the per-instance card "PATH:npn13g2_nx_vbic"
# holds IS with the kit's Nx and corner factor evaluated; a mismatch sample's area is on the
# instance line). Devices with another card than VBIC (level 4 or 9) are passed over (the
# kit's schottky diode holds a Gummel-Poon pnp). A missing or garbled listing or .nodeset,
# an HBT whose card or node voltage is missing, or a deck without HBTs fails (exit 1, a
# message on stderr).

function die(msg) { print "hbt_off: " msg > "/dev/stderr"; failed = 1; exit 1 }
function isnum(s) { return s ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
# the words of a card, params split as "key=value" even where the listing prints "key=  value"
function card_words(s, w,   n, i, t, m) {
  gsub(/[()]/, " ", s)
  n = split(s, t, /[ \t]+/)
  m = 0
  for (i = 1; i <= n; i++) {
    if (t[i] == "") continue
    if (t[i] ~ /=$/ && i < n) { w[++m] = t[i] t[i + 1]; i++; continue }
    if (t[i] == "=" && m > 0 && i < n) { w[m] = w[m] "=" t[i + 1]; i++; continue }
    w[++m] = t[i]
  }
  return m
}

BEGIN {
  if (mode != "rule" && mode != "all") die("mode must be rule or all (got '" mode "')")
  if (mode == "rule") {
    if (header != "") {
      nt = 0
      while ((rc = (getline line < header)) > 0) {
        split(line, f, /[ \t]+/)
        if (tolower(f[1]) == ".temp") { temp = f[2]; nt++ }
      }
      if (rc < 0) die("can't read header " header)
      if (nt != 1) die("header " header " has " nt " .temp lines, not one")
    }
    if (!isnum(temp)) die("no temperature (-v temp=C or -v header=FILE): '" temp "'")
    if (ARGC < 3) die("rule mode needs the device listing and at least one .nodeset file")
  } else if (ARGC < 2) die("mode all needs the device listing")
  kq = 1.38064852e-23 / 1.6021766208e-19
}

# --- the device listing (first file) ---
FILENAME == ARGV[1] {
  sub(/\r$/, "")
  if (!match($0, /^ *[0-9]+ : /)) next
  ncard_lines++
  c = substr($0, RLENGTH + 1)
  if (c ~ /^\+/) { if (last != "") card[last] = card[last] " " substr(c, 2); next }
  nw = split(c, t0, /[ \t]+/)
  name = tolower(t0[1])
  if (name == "") next
  last = ""
  if (name == ".model") { last = "m:" tolower(t0[2]); card[last] = tolower(c); next }
  if (substr(name, 1, 1) == "q") {
    if (("d:" name) in card) die(FILENAME ": device " name " listed twice")
    last = "d:" name; card[last] = tolower(c); order[++nq] = name
  }
  next
}

# --- the .nodeset files ---
{
  sub(/\r$/, "")
  if ($0 ~ /^[ \t]*$/ || $0 ~ /^\*/) next
  if (tolower($1) != ".nodeset") die(FILENAME " line " FNR ": not a .nodeset line: " $0)
  for (i = 2; i <= NF; i++) {
    s = tolower($i)
    if (!match(s, /^v\([^()]+\)=/)) die(FILENAME " line " FNR ": garbled entry '" $i "'")
    node = substr(s, 3, RLENGTH - 4); val = substr(s, RLENGTH + 1)
    if (!isnum(val)) die(FILENAME " line " FNR ": garbled value in '" $i "'")
    if ((node in v) && v[node] + 0 != val + 0) die("node " node " has two .nodeset values (" v[node] ", " val ")")
    v[node] = val; nnodes++
  }
}

END {
  if (failed) exit 1
  if (!ncard_lines) die(ARGV[1] ": no card lines (expected the output of ngspice's 'listing e')")
  if (mode == "rule" && !nnodes) die("no .nodeset values in the .nodeset file(s)")
  v["0"] = 0; v["gnd"] = 0
  T = temp + 273.15
  for (k = 1; k <= nq; k++) {
    name = order[k]
    n = card_words(card["d:" name], w)
    # nodes: the words after the name up to the model (the last word before the first key=value)
    fp = n + 1
    for (i = 2; i <= n; i++) if (index(w[i], "=")) { fp = i; break }
    if (fp < 5) die(ARGV[1] ": garbled bipolar card of " name)
    model = w[fp - 1]
    area = 1; mm = 1; dtemp = 0; tdev = ""
    for (i = fp; i <= n; i++) {
      split(w[i], kv, "=")
      if (kv[1] == "area" || kv[1] == "m" || kv[1] == "dtemp" || kv[1] == "temp") {
        if (!isnum(kv[2])) die(ARGV[1] ": " name ": garbled " kv[1] " '" kv[2] "'")
        if (kv[1] == "area") area = kv[2]; else if (kv[1] == "m") mm = kv[2]
        else if (kv[1] == "dtemp") dtemp = kv[2]; else tdev = kv[2]
      }
    }
    if (!(("m:" model) in card)) die(ARGV[1] ": no model card " model " for " name)
    mn = card_words(card["m:" model], mw)
    level = 1; is = ""; type = mw[3]
    for (i = 4; i <= mn; i++) {
      split(mw[i], kv, "=")
      if (kv[1] == "level") level = kv[2]
      if (kv[1] == "is") is = kv[2]
    }
    if (level != 4 && level != 9) continue
    if (type != "npn") die(ARGV[1] ": VBIC device " name " is a " type ", not an npn")
    if (!isnum(is) || is <= 0) die(ARGV[1] ": model " model " of " name " has no usable is ('" is "')")
    if (!(area > 0) || !(mm > 0)) die(ARGV[1] ": " name " has area " area " and m " mm)
    nhbt++
    if (mode == "all") { out = out "alter @" name "[off]=1\n"; noff++; continue }
    b = w[3]; e = w[4]
    if (!(b in v)) die(name ": its base node " b " has no .nodeset value")
    if (!(e in v)) die(name ": its emitter node " e " has no .nodeset value")
    vt = kq * ((tdev != "" ? tdev + 273.15 : T) + dtemp)
    tvcrit = vt * log(vt / (sqrt(2) * is * area * mm))
    vbe = v[b] - v[e]
    off = vbe < tvcrit
    noff += off
    if (table) out = out sprintf("%s %.6f %.6f %s\n", name, vbe, tvcrit, off ? "off" : "on")
    else if (off) out = out "alter @" name "[off]=1\n"
  }
  if (!nhbt) die(ARGV[1] ": no VBIC HBT in the device listing")
  # printed only once every device passed its checks: a failure leaves no partial list
  printf "%s", out
  printf "hbt_off: %d of %d HBTs off (%s%s)\n", noff, nhbt, mode, mode == "rule" ? ", " temp " C" : "" > "/dev/stderr"
}
