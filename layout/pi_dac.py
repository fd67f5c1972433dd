# pi_dac.py: layout of phase_interp_dac (cells/phase_interp.spice), the interpolator's
# 16-unit current DAC with its bias diode, bias capacitor and code logic, drawn from the
# kit's PCells (library SG13_dev) and plain shapes.
#
# Usage:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -t -r layout/pi_dac.py
#     writes build/gds/phase_interp_dac.gds (with port labels)
#   as a module: cell, pins = draw(ly, lib, labels=True)
#     pins = {port: (layer, datatype, pya.DBox in um)}: where each port's metal is.
#
# Floorplan (origin at the lower left, all in um; x to the right, y up; the figures are
# those of this version, 112.9 x 139.1)
#
#   y 139.1  +---------------------------------------------------------------+
#            |          pins at the top edge (Metal2): ibias busa busb vss   vdd
#            | ch |  dummy row                          |nb|s| A | B |vss |  |
#            | a  |  9 rows x 17 columns of slices and  |  |h|   |   |    | cap_cmim
#            | n  |  a dummy column each side; the 8    |  |i|   |   |    | 10x10
#            | n  |  diode fingers in the centre of the |  |e|   |   |    | on ibias
#            | e  |  centre row; a p+ tie ring around   |  |l|   |   |    |  | vss vdd
#            | l  |  dummy row                          |  |d|   |   |    |  | (logic)
#            |    +--------------------------------------------------------+  |  |
#            |    |  4 rows of unit logic (AOI21 + inverter each, 4 units a row) |
#            |    |  1 row of thermometer logic (xg1 .. xl3i)                    |
#   y = 0    +---------------------------------------------------------------+
#            code0..code3 enter at x = 0 on Metal3, in the thermometer row
#
#   x: channel 1.0..15.2, array 16.0..78.1 (with its tie ring), nb / vss shield / busa /
#   busb / vss verticals 78.4..92.8, cap 98.6..108.6 (MIM), logic vss and vdd verticals
#   110.2..112.8; the logic rows run from 17.5 to 101.5 under the array and the verticals,
#   their code and G/L verticals at 102.0..104.5.
#   The channel at the left holds one Metal2 vertical for each unit's T and TN (32): the
#   unit logic's outputs reach it on Metal3 from below, the slices' gate lines leave it on
#   Metal3 to the right, so the logic sits at the array's lower edge, away from the core
#   above. The right verticals (Metal2) collect the rows' nb, bus A, bus B lines (Metal3)
#   and the vss rails (Metal1) and run to the top edge, where the core takes busa, busb
#   and ibias; bus A and bus B run there as a pair, side by side, 3.0 um each, between a
#   vss shield vertical and the vss vertical, so that each has vss on one side and the
#   other bus on the other, as in the rows. The vss vertical carries a Metal3 strap.
#   vdd (the logic's only supply) enters at the top right and runs down the logic's own
#   vertical; the logic's vss vertical joins the array's vss vertical by a Metal3 bar
#   under the top edge.
#
# The slice array
#   Each slice is one phase_interp_slice: the source finger xs (w=0.5u l=1u, a copy of one
#   diode finger), switch xsa to bus A and switch xsb to bus B (w=0.5u l=0.13u each), with
#   its own node u (the schematic's units are m=n separate slices). Slices sit on a grid of
#   SLICE_PITCH_X x ROW_PITCH. The grid has 9 rows (y = -4..4) and 17 columns (x = -8..8)
#   around the array's centre (0, 0). Seventeen columns, not the sixteen of the schematic
#   header's floorplan: a unit of an odd count can have its centroid at the centre only if
#   the centre column exists. The core's four keep-alive bleeds, which that floorplan puts
#   in the centre row beside the diode, belong to phase_interp_core and are not drawn here.
#   Placement (UNIT_MAP below): the units 1..16 of counts 8 12 8 8 6 6 5 4 4 5 6 9 11 14 11 11
#   are placed so that every unit's centroid is the array's centre (checked by
#   check_centroids(), which raises otherwise), so that a linear gradient in x or y moves
#   every unit's current by the same fraction to first order:
#     - an even unit occupies point pairs (x, y) and (-x, -y) in one pair of rows (y, -y);
#     - an odd unit has one finger in the centre row at (c, 0) and the two fingers
#       (b, y) and (b', -y) with b + b' = -c beside its point pairs; its partner of the same
#       or a near count takes the mirror image (u13 with u15, u12 with u16, u7 with u10).
#   Rows +-1 (next to the diode) hold the largest units 13 14 15, rows +-2 units 2 8 12 16,
#   rows +-3 units 1 3 4 5, rows +-4 units 6 7 9 10 11; within a row the units interleave.
#   The centre row holds the 8 diode fingers (xmref) at x = +-1..+-4, the odd units'
#   centre fingers, and dummies at x = 0 and +-7. A dummy column at each side and a dummy
#   row above and below the array give every active slice the same neighbours.
#   Dummies are drawn slices whose every terminal is at vss (shorted dummies, which LVS
#   drops); the diode slots have their two switches drawn as such dummies too.
#   Each row carries on Metal3, as horizontal lines across the whole row: nb (the diode's
#   gate, every source finger's gate), bus A and bus B (a matched pair: equal width, equal
#   length, the same crossings, side by side between two vss shield lines, in every row),
#   and a T and TN gate line for each unit present in the row (6 to 12 lines), which run
#   from the unit's verticals in the left channel to the unit's last slice in the row.
#   Every slice reaches its lines through Metal2 stubs; its source joins the Metal1 vss
#   rail at the bottom of its row, which lies on a p+ substrate tie strip: substrate ties
#   in every row, joined by two vertical tie strips at the array's sides and the dummy
#   rows' rails into a ring at vss around the array.
#
# Code logic: static CMOS from PCells, each device with its own Metal2 stubs to Metal3
#   net tracks above its row (one track per net, packed where nets do not overlap). Each
#   group of gates (a unit's AOI21 and inverter, or a thermometer gate and its inverter)
#   starts with a p+ substrate tie, then its NMOS, then its PMOS in one n-well with an
#   n-well tie. The row-wide nets (vdd, vss, code1, code3, g1, g3, l1, l3) join between
#   rows on Metal2 verticals right of the rows; each unit's T and TN run left on Metal3
#   into the channel.
#
# Bias capacitor: cap_cmim 10u x 10u on ibias (top plate TopMetal1 = ibias, bottom plate
#   Metal5 = vss), right of the verticals at the height of the array's centre. ibias
#   reaches it on Metal4 from the nb vertical (through a TopVia1 landing on a Metal5
#   island beside the plate), vss on Metal4 from the logic's vss vertical (through a
#   Metal5 tab of the bottom plate).
#
# Ports: busa busb ibias vss vdd on Metal2 at the top edge; code0..code3 on Metal3 at the
#   left edge (x = 0). draw() returns their boxes; the script prints them.

