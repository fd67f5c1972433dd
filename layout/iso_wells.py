#!/usr/bin/env python3
"""iso_wells.py: the isolation boxes of a drawn cell, read from its GDS (IHP SG13G2 layers).

An isolation box is a buried n-layer (nBuLay) under a ring of n-well: the ring's hole over the
buried layer is an isolated p-well, which holds NMOS devices whose bulk is not the substrate.
The kit's LVS deck derives the isolated p-well the same way (nBuLay AND the holes of NWell,
libs.tech/klayout/tech/lvs/rule_decks/general_derivations.lvs, `iso_pwell`). Nothing here reads
the drawing scripts: every figure comes from the GDS.

For each box this finds
  - the isolated p-well: its area and perimeter (the p-well to n-well junction, which the kit's
    isolbox card calls the inner area aw and inner perimeter pw), and the gate area of the NMOS
    devices in it (GatPoly over n+ Activ, in um2), which ties the box to a device of a netlist;
  - the well piece it lies in (NWell and nBuLay merged, holes filled): its area and perimeter
    (the n-well to substrate junction, the card's ab and pb);
  - the net of its buried layer, traced through conductors only: nBuLay to the NWell that
    overlaps it, to n+ Activ in that NWell (a well tie; gates cut out), Cont, Metal1, Via1 ...
    TopMetal2, and the port labels (texts on the metal text layers, datatype 25) that the top
    cell itself carries on that net. A TopVia1 over a MIM plate is not counted as a via (the
    kit's LVS deck, cap_derivations.lvs, does the same), nor metal under a metal resistor mark.

As a script:
  iso_wells.py GDS [--top CELL] [--supply NET] [--schematic SPICE]
prints one line a buried layer and one a box, and exits 1 when a buried layer's net carries
no label, a label other than NET (default vcc), or when the GDS can't be read, holds no cell
CELL (default: the file's one top cell) or no buried layer at all. With --schematic it also
fails when the number of isolated p-wells differs from the number of NMOS bulk nets other
than the substrate (vss) in that schematic, flattened (a device in an isolated well that has
no box, or a box too many).
"""
import argparse
import hashlib
import os
import re
import sys

import klayout.db as db

L = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
     "nbulay": (32, 0), "mim": (36, 0)}
# the conductors above the contacts, bottom up, each with the cut that joins it to the next
METALS = [("metal1", (8, 0)), ("metal2", (10, 0)), ("metal3", (30, 0)), ("metal4", (50, 0)),
          ("metal5", (67, 0)), ("topmetal1", (126, 0)), ("topmetal2", (134, 0))]
CUTS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
TEXT_DT = 25      # port labels: datatype 25 of each metal (the kit's LVS deck, metalN_text)
RES_DT = 29       # metal resistor marks (metalN_res)


class Error(Exception):
    pass


def sha256(path):
    """The sha256 of a file's bytes, as 64 hex digits."""
    h = hashlib.sha256()
    try:
        with open(path, "rb") as f:
            for block in iter(lambda: f.read(1 << 20), b""):
                h.update(block)
    except OSError as e:
        raise Error("cannot read %s: %s" % (path, e))
    return h.hexdigest()


def read(path, top=None):
    """The layout of GDS path and its cell top (default: its one top cell). Fails on a file
    that is missing, that KLayout can't read, that holds no such cell or no shape."""
    if not os.path.isfile(path):
        raise Error("no GDS file %s" % path)
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:  # KLayout raises RuntimeError on a garbled stream
        raise Error("cannot read %s as GDS: %s" % (path, str(e).splitlines()[0]))
    if top is None:
        tops = ly.top_cells()
        if len(tops) != 1:
            raise Error("%s has %d top cells; name one with --top" % (path, len(tops)))
        cell = tops[0]
    else:
        cell = ly.cell(top)
        if cell is None:
            raise Error("%s holds no cell %s" % (path, top))
    if cell.bbox().empty():
        raise Error("cell %s of %s is empty" % (cell.name, path))
    return ly, cell


