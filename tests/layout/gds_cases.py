"""Small GDS files for the layout tests, drawn with KLayout's Python module: an isolation box of
known size with its well tie, and variants of it. Not a DRC-clean layout: only the layers that
layout/iso_wells.py reads.

box_layout(**options) returns a klayout.db.Layout with one top cell (default "t") holding:
  - a buried layer nBuLay (-0.6, -0.6)..(12.6, 9.6) um under an n-well ring whose outer edge is
    (-1, -1)..(13, 10) and whose hole is (1, 1)..(11, 8): the isolated p-well is 10 x 7 um,
    70 um2 and 34 um; the well piece 14 x 11 um, 154 um2 and 50 um;
  - an NMOS gate in the p-well: Activ (3, 3)..(5, 6) under GatPoly (3.9, 2.5)..(4.4, 6.5), a
    gate of 0.5 x 3 um = 1.5 um2 (a p+ Activ beside it, under pSD, is no gate);
  - the tie: an n+ Activ strip (-0.8, -0.8)..(12.8, -0.2) in the ring, contacts on it, Metal1
    over it, and from Metal1 a via stack up to the metal the label sits on; the label text
    (datatype 25) on that metal, in the top cell.
Options: label ("vcc"), label_layer (8 = Metal1; 10, 30, 50, 67, 126 also), extra_label (a
second text on the same net), contacts (True), label_in_subcell (False), via_gap (a cut layer
left out of the stack), mim_under_topvia (a MIM plate under the TopVia1), pwell_block (False),
top ("t"), box_dx (0: shift the whole box), second_box (None or a dx for a second, equal box,
its own tie and label).
"""
import klayout.db as db

METAL_ORDER = [8, 10, 30, 50, 67, 126]
CUT_BELOW = {10: 19, 30: 29, 50: 49, 67: 66, 126: 125}


def _rect(cell, ly, layer, x1, y1, x2, y2):
    cell.shapes(ly.layer(layer, 0)).insert(db.DBox(x1, y1, x2, y2))


def _box(ly, cell, dx, o):
    def r(layer, x1, y1, x2, y2):
        _rect(cell, ly, layer, x1 + dx, y1, x2 + dx, y2)
    r(32, -0.6, -0.6, 12.6, 9.6)                                   # nBuLay
    ring = db.Region(db.DBox(-1 + dx, -1, 13 + dx, 10).to_itype(ly.dbu)) - \
        db.Region(db.DBox(1 + dx, 1, 11 + dx, 8).to_itype(ly.dbu))
    cell.shapes(ly.layer(31, 0)).insert(ring)                      # NWell ring
    r(1, 3.0, 3.0, 5.0, 6.0)                                       # Activ of the NMOS
    r(5, 3.9, 2.5, 4.4, 6.5)                                       # its gate poly
    r(1, 7.0, 3.0, 9.0, 6.0)                                       # p+ tap Activ
    r(14, 6.9, 2.9, 9.1, 6.1)                                      # its pSD
    r(5, 7.9, 2.5, 8.4, 6.5)                                       # poly over p+: no NMOS gate
    r(1, -0.8, -0.8, 12.8, -0.2)                                   # n+ well tie in the ring
    if o.get("contacts", True):
        for k in range(10):
            r(6, 0.2 + k, -0.58, 0.36 + k, -0.42)
    r(8, -0.8, -0.8, 12.8, -0.2)                                   # Metal1 over the tie
    top = o.get("label_layer", 8)
    for m in METAL_ORDER[1:METAL_ORDER.index(top) + 1]:
        r(m, -0.8, -0.8, 12.8, -0.2)
        if CUT_BELOW[m] != o.get("via_gap"):
            r(CUT_BELOW[m], 0.0, -0.7, 0.5, -0.3)
    if o.get("mim_under_topvia"):
        r(36, -0.5, -0.75, 1.0, -0.25)
    if o.get("pwell_block"):
        cell.shapes(ly.layer(46, 21)).insert(db.DBox(-2 + dx, -2, 14 + dx, 11))
    texts = [o.get("label", "vcc")] + ([o["extra_label"]] if o.get("extra_label") else [])
    return top, texts


def box_layout(**o):
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(o.get("top", "t"))
    boxes = [o.get("box_dx", 0.0)] + ([o["second_box"]] if o.get("second_box") is not None else [])
    for dx in boxes:
        layer, texts = _box(ly, cell, dx, o)
        where = cell
        if o.get("label_in_subcell"):
            where = ly.create_cell("sub%d" % int(dx))
            cell.insert(db.DCellInstArray(where.cell_index(), db.DTrans()))
        for k, t in enumerate(texts):
            where.shapes(ly.layer(layer, 25)).insert(db.DText(t, db.DTrans(6.0 + dx + k, -0.5)))
    return ly


def write(ly, path):
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(path, opt)
    return path