import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pi_common  # noqa: E402

# ---------------------------------------------------------------- layers (layer, datatype)
# (a port's pin box goes on the metal's datatype 2, its label on datatype 25)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
M1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
M2 = (10, 0)
VIA2 = (29, 0)
M3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
M4 = (50, 0)
VIA4 = (66, 0)
M5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# ---------------------------------------------------------------- rule figures used (um)
CNT = 0.16          # Cnt.a contact size
VIA = 0.19          # V1.a, Vn.a via size
TV1 = 0.42          # TV1.a TopVia1 size
TV1_SPACE = 0.42    # TV1.b
TV1_M5_ENC = 0.10   # TV1.c
TV1_TM1_ENC = 0.42  # TV1.d
VN_SPACE = 0.22     # V1.b, Vn.b via space
MN_W = 0.20         # Mn.a Metal2..5 width (tracks, stubs)
TRACK_PITCH = 0.45  # Mn.a 0.20 + a space of 0.25 (Mn.b 0.21; Mn.e 0.24 next to wide lines)
STUB_MIN_LEN = 0.75  # Mn.d area 0.144 um2 at 0.20 um width
PSD_ENC = 0.03      # pSD.c1 enclosure of p+ Activ
GRID = 0.005        # the deck's drawing grid (Offgrid checks: 5 nm)

# ---------------------------------------------------------------- array geometry (um)
SLICE_PITCH_X = 3.2   # slice from -0.45 (bus A pad) to 2.46 (bus B pad) + M1.b 0.18, rounded up
ROW_PITCH = 8.6       # 12th gate line's top at 5.75 + Mn.e 0.24 (rounded to 0.30) to the next row's
                      # nb line at -2.55
DUMMY_ROW_GAP = 4.8   # a dummy row carries no lines: its rail (bottom at -3.55) 0.18 (M1.b, rounded
                      # up) above the top of the row below (+1.00)
BUS_LINE_W = 0.5      # per-row bus A/B line: at most 17 x 12.5 uA = 0.21 mA in a row
NB_LINE_W = 0.5
# right verticals (Metal2): bus A and bus B carry up to 1.6 mA each (128 x 12.5 uA) and vss
# returns it. 3.0 um of Metal2 at the kit extraction's 88 mohm/sq (Magic extraction
# technology of the kit, "resist metal2") keeps a 100 um run under 3 ohm, 5 mV at 1.6 mA,
# and the current at 0.53 mA per um of width; a drop on a bus vertical moves no current
# (the bus feeds cascode sources). The vss vertical sets the rows' source potentials:
# 4.0 um of Metal2 with a Metal3 strap of the same width (88 mohm/sq each) is 0.9 ohm
# over the array's 80 um, 0.7 mV from the bottom row to the top one at 1.6 mA, of which
# the part even about the centre row, which the row pairs do not cancel, is about 0.2 mV.
BUS_VERT_W = 3.0
VSS_VERT_W = 4.0
NB_VERT_W = 1.0       # ibias: 100 uA
SH_VERT_W = 1.0       # vss shield between nb and bus A: carries no current
VDD_VERT_W = 1.0      # vdd: the logic's leakage and switching current only

# ---------------------------------------------------------------- units
UNIT_COUNTS = {1: 8, 2: 12, 3: 8, 4: 8, 5: 6, 6: 6, 7: 5, 8: 4, 9: 4, 10: 5, 11: 6, 12: 9,
               13: 11, 14: 14, 15: 11, 16: 11}
# unit inputs (a b c) as in phase_interp_dac
UNIT_INPUTS = {1: ("vdd", "l1", "g1"), 2: ("vdd", "code1", "g1"), 3: ("vdd", "l3", "g1"),
               4: ("g1", "vdd", "code3"), 5: ("g1", "l1", "code3"), 6: ("g1", "code1", "code3"),
               7: ("g1", "l3", "code3"), 8: ("code3", "vdd", "g3"), 9: ("code3", "l1", "g3"),
               10: ("code3", "code1", "g3"), 11: ("code3", "l3", "g3"), 12: ("g3", "vdd", "vss"),
               13: ("g3", "l1", "vss"), 14: ("g3", "code1", "vss"), 15: ("g3", "l3", "vss"),
               16: ("vss", "vss", "vss")}

# Slice map, rows y = 4 (top) .. -4 (bottom), columns x = -8 .. 8. Characters: 1-9 units 1-9,
# a-g units 10-16, D diode finger, '.' dummy.
UNIT_MAP = [
    "..6b977b.6aa9b6..",   # y =  4
    ".134513451345134.",   # y =  3
    "2gc28cg2g2cg82gc2",   # y =  2
    "edfedefdefdefedfe",   # y =  1
    "f.gaDDDD.DDDD7c.d",   # y =  0
    "efdededfedfefefde",   # y = -1
    "2cg28cc2g2gg82cg2",   # y = -2
    ".431543154315431.",   # y = -3
    "..6b97a6.ba79b6..",   # y = -4
]


def unit_of(ch):
    if ch in ".D":
        return ch
    return int(ch, 17)


def parse_map():
    """{(x, y): unit number, 'D' or '.'} from UNIT_MAP."""
    slots = {}
    for i, row in enumerate(UNIT_MAP):
        y = 4 - i
        if len(row) != 17:
            raise ValueError("UNIT_MAP row y=%d has %d columns" % (y, len(row)))
        for j, ch in enumerate(row):
            slots[(j - 8, y)] = unit_of(ch)
    return slots


def check_centroids(slots):
    """Raise unless every unit has its count of slices with its centroid at (0, 0),
    and the diode has 8 fingers with its centroid at (0, 0)."""
    for u, n in list(UNIT_COUNTS.items()) + [("D", 8)]:
        pts = [p for p, v in slots.items() if v == u]
        if len(pts) != n:
            raise ValueError("unit %s: %d slices in the map, %d in the schematic" % (u, len(pts), n))
        sx = sum(p[0] for p in pts)
        sy = sum(p[1] for p in pts)
        if sx != 0 or sy != 0:
            raise ValueError("unit %s: centroid (%d/%d, %d/%d) is not the centre" % (u, sx, n, sy, n))


