#!/usr/bin/env python3
"""Tests of layout/merge_parallel.py (the extracted netlist with parallel devices merged and
shorted dummies dropped). Prints 'N passed, N failed' and exits non-zero on a failure."""
import os
import subprocess
import sys
import tempfile

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
SCRIPT = os.path.join(ROOT, "layout", "merge_parallel.py")
RESULTS = []


def check(name, cond, detail=""):
    RESULTS.append(bool(cond))
    print(("ok   " if cond else "FAIL ") + name + (": " + detail if detail and not cond else ""))


def run(text):
    """Runs the script on text; returns (exit status, output netlist or None, stderr)."""
    with tempfile.TemporaryDirectory() as d:
        src, dst = os.path.join(d, "in.spice"), os.path.join(d, "out.spice")
        with open(src, "w") as f:
            f.write(text)
        p = subprocess.run([sys.executable, SCRIPT, src, dst], capture_output=True, text=True)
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
rc, out, err = subprocess.run([sys.executable, SCRIPT, "/nonexistent/x.spice", "/tmp/never.spice"],
                              capture_output=True, text=True).returncode, None, ""
check("fails on a missing input", rc != 0)

n_pass = sum(RESULTS)
print("%d passed, %d failed" % (n_pass, len(RESULTS) - n_pass))
sys.exit(0 if n_pass == len(RESULTS) else 1)
