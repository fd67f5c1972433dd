# pi_common.py: what the interpolator's three layout scripts (phase_interp.py, pi_core.py,
# pi_dac.py) share: the kit's layers and the rule figures they are drawn to, the one drawing
# helper (class Drawer) that all three draw with, the kit's PCell library and the writing of
# a cell's GDS into build/gds/.
#
# Cut arrays. Every contact and via array is drawn by Drawer.cuts(): square cuts of the
# kit's size, centred in the box they fill, on the 5 nm drawing grid, at the kit's minimum
# space, and at the larger space that the kit asks of a large array:
#   Cont      Cnt.a 0.16, Cnt.b 0.18; Cnt.b1 0.20 in an array of more than 4 rows and more
#             than 4 columns
#   Via1..4   V1.a/Vn.a 0.19, V1.b/Vn.b 0.22; V1.b1..V4.b1 0.29 in an array of more than
#             3 rows and more than 3 columns
#   TopVia1   TV1.a 0.42, TV1.b 0.42
# (the kit's DRC rule tables, libs.tech/klayout/tech/drc/docs: the main rules for Cnt.a,
# Cnt.b, V1.a, V1.b, TV1.a, TV1.b; the extra rules for Cnt.b1 and V1.b1 to V4.b1). The
# metal enclosure of a via is 0.05 um on every side (V1.c1, Vn.c1 endcap enclosure; the
# plain V1.c/Mn.c enclosure is less), of a TopVia1 0.10 by Metal5 (TV1.c) and 0.42 by
# TopMetal1 (TV1.d).
import math
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

# ---------------------------------------------------------------- layers (layer, datatype)
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
# Metal1..Metal5, and TopMetal1 as level 6
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
# Via1..Via4 (via n joins metal n and n+1), and TopVia1 as via 5
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PIN_DT, TEXT_DT = 2, 25       # a port's pin box and its label: the metal's datatypes 2 and 25

# ---------------------------------------------------------------- rule figures (um)
GRID = 0.005                  # the deck's drawing grid (Offgrid checks)
CNT, CNT_SPACE, CNT_SPACE_ARRAY = 0.16, 0.18, 0.20     # Cnt.a, Cnt.b, Cnt.b1
CNT_ARRAY_MIN = 4             # Cnt.b1 applies above 4 rows and 4 columns
CNT_ENC = 0.07                # Cnt.c (Activ) and Cnt.d (GatPoly) enclosure of a contact
# via n: (cut, space, space in an array of more than VIA_ARRAY_MIN x VIA_ARRAY_MIN,
# enclosure by the lower metal, enclosure by the upper metal)
VIA_RULE = {1: (0.19, 0.22, 0.29, 0.05, 0.05), 2: (0.19, 0.22, 0.29, 0.05, 0.05),
            3: (0.19, 0.22, 0.29, 0.05, 0.05), 4: (0.19, 0.22, 0.29, 0.05, 0.05),
            5: (0.42, 0.42, 0.42, 0.10, 0.42)}
VIA_ARRAY_MIN = 3             # V1.b1..V4.b1 apply above 3 rows and 3 columns
PSD_ENC = 0.03                # pSD.c1: pSD enclosure of p+ Activ in the p-well


def on_grid(v):
    return round(v / GRID) * GRID


class Placed:
    """A placed device cell: its layers' shapes in the parent's coordinates."""

    def __init__(self, ly, ci, t):
        self.ly, self.ci, self.t = ly, ci, t

    def boxes(self, ld):
        li = self.ly.find_layer(ld[0], ld[1])
        if li is None:
            return []
        r = pya.Region(self.ly.cell(self.ci).begin_shapes_rec(li)).merged()
        out = [p.bbox().to_dtype(self.ly.dbu).transformed(self.t) for p in r.each()]
        return sorted(out, key=lambda b: (round(b.left, 3), round(b.bottom, 3)))

    def strips(self):
        """The device's Metal1 strips (source, drain, heads), left to right."""
        return self.boxes(METAL[1])

    def gates(self):
        return self.boxes(GATPOLY)