def _region(ly, cell, lay):
    li = ly.find_layer(lay[0], lay[1])
    return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))


def _um2(area, dbu):
    return area * dbu * dbu


def boxes(ly, cell, supply="vcc"):
    """(buried layers, boxes) of cell. A buried layer is a dict with its bbox (um), the labels
    of its net and whether it is tied (its net carries the label supply and no other); a box
    is a dict with the isolated p-well's area (um2) and perimeter (um), its NMOS gate area
    (um2), its well piece's area, perimeter and box count, its buried layer's index and its
    bbox. Both lists run in the order of their lower left corners (y, then x)."""
    dbu = ly.dbu
    r = {k: _region(ly, cell, v) for k, v in L.items()}
    nbl = r["nbulay"].merged()
    nwell = r["nwell"].merged()
    holes = nwell.holes() - nwell
    iso = (nbl & holes).merged()
    ntap = ((r["activ"] - r["psd"]) - r["gatpoly"]) & nwell
    gate = (r["gatpoly"] & (r["activ"] - r["psd"]))

    # the conductors' net of each buried layer, flat, with the top cell's own labels only
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    l2n.threads = 1
    reg = {}
    for name, rg in (("nbulay", nbl), ("nwell", nwell), ("ntap", ntap), ("cont", r["cont"])):
        reg[name] = rg
        l2n.register(rg, name)
    mim = r["mim"]
    for k, (name, lay) in enumerate(METALS):
        metal = _region(ly, cell, lay) - _region(ly, cell, (lay[0], RES_DT))
        reg[name] = metal
        l2n.register(metal, name)
        if k < len(CUTS):
            cut = _region(ly, cell, CUTS[k])
            if CUTS[k] == (125, 0):
                cut = cut - cut.interacting(mim)
            reg["cut%d" % k] = cut
            l2n.register(cut, "cut%d" % k)
    labels = {}
    for name, lay in METALS:
        li = ly.find_layer(lay[0], TEXT_DT)
        texts = db.Texts()
        if li is not None:
            for s in cell.shapes(li).each():    # the top cell's own labels, no subcell's
                if s.is_text():
                    texts.insert(s.text)
        labels[name] = texts
        l2n.register(texts, name + "_text")
    l2n.connect(reg["nbulay"], reg["nwell"])
    l2n.connect(reg["nwell"], reg["ntap"])
    l2n.connect(reg["ntap"], reg["cont"])
    l2n.connect(reg["cont"], reg["metal1"])
    for k in range(len(METALS) - 1):
        l2n.connect(reg[METALS[k][0]], reg["cut%d" % k])
        l2n.connect(reg["cut%d" % k], reg[METALS[k + 1][0]])
    for name, _ in METALS:
        l2n.connect(reg[name], labels[name])
        l2n.connect(reg[name])
    for name in ("nbulay", "nwell", "ntap", "cont"):
        l2n.connect(reg[name])
    l2n.extract_netlist()
    circuit = next(l2n.netlist().each_circuit_top_down())

    def net_of(poly):
        region = db.Region(poly)
        for net in circuit.each_net():
            if not l2n.shapes_of_net(net, nbl, True).interacting(region).is_empty():
                return net
        raise Error("no net found for the buried layer at %s" % poly.bbox().to_dtype(dbu))

    def texts_of(net):
        found = set()
        for name, _ in METALS:
            for t in l2n.shapes_of_net(net, labels[name], True).each():
                found.add(t.string)
        return found

    def order(p):
        b = p.bbox()
        return (b.bottom, b.left)

    buried = []
    nbl_polys = sorted(nbl.each(), key=order)
    for p in nbl_polys:
        got = texts_of(net_of(p))
        buried.append({"bbox": p.bbox().to_dtype(dbu), "labels": sorted(got),
                       "tied": got == {supply}})
    pieces = (nwell + nbl).merged()
    pwb = _region(ly, cell, (46, 21))
    if not pieces.interacting(nbl).interacting(pwb).is_empty():
        raise Error("a p-well block (46/21) touches an isolation box: its junction figures here are for boxes without one")
    found = []
    for p in sorted(iso.each(), key=order):
        pr = db.Region(p)
        owner = [k for k, q in enumerate(nbl_polys) if not db.Region(q).interacting(pr).is_empty()]
        if len(owner) != 1:
            raise Error("the isolated p-well at %s lies on %d buried layers" % (p.bbox().to_dtype(dbu), len(owner)))
        piece = pieces.interacting(pr)
        if piece.count() != 1:
            raise Error("the isolated p-well at %s lies in %d well pieces" % (p.bbox().to_dtype(dbu), piece.count()))
        hull = piece.hulls()
        found.append({"bbox": p.bbox().to_dtype(dbu),
                      "area_um2": _um2(p.area(), dbu), "perim_um": p.perimeter() * dbu,
                      "gate_um2": _um2((gate & pr).area(), dbu),
                      "buried": owner[0],
                      "outer_area_um2": _um2(hull.area(), dbu), "outer_perim_um": hull.perimeter() * dbu,
                      "piece": hull.bbox().to_dtype(dbu)})
    for b in found:
        b["boxes_in_piece"] = sum(1 for c in found if c["piece"] == b["piece"])
    return buried, found


