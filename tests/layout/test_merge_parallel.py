#!/usr/bin/env python3
"""Tests of layout/merge_parallel.py (the extracted netlist with parallel devices merged and
shorted dummies dropped, tied to its GDS by its sha256, with the isolation boxes' junctions
measured from that GDS). Prints 'N passed, N failed' and exits non-zero on a failure."""
import os
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, HERE)
import gds_cases  # noqa: E402

SCRIPT = os.path.join(ROOT, "layout", "merge_parallel.py")
TIE = os.path.join(ROOT, "benches", "common", "netlist_gds.py")
RESULTS = []
TMP = tempfile.TemporaryDirectory()


def check(name, cond, detail=""):
    RESULTS.append(bool(cond))
    print(("ok   " if cond else "FAIL ") + name + (": " + detail if detail and not cond else ""))


def gds(name, nbulay=True, extra_nwell=None, **o):
    """A GDS of the cell t (tests/layout/gds_cases.py): one isolation box of known size, or the
    same drawing without its buried layer (no box at all)."""
    ly = gds_cases.box_layout(**o)
    if not nbulay:
        ly.delete_layer(ly.find_layer(32, 0))
    if extra_nwell:
        import klayout.db as db
        ly.top_cells()[0].shapes(ly.layer(31, 0)).insert(db.DBox(*extra_nwell))
    return gds_cases.write(ly, os.path.join(TMP.name, name + ".gds"))


NOBOX = None


def run(text, gds_path=None, extra=()):
    """Runs the script on text; returns (exit status, output netlist or None, stderr)."""
    global NOBOX
    if gds_path is None:
        NOBOX = NOBOX or gds("nobox", nbulay=False)
        gds_path = NOBOX
    with tempfile.TemporaryDirectory() as d:
        src, dst = os.path.join(d, "in.spice"), os.path.join(d, "out.spice")
        with open(src, "w") as f:
            f.write(text)
        args = [sys.executable, SCRIPT, src, dst] + (["--gds", gds_path] if gds_path else []) + list(extra)
        p = subprocess.run(args, capture_output=True, text=True)
        out = open(dst).read() if os.path.exists(dst) else None
        return p.returncode, out, p.stderr


def devices(out):
    return [l for l in out.split("\n") if l.startswith("X")]


HEAD = "* t, extracted by Magic\n.subckt t a b c vss\n"
FINGER = "sg13_lv_nmos ad=0.2p pd=1u as=0.3p ps=2u w=1u l=0.13u"

# three fingers of one device (one drawn the other way round), a fourth on other nets,
# a dummy with all four terminals on vss, a capacitor and an npn
text = (HEAD
        + "X0 a b c vss " + FINGER + "\n"
        + "X1 c b a vss sg13_lv_nmos ad=0.3p pd=2u as=0.2p ps=1u w=1u l=0.13u\n"
        + "X2 a b c vss " + FINGER + "\n"
        + "X3 a c b vss " + FINGER + "\n"
        + "X4 vss vss vss vss " + FINGER + "\n"
        + "C0 a vss 1.5e-15\n"
        + "Xq a b c vss npn13g2 nx=1\n"
        + ".ends\n")
rc, out, err = run(text)
check("a clean netlist is read", rc == 0, err)
if rc == 0:
    ds = devices(out)
    check("three devices stay (3 fingers -> 1, the one on other nets, the npn)", len(ds) == 3, str(ds))
    check("the three parallel fingers become m=3, the swapped one included",
          any(l.startswith("X0 a b c vss") and l.endswith(" m=3") for l in ds), str(ds))
    check("a device on other nets is not merged", any(l.startswith("X3 a c b vss") and " m=" not in l for l in ds), str(ds))
    check("the shorted dummy is dropped", not any(l.startswith("X4") for l in ds), str(ds))
    check("a capacitor is kept as it is", "C0 a vss 1.5e-15" in out)
    check("an npn stays with no m", any(l.startswith("Xq a b c vss npn13g2") and " m=" not in l for l in ds), str(ds))
    check("the counts are written in the header", "1 dropped, 2 merged" in out.split("\n")[0], out.split("\n")[0])