class Drawer:
    """Shapes and kit PCells into one cell, with the few wiring helpers the interpolator's
    layout needs. Coordinates in um; a box is (x1, y1, x2, y2) in either order."""

    def __init__(self, ly, cell, lib=None):
        self.ly, self.cell, self.lib = ly, cell, lib
        self._li = {}
        self._variants = {}

    def li(self, ld):
        if ld not in self._li:
            self._li[ld] = self.ly.layer(ld[0], ld[1])
        return self._li[ld]

    def rect(self, ld, x1, y1, x2, y2):
        self.cell.shapes(self.li(ld)).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def m(self, n, x1, y1, x2, y2):
        """Metal n (1..5; 6 is TopMetal1) over the box."""
        self.rect(METAL[n], x1, y1, x2, y2)

    def cuts(self, ld, x1, y1, x2, y2, size, space, space_array=None, array_min=None):
        """An array of square cuts centred in the box, as many as fit at `space`; when the
        array would have more than array_min cuts in both directions, at space_array.
        Raises if none fits. Returns the number of cuts."""
        x1, x2 = min(x1, x2), max(x1, x2)
        y1, y2 = min(y1, y2), max(y1, y2)

        def fit(sp):
            return (int((x2 - x1 + sp + 1e-6) // (size + sp)),
                    int((y2 - y1 + sp + 1e-6) // (size + sp)))
        nx, ny = fit(space)
        if space_array is not None and nx > array_min and ny > array_min:
            space = space_array
            nx, ny = fit(space)
        if nx < 1 or ny < 1:
            raise ValueError("no cut of %s fits in (%.3f %.3f %.3f %.3f)" % (ld, x1, y1, x2, y2))
        sx = x1 + (x2 - x1 - (nx * size + (nx - 1) * space)) / 2
        sy = y1 + (y2 - y1 - (ny * size + (ny - 1) * space)) / 2
        for i in range(nx):
            for j in range(ny):
                x = on_grid(sx + i * (size + space))
                y = on_grid(sy + j * (size + space))
                self.rect(ld, x, y, x + size, y + size)
        return nx * ny

    def via(self, n, x1, y1, x2, y2):
        """Via n cuts (between metal n and n + 1; 5 is TopVia1) filling the box less the
        enclosure. For TopVia1 the box is the Metal5 pad (TV1.c); the TopMetal1 over it,
        0.42 um beyond the cuts (TV1.d), is the caller's."""
        size, space, space_array, enc_lo, enc_hi = VIA_RULE[n]
        enc = enc_lo if n == 5 else max(enc_lo, enc_hi)
        return self.cuts(VIA[n], x1 + enc, y1 + enc, x2 - enc, y2 - enc, size, space,
                         space_array, VIA_ARRAY_MIN)

    def via_at(self, n, cx, cy):
        """One via n cut centred at (cx, cy)."""
        s = VIA_RULE[n][0] / 2
        self.rect(VIA[n], cx - s, cy - s, cx + s, cy + s)

    def via_row(self, n, x1, x2, cy):
        """One row of via n cuts centred on y = cy, as many as fit between x1 and x2 (the
        cuts' outer edges), at the minimum space."""
        s = VIA_RULE[n][0] / 2
        return self.cuts(VIA[n], x1, cy - s, x2, cy + s, VIA_RULE[n][0], VIA_RULE[n][1])

    def stack(self, lo, hi, x1, y1, x2, y2):
        """Metal lo..hi over the box, with via arrays between each pair of levels."""
        for n in range(lo, hi + 1):
            self.m(n, x1, y1, x2, y2)
        for n in range(lo, hi):
            self.via(n, x1, y1, x2, y2)

    def contacts(self, x1, y1, x2, y2):
        """Cont cuts filling the box (the box is where the cuts may go: the caller leaves
        the Activ or GatPoly enclosure, Cnt.c or Cnt.d, outside it)."""
        return self.cuts(CONT, x1, y1, x2, y2, CNT, CNT_SPACE, CNT_SPACE_ARRAY, CNT_ARRAY_MIN)

    def p_tap(self, x1, y1, x2, y2, psd=PSD_ENC, m1=True):
        """A p+ substrate or p-well tie: Activ, pSD `psd` beyond it (pSD.c1 0.03 at least),
        contacts (Cnt.c 0.07 inside the Activ), Metal1 over the Activ."""
        self.rect(ACTIV, x1, y1, x2, y2)
        self.rect(PSD, x1 - psd, y1 - psd, x2 + psd, y2 + psd)
        self.contacts(x1 + CNT_ENC, y1 + CNT_ENC, x2 - CNT_ENC, y2 - CNT_ENC)
        if m1:
            self.m(1, x1, y1, x2, y2)

    def n_tap(self, x1, y1, x2, y2, m1=True):
        """An n+ well tie (Activ without pSD; the caller draws the NWell around it),
        contacts and Metal1."""
        self.rect(ACTIV, x1, y1, x2, y2)
        self.contacts(x1 + CNT_ENC, y1 + CNT_ENC, x2 - CNT_ENC, y2 - CNT_ENC)
        if m1:
            self.m(1, x1, y1, x2, y2)

    def pcell(self, name, params, x, y, rot=0, mirror=False):
        """A kit PCell (library SG13_dev) placed at (x, y), rotated by rot degrees and
        mirrored about x first if mirror. One variant a parameter set."""
        key = (name, tuple(sorted(params.items())))
        if key not in self._variants:
            decl = self.lib.layout().pcell_declaration(name)
            if decl is None:
                raise ValueError("no PCell %s in SG13_dev" % name)
            self._variants[key] = self.ly.add_pcell_variant(self.lib, decl.id(), params)
        ci = self._variants[key]
        t = pya.DCplxTrans(1.0, rot, mirror, x, y)
        self.cell.insert(pya.DCellInstArray(ci, t))
        return Placed(self.ly, ci, t)

    def label(self, name, ld, x1, y1, x2, y2):
        """A port: a pin box on the metal's pin datatype and its text at the box's centre."""
        self.rect((ld[0], PIN_DT), x1, y1, x2, y2)
        self.cell.shapes(self.li((ld[0], TEXT_DT))).insert(
            pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def level(ld):
    """The metal level (1..6) of a metal layer (layer, datatype)."""
    for n, v in METAL.items():
        if v[0] == ld[0]:
            return n
    raise ValueError("%s is no metal layer" % (ld,))


def snap_out(lo, hi):
    """lo, hi moved outward onto the 5 nm drawing grid."""
    return (math.floor(round(lo / GRID, 6)) * GRID, math.ceil(round(hi / GRID, 6)) * GRID)


def library():
    """The kit's PCell library SG13_dev, which KLayout loads from KLAYOUT_PATH."""
    lib = pya.Library.library_by_name("SG13_dev")
    if lib is None:
        raise RuntimeError("PCell library SG13_dev not found: set KLAYOUT_PATH to the kit's klayout folder")
    return lib


def kit_cells():
    """The kit's device cells (sg13g2_pr.gds), where the npn13G2 cell comes from."""
    kit = pya.Layout()
    kit.read(KIT_GDS)
    return kit


def write_gds(ly, cell, name):
    """Writes ly to build/gds/NAME.gds (no time stamps, so a redraw gives the same file) and
    prints the cell's size; returns the path."""
    out = os.path.join(ROOT, "build", "gds")
    os.makedirs(out, exist_ok=True)
    path = os.path.join(out, name + ".gds")
    opt = pya.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(path, opt)
    bb = cell.dbbox()
    print("wrote %s: %.2f x %.2f um" % (path, bb.width(), bb.height()))
    return path