# ---------------------------------------------------------------- drawing helpers
class Drawer:
    def __init__(self, ly, cell, lib):
        self.ly = ly
        self.cell = cell
        self.lib = lib
        self._li = {}
        self._pcells = {}

    def li(self, ld):
        if ld not in self._li:
            self._li[ld] = self.ly.layer(ld[0], ld[1])
        return self._li[ld]

    def rect(self, ld, x1, y1, x2, y2):
        if x2 < x1:
            x1, x2 = x2, x1
        if y2 < y1:
            y1, y2 = y2, y1
        self.cell.shapes(self.li(ld)).insert(pya.DBox(x1, y1, x2, y2))

    def sq(self, ld, cx, cy, s):
        self.rect(ld, cx - s / 2, cy - s / 2, cx + s / 2, cy + s / 2)

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self._pcells:
            decl = self.lib.layout().pcell_declaration(name)
            if decl is None:
                raise ValueError("no PCell %s in SG13_dev" % name)
            self._pcells[key] = self.ly.add_pcell_variant(self.lib, decl.id(), params)
        ci = self._pcells[key]
        self.cell.insert(pya.DCellInstArray(ci, pya.DTrans(x, y)))

    def nmos(self, w, l, x, y):
        self.pcell("nmos", {"w": "%gu" % w, "l": "%gu" % l, "ng": "1"}, x, y)

    def pmos(self, w, l, x, y):
        self.pcell("pmos", {"w": "%gu" % w, "l": "%gu" % l, "ng": "1"}, x, y)

    # a via of size VIA centred at (cx, cy) on layer ld
    def via(self, ld, cx, cy):
        self.sq(ld, cx, cy, VIA)

    def stack_m1_m3(self, cx, cy):
        """Via1 + Via2 at (cx, cy) with a Metal2 landing of 0.38 x 0.38 (Mn.d area)."""
        self.via(VIA1, cx, cy)
        self.sq(M2, cx, cy, 0.38)
        self.via(VIA2, cx, cy)

    def stub(self, x_left, y_a, y_b):
        """A vertical Metal2 stub of width MN_W from y_a to y_b (either order), at least
        STUB_MIN_LEN long (Mn.d)."""
        lo, hi = min(y_a, y_b), max(y_a, y_b)
        if hi - lo < STUB_MIN_LEN:
            mid = (lo + hi) / 2
            lo, hi = mid - STUB_MIN_LEN / 2, mid + STUB_MIN_LEN / 2
        # outward onto the kit's 5 nm drawing grid
        lo = math.floor(round(lo / GRID, 6)) * GRID
        hi = math.ceil(round(hi / GRID, 6)) * GRID
        self.rect(M2, x_left, lo, x_left + MN_W, hi)

    def via_row(self, ld, x1, x2, cy):
        """Vias of size VIA centred on y = cy, spread over x1..x2 (inner edges of the
        metals), at VN_SPACE spacing."""
        pitch = VIA + VN_SPACE
        n = max(1, int((x2 - x1 - VIA) / pitch) + 1)
        span = (n - 1) * pitch
        x0 = (x1 + x2) / 2 - span / 2
        for k in range(n):
            self.via(ld, x0 + k * pitch, cy)

    def ptap_strip(self, x1, x2, y1, y2):
        """A p+ substrate tie: Activ + pSD (pSD.c1) + contacts + Metal1 over it."""
        self.rect(ACTIV, x1, y1, x2, y2)
        self.rect(PSD, x1 - PSD_ENC, y1 - PSD_ENC, x2 + PSD_ENC, y2 + PSD_ENC)
        self.rect(M1, x1, y1, x2, y2)
        cy = (y1 + y2) / 2
        pitch = CNT + 0.20        # Cnt.b 0.18, rounded
        n = int((x2 - x1 - 0.14 - CNT) / pitch) + 1   # Cnt.c 0.07 each end
        span = (n - 1) * pitch
        x0 = (x1 + x2) / 2 - span / 2
        for k in range(n):
            self.sq(CONT, x0 + k * pitch, cy, CNT)


def ptap_column(d, x1, x2, y1, y2, skip):
    """A vertical p+ tie strip x1..x2 from y1 to y2 (Activ + pSD + Metal1), with contacts
    only outside the y ranges in skip (the rails it crosses carry their own, Cnt.b)."""
    d.rect(ACTIV, x1, y1, x2, y2)
    d.rect(PSD, x1 - PSD_ENC, y1 - PSD_ENC, x2 + PSD_ENC, y2 + PSD_ENC)
    d.rect(M1, x1, y1, x2, y2)
    cx = (x1 + x2) / 2
    pitch = CNT + 0.20
    y = y1 + 0.07 + CNT / 2
    while y + CNT / 2 + 0.07 <= y2:
        if all(y + CNT / 2 + 0.20 < lo or y - CNT / 2 - 0.20 > hi for lo, hi in skip):
            d.sq(CONT, cx, y, CNT)
        y += pitch


