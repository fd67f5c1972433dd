#!/usr/bin/env python3
"""Tests of benches/common/netlist_gds.py, the check that a bench's extracted interpolator was
made from the GDS beside it.

    test_netlist_gds.py [BUILD]   BUILD: the build folder whose extracted/phase_interp.merged.spice
                                  and gds/phase_interp.gds must match (default build/)

Prints 'N passed, N failed' and exits non-zero on a failure."""
import hashlib
import os
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
SCRIPT = os.path.join(HERE, "netlist_gds.py")
BUILD = os.path.abspath(sys.argv[1]) if len(sys.argv) > 1 else os.path.join(ROOT, "build")
RESULTS = []


def check(name, cond, detail=""):
    RESULTS.append(bool(cond))
    print(("ok   " if cond else "FAIL ") + name + (": " + detail if detail and not cond else ""))


def run(netlist, gds, *extra):
    p = subprocess.run([sys.executable, SCRIPT, netlist, gds] + list(extra), capture_output=True, text=True)
    return p.returncode, p.stdout, p.stderr


tmp = tempfile.TemporaryDirectory()
T = tmp.name


def write(name, data):
    path = os.path.join(T, name)
    with open(path, "wb" if isinstance(data, bytes) else "w") as f:
        f.write(data)
    return path


# a stand-in GDS: a HEADER record (the check hashes the bytes and reads the first record only)
GDS_BYTES = b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4
gds = write("a.gds", GDS_BYTES)
H = hashlib.sha256(GDS_BYTES).hexdigest()
PORTS = "i_p i_n q_p q_n code0 code1 code2 code3 code4 code5 out_p out_n ibias vcc vdd vss"
BODY = "X0 a b c vss sg13_lv_nmos w=1u l=0.13u\nCw0 a vss 1e-15\n"


def extracted(card="\n.param gds_sha256_%s=1" % H, comments=True):
    head = ("* build/extracted/phase_interp.spice with parallel devices merged\n* made from a.gds, sha256 %s\n"
            "* phase_interp, extracted by Magic\n" % H) if comments else "* phase_interp, extracted by the project\n* phase_interp\n"
    return head + ".subckt phase_interp " + PORTS + card + "\n" + BODY + ".ends phase_interp\n"


rc, out, err = run(write("m.spice", extracted()), gds)
check("a matching pair passes", rc == 0 and H in err and out == "", err)
# what signoff passes a bench: its own header line, no comment of the file, the card kept
rc, out, err = run(write("s.spice", "* The cells of bench lane\n" + extracted(comments=False)
                         + "* rx_term\n.subckt rx_term a vss\nR1 a vss 1k\n.ends rx_term\n"), gds)
check("signoff's form of the file (comments gone, the card kept, other cells after it) passes", rc == 0, err)
changed = write("b.gds", GDS_BYTES + b"\x00")
rc, out, err = run(write("m2.spice", extracted()), changed)
check("a changed GDS is refused", rc == 1 and "refused" in err and H in err, err)
rc, out, err = run(write("n.spice", extracted(card="")), gds)
check("a flat netlist with no hash card is refused", rc == 1 and "holds no gds_sha256_ card" in err, err)
rc, out, err = run(write("n2.spice", extracted(card="") + "* made from a.gds, sha256 %s\n" % H), gds)
check("a hash in a comment only is refused (signoff drops comments)", rc == 1, err)
rc, out, err = run(write("m3.spice", extracted()), os.path.join(T, "nowhere.gds"))
check("a missing GDS is refused", rc == 1 and "cannot read the GDS" in err, err)
rc, out, err = run(write("m4.spice", extracted()), write("text.gds", "not a stream\n"))
check("a file that is no GDSII stream is refused", rc == 1 and "no GDSII stream" in err, err)
for name, card in (("a short hash", "\n.param gds_sha256_%s=1" % H[:40]),
                   ("a hash with a non-hex digit", "\n.param gds_sha256_%sg=1" % H[:63]),
                   ("a card whose value is not 1", "\n.param gds_sha256_%s=2" % H),
                   ("two cards", "\n.param gds_sha256_%s=1\n.param gds_sha256_%s=1" % (H, H))):
    rc, out, err = run(write("g.spice", extracted(card=card)), gds)
    check("refused: " + name, rc == 1 and "refused" in err, err)
rc, out, err = run(write("u.spice", extracted(card="\n.PARAM GDS_SHA256_%s = 1" % H.upper())), gds)
check("the card in capitals, spaced (ngspice reads it so) passes", rc == 0, err)
# the first definition counts, as in ngspice
rc, out, err = run(write("f.spice", extracted(card="") + extracted()), gds)
check("a first definition with no card is refused though a second has one", rc == 1, err)
rc, out, err = run(write("f2.spice", extracted() + extracted(card="")), gds)
check("a first definition with the card passes", rc == 0, err)
rc, out, err = run(write("o.spice", extracted(card="") + ".subckt other a\n.param gds_sha256_%s=1\n.ends\n" % H), gds)
check("a card in another subcircuit does not count", rc == 1, err)
# the schematic: a hierarchical phase_interp (it places its own subcircuits) has no drawing
sch = ("* phase_interp\n.subckt phase_interp_core a vss\nX1 a vss vss vss sg13_lv_nmos w=1u l=1u\n.ends phase_interp_core\n"
       ".subckt phase_interp " + PORTS + "\nxcore a vss phase_interp_core\n.ends phase_interp\n")
rc, out, err = run(write("sch.spice", sch), os.path.join(T, "nowhere.gds"))
check("the schematic passes, and says so", rc == 0 and "is the schematic" in err, err)
rc, out, err = run(os.path.join(ROOT, "cells", "phase_interp.spice"), os.path.join(T, "nowhere.gds"))
check("cells/phase_interp.spice is the schematic", rc == 0 and "is the schematic" in err, err)
rc, out, err = run(write("k.spice", extracted(card="").replace(BODY, "X0 a b c vss sg13_lv_nmos w=1u l=0.13u\n")), gds)
check("a flat cell placing kit devices only is no schematic", rc == 1, err)
rc, out, err = run(os.path.join(T, "nothing.spice"), gds)
check("a missing netlist is refused", rc == 1 and "cannot read the netlist" in err, err)
rc, out, err = run(write("x.spice", "* x\n.subckt other a\n.ends\n"), gds)
check("a netlist without phase_interp is refused", rc == 1 and "has no .subckt phase_interp" in err, err)
rc, out, err = run(write("e.spice", ".subckt phase_interp " + PORTS + "\n.param gds_sha256_%s=1\n" % H), gds)
check("a subcircuit with no .ends is refused", rc == 1, err)
rc, out, err = run(write("c.spice", extracted().replace("phase_interp", "pi2")), gds, "--cell", "pi2")
check("--cell names another cell", rc == 0, err)
p = subprocess.run([sys.executable, SCRIPT, gds], capture_output=True, text=True)
check("a wrong argument count is refused", p.returncode != 0)
# the build's own pair
net = os.path.join(BUILD, "extracted", "phase_interp.merged.spice")
g = os.path.join(BUILD, "gds", "phase_interp.gds")
if not (os.path.isfile(net) and os.path.isfile(g)):
    check("the build's pair %s and %s exist (make layout)" % (net, g), False)
else:
    rc, out, err = run(net, g)
    check("the build's merged netlist was made from the build's GDS", rc == 0, err)

tmp.cleanup()
n_pass = sum(RESULTS)
print("%d passed, %d failed" % (n_pass, len(RESULTS) - n_pass))
sys.exit(0 if n_pass == len(RESULTS) else 1)