# ---- junction capacitance
# The kit's ngspice diode card of the isolation box (device isolbox, test field T327, "initial
# model", made for reverse bias) splits the box into two junctions:
#   dpwdnw: isolated p-well to n-well and buried layer. Its capacitance is the diode
#     dincaparea_mod, area aw (um2, the inner area) and perimeter pw - 3 (um: the card writes
#     pj = pws - 3): cj 967.2e-18 F/um2, mj 0.3436, vj 0.7312 V; cjsw 436e-18 F/um, mjsw 0.3234,
#     php 0.7036 V. (Its other diodes, leakage paths, hold no capacitance.)
#   ddnwpsub: n-well and buried layer to the substrate, area ab and perimeter pb of the whole
#     box: doutcaparea_mod (cj 70.13e-18 F/um2, mj 0.3874, vj 0.3357 V; its sidewall terms
#     polynomials of the p-well block width xd, at xd = 0: cjsw 471.3008e-18 F/um,
#     mjsw 0.2842892, php 0.6372219 V) and doutcapcorner_mod (pj 14.4 a box; at xd = 0
#     cjsw 389.8354e-18, mjsw 0.3029153, php 0.51 V).
# Each term is a depletion capacitance c (1 + V/v)^-m at the reverse bias V (ngspice's diode
# below fc * v), at the card's tnom of 27 C. The boxes here are drawn without a p-well block
# (xd = 0); boxes() refuses one that has it (layer PWell:block, 46/21).
INNER = ((967.2e-18, 0.3436, 0.7312), (436e-18, 0.3234, 0.7036))
INNER_PJ_LESS = 3.0
OUTER = ((70.13e-18, 0.3874, 0.3357), (471.3008e-18, 0.2842892, 0.6372219))
OUTER_CORNER = (389.8354e-18 * 14.4, 0.3029153, 0.51)


def _dep(c0, m, vj, v):
    if v < 0:
        raise Error("a reverse bias of %g V: the estimate is for reverse bias only" % v)
    return c0 * (1.0 + v / vj) ** (-m)


def inner_c(area_um2, perim_um, v):
    """The p-well to n-well junction's capacitance (F) at reverse bias v (V)."""
    (ca, ma, va), (cs, ms, vs) = INNER
    return _dep(ca * area_um2, ma, va, v) + _dep(cs * (perim_um - INNER_PJ_LESS), ms, vs, v)


