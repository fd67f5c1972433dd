#!/usr/bin/env python3
"""Tests of layout/iso_wells.py (the isolation boxes of a GDS, their ties and junctions) and the
check of the drawn interpolator: every buried layer of GDS reaches vcc, and alone, through its
n-well ring, contacts and metal, read from the GDS.

    test_iso_wells.py [GDS]     GDS: the drawn cell (default build/gds/phase_interp.gds)

A deliberate test bug (tests/layout/cases/cut_box_tie.py, applied to a copy) cuts one box's tie,
which the check must catch; a garbled, truncated or missing GDS must fail. A missing drawn GDS
fails the tests that need it (make layout-gds draws it). Prints 'N passed, N failed' and exits
non-zero on a failure."""
import os
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "layout"))
sys.path.insert(0, HERE)
import gds_cases  # noqa: E402
import iso_wells  # noqa: E402

SCRIPT = os.path.join(ROOT, "layout", "iso_wells.py")
CUT = os.path.join(HERE, "cases", "cut_box_tie.py")
SCHEMATIC = os.path.join(ROOT, "cells", "phase_interp.spice")
GDS = os.path.abspath(sys.argv[1]) if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "phase_interp.gds")
RESULTS = []


def check(name, cond, detail=""):
    RESULTS.append(bool(cond))
    print(("ok   " if cond else "FAIL ") + name + (": " + detail if detail and not cond else ""))


def cli(*args):
    p = subprocess.run([sys.executable, SCRIPT] + list(args), capture_output=True, text=True)
    return p.returncode, p.stdout, p.stderr


def near(a, b, rel=1e-3):
    return abs(a - b) <= rel * abs(b)


tmp = tempfile.TemporaryDirectory()
T = tmp.name


def case(name, **o):
    return gds_cases.write(gds_cases.box_layout(**o), os.path.join(T, name + ".gds"))


# ---- known answers on a drawn box of known size
try:
    ly, cell = iso_wells.read(case("plain"), "t")
    buried, boxes = iso_wells.boxes(ly, cell)
    ok = len(buried) == 1 and len(boxes) == 1
    check("one buried layer and one box found", ok, "%d, %d" % (len(buried), len(boxes)))
    if ok:
        b = boxes[0]
        check("a tied box is tied (vcc on Metal1)", buried[0]["tied"] and buried[0]["labels"] == ["vcc"], str(buried[0]))
        check("p-well area 70 um2 and perimeter 34 um", near(b["area_um2"], 70.0, 1e-6) and near(b["perim_um"], 34.0, 1e-6),
              "%g %g" % (b["area_um2"], b["perim_um"]))
        check("well piece 154 um2 and 50 um", near(b["outer_area_um2"], 154.0, 1e-6) and near(b["outer_perim_um"], 50.0, 1e-6),
              "%g %g" % (b["outer_area_um2"], b["outer_perim_um"]))
        check("NMOS gate 1.5 um2 (the poly over p+ is none)", near(b["gate_um2"], 1.5, 1e-6), "%g" % b["gate_um2"])
except iso_wells.Error as e:
    check("the plain box is read", False, str(e))

for name, opts, tied, labels in (
        ("label through Via1..Via4 and TopVia1 on TopMetal1", {"label_layer": 126}, True, ["vcc"]),
        ("label on Metal2 through Via1", {"label_layer": 10}, True, ["vcc"]),
        ("another supply's label", {"label": "vdd"}, False, ["vdd"]),
        ("a second label on the net", {"extra_label": "vss"}, False, ["vcc", "vss"]),
        ("no contacts on the well tie", {"contacts": False}, False, []),
        ("the label in a subcell, not the top cell", {"label_in_subcell": True}, False, []),
        ("Via1 missing from the stack", {"label_layer": 10, "via_gap": 19}, False, []),
        ("Via3 missing from the stack", {"label_layer": 67, "via_gap": 49}, False, []),
        ("TopVia1 over a MIM plate", {"label_layer": 126, "mim_under_topvia": True}, False, [])):
    try:
        ly, cell = iso_wells.read(case("v%d" % len(RESULTS), **opts), "t")
        buried, _ = iso_wells.boxes(ly, cell)
        check("tie: " + name, buried[0]["tied"] == tied and buried[0]["labels"] == labels, str(buried[0]))
    except iso_wells.Error as e:
        check("tie: " + name, False, str(e))

try:
    ly, cell = iso_wells.read(case("pwb", pwell_block=True), "t")
    iso_wells.boxes(ly, cell)
    check("a box with a p-well block is refused", False, "no error")
except iso_wells.Error as e:
    check("a box with a p-well block is refused", "p-well block" in str(e), str(e))

# ---- junction capacitance against ngspice's small-signal capacitance of the kit's own
# isolbox subcircuit (w=12.2u l=15.15u and w=4.73u l=15.15u at 27 C, p-well 1.5 V below the
# n-well, n-well 2.5 V above the substrate; scratch AC runs at 1 MHz, 2026-12-21, the note
# "phase_interp: isolation-well junctions missing from the simulated netlist"): 99.9413 and
# 31.1737 fF inner, 25.3362 and 17.3883 fF outer
check("inner junction, cascode box, 1.5 V", near(iso_wells.inner_c(131.805, 46.3, 1.5), 99.9413e-15, 2e-5),
      "%g" % iso_wells.inner_c(131.805, 46.3, 1.5))