# different sizes are not merged (w differs by a factor of 2), nor the same nets of another model
text2 = (HEAD + "X0 a b c vss " + FINGER + "\n"
         + "X1 a b c vss sg13_lv_nmos ad=0.2p pd=1u as=0.3p ps=2u w=2u l=0.13u\n"
         + "X2 a b c vss sg13_hv_nmos ad=0.2p pd=1u as=0.3p ps=2u w=1u l=0.13u\n.ends\n")
rc, out, err = run(text2)
check("devices of other sizes or models are kept apart", rc == 0 and len(devices(out)) == 3 and " m=" not in out, str(out))

# garbled inputs must fail
for name, bad in (("a device line with no kit model", HEAD + "X0 a b c vss nfet w=1u\n.ends\n"),
                  ("a field that is not key=value", HEAD + "X0 a b c vss " + FINGER + " junk\n.ends\n"),
                  ("a device that has m already", HEAD + "X0 a b c vss " + FINGER + " m=2\n.ends\n"),
                  ("two subcircuits", HEAD + ".ends\n.subckt u a vss\n.ends\n"),
                  ("a subcircuit not ended", HEAD + "X0 a b c vss " + FINGER + "\n"),
                  ("no subcircuit at all", "* nothing\n")):
    rc, out, err = run(bad)
    check("fails on " + name, rc != 0 and out is None, "exit %d" % rc)
rc, out, err = subprocess.run([sys.executable, SCRIPT, "/nonexistent/x.spice", "/tmp/never.spice", "--gds", gds("any")],
                              capture_output=True, text=True).returncode, None, ""
check("fails on a missing input", rc != 0)

# ---- the tie to the GDS: its sha256 in the header and as the subcircuit's first card
import hashlib  # noqa: E402
g = gds("hash", nbulay=False)
digest = hashlib.sha256(open(g, "rb").read()).hexdigest()
rc, out, err = run(text, g)
lines = out.split("\n") if out else []
check("the GDS's sha256 is in the header", rc == 0 and any(l.startswith("*") and digest in l for l in lines[:4]), err)
sub = next((i for i, l in enumerate(lines) if l.startswith(".subckt")), None)
check("the hash card is the subcircuit's first line", sub is not None and lines[sub + 1] == ".param gds_sha256_%s=1" % digest,
      str(lines[sub:sub + 2]) if sub is not None else "no .subckt")
if out:
    net = os.path.join(TMP.name, "tied.spice")
    with open(net, "w") as f:
        f.write(out)
    ok = subprocess.run([sys.executable, TIE, net, g, "--cell", "t"], capture_output=True, text=True).returncode
    with open(g, "ab") as f:
        f.write(b"\x00\x04\x04\x00")
    changed = subprocess.run([sys.executable, TIE, net, g, "--cell", "t"], capture_output=True, text=True).returncode
    check("benches/common/netlist_gds.py takes the pair and refuses it once the GDS changes", ok == 0 and changed == 1,
          "%d %d" % (ok, changed))
# a continued .subckt line: the card goes after its last part
rc, out, err = run("* t\n.subckt t a b\n+ c vss\nX0 a b c vss " + FINGER + "\n.ends\n")
lines = out.split("\n") if out else []
check("after a continued .subckt line the card follows its last part",
      rc == 0 and lines[lines.index("+ c vss") + 1].startswith(".param gds_sha256_"), str(lines[:8]))
rc, out, err = run(text, "")
check("fails without --gds", rc != 0 and out is None, err)
rc, out, err = run(text, os.path.join(TMP.name, "nowhere.gds"))
check("fails on a missing GDS", rc != 0 and out is None, err)

# ---- the isolation-well junctions (one box: p-well 70 um2, 34 um, 1.5 um2 of NMOS gate; well
# piece 154 um2, 50 um), written from the kit card's figures here, not iso_wells.py's
CJ = 967.2e-18 * 70 * (1 + 1.5 / 0.7312) ** -0.3436 + 436e-18 * (34 - 3) * (1 + 1.5 / 0.7036) ** -0.3234
CN = (70.13e-18 * 154 * (1 + 2.5 / 0.3357) ** -0.3874 + 471.3008e-18 * 50 * (1 + 2.5 / 0.6372219) ** -0.2842892
      + 389.8354e-18 * 14.4 * (1 + 2.5 / 0.51) ** -0.3029153)