# ---------------------------------------------------------------- one DAC slice
# Slice-local coordinates: origin at the lower left of xsa's Activ.
#   xsa PCell at (0, 0): bus A strip x 0.07..0.23, gate 0.34..0.47, u strip 0.58..0.74
#   xsb PCell at (1.2, 0): u strip 1.27..1.43, gate 1.54..1.67, bus B strip 1.78..1.94
#     (1.2: Act.b 0.21 and M1.b 0.18 met with room for the u bar below)
#   xs  PCell at (0.51, -1.8): drain (u) strip 0.58..0.74 under xsa's u strip, gate
#     0.85..1.85, source strip 1.96..2.12 down to the vss rail
#   switch gate contacts above the switches (Cnt.e: 0.18 from Activ, so their Metal1 is
#   M1.b 0.18 from the strips' tops); the source finger's gate contact below it, its
#   via stack straight onto the row's nb line.
SW_W, SW_L = 0.5, 0.13
XS_W, XS_L = 0.5, 1.0
XSB_X = 1.2
XS_X, XS_Y = 0.51, -1.8
T_STUB_X = 0.305       # left edge of the T stub (over xsa's gate contact)
TN_STUB_X = 1.505
BA_STUB_X = -0.405     # bus A stub
BB_STUB_X = 2.215      # bus B stub
NB_Y = -2.30           # centre of the nb line (through xs's gate via stack)
# vss rail (Metal1) on its p+ tie strip (the same 0.80 of Activ, contacts in one row, pSD
# 0.86 by pSD.c1). Width: a row's sources return up to 17 x 12.5 uA = 0.21 mA along 62 um
# of rail to the vss vertical at the right; at the kit extraction's 110 mohm/sq for
# Metal1 ("resist metal1") 0.80 um gives 8.5 ohm, 0.9 mV from end to end, of which the
# part even about the row's centre, which the common centroid does not cancel, is 0.2 mV.
# Its top stays at -2.75, 0.30 under the nb gate pad's Metal1 (-2.45; M1.b 0.18).
RAIL_Y1, RAIL_Y2 = -3.55, -2.75
# A row's Metal3 lines, bottom to top: nb -2.55..-2.05, vss shield -1.80..-1.60, bus A
# -1.35..-0.85, bus B -0.60..-0.10, vss shield 0.15..0.35, then the gate lines. The two
# shields give bus A and bus B the same neighbours (a vss line and each other): without
# them bus A lay beside nb and bus B beside a gate line (extracted coupling of that
# version: bus A to ibias 111 fF, bus B to ibias 3 fF).
SH1_Y1 = -1.80
BA_Y1 = -1.35
BB_Y1 = -0.60
SH2_Y1 = 0.15
TRACK0_Y = 0.60        # first gate line; then every TRACK_PITCH
GATE_VIA_Y = 0.855     # centre of the switch gate Via1
BUSPAD_VIA_Y = -0.36   # centre of the bus pads' Via1


def draw_slice(d, ox, oy, kind, t_y=None, tn_y=None):
    """kind: 'unit' (t_y, tn_y = its gate lines' bottom y, slice-local), 'diode', 'dummy'."""
    def R(ld, x1, y1, x2, y2):
        d.rect(ld, ox + x1, oy + y1, ox + x2, oy + y2)

    d.nmos(SW_W, SW_L, ox, oy)
    d.nmos(SW_W, SW_L, ox + XSB_X, oy)
    d.nmos(XS_W, XS_L, ox + XS_X, oy + XS_Y)

    # switch gate contacts (poly pad 0.30 enclosing Cont by Cnt.d 0.07, Metal1 0.30 x 0.32)
    for gx in (0.405, XSB_X + 0.405):
        R(GATPOLY, gx - 0.15, 0.61, gx + 0.15, 0.91)
        R(CONT, gx - 0.08, 0.68, gx + 0.08, 0.84)
        R(M1, gx - 0.15, 0.68, gx + 0.15, 1.00)
    # source finger gate contact below xs (Cnt.e 0.18 from its Activ)
    gx = XS_X + 0.5 + 0.495     # centre of xs's gate, 1.005
    R(GATPOLY, gx - 0.15, XS_Y - 0.41, gx + 0.15, XS_Y - 0.11)
    R(CONT, gx - 0.08, XS_Y - 0.34, gx + 0.08, XS_Y - 0.18)
    R(M1, gx - 0.13, NB_Y - 0.15, gx + 0.13, XS_Y - 0.18)
    # bus pads: the switches' outer strips down to a pad for Via1
    R(M1, 0.07, -0.52, 0.23, 0.0)
    R(M1, -0.45, -0.52, 0.23, -0.20)
    R(M1, 1.78, -0.52, 1.94, 0.0)
    R(M1, 1.78, -0.52, 2.46, -0.20)
    # u: both switch sources down to a bar
    R(M1, 0.58, -0.90, 0.74, 0.0)
    R(M1, 1.27, -0.90, 1.43, 0.0)
    R(M1, 0.58, -0.90, 1.43, -0.60)
    # xs source down to the vss rail
    R(M1, 1.96, RAIL_Y2 - 0.01, 2.12, XS_Y)

    if kind == "unit":
        # xs drain up to the u bar
        R(M1, 0.58, XS_Y + 0.5, 0.74, -0.60)
        # nb: via stack on the gate pad
        d.stack_m1_m3(ox + gx, oy + NB_Y)
        # bus A / bus B: Via1 on the pads, stubs to the row's lines
        for sx, y1 in ((BA_STUB_X, BA_Y1), (BB_STUB_X, BB_Y1)):
            cx = sx + MN_W / 2
            d.via(VIA1, ox + cx, oy + BUSPAD_VIA_Y)
            d.stub(ox + sx, oy + BUSPAD_VIA_Y + 0.145, oy + y1)
            d.via(VIA2, ox + cx, oy + y1 + BUS_LINE_W / 2)
        # T and TN: Via1 on the gate pads, stubs to the unit's gate lines
        for sx, ty in ((T_STUB_X, t_y), (TN_STUB_X, tn_y)):
            cx = sx + MN_W / 2
            d.via(VIA1, ox + cx, oy + GATE_VIA_Y)
            top = max(GATE_VIA_Y + 0.145, ty + MN_W + 0.05)
            bot = min(GATE_VIA_Y - 0.145, ty - 0.05)
            d.stub(ox + sx, oy + bot, oy + top)
            d.via(VIA2, ox + cx, oy + ty + MN_W / 2)
    else:
        # switches as shorted dummies: their strips and gate pads joined, tied to vss
        # through the bus B pad and xs's source strip
        R(M1, 0.07, 0.50, 0.74, 1.00)
        R(M1, 1.27, 0.50, 1.94, 1.00)
        R(M1, 1.96, XS_Y + 0.5, 2.12, -0.20)
        if kind == "dummy":
            # xs: drain to the u bar (vss), gate pad to its source strip
            R(M1, 0.58, XS_Y + 0.5, 0.74, -0.60)
            R(M1, gx - 0.13, NB_Y - 0.15, 2.12, NB_Y + 0.15)
        elif kind == "diode":
            # xs: drain to its gate (ibias), via stack onto the nb line
            R(M1, 0.58, NB_Y - 0.15, gx + 0.13, XS_Y - 0.18)
            R(M1, 0.58, XS_Y - 0.18, 0.74, XS_Y)
            d.stack_m1_m3(ox + gx, oy + NB_Y)
        else:
            raise ValueError(kind)