check("inner junction, replica box, 1.5 V", near(iso_wells.inner_c(34.3215, 31.36, 1.5), 31.1737e-15, 2e-5),
      "%g" % iso_wells.inner_c(34.3215, 31.36, 1.5))
check("outer junction, cascode box, 2.5 V", near(iso_wells.outer_c(184.83, 54.7, 2.5), 25.3362e-15, 2e-5),
      "%g" % iso_wells.outer_c(184.83, 54.7, 2.5))
check("outer junction, replica box, 2.5 V", near(iso_wells.outer_c(71.66, 39.76, 2.5), 17.3883e-15, 2e-5),
      "%g" % iso_wells.outer_c(71.66, 39.76, 2.5))
check("inner junction at zero bias: 967.2 aF/um2 and 436 aF/um of (P - 3)",
      near(iso_wells.inner_c(131.805, 46.3, 0.0), 967.2e-18 * 131.805 + 436e-18 * 43.3, 1e-9))
try:
    iso_wells.inner_c(100.0, 40.0, -0.1)
    check("a forward bias is refused", False)
except iso_wells.Error:
    check("a forward bias is refused", True)

# ---- the schematic's isolated wells
try:
    got = iso_wells.isolated_bulks(SCHEMATIC, "phase_interp")
    check("the schematic's isolated NMOS bulk nets: the four cascode sources and the replica's vr",
          got == {"xcore.xip", "xcore.xin", "xcore.xqp", "xcore.xqn", "xcore.vr"}, str(sorted(got)))
except iso_wells.Error as e:
    check("the schematic is read", False, str(e))
two = os.path.join(T, "two.spice")
with open(two, "w") as f:
    f.write(".subckt t a b vcc vss\nx1 a b p1 p1 sg13_hv_nmos w=1u l=1.5u\nx2 a b p2 p2 sg13_lv_nmos w=1u l=1u\n"
            "x3 a b vss vss sg13_lv_nmos w=1u l=1u\n.ends t\n")
rc, out, err = cli(case("forcount"), "--top", "t", "--schematic", two)
check("one box drawn for two isolated bulk nets fails", rc == 1 and "2 NMOS bulk nets" in err, err)

# ---- the drawn cell
if not os.path.isfile(GDS):
    check("the drawn cell's GDS %s exists (make layout-gds)" % GDS, False)
else:
    rc, out, err = cli(GDS, "--schematic", SCHEMATIC)
    lines = out.splitlines()
    nb = sum(l.startswith("buried ") for l in lines)
    check("drawn cell: every buried layer tied to vcc alone, one box for each isolated bulk net of the schematic",
          rc == 0 and nb >= 1 and all("tied to vcc" in l and "NOT" not in l for l in lines if l.startswith("buried ")),
          out + err)
    # the deliberate test bug on a copy: one box's well-tie contacts deleted
    for k in (0, nb - 1):
        cut = os.path.join(T, "cut%d.gds" % k)
        p = subprocess.run([sys.executable, CUT, GDS, cut, "--box", str(k)], capture_output=True, text=True)
        if p.returncode != 0:
            check("planted cut of box %d applied" % k, False, p.stderr)
            continue
        rc, out, err = cli(cut, "--schematic", SCHEMATIC)
        bad = [l for l in out.splitlines() if "NOT tied" in l]
        check("planted cut of box %d's tie is caught, and only that box" % k,
              rc == 1 and len(bad) == 1 and bad[0].startswith("buried %d " % k), out + err)
    # garbled and truncated copies, a missing file
    data = open(GDS, "rb").read()
    for name, content in (("garbled", bytes((i * 37 + 11) % 256 for i in range(4096))),
                          ("truncated", data[:len(data) // 2]),
                          ("empty", b"")):
        path = os.path.join(T, name + ".gds")
        with open(path, "wb") as f:
            f.write(content)
        rc, out, err = cli(path)
        check("%s %s GDS fails" % ("an" if name[0] in "aeiou" else "a", name), rc == 1 and "iso_wells:" in err,
              "exit %d %s" % (rc, err))
rc, out, err = cli(os.path.join(T, "nowhere.gds"))
check("a missing GDS fails", rc == 1 and "no GDS file" in err, err)
nobox = gds_cases.box_layout()
nobox.delete_layer(nobox.find_layer(32, 0))
rc, out, err = cli(gds_cases.write(nobox, os.path.join(T, "nobox.gds")), "--top", "t")
check("a GDS with no buried layer fails", rc == 1 and "no buried layer" in err, err)
rc, out, err = cli(case("named"), "--top", "phase_interp")
check("a GDS without the named cell fails", rc == 1 and "holds no cell phase_interp" in err, err)

tmp.cleanup()
n_pass = sum(RESULTS)
print("%d passed, %d failed" % (n_pass, len(RESULTS) - n_pass))
sys.exit(0 if n_pass == len(RESULTS) else 1)