HEADW = "* w, extracted by Magic\n.subckt t a b c pw vcc vss\n"
HV = "sg13_hv_nmos ad=0.2p pd=1u as=0.3p ps=2u w=1.5u l=0.5u"
two = HEADW + "X0 a b c pw " + HV + "\nX1 a b c pw " + HV + "\nC0 a vss 1e-15\n.ends\n"
box = gds("box")
rc, out, err = run(two, box)


def caps(out):
    return {l.split()[0]: (l.split()[1], l.split()[2], float(l.split()[3])) for l in (out or "").split("\n")
            if l.startswith("Cwell")}


c = caps(out)
check("one box: its p-well junction from the box's net to vcc, its well to vss", rc == 0 and sorted(c) == ["Cwell_nw0", "Cwell_pw0"],
      err + str(c))
if rc == 0 and "Cwell_pw0" in c:
    check("the p-well junction: the device's bulk net pw to vcc, %.4g fF at 1.5 V" % (CJ * 1e15),
          c["Cwell_pw0"][:2] == ("pw", "vcc") and abs(c["Cwell_pw0"][2] / CJ - 1) < 1e-5, str(c["Cwell_pw0"]))
    check("the well junction: vcc to vss, %.4g fF at 2.5 V" % (CN * 1e15),
          c["Cwell_nw0"][:2] == ("vcc", "vss") and abs(c["Cwell_nw0"][2] / CN - 1) < 1e-5, str(c["Cwell_nw0"]))
    check("the junctions stand before .ends", out.rstrip().split("\n")[-1].startswith(".ends")
          and out.index("Cwell_pw0") < out.rindex(".ends"))
    check("the two halves of the device are one (m=2, 1.5 um2 of gate)", " m=2" in out)
# two equal boxes, two nets: each net gets one, the comment says the pairing is not read
twobox = gds("twobox", second_box=20.0)
four = (HEADW.replace(" pw ", " pw pv ") + "X0 a b c pw " + HV + "\nX1 a b c pw " + HV
        + "\nX2 a b c pv " + HV + "\nX3 a b c pv " + HV + "\n.ends\n")
rc, out, err = run(four, twobox)
c = caps(out)
check("two equal boxes: one p-well junction on each net", rc == 0 and sorted(v[0] for k, v in c.items() if "pw" in k) == ["pv", "pw"],
      err + str(c))
check("and the netlist says the pairing is not read", rc == 0 and "which box is which net is not read" in out)
# failures: each must leave no netlist
for name, netlist, g, extra in (
        ("a box whose buried layer reaches vdd", two, gds("vdd", label="vdd"), ()),
        ("a box whose buried layer has no tie", two, gds("nocont", contacts=False), ()),
        ("a box's gate area that no bulk net has (w 3u)", two.replace("w=1.5u", "w=3u"), box, ()),
        ("a box with no isolated device in the netlist", two.replace(" pw sg13", " vss sg13"), box, ()),
        ("an isolated device with no box", two, gds("nobox2", nbulay=False), ()),
        ("two equal-gate boxes of different junctions", four, gds("unequal", second_box=20.0, extra_nwell=(33.0, -3.0, 34.0, -1.0)), ()),
        ("a supply that is no port", two.replace(" vcc vss", " vdd vss"), box, ()),
        ("a substrate that is no port", two, box, ("--substrate", "gnd"))):
    rc, out, err = run(netlist, g, extra)
    check("fails on " + name, rc != 0 and out is None, "exit %d %s" % (rc, err))

TMP.cleanup()
n_pass = sum(RESULTS)
print("%d passed, %d failed" % (n_pass, len(RESULTS) - n_pass))
sys.exit(0 if n_pass == len(RESULTS) else 1)