# ---------------------------------------------------------------- code logic
# A device slot is LOGIC_PITCH wide. Device PCell at (x0, y0); terminals reach Metal2 stubs:
#   left strip:  Metal1 up from the strip's top, a bar to x0-0.55, Via1 at x0-0.405
#   gate:        contact below Activ (Cnt.e 0.18, so M1.b to the strips' ends holds),
#                Via1 at x0+0.405
#   right strip: Metal1 up, a bar to x0+1.36, Via1 at x0+1.205
#   Stub centres -0.405, 0.405, 1.205: 0.8 apart (Mn.b 0.21 with room); bars end 0.35
#   apart (M1.b 0.18); next slot's left bar at +2.1-0.55 = 1.55, 0.19 from this right bar.
LOGIC_PITCH = 2.1


def gate_devices(kind, ins, y, p):
    """Devices of one static gate as (type, w, (left, gate, right)); p = the prefix of its
    inner nets."""
    if kind == "inv":
        (a,) = ins
        return [("n", 0.5, ("vss", a, y)), ("p", 1.0, ("vdd", a, y))]
    if kind == "nor2":
        a, b = ins
        m = p + "m"
        return [("n", 0.5, ("vss", a, y)), ("n", 0.5, (y, b, "vss")),
                ("p", 2.0, ("vdd", a, m)), ("p", 2.0, (m, b, y))]
    if kind == "nand2":
        a, b = ins
        m = p + "m"
        return [("n", 1.0, (y, a, m)), ("n", 1.0, (m, b, "vss")),
                ("p", 1.0, ("vdd", a, y)), ("p", 1.0, (y, b, "vdd"))]
    if kind == "aoi21":
        a, b, c = ins
        m, n = p + "m", p + "n"
        return [("n", 1.0, (y, a, n)), ("n", 1.0, (n, b, "vss")), ("n", 0.5, (y, c, "vss")),
                ("p", 2.0, ("vdd", a, m)), ("p", 2.0, (m, b, "vdd")), ("p", 2.0, (m, c, y))]
    raise ValueError(kind)


def logic_slots(groups):
    """groups: [[(kind, inputs, output, prefix), ...], ...] -> slot list; each group of
    gates (a unit's AOI21 and inverter, or a gate and its inverter) starts with a p+
    substrate tie, then its NMOS, then its PMOS and an n-well tie in one n-well."""
    slots = []
    for gates in groups:
        devs = []
        for kind, ins, out, pre in gates:
            devs += gate_devices(kind, ins, out, pre)
        slots.append(("ptap", None, ("vss",)))
        slots += [d for d in devs if d[0] == "n"]
        slots += [d for d in devs if d[0] == "p"]
        slots.append(("ntap", None, ("vdd",)))
    return slots


def draw_logic_row(d, slots, x0, y0, spans):
    """Draw one logic row from x0 with device bottoms at y0. spans: {net: (x_lo, x_hi)} to
    force a net's track to reach beyond its terminals (globals, outputs, code inputs).
    Returns ({net: track bottom y}, top y of the row's tracks, {net: (x_lo, x_hi)})."""
    terms = []      # (net, stub_left_x, via_cy)
    x = x0
    nwell_groups = []
    cur_nw = None
    for typ, w, nets in slots:
        if typ in ("n", "p"):
            if typ == "n":
                d.nmos(w, 0.13, x, y0)
            else:
                d.pmos(w, 0.13, x, y0)
            l_net, g_net, r_net = nets
            top = y0 + w
            # left strip: up and a bar left
            d.rect(M1, x + 0.07, top, x + 0.23, top + 0.37)
            d.rect(M1, x - 0.55, top + 0.05, x + 0.23, top + 0.37)
            d.via(VIA1, x - 0.405, top + 0.21)
            terms.append((l_net, x - 0.505, top + 0.21))
            # right strip: up and a bar right
            d.rect(M1, x + 0.58, top, x + 0.74, top + 0.37)
            d.rect(M1, x + 0.58, top + 0.05, x + 1.36, top + 0.37)
            d.via(VIA1, x + 1.205, top + 0.21)
            terms.append((r_net, x + 1.105, top + 0.21))
            # gate contact below Activ
            d.rect(GATPOLY, x + 0.255, y0 - 0.41, x + 0.555, y0 - 0.11)
            d.rect(CONT, x + 0.325, y0 - 0.34, x + 0.485, y0 - 0.18)
            d.rect(M1, x + 0.255, y0 - 0.72, x + 0.555, y0 - 0.18)
            d.via(VIA1, x + 0.405, y0 - 0.56)
            terms.append((g_net, x + 0.305, y0 - 0.56))
            if typ == "p":
                if cur_nw is None:
                    cur_nw = [x - 0.45, x + 1.26, w]
                cur_nw[1] = x + 1.26
                cur_nw[2] = max(cur_nw[2], w)
        elif typ == "ptap":
            d.ptap_strip(x + 0.1, x + 0.7, y0, y0 + 0.5)
            d.rect(M1, x + 0.1, y0, x + 0.7, y0 + 0.5)
            d.via(VIA1, x + 0.405, y0 + 0.25)
            terms.append((nets[0], x + 0.305, y0 + 0.25))
        elif typ == "ntap":
            # n+ tie in the gate's n-well: Activ without pSD, contacts, Metal1
            # 0.70 wide: two contacts with Cnt.c 0.07 and Cnt.b 0.18 (0.24 here)
            d.rect(ACTIV, x + 0.05, y0, x + 0.75, y0 + 0.5)
            d.rect(M1, x + 0.05, y0, x + 0.75, y0 + 0.5)
            d.sq(CONT, x + 0.20, y0 + 0.25, CNT)
            d.sq(CONT, x + 0.60, y0 + 0.25, CNT)
            d.via(VIA1, x + 0.405, y0 + 0.25)
            terms.append((nets[0], x + 0.305, y0 + 0.25))
            if cur_nw is None:
                cur_nw = [x - 0.45, x + 1.26, 0.5]
            cur_nw[1] = x + 0.7 + 0.45
            nwell_groups.append(cur_nw)
            cur_nw = None
        x += LOGIC_PITCH
    for x1, x2, w in nwell_groups:
        # NW.c 0.31 enclosure of p+ Activ, NW.e 0.24 of the n+ tie; down past the gate pads
        d.rect(NWELL, x1, y0 - 0.45, x2, y0 + w + 0.45)

    # track assignment: one Metal3 track per net interval, left-edge packing
    ivals = {}
    for net, sx, vy in terms:
        lo, hi = ivals.get(net, (sx, sx + MN_W))
        ivals[net] = (min(lo, sx - 0.3), max(hi, sx + MN_W + 0.3))
    for net, (lo, hi) in spans.items():
        if net in ivals:
            a, b = ivals[net]
            ivals[net] = (min(a, lo), max(b, hi))
    order = sorted(ivals.items(), key=lambda kv: kv[1][0])
    track_end = []     # per track: x where it is free again
    track_of = {}
    for net, (lo, hi) in order:
        for k, end in enumerate(track_end):
            if end + 0.4 <= lo:
                track_of[net] = k
                track_end[k] = hi
                break
        else:
            track_of[net] = len(track_end)
            track_end.append(hi)
    ybase = y0 + 2.0 + 0.37 + 0.40     # above the tallest device's bars (w 2.0)
    track_y = {}
    for net, k in track_of.items():
        ty = ybase + k * TRACK_PITCH
        track_y[net] = ty
        lo, hi = ivals[net]
        d.rect(M3, lo, ty, hi, ty + MN_W)
    for net, sx, vy in terms:
        ty = track_y[net]
        d.stub(sx, vy - 0.145, ty + MN_W + 0.05)
        d.via(VIA2, sx + MN_W / 2, ty + MN_W / 2)
    top = ybase + len(track_end) * TRACK_PITCH
    return track_y, top, ivals