def outer_c(area_um2, perim_um, v, boxes=1):
    """The n-well and buried layer to substrate junction's capacitance (F) at reverse bias v."""
    (ca, ma, va), (cs, ms, vs) = OUTER
    cc, mc, vc = OUTER_CORNER
    return _dep(ca * area_um2, ma, va, v) + _dep(cs * perim_um, ms, vs, v) + boxes * _dep(cc, mc, vc, v)


# ---- the schematic's isolated wells, for --schematic

SUBSTRATE = "vss"


def _subckts(text):
    """{name: (ports, [(name, nets, model)])} of a SPICE text (continuation lines joined)."""
    lines, subs, cur = [], {}, None
    for raw in text.split("\n"):
        s = raw.strip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        elif s and not s.startswith("*"):
            lines.append(s)
    for s in lines:
        w = s.split()
        low = w[0].lower()
        if low == ".subckt":
            cur = w[1].lower()
            subs[cur] = ([x.lower() for x in w[2:] if "=" not in x], [])
        elif low.startswith(".ends"):
            cur = None
        elif cur and low[0] == "x":
            f = [x for x in w[1:] if "=" not in x]
            subs[cur][1].append((low, [x.lower() for x in f[:-1]], f[-1].lower()))
    return subs


def isolated_bulks(path, top):
    """The NMOS bulk nets of the schematic's cell top, flattened, other than the substrate."""
    try:
        subs = _subckts(open(path).read())
    except OSError as e:
        raise Error("cannot read %s: %s" % (path, e))
    if top.lower() not in subs:
        raise Error("%s has no .subckt %s" % (path, top))
    found = set()

    def walk(name, nets, path_):
        ports, elems = subs[name]
        m = dict(zip(ports, nets))
        for ename, enets, model in elems:
            full = [m.get(n, path_ + n) for n in enets]
            if model in subs:
                walk(model, full, path_ + ename + ".")
            elif re.match(r"sg13_(lv|hv)_nmos$", model):
                if len(full) != 4:
                    raise Error("%s: %s has %d terminals" % (path, ename, len(full)))
                if full[3] != SUBSTRATE:
                    found.add(full[3])
    walk(top.lower(), subs[top.lower()][0], "")
    return found


def main(argv):
    ap = argparse.ArgumentParser(description="the isolation boxes of a GDS and their ties")
    ap.add_argument("gds")
    ap.add_argument("--top")
    ap.add_argument("--supply", default="vcc")
    ap.add_argument("--schematic")
    a = ap.parse_args(argv[1:])
    try:
        ly, cell = read(a.gds, a.top)
        buried, found = boxes(ly, cell, a.supply)
        wanted = isolated_bulks(a.schematic, cell.name) if a.schematic else None
    except Error as e:
        print("iso_wells: " + str(e), file=sys.stderr)
        return 1
    bad = 0
    if not buried:
        print("iso_wells: %s: no buried layer (nBuLay) in cell %s" % (a.gds, cell.name), file=sys.stderr)
        bad += 1
    for k, b in enumerate(buried):
        print("buried %d at %s: net labels %s: %s" % (k, b["bbox"], ",".join(b["labels"]) or "(none)",
                                                      "tied to " + a.supply if b["tied"] else "NOT tied to " + a.supply))
        bad += not b["tied"]
    for k, b in enumerate(found):
        print("box %d at %s: p-well %.3f um2, %.3f um; NMOS gates %.3f um2; well piece %.3f um2, %.3f um" % (
            k, b["bbox"], b["area_um2"], b["perim_um"], b["gate_um2"], b["outer_area_um2"], b["outer_perim_um"]))
    if wanted is not None and len(wanted) != len(found):
        print("iso_wells: %d isolated p-wells drawn, %d NMOS bulk nets other than %s in %s (%s)" % (
            len(found), len(wanted), SUBSTRATE, a.schematic, " ".join(sorted(wanted))), file=sys.stderr)
        bad += 1
    print("iso_wells: %d buried layers, %d not tied; %d isolated p-wells" % (len(buried), sum(not b["tied"] for b in buried), len(found)))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