# ---------------------------------------------------------------- the cell
def draw(ly, lib, labels=True):
    slots_map = parse_map()
    check_centroids(slots_map)

    cell = ly.create_cell("phase_interp_dac")
    d = Drawer(ly, cell, lib)
    pins = {}

    # ---- x plan
    CH_X0 = 1.0                     # channel verticals
    n_units = 16
    ch_x = {}
    for j in range(1, n_units + 1):
        ch_x["t%d" % j] = CH_X0 + (2 * (j - 1)) * TRACK_PITCH
        ch_x["tn%d" % j] = CH_X0 + (2 * (j - 1) + 1) * TRACK_PITCH
    X_A = CH_X0 + 32 * TRACK_PITCH + 1.5        # array: left edge of the first slot's pad
    col_x = {c: X_A + 0.45 + (c + 9) * SLICE_PITCH_X for c in range(-9, 10)}
    x_arr_end = col_x[9] + 2.46
    X_NB = x_arr_end + 1.0
    X_SH = X_NB + NB_VERT_W + 0.6       # vss shield vertical: bus A's outer neighbour
    X_BA = X_SH + SH_VERT_W + 0.6
    X_BB = X_BA + BUS_VERT_W + 0.6
    X_VSS = X_BB + BUS_VERT_W + 0.6

    # ---- logic rows (bottom)
    globals_ = ["code1", "code3", "g1", "g3", "l1", "l3"]
    therm = [[("nor2", ("code3", "code2"), "g1n", "xg1_"), ("inv", ("g1n",), "g1", "xg1i_")],
             [("nand2", ("code3", "code2"), "g3n", "xg3_"), ("inv", ("g3n",), "g3", "xg3i_")],
             [("nor2", ("code1", "code0"), "l1n", "xl1_"), ("inv", ("l1n",), "l1", "xl1i_")],
             [("nand2", ("code1", "code0"), "l3n", "xl3_"), ("inv", ("l3n",), "l3", "xl3i_")]]
    unit_rows = []
    for r in range(4):
        groups = []
        for j in range(4 * r + 1, 4 * r + 5):
            a, b, c = UNIT_INPUTS[j]
            groups.append([("aoi21", (a, b, c), "tn%d" % j, "xu%d_xg_" % j),
                           ("inv", ("tn%d" % j,), "t%d" % j, "xu%d_xi_" % j)])
        unit_rows.append(groups)
    all_rows = [therm] + unit_rows
    row_slots = [logic_slots(g) for g in all_rows]
    LX0 = X_A + 0.6
    max_len = max(len(s) for s in row_slots)
    x_logic_end = LX0 + max_len * LOGIC_PITCH
    gv_x = {}
    for k, net in enumerate(globals_):
        gv_x[net] = x_logic_end + 0.5 + k * TRACK_PITCH
    # bias capacitor right of the array's verticals (its ibias island and TopMetal1 strap
    # reach 5.2 to the left of the MIM), then the logic's vss and vdd verticals
    XC = X_VSS + VSS_VERT_W + 0.6 + 5.2
    X_LVSS = max(x_logic_end + 0.5 + len(globals_) * TRACK_PITCH + 0.3, XC + 10.6 + 1.0)
    X_LVDD = X_LVSS + 1.0 + 0.6
    gv_x["vss"] = X_LVSS
    gv_x["vdd"] = X_LVDD
    gv_w = {n: MN_W for n in globals_}
    gv_w["vss"] = 1.0
    gv_w["vdd"] = VDD_VERT_W
    g_track = {n: [] for n in gv_x}
    out_track = {}
    y0 = 0.72                 # the gate pads' Metal1 reaches y0 - 0.72: the cell starts at y = 0
    row_tops = []
    for r, slots in enumerate(row_slots):
        spans = {}
        for net in gv_x:
            spans[net] = (LX0 - 1.0, gv_x[net] + gv_w[net] + 0.05)
        if r == 0:
            for net in ("code0", "code2"):
                spans[net] = (0.0, LX0)
            for net in ("code1", "code3"):
                spans[net] = (0.0, gv_x[net] + MN_W + 0.05)
        else:
            for j in range(4 * r - 3, 4 * r + 1):
                for nm in ("t%d" % j, "tn%d" % j):
                    spans[nm] = (ch_x[nm] - 0.05, LX0)
        track_y, top, ivals = draw_logic_row(d, slots, LX0, y0, spans)
        for net in gv_x:
            if net in track_y:
                g_track[net].append(track_y[net])
        if r == 0:
            for k in range(4):
                net = "code%d" % k
                ty = track_y[net]
                pins[net] = (M3[0], M3[1], pya.DBox(0.0, ty, 0.6, ty + MN_W))
        else:
            for j in range(4 * r - 3, 4 * r + 1):
                for nm in ("t%d" % j, "tn%d" % j):
                    out_track[nm] = track_y[nm]
        row_tops.append(top)
        y0 = top + 0.3 + 0.72 + 0.2
    logic_top = row_tops[-1]

    # ---- array rows
    Y_A = logic_top + 4.0            # bottom dummy row's slice origin (its rail from -3.55)
    row_y = {-5: Y_A}
    row_y[-4] = Y_A + DUMMY_ROW_GAP
    for yy in range(-3, 5):
        row_y[yy] = row_y[-4] + (yy + 4) * ROW_PITCH
    row_y[5] = row_y[4] + DUMMY_ROW_GAP
    # rows' units and gate lines
    ch_top = {}
    rail_x1 = X_A - 0.9
    ring_l = (X_A - 0.9, X_A - 0.6)          # left side of the tie ring
    ring_r = (x_arr_end + 0.4, x_arr_end + 0.7)  # right side
    rail_x2 = X_VSS + VSS_VERT_W
    for yy in range(-5, 6):
        oy = row_y[yy]
        units = []
        if -4 <= yy <= 4:
            for x in range(-8, 9):
                v = slots_map[(x, yy)]
                if isinstance(v, int) and v not in units:
                    units.append(v)
        units.sort()
        line_y = {}
        for i, u in enumerate(units):
            line_y["t%d" % u] = TRACK0_Y + (2 * i) * TRACK_PITCH
            line_y["tn%d" % u] = TRACK0_Y + (2 * i + 1) * TRACK_PITCH
        if line_y and max(line_y.values()) + MN_W + 0.25 > ROW_PITCH + NB_Y - NB_LINE_W / 2:
            raise ValueError("row %d: %d gate lines do not fit in ROW_PITCH" % (yy, len(line_y)))
        last_x = {}
        for c in range(-9, 10):
            ox = col_x[c]
            if abs(yy) == 5 or abs(c) == 9:
                v = "."
            else:
                v = slots_map[(c, yy)]
            if v == ".":
                draw_slice(d, ox, oy, "dummy")
            elif v == "D":
                draw_slice(d, ox, oy, "diode")
            else:
                draw_slice(d, ox, oy, "unit", line_y["t%d" % v], line_y["tn%d" % v])
                last_x[v] = ox
        # vss rail with its substrate tie strip, across the row to the vss vertical
        d.ptap_strip(rail_x1, ring_r[1], oy + RAIL_Y1, oy + RAIL_Y2)
        d.rect(M1, rail_x1, oy + RAIL_Y1, rail_x2, oy + RAIL_Y2)
        for dy in (-0.205, 0.205):
            d.via_row(VIA1, X_VSS + 0.1, X_VSS + VSS_VERT_W - 0.1, oy + (RAIL_Y1 + RAIL_Y2) / 2 + dy)
        if abs(yy) == 5:
            continue
        # nb, bus A, bus B lines (Metal3) to their verticals
        d.rect(M3, X_A - 0.2, oy + NB_Y - NB_LINE_W / 2, X_NB + NB_VERT_W, oy + NB_Y + NB_LINE_W / 2)
        d.via_row(VIA2, X_NB + 0.1, X_NB + NB_VERT_W - 0.1, oy + NB_Y)
        # bus A runs on over the bus B vertical, so that both lines have the same length
        # and the same crossings
        d.rect(M3, X_A - 0.2, oy + BA_Y1, X_BB + BUS_VERT_W, oy + BA_Y1 + BUS_LINE_W)
        d.via_row(VIA2, X_BA + 0.1, X_BA + BUS_VERT_W - 0.1, oy + BA_Y1 + BUS_LINE_W / 2)
        d.rect(M3, X_A - 0.2, oy + BB_Y1, X_BB + BUS_VERT_W, oy + BB_Y1 + BUS_LINE_W)
        d.via_row(VIA2, X_BB + 0.1, X_BB + BUS_VERT_W - 0.1, oy + BB_Y1 + BUS_LINE_W / 2)
        # vss shields on both sides of the pair, on to the shield and vss verticals
        for y1 in (SH1_Y1, SH2_Y1):
            d.rect(M3, X_A - 0.2, oy + y1, X_VSS + VSS_VERT_W, oy + y1 + MN_W)
            d.via_row(VIA2, X_SH + 0.1, X_SH + SH_VERT_W - 0.1, oy + y1 + MN_W / 2)
        # gate lines from the channel to the unit's last slice in the row
        for u in units:
            for nm in ("t%d" % u, "tn%d" % u):
                ty = oy + line_y[nm]
                d.rect(M3, ch_x[nm] - 0.05, ty, last_x[u] + 2.0, ty + MN_W)
                d.via(VIA2, ch_x[nm] + MN_W / 2, ty + MN_W / 2)
                ch_top[nm] = max(ch_top.get(nm, -1e9), ty)
    # tie ring: the rails of the two dummy rows (bottom, top) and two vertical strips at
    # the array's sides join the rows' tie strips into one ring at vss around the array
    skip = [(row_y[k] + RAIL_Y1, row_y[k] + RAIL_Y2) for k in row_y]
    for x1, x2 in (ring_l, ring_r):
        ptap_column(d, x1, x2, row_y[-5] + RAIL_Y1, row_y[5] + RAIL_Y2, skip)

    # channel verticals: from the logic output track to the highest row line
    for nm, x in ch_x.items():
        lo = out_track[nm]
        d.via(VIA2, x + MN_W / 2, lo + MN_W / 2)
        d.rect(M2, x, lo - 0.05, x + MN_W, ch_top[nm] + MN_W + 0.05)

    # ---- logic global verticals (Metal2), joining the logic rows' tracks
    y_top_arr = row_y[5] + 1.0
    Y_TOP = y_top_arr + 2.0
    for net, x in gv_x.items():
        ys = g_track[net]
        w = gv_w[net]
        hi = max(ys) + MN_W + 0.05
        if net in ("vdd", "vss"):
            hi = Y_TOP
        d.rect(M2, x, min(ys) - 0.05, x + w, hi)
        for ty in ys:
            d.via_row(VIA2, x + 0.005, x + w - 0.005, ty + MN_W / 2) if w > 0.5 else \
                d.via(VIA2, x + w / 2, ty + MN_W / 2)

    # ---- right verticals to the top edge
    y_bot = row_y[-5] + RAIL_Y1
    d.rect(M2, X_NB, row_y[-4] + NB_Y - 0.5, X_NB + NB_VERT_W, Y_TOP)
    d.rect(M2, X_SH, row_y[-4] + SH1_Y1 - 0.2, X_SH + SH_VERT_W, Y_TOP)
    d.rect(M2, X_BA, row_y[-4] + BA_Y1 - 0.2, X_BA + BUS_VERT_W, Y_TOP)
    d.rect(M2, X_BB, row_y[-4] + BB_Y1 - 0.2, X_BB + BUS_VERT_W, Y_TOP)
    d.rect(M2, X_VSS, y_bot, X_VSS + VSS_VERT_W, Y_TOP)
    # a Metal3 strap on the vss vertical (every Metal3 line that meets it is vss: the
    # shields and the logic's join bar), Via2 in a grid between them
    d.rect(M3, X_VSS, y_bot, X_VSS + VSS_VERT_W, Y_TOP)
    vy = y_bot + 0.3
    while vy < Y_TOP - 0.3:
        d.via_row(VIA2, X_VSS + 0.1, X_VSS + VSS_VERT_W - 0.1, vy)
        vy += 2 * (VIA + VN_SPACE)
    # logic vss joins the array's vss vertical on Metal3 near the top
    yj = y_top_arr + 0.3
    d.rect(M3, X_VSS, yj, X_LVSS + 1.0, yj + 1.0)
    d.via_row(VIA2, X_LVSS + 0.1, X_LVSS + 0.9, yj + 0.5)

    # ---- bias capacitor cap_cmim 10u x 10u on ibias
    YC = row_y[0] - 5.0
    d.pcell("cmim", {"w": "10u", "l": "10u"}, XC, YC)
    # ibias: TopMetal1 plate extended left to a TopVia1 landing on a Metal5 island
    d.rect(TOPMETAL1, XC - 5.2, YC + 3.0, XC + 1.0, YC + 7.0)
    isl = (XC - 5.0, YC + 3.2, XC - 1.6, YC + 6.8)     # 1.0 from the plate's Metal5
    d.rect(M5, *isl)
    # 3 x 3 TopVia1 at TV1.a + TV1.b pitch around (XC - 3.36, YC + 5.0): 0.7 inside the
    # island (TV1.c 0.10) and 0.79 inside the TopMetal1 strap (TV1.d 0.42)
    tv_pitch = TV1 + TV1_SPACE
    for i in (-1, 0, 1):
        for j in (-1, 0, 1):
            d.sq(TOPVIA1, XC - 3.36 + i * tv_pitch, YC + 5.0 + j * tv_pitch, TV1)
    assert XC - 3.36 - tv_pitch - TV1 / 2 - isl[0] >= TV1_M5_ENC
    assert XC - 3.36 - tv_pitch - TV1 / 2 - (XC - 5.2) >= TV1_TM1_ENC
    # Via4 3 x 3 (Vn.a, Vn.b) in the island's lower left, down to a Metal4 copy of it
    d.rect(M4, isl[0], isl[1], isl[2], isl[3])
    for i in range(3):
        for j in range(3):
            d.sq(VIA4, isl[0] + 0.4 + i * (VIA + VN_SPACE), isl[1] + 0.4 + j * (VIA + VN_SPACE), VIA)
    # Metal4 from the island to the nb vertical, down by Via3 / Via2 at a free spot
    yb = row_y[0] + 1.3       # above the centre row's lines at the nb vertical
    d.rect(M4, X_NB, yb - 0.2, isl[0] + 0.6, yb + 0.6)
    d.rect(M4, isl[0], yb - 0.2, isl[0] + 0.6, isl[3])
    d.rect(M3, X_NB, yb - 0.2, X_NB + NB_VERT_W, yb + 0.6)
    d.via_row(VIA3, X_NB + 0.1, X_NB + NB_VERT_W - 0.1, yb + 0.2)
    d.via_row(VIA2, X_NB + 0.1, X_NB + NB_VERT_W - 0.1, yb + 0.2)
    # vss: a Metal5 tab from the bottom plate, Via4 to Metal4, to the logic vss vertical
    d.rect(M5, XC + 3.0, YC - 3.0, XC + 7.0, YC)
    d.rect(M4, XC + 3.0, YC - 3.0, XC + 7.0, YC - 1.5)
    d.via_row(VIA4, XC + 3.1, XC + 6.9, YC - 2.25)
    yv = YC - 2.6
    d.rect(M4, XC + 3.0, yv - 0.4, X_LVSS + 1.0, yv + 0.4)
    d.rect(M3, X_LVSS, yv - 0.4, X_LVSS + 1.0, yv + 0.4)
    d.via_row(VIA3, X_LVSS + 0.1, X_LVSS + 0.9, yv)
    d.via_row(VIA2, X_LVSS + 0.1, X_LVSS + 0.9, yv)

    # ---- pins at the top edge
    ph = 1.0
    pins["ibias"] = (M2[0], M2[1], pya.DBox(X_NB, Y_TOP - ph, X_NB + NB_VERT_W, Y_TOP))
    pins["busa"] = (M2[0], M2[1], pya.DBox(X_BA, Y_TOP - ph, X_BA + BUS_VERT_W, Y_TOP))
    pins["busb"] = (M2[0], M2[1], pya.DBox(X_BB, Y_TOP - ph, X_BB + BUS_VERT_W, Y_TOP))
    pins["vss"] = (M2[0], M2[1], pya.DBox(X_VSS, Y_TOP - ph, X_VSS + VSS_VERT_W, Y_TOP))
    pins["vdd"] = (M2[0], M2[1], pya.DBox(X_LVDD, Y_TOP - ph, X_LVDD + VDD_VERT_W, Y_TOP))
    if labels:
        for name, (ln, dt, box) in pins.items():
            d.rect((ln, 2), box.left, box.bottom, box.right, box.top)
            t = pya.DText(name, pya.DTrans(box.center().x, box.center().y))
            cell.shapes(d.li((ln, 25))).insert(t)
    return cell, pins


def main():
    ly = pya.Layout()
    ly.dbu = 0.001
    cell, pins = draw(ly, pi_common.library(), labels=True)
    pi_common.write_gds(ly, cell, "phase_interp_dac")
    for name, (ln, dt, box) in sorted(pins.items()):
        print("pin %-6s %d/%d %s" % (name, ln, dt, box))


if __name__ == "__main__":
    main()
