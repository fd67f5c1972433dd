# pi_dac.py: layout of phase_interp_dac (cells/phase_interp.spice), the interpolator's
# 16-unit current DAC with its bias diode, bias capacitor and code logic, drawn from the
# kit's PCells (library SG13_dev) and plain shapes.
#
# Usage:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -t -r layout/pi_dac.py
#     writes build/gds/phase_interp_dac.gds (with port labels)
#   as a module: cell, pins = draw(ly, lib, labels=True, anchors=None)
#     pins = {port: (layer, datatype, pya.DBox in um)}: where each port's metal is;
#     anchors, a dict if given, gets the places where the level above ties its substrate
#     ring to vss (the logic's vss rail, the Metal3 at the capacitor's vss tab).
#
# Floorplan (origin at the lower left, all in um; x to the right, y up; the figures are
# those of this version, 112.8 x 97.0)
#
#   y 97.0   +---------------------------------------------------------------+
#            |          pins at the top edge (Metal2): ibias busa busb vss   vdd
#            | ch |  dummy row                          |nb|s| A | B |vss |  |
#            | a  |  9 rows x 17 columns of slices and  |  |h|   |   |    | cap_cmim
#            | n  |  a dummy column each side; the 8    |  |i|   |   |    | 10x10
#            | n  |  diode fingers in the centre of the |  |e|   |   |    | on ibias
#            | e  |  centre row; a p+ tie ring around   |  |l|   |   |    |  | vss vdd
#            | l  |  dummy row                          |  |d|   |   |    |  | (logic)
#            |    +--------------------------------------------------------+  |  |
#            |    |  one row of code logic: 4 thermometer gates, 16 units      |  |
#   y = 0    +---------------------------------------------------------------+
#            code0..code3 enter at x = 0 on Metal3, over the logic row
#
#   x: channel 1.0..15.2, array 16.0..78.1 (with its tie ring), nb / vss shield / busa /
#   busb / vss verticals 78.4..92.8, cap 98.6..108.6 (MIM), logic vss and vdd verticals
#   110.2..112.8; the logic row runs from 17.5 to 85.9 under the array, its vss and vdd
#   rails on to the logic's verticals. y: the logic row's base (its vss rail) at 5.35, the
#   array's bottom dummy row from 12.2.
#   The channel at the left holds one Metal2 vertical for each unit's T and TN (32): the
#   unit logic's outputs reach it on Metal4 tracks (13 above the logic's input tracks, 19
#   below them),
#   the slices' gate lines leave it on Metal3 to the right, so the logic sits at the
#   array's lower edge, away from the core above. The right verticals (Metal2) collect the
#   rows' nb, bus A, bus B lines (Metal3) and the vss rails (Metal1) and run to the top
#   edge, where the core takes busa, busb and ibias; bus A and bus B run there as a pair,
#   side by side, 3.0 um each, between a vss shield vertical and the vss vertical, so that
#   each has vss on one side and the other bus on the other, as in the rows. The vss
#   vertical carries a Metal3 strap.
#   vdd (the logic's only supply) enters at the top right and runs down the logic's own
#   vertical; the logic's vss vertical joins the array's vss vertical by a Metal3 bar
#   under the top edge.
#
# Static drops of this drawing, extracted layout (Magic's resistance extraction, run once on
# 2026-12-21: `signoff extract CONFIG phase_interp_dac` on a scratch configuration with
# parasitics = "rc", its resistors solved as a network; the record "phase_interp layout:
# one drawing helper, the code logic drawn by hand, supplies, rings and shields", section
# "Resistance extraction of the DAC (once, scratch)", has the commands and the table):
# with every slice on (128 source fingers and the 8 diode fingers at 12.5 uA each, 1.7 mA
# into vss)
#   vss    the farthest source finger 1.17 mV above the vss pin; the diode fingers' mean
#          1.17 mV; each unit's mean source within 0.007 mV of the diode's (the common
#          centroid takes out the gradient; the vss vertical's and rails' widths below)
#   busa   128 slices on bus A: the farthest switch 4.00 mV below the busa pin
#   busb   the same on bus B (code 0 puts all 16 units there): 4.00 mV
#   ibias  the diode's 100 uA from the ibias pin: 1.83 mV to the diode's drains; the
#          source fingers' gates (no current) sit 1.06 to 1.30 mV above the diode's mean
#          gate by unit, so every unit's Vgs is that much above the diode's: at gm/Id
#          5.1 /V (typ; 4.1 at slow, 5.9 at fast, one finger at 12.5 uA in ngspice) about
#          0.6 % more current in every unit, and 0.12 % between the units (0.24 mV)
# A drop on a bus moves no current (the buses feed cascode sources in the core).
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
# Code logic: one row of static CMOS drawn by hand from PCells (the "code logic" section
#   below gives its heights, cells and tracks): the thermometer's four gates and their
#   inverters at the left, nearest the code inputs, then the 16 units (an AOI21 and its
#   inverter each) in order, at fixed x offsets; vss and vdd rails over p+ and n+ ties
#   along the row; each input on a named Metal3 track over the PMOS, each unit output on a
#   named Metal4 track into the channel.
#
# Bias capacitor: cap_cmim 10u x 10u on ibias (top plate TopMetal1 = ibias, bottom plate
#   Metal5 = vss), right of the verticals at the height of the array's centre. ibias
#   reaches it on Metal4 from the nb vertical (through a TopVia1 landing on a Metal5
#   island beside the plate), vss on Metal4 from the logic's vss vertical (through a
#   Metal5 tab of the bottom plate).
#
# Ports: busa busb ibias vss vdd on Metal2 at the top edge; code0..code3 on Metal3 at the
#   left edge (x = 0). draw() returns their boxes; the script prints them.

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pi_common  # noqa: E402

# ---------------------------------------------------------------- layers (layer, datatype)
# pi_common's (a port's pin box goes on the metal's datatype 2, its label on datatype 25)
from pi_common import ACTIV, GATPOLY, CONT, PSD, NWELL, METAL  # noqa: E402
M1, M2, M3, M4, M5, TOPMETAL1 = (METAL[n] for n in range(1, 7))

# ---------------------------------------------------------------- rule figures used (um)
# (the contact and via arrays take theirs from pi_common, which names the rules)
CNT = pi_common.CNT                 # Cnt.a contact size
TV1_M5_ENC = 0.10   # TV1.c
TV1_TM1_ENC = 0.42  # TV1.d
MN_W = 0.20         # Mn.a Metal2..5 width (tracks, stubs)
TRACK_PITCH = 0.45  # Mn.a 0.20 + a space of 0.25 (Mn.b 0.21; Mn.e 0.24 next to wide lines)
STUB_MIN_LEN = 0.75  # Mn.d area 0.144 um2 at 0.20 um width

# ---------------------------------------------------------------- array geometry (um)
SLICE_PITCH_X = 3.2   # slice from -0.45 (bus A pad) to 2.46 (bus B pad) + M1.b 0.18, rounded up
ROW_PITCH = 8.6       # 12th gate line's top at 5.75 + Mn.e 0.24 (rounded to 0.30) to the next row's
                      # nb line at -2.55
DUMMY_ROW_GAP = 4.8   # a dummy row carries no lines: its rail (bottom at -3.55) 0.18 (M1.b, rounded
                      # up) above the top of the row below (+1.00)
BUS_LINE_W = 0.5      # per-row bus A/B line: at most 17 x 12.5 uA = 0.21 mA in a row
NB_LINE_W = 0.5
# right verticals (Metal2): bus A and bus B carry up to 1.6 mA each (128 x 12.5 uA) and vss
# returns it. 3.0 um of Metal2 keeps the current at 0.53 mA per um of width (the kit's
# 2 mA/um); the extracted drop along a bus is 4.0 mV at 1.6 mA (header), and a drop on a
# bus vertical moves no current (the bus feeds cascode sources). The vss vertical sets the
# rows' source potentials: 4.0 um of Metal2 with a Metal3 strap of the same width; the
# extraction puts every unit's mean source within 0.007 mV of the diode's (header).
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
# The drawing is pi_common's Drawer (its header gives the rule figures of every contact and
# via array); these few pieces are the DAC's own.
def sq(d, ld, cx, cy, s):
    d.rect(ld, cx - s / 2, cy - s / 2, cx + s / 2, cy + s / 2)


def nmos(d, w, l, x, y):
    d.pcell("nmos", {"w": "%gu" % w, "l": "%gu" % l, "ng": "1"}, x, y)


def pmos(d, w, l, x, y):
    d.pcell("pmos", {"w": "%gu" % w, "l": "%gu" % l, "ng": "1"}, x, y)


def stack_m1_m3(d, cx, cy):
    """Via1 + Via2 at (cx, cy) with a Metal2 landing of 0.38 x 0.38 (Mn.d area)."""
    d.via_at(1, cx, cy)
    sq(d, M2, cx, cy, 0.38)
    d.via_at(2, cx, cy)


def stub(d, x_left, y_a, y_b):
    """A vertical Metal2 stub of width MN_W from y_a to y_b (either order), at least
    STUB_MIN_LEN long (Mn.d), its ends outward onto the 5 nm drawing grid."""
    lo, hi = min(y_a, y_b), max(y_a, y_b)
    if hi - lo < STUB_MIN_LEN:
        mid = (lo + hi) / 2
        lo, hi = mid - STUB_MIN_LEN / 2, mid + STUB_MIN_LEN / 2
    lo, hi = pi_common.snap_out(lo, hi)
    d.rect(M2, x_left, lo, x_left + MN_W, hi)


def ptap_column(d, x1, x2, y1, y2, skip):
    """A vertical p+ tie strip x1..x2 from y1 to y2 (Activ + pSD + Metal1), with contacts
    only outside the y ranges in skip and 0.2 um clear of them (the rails it crosses carry
    their own; Cnt.b)."""
    d.rect(ACTIV, x1, y1, x2, y2)
    d.rect(PSD, x1 - pi_common.PSD_ENC, y1 - pi_common.PSD_ENC, x2 + pi_common.PSD_ENC,
           y2 + pi_common.PSD_ENC)
    d.rect(M1, x1, y1, x2, y2)
    lo = y1 + pi_common.CNT_ENC
    for s_lo, s_hi in sorted(skip) + [(y2 - pi_common.CNT_ENC + 0.2, None)]:
        hi = s_lo - 0.2
        if hi - lo >= CNT:
            d.contacts(x1 + pi_common.CNT_ENC, lo, x2 - pi_common.CNT_ENC, hi)
        if s_hi is not None:
            lo = max(lo, s_hi + 0.2)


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
# vss rail (Metal1) on its p+ tie strip (the same 0.80 of Activ, two rows of contacts, pSD
# 0.03 beyond by pSD.c1). Width: a row's sources return up to 17 x 12.5 uA = 0.21 mA along
# 62 um of rail to the vss vertical at the right; the extracted drops of the whole array
# are in the header. Its top stays at -2.75, 0.30 under the nb gate pad's Metal1 (-2.45;
# M1.b 0.18).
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

    nmos(d, SW_W, SW_L, ox, oy)
    nmos(d, SW_W, SW_L, ox + XSB_X, oy)
    nmos(d, XS_W, XS_L, ox + XS_X, oy + XS_Y)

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
        stack_m1_m3(d, ox + gx, oy + NB_Y)
        # bus A / bus B: Via1 on the pads, stubs to the row's lines
        for sx, y1 in ((BA_STUB_X, BA_Y1), (BB_STUB_X, BB_Y1)):
            cx = sx + MN_W / 2
            d.via_at(1, ox + cx, oy + BUSPAD_VIA_Y)
            stub(d, ox + sx, oy + BUSPAD_VIA_Y + 0.145, oy + y1)
            d.via_at(2, ox + cx, oy + y1 + BUS_LINE_W / 2)
        # T and TN: Via1 on the gate pads, stubs to the unit's gate lines
        for sx, ty in ((T_STUB_X, t_y), (TN_STUB_X, tn_y)):
            cx = sx + MN_W / 2
            d.via_at(1, ox + cx, oy + GATE_VIA_Y)
            top = max(GATE_VIA_Y + 0.145, ty + MN_W + 0.05)
            bot = min(GATE_VIA_Y - 0.145, ty - 0.05)
            stub(d, ox + sx, oy + bot, oy + top)
            d.via_at(2, ox + cx, oy + ty + MN_W / 2)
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
            stack_m1_m3(d, ox + gx, oy + NB_Y)
        else:
            raise ValueError(kind)


# ---------------------------------------------------------------- code logic
# One row of static CMOS gates, drawn by hand like a standard-cell row: the vss rail (Metal1
# over a p+ tie strip) at the bottom, the NMOS above it, a 1.15 um gap where the poly of each
# input column carries its contact pad and the output crosses on Metal1, the PMOS above in
# one n-well, and the vdd rail (Metal1 over an n+ tie) on top. Each gate is one of the four
# cell drawings below (inv_cell, nor2_cell, nand2_cell, aoi21_cell) with its devices, poly
# and Metal1 at fixed offsets; the row places them at the fixed x offsets of THERM_CELLS and
# UNIT_X. Inputs and outputs leave each cell on Metal2 stubs: the inputs up to their named
# Metal3 tracks (M3_TRACK) over the PMOS, the unit outputs t and tn down or up to their
# named Metal4 tracks (OUT_UP, OUT_DOWN), which run left into the channel. Inputs tied to a
# supply take a Metal2 stub to its rail.
#
# Heights in the row (um, from the bottom of the vss rail), and the rule that sets each:
#   vss rail and p+ tie      0.00 .. 0.50
#   NMOS Activ from          0.85   (pSD.j: 0.30 from the tie's pSD at 0.53; Gat.d)
#   NMOS Activ to            1.85   (the 1 um devices; 0.5 um ones end at 1.35)
#   level L, Metal1 jogs     2.03 .. 2.29  (M1.b 0.18 over the NMOS strips' ends)
#   level H, input pads      Metal1 2.47 .. 2.82 (M1.b 0.18 over level L; 0.26 x 0.35 =
#                            0.091 um2, M1.d 0.09), GatPoly 2.495 .. 2.795 and Cont
#                            2.565 .. 2.725 (Cnt.d 0.07)
#   PMOS Activ from          3.00   (M1.b 0.18 over the pads, where a pad lies over a PMOS
#                            strip; NW.d 0.31 + NW.c 0.31 over the NMOS)
#   PMOS Activ to            5.00   (2 um devices; 1 um ones end at 4.00)
#   AOI21 m bar (Metal1)     5.18 .. 5.39
#   vdd rail and n+ tie      5.62 .. 6.12   (M1.e 0.22 to the m bar; pSD.d1 0.03 to the PMOS pSD)
#   n-well                   2.69 .. 6.36   (NW.c 0.31 round the PMOS, NW.e 0.24 round the tie)
# Column pitch in a gate 0.51 (the PCells' shared diffusion); pad x positions are set so
# that every pad's Metal1 stays 0.18 from any Metal1 that crosses level H and its poly 0.18
# from the next column (Gat.b), and every pair of Metal2 stubs in a cell is 0.21 apart.
LG_YN, LG_YP = 0.85, 3.00
LG_VSS, LG_VDD = (0.0, 0.5), (5.62, 6.12)
LG_L = (2.03, 2.29)            # level L: Metal1 jogs; output vias at its centre
LG_H = (2.47, 2.82)            # level H: input pads' Metal1; their vias at its centre
Y_L, Y_H = 2.16, 2.645
LG_MBAR = (5.18, 5.39)
LG_NWELL = (2.69, 6.36)
LG_PSD = (2.70, 4.30)          # a pSD strip joining the PCells' pSD (pSD.b)
# Metal3 input tracks over the PMOS (bottom edge of each 0.20 um track, 0.45 pitch)
M3_TRACK = {"code0": 3.10, "code2": 3.55, "code1": 4.00, "code3": 4.45,
            "g1": 4.90, "g3": 5.35, "l1": 5.80, "l3": 6.25}
# Metal4 output tracks into the channel (centres, 0.41 pitch: M4.a 0.20 + M4.b 0.21). Their
# 0.20 x 0.72 Metal3 landing pads at both ends keep 0.21 from the Metal3 tracks: the upper
# ones from 7.03 up, the lower ones from 2.52 down (below the row, under the vss rail).
OUT_PITCH = 0.41
OUT_UP = ["t1", "tn1", "t2", "tn2", "t3", "tn3", "t4", "tn4", "t5", "tn5", "t6", "tn6", "t7"]
OUT_UP_Y0 = 7.03
OUT_DOWN = ["tn7", "t8", "tn8", "t9", "tn9", "t10", "tn10", "t11", "tn11", "t12", "tn12",
            "t13", "tn13", "t14", "tn14", "t15", "tn15", "t16", "tn16"]
OUT_DOWN_Y0 = 2.52
PAD3_HALF = 0.36               # Metal3 landing pad 0.20 x 0.72 (M3.d 0.144 um2)
# The row's cells: the thermometer gates and their inverters at the left (nearest the code
# inputs), then the 16 units, each an AOI21 and its inverter. x offsets from the row start.
THERM_CELLS = [  # (kind, name, (a, b), x)
    ("nor2", "xg1", ("code3", "code2"), 0.00),
    ("nand2", "xg3", ("code3", "code2"), 2.80),
    ("nor2", "xl1", ("code1", "code0"), 5.40),
    ("nand2", "xl3", ("code1", "code0"), 8.20),
]
THERM_OUT = {"xg1": "g1", "xg3": "g3", "xl1": "l1", "xl3": "l3"}
UNIT_X0, UNIT_PITCH = 11.00, 3.60   # unit j at UNIT_X0 + (j - 1) * UNIT_PITCH
# The row's base in the DAC cell: the lowest Metal4 track's landing 0.13 above y = 0.
LOGIC_Y0 = 5.35
assert abs(LOGIC_Y0 + OUT_DOWN_Y0 - (len(OUT_DOWN) - 1) * OUT_PITCH - PAD3_HALF - 0.13) < 1e-6
# The array's bottom dummy row's origin above the row's base: its rail (from RAIL_Y1 =
# -3.55) 0.49 over the row's n-well (NW.f 0.24), and the first active row (4.8 higher) with
# its lowest Metal2/Metal3 (the nb line's bottom, NB_Y - 0.25) 0.34 over the top of the
# upper output tracks' landings (Mn.b 0.21).
LOGIC_TO_ARRAY = 10.40


def lg_pad(d, x, y0, col_x, pad_x):
    """An input pad at level H: GatPoly from the gate column (col_x .. col_x + 0.13) over
    to the contact at pad_x, the contact, a 0.26 x 0.35 Metal1 pad and its Via1 at
    (pad_x, Y_H). Returns the via's x (absolute)."""
    px = x + pad_x
    d.rect(GATPOLY, min(x + col_x, px - 0.15), y0 + 2.495, max(x + col_x + 0.13, px + 0.15),
           y0 + 2.795)
    d.rect(CONT, px - 0.08, y0 + 2.565, px + 0.08, y0 + 2.725)
    d.rect(M1, px - 0.13, y0 + LG_H[0], px + 0.13, y0 + LG_H[1])
    d.via_at(1, px, y0 + Y_H)
    return px


def lg_col(d, x, y0, col_x, n_top):
    """The poly of one input column across the gap: from the NMOS finger's end (n_top, the
    NMOS Activ's top + 0.18) to the PMOS finger's end (LG_YP - 0.18)."""
    d.rect(GATPOLY, x + col_x, y0 + n_top - 0.01, x + col_x + 0.13, y0 + LG_YP - 0.18 + 0.01)


def lg_down(d, x, y0, sx):
    """A source strip (x + sx .. + 0.16) down to the vss rail."""
    d.m(1, x + sx, y0 + LG_VSS[1] - 0.1, x + sx + 0.16, y0 + LG_YN)


def lg_up(d, x, y0, sx, p_top):
    """A source strip (x + sx .. + 0.16) up from the PMOS's top to the vdd rail."""
    d.m(1, x + sx, y0 + p_top, x + sx + 0.16, y0 + LG_VDD[0] + 0.1)


def inv_cell(d, x, y0):
    """phase_interp_inv: xn (y a vss) w 0.5, xp (y a vdd) w 1. One column (gate 0.34);
    the left strips are the sources, the right ones y, joined straight across the gap.
    Returns the input pad's via x and the output via (x, y) on the crossing at level L."""
    nmos(d, 0.5, 0.13, x, y0 + LG_YN)
    pmos(d, 1.0, 0.13, x, y0 + LG_YP)
    lg_col(d, x, y0, 0.34, LG_YN + 0.5 + 0.18)
    lg_down(d, x, y0, 0.07)
    lg_up(d, x, y0, 0.07, LG_YP + 1.0)
    d.m(1, x + 0.555, y0 + LG_YN + 0.45, x + 0.765, y0 + LG_YP + 0.05)   # y across the gap
    d.via_at(1, x + 0.66, y0 + Y_L)
    a = lg_pad(d, x, y0, 0.34, 0.19)
    return a, (x + 0.66, y0 + Y_L)


def nor2_cell(d, x, y0):
    """phase_interp_nor2 and its inverter. NMOS xna, xnb (0.5 um each): one 2-finger PCell,
    strips vss | a | y | b | vss. PMOS xpa, xpb (2 um each): strips vdd | a | m | b | y.
    y: from the NMOS middle strip up to level L, right to a Metal1 riser outside the
    Activ (x 1.45), and back onto the PMOS right strip above the gap, so that no Metal1
    crosses level H next to the pads (a's pad left of its column, b's right of its own).
    The inverter sits at x + 1.75; y reaches its pad on Metal2 (a bar at level L).
    Returns the pads' via x (a, b) and the inverter's output via."""
    d.pcell("nmos", {"w": "1u", "l": "0.13u", "ng": "2"}, x, y0 + LG_YN)
    d.pcell("pmos", {"w": "4u", "l": "0.13u", "ng": "2"}, x, y0 + LG_YP)
    for cx in (0.34, 0.85):
        lg_col(d, x, y0, cx, LG_YN + 0.5 + 0.18)
    lg_down(d, x, y0, 0.07)
    lg_down(d, x, y0, 1.09)
    lg_up(d, x, y0, 0.07, LG_YP + 2.0)
    d.m(1, x + 0.58, y0 + LG_YN + 0.45, x + 0.74, y0 + LG_L[1])        # y up from the NMOS
    d.m(1, x + 0.58, y0 + LG_L[0], x + 1.61, y0 + LG_L[1])             # level L jog
    d.m(1, x + 1.45, y0 + LG_L[0], x + 1.61, y0 + 3.41)                # riser
    d.m(1, x + 1.09, y0 + 3.15, x + 1.61, y0 + 3.41)                   # onto the PMOS y strip
    a = lg_pad(d, x, y0, 0.34, 0.19)
    b = lg_pad(d, x, y0, 0.85, 1.13)
    d.via_at(1, x + 1.30, y0 + Y_L)
    xi = x + 1.75
    ia, out = inv_cell(d, xi, y0)
    d.m(2, x + 1.155, y0 + Y_L - 0.1, ia + 0.1, y0 + Y_L + 0.1)        # y to the inverter
    d.m(2, ia - 0.1, y0 + Y_L - 0.1, ia + 0.1, y0 + Y_H + 0.145)
    return a, b, out


def nand2_cell(d, x, y0):
    """phase_interp_nand2 and its inverter. NMOS xna, xnb (1 um each): strips y | a | m |
    b | vss. PMOS xpa, xpb (1 um each): strips vdd | a | y | b | vdd. y: from the NMOS
    left strip up to level L, right to the PMOS middle strip's column and up into it (a's
    pad left of its column, b's right of its own). The inverter sits at x + 1.55.
    Returns the pads' via x (a, b) and the inverter's output via."""
    d.pcell("nmos", {"w": "2u", "l": "0.13u", "ng": "2"}, x, y0 + LG_YN)
    d.pcell("pmos", {"w": "2u", "l": "0.13u", "ng": "2"}, x, y0 + LG_YP)
    for cx in (0.34, 0.85):
        lg_col(d, x, y0, cx, LG_YN + 1.0 + 0.18)
    lg_down(d, x, y0, 1.09)
    lg_up(d, x, y0, 0.07, LG_YP + 1.0)
    lg_up(d, x, y0, 1.09, LG_YP + 1.0)
    d.m(1, x + 0.07, y0 + LG_YN + 0.95, x + 0.23, y0 + LG_L[1])        # y up from the NMOS
    d.m(1, x + 0.07, y0 + LG_L[0], x + 0.74, y0 + LG_L[1])             # level L jog
    d.m(1, x + 0.58, y0 + LG_L[0], x + 0.74, y0 + LG_YP + 0.05)        # into the PMOS y strip
    a = lg_pad(d, x, y0, 0.34, 0.19)
    b = lg_pad(d, x, y0, 0.85, 1.08)
    d.via_at(1, x + 0.40, y0 + Y_L)
    xi = x + 1.55
    ia, out = inv_cell(d, xi, y0)
    d.m(2, x + 0.255, y0 + Y_L - 0.1, ia + 0.1, y0 + Y_L + 0.1)
    d.m(2, ia - 0.1, y0 + Y_L - 0.1, ia + 0.1, y0 + Y_H + 0.145)
    return a, b, out


def aoi21_cell(d, x, y0):
    """phase_interp_aoi21 and its inverter (one unit's logic). NMOS xna, xnb (1 um each) in
    one 2-finger PCell, strips y | a | n | b | vss, and xnc (0.5 um) at x + 1.53, strips
    vss | c | y. PMOS xpa, xpb (2 um each), strips m | a | vdd | b | m, and xpc at x + 1.53,
    strips m | c | y. y (the unit's tn): the NMOS left strip up to level L, a jog right over
    the other strips' ends to the xnc/xpc column at x 2.19, and straight up there into xpc's
    y strip. m: the three m strips up over the PMOS's top into one bar; the vdd strip
    between them reaches the rail on Metal2 (a Via1 on the strip, one on the rail). Pads:
    a left of its column, b right of its own, c left of its own (0.205 from the y riser).
    The inverter sits at x + 2.55, its pad joined to tn by a Metal2 bar at level H.
    Returns the pads' via x (a, b, c), tn's via and the inverter's output via (t)."""
    d.pcell("nmos", {"w": "2u", "l": "0.13u", "ng": "2"}, x, y0 + LG_YN)
    nmos(d, 0.5, 0.13, x + 1.53, y0 + LG_YN)
    d.pcell("pmos", {"w": "4u", "l": "0.13u", "ng": "2"}, x, y0 + LG_YP)
    pmos(d, 2.0, 0.13, x + 1.53, y0 + LG_YP)
    for cx in (0.34, 0.85):
        lg_col(d, x, y0, cx, LG_YN + 1.0 + 0.18)
    lg_col(d, x, y0, 1.87, LG_YN + 0.5 + 0.18)
    lg_down(d, x, y0, 1.09)
    lg_down(d, x, y0, 1.60)
    # y
    d.m(1, x + 0.07, y0 + LG_YN + 0.95, x + 0.23, y0 + LG_L[1])
    d.m(1, x + 0.07, y0 + LG_L[0], x + 2.295, y0 + LG_L[1])
    d.m(1, x + 2.11, y0 + LG_YN + 0.45, x + 2.27, y0 + LG_L[1])
    d.m(1, x + 2.085, y0 + LG_L[0], x + 2.295, y0 + LG_YP + 0.05)
    # m
    for sx in (0.07, 1.09, 1.60):
        d.m(1, x + sx, y0 + LG_YP + 1.95, x + sx + 0.16, y0 + LG_MBAR[1])
    d.m(1, x + 0.07, y0 + LG_MBAR[0], x + 1.76, y0 + LG_MBAR[1])
    # vdd: Via1 on the middle PMOS strip, Metal2 up to a Via1 on the rail
    yv = y0 + 4.50
    d.m(1, x + 0.555, yv - 0.145, x + 0.765, yv + 0.145)
    d.via_at(1, x + 0.66, yv)
    yr = y0 + (LG_VDD[0] + LG_VDD[1]) / 2
    d.via_at(1, x + 0.66, yr)
    d.m(2, x + 0.56, yv - 0.145, x + 0.76, yr + 0.145)
    a = lg_pad(d, x, y0, 0.34, 0.19)
    b = lg_pad(d, x, y0, 0.85, 1.15)
    c = lg_pad(d, x, y0, 1.87, 1.75)
    d.via_at(1, x + 2.19, y0 + Y_H)
    tn = (x + 2.19, y0 + Y_H)
    ia, t = inv_cell(d, x + 2.55, y0)
    d.m(2, x + 2.09, y0 + Y_H - 0.1, ia + 0.145, y0 + Y_H + 0.1)       # tn to the inverter
    return (a, b, c), tn, t


def lg_stub(d, x, y_a, y_b):
    """A vertical Metal2 stub 0.20 wide centred on x, from y_a to y_b, 0.145 beyond both
    (the Via1/Via2 endcap, V1.c1 and V2.c1 0.05), and at least STUB_MIN_LEN long (M2.d;
    a short one is lengthened upward)."""
    lo, hi = min(y_a, y_b) - 0.145, max(y_a, y_b) + 0.145
    hi = max(hi, lo + STUB_MIN_LEN)
    d.m(2, x - 0.1, lo, x + 0.1, hi)


def out_landing(d, x, y):
    """Via2, a 0.20 x 0.72 Metal3 pad and Via3 at (x, y): a Metal2 stub's end onto a Metal4
    track."""
    d.via_at(2, x, y)
    d.m(3, x - 0.1, y - PAD3_HALF, x + 0.1, y + PAD3_HALF)
    d.via_at(3, x, y)


def draw_logic(d, x0, y0, ch_x, pins):
    """The code logic row with its row start at x0 and its vss rail's bottom at y0; ch_x
    gives the channel verticals' left edges; the code inputs' port boxes go into pins.
    Draws the cells, the pSD strip, the Metal3 input tracks with their stubs, the supply
    ties and the unit outputs' Metal4 tracks with their landings (the rails, ties and
    n-well are the caller's). Returns ({unit output net: its Metal4 track's centre y},
    the x where the row's last cell's Activ ends)."""
    sinks = {}      # net -> list of (stub x, via y) of the inputs on the net's M3 track
    srcs = {}       # net -> (stub x, via y) where the net's M3 track is driven
    ties = []       # (stub x, rail) of inputs tied to a supply
    outs = {}       # unit output net -> via (x, y)
    cell_xs = []
    for kind, name, (na, nb), cx in THERM_CELLS:
        fn = nor2_cell if kind == "nor2" else nand2_cell
        a, b, out = fn(d, x0 + cx, y0)
        sinks.setdefault(na, []).append(a)
        sinks.setdefault(nb, []).append(b)
        srcs[THERM_OUT[name]] = out
        cell_xs.append(x0 + cx)
    for j in range(1, 17):
        xu = x0 + UNIT_X0 + (j - 1) * UNIT_PITCH
        (a, b, c), tn, t = aoi21_cell(d, xu, y0)
        for px, net in zip((a, b, c), UNIT_INPUTS[j]):
            if net in ("vdd", "vss"):
                ties.append((px, net))
            else:
                sinks.setdefault(net, []).append(px)
        outs["tn%d" % j] = tn
        outs["t%d" % j] = t
        cell_xs.append(xu)
    x_end = x0 + UNIT_X0 + 15 * UNIT_PITCH + 3.36     # the last inverter's Activ

    # the pSD strip over the PMOS (the caller draws the row's n-well with the rails)
    d.rect(PSD, x0 - 0.18, y0 + LG_PSD[0], x_end + 0.18, y0 + LG_PSD[1])

    # Metal3 input tracks: codes from the cell's left edge (x = 0), the thermometer's
    # outputs from their inverters; each to its last input
    for net, yb in M3_TRACK.items():
        xs = [px for px in sinks[net]]
        if net in srcs:
            xs.append(srcs[net][0])
            lo = min(xs) - 0.145
        else:
            lo = 0.0
            pins[net] = (M3[0], M3[1], pya.DBox(0.0, y0 + yb, 0.6, y0 + yb + MN_W))
        d.m(3, lo, y0 + yb, max(xs) + 0.145, y0 + yb + MN_W)
        yc = y0 + yb + MN_W / 2
        for px in sinks[net]:
            lg_stub(d, px, y0 + Y_H, yc)
            d.via_at(2, px, yc)
        if net in srcs:
            sx, sy = srcs[net]
            lg_stub(d, sx, sy, yc)
            d.via_at(2, sx, yc)
    # inputs tied to a supply: a stub to the rail and a Via1 on it
    for px, net in ties:
        rail = LG_VDD if net == "vdd" else LG_VSS
        yr = y0 + (rail[0] + rail[1]) / 2
        lg_stub(d, px, y0 + Y_H, yr)
        d.via_at(1, px, yr)

    # unit outputs: a stub to the named Metal4 track, the track left to the channel
    # vertical, landings at both ends
    track_y = {}
    for k, net in enumerate(OUT_UP):
        track_y[net] = y0 + OUT_UP_Y0 + k * OUT_PITCH
    for k, net in enumerate(OUT_DOWN):
        track_y[net] = y0 + OUT_DOWN_Y0 - k * OUT_PITCH
    if sorted(track_y) != sorted(outs):
        raise ValueError("OUT_UP and OUT_DOWN must name every unit output once")
    for net, (vx, vy) in outs.items():
        ty = track_y[net]
        lg_stub(d, vx, vy, ty)
        out_landing(d, vx, ty)
        cx = ch_x[net] + MN_W / 2
        out_landing(d, cx, ty)
        d.m(4, cx - 0.145, ty - 0.1, vx + 0.145, ty + 0.1)
    return track_y, x_end


# ---------------------------------------------------------------- the cell
def check_logic_clearances():
    """Raise unless the logic row's fixed heights keep the clearances its header states."""
    up_top = OUT_UP_Y0 + (len(OUT_UP) - 1) * OUT_PITCH + PAD3_HALF
    assert LOGIC_TO_ARRAY + RAIL_Y1 - LG_NWELL[1] >= 0.24 + 0.2
    assert LOGIC_TO_ARRAY + DUMMY_ROW_GAP + NB_Y - NB_LINE_W / 2 - up_top >= 0.21
    assert OUT_UP_Y0 - PAD3_HALF - (max(M3_TRACK.values()) + MN_W) >= 0.21
    assert min(M3_TRACK.values()) - (OUT_DOWN_Y0 + PAD3_HALF) >= 0.21


def draw(ly, lib, labels=True, anchors=None):
    slots_map = parse_map()
    check_centroids(slots_map)
    check_logic_clearances()

    cell = ly.create_cell("phase_interp_dac")
    d = pi_common.Drawer(ly, cell, lib)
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

    # ---- the code logic row (bottom)
    LX0 = X_A + 0.6
    # bias capacitor right of the array's verticals (its ibias island and TopMetal1 strap
    # reach 5.2 to the left of the MIM), then the logic's vss and vdd verticals
    XC = X_VSS + VSS_VERT_W + 0.6 + 5.2
    X_LVSS = XC + 10.6 + 1.0
    X_LVDD = X_LVSS + 1.0 + 0.6
    LY0 = LOGIC_Y0
    out_track, x_logic_end = draw_logic(d, LX0, LY0, ch_x, pins)
    # rails: vss over a p+ tie, vdd over an n+ tie in the row's n-well, both on to the
    # logic's own verticals at the right
    d.p_tap(LX0 - 0.5, LY0 + LG_VSS[0], x_logic_end + 0.5, LY0 + LG_VSS[1])
    d.m(1, x_logic_end, LY0 + LG_VSS[0], X_LVSS + 1.0, LY0 + LG_VSS[1])
    d.n_tap(LX0 - 0.5, LY0 + LG_VDD[0], x_logic_end + 0.5, LY0 + LG_VDD[1])
    d.m(1, x_logic_end, LY0 + LG_VDD[0], X_LVDD + 1.0, LY0 + LG_VDD[1])
    d.rect(NWELL, LX0 - 0.74, LY0 + LG_NWELL[0], x_logic_end + 0.74, LY0 + LG_NWELL[1])

    # ---- array rows
    Y_A = LY0 + LOGIC_TO_ARRAY       # bottom dummy row's slice origin (its rail from -3.55)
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
        d.p_tap(rail_x1, oy + RAIL_Y1, ring_r[1], oy + RAIL_Y2)
        d.rect(M1, rail_x1, oy + RAIL_Y1, rail_x2, oy + RAIL_Y2)
        for dy in (-0.205, 0.205):
            d.via_row(1, X_VSS + 0.1, X_VSS + VSS_VERT_W - 0.1, oy + (RAIL_Y1 + RAIL_Y2) / 2 + dy)
        if abs(yy) == 5:
            continue
        # nb, bus A, bus B lines (Metal3) to their verticals
        d.rect(M3, X_A - 0.2, oy + NB_Y - NB_LINE_W / 2, X_NB + NB_VERT_W, oy + NB_Y + NB_LINE_W / 2)
        d.via_row(2, X_NB + 0.1, X_NB + NB_VERT_W - 0.1, oy + NB_Y)
        # bus A runs on over the bus B vertical, so that both lines have the same length
        # and the same crossings
        d.rect(M3, X_A - 0.2, oy + BA_Y1, X_BB + BUS_VERT_W, oy + BA_Y1 + BUS_LINE_W)
        d.via_row(2, X_BA + 0.1, X_BA + BUS_VERT_W - 0.1, oy + BA_Y1 + BUS_LINE_W / 2)
        d.rect(M3, X_A - 0.2, oy + BB_Y1, X_BB + BUS_VERT_W, oy + BB_Y1 + BUS_LINE_W)
        d.via_row(2, X_BB + 0.1, X_BB + BUS_VERT_W - 0.1, oy + BB_Y1 + BUS_LINE_W / 2)
        # vss shields on both sides of the pair, on to the shield and vss verticals
        for y1 in (SH1_Y1, SH2_Y1):
            d.rect(M3, X_A - 0.2, oy + y1, X_VSS + VSS_VERT_W, oy + y1 + MN_W)
            d.via_row(2, X_SH + 0.1, X_SH + SH_VERT_W - 0.1, oy + y1 + MN_W / 2)
        # gate lines from the channel to the unit's last slice in the row
        for u in units:
            for nm in ("t%d" % u, "tn%d" % u):
                ty = oy + line_y[nm]
                d.rect(M3, ch_x[nm] - 0.05, ty, last_x[u] + 2.0, ty + MN_W)
                d.via_at(2, ch_x[nm] + MN_W / 2, ty + MN_W / 2)
                ch_top[nm] = max(ch_top.get(nm, -1e9), ty)
    # tie ring: the rails of the two dummy rows (bottom, top) and two vertical strips at
    # the array's sides join the rows' tie strips into one ring at vss around the array
    skip = [(row_y[k] + RAIL_Y1, row_y[k] + RAIL_Y2) for k in row_y]
    for x1, x2 in (ring_l, ring_r):
        ptap_column(d, x1, x2, row_y[-5] + RAIL_Y1, row_y[5] + RAIL_Y2, skip)

    # channel verticals: from the unit output's Metal4 landing to the highest row line
    for nm, x in ch_x.items():
        d.rect(M2, x, out_track[nm] - 0.145, x + MN_W, ch_top[nm] + MN_W + 0.05)

    # ---- the logic's vss and vdd verticals (Metal2) from their rails to the top edge
    y_top_arr = row_y[5] + 1.0
    Y_TOP = y_top_arr + 2.0
    for x, rail, w in ((X_LVSS, LG_VSS, 1.0), (X_LVDD, LG_VDD, VDD_VERT_W)):
        d.rect(M2, x, LY0 + rail[0], x + w, Y_TOP)
        d.via(1, x, LY0 + rail[0], x + w, LY0 + rail[1])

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
    d.via(2, X_VSS, y_bot, X_VSS + VSS_VERT_W, Y_TOP)
    # logic vss joins the array's vss vertical on Metal3 near the top
    yj = y_top_arr + 0.3
    d.rect(M3, X_VSS, yj, X_LVSS + 1.0, yj + 1.0)
    d.via_row(2, X_LVSS + 0.1, X_LVSS + 0.9, yj + 0.5)

    # ---- bias capacitor cap_cmim 10u x 10u on ibias
    YC = row_y[0] - 5.0
    d.pcell("cmim", {"w": "10u", "l": "10u"}, XC, YC)
    # ibias: TopMetal1 plate extended left to a TopVia1 landing on a Metal5 island
    d.rect(TOPMETAL1, XC - 5.2, YC + 3.0, XC + 1.0, YC + 7.0)
    isl = (XC - 5.0, YC + 3.2, XC - 1.6, YC + 6.8)     # 1.0 from the plate's Metal5
    d.rect(M5, *isl)
    # 3 x 3 TopVia1 (TV1.a, TV1.b) centred on (XC - 3.36, YC + 5.0): 0.7 inside the island
    # (TV1.c 0.10) and 0.79 inside the TopMetal1 strap (TV1.d 0.42)
    tv = pi_common.VIA_RULE[5]
    span = 3 * tv[0] + 2 * tv[1]
    assert d.cuts(pi_common.VIA[5], XC - 3.36 - span / 2, YC + 5.0 - span / 2,
                  XC - 3.36 + span / 2, YC + 5.0 + span / 2, tv[0], tv[1]) == 9
    assert XC - 3.36 - span / 2 - isl[0] >= TV1_M5_ENC
    assert XC - 3.36 - span / 2 - (XC - 5.2) >= TV1_TM1_ENC
    # Via4 3 x 3 (V4.a, V4.b) in the island's lower left, down to a Metal4 copy of it
    d.rect(M4, isl[0], isl[1], isl[2], isl[3])
    assert d.via(4, isl[0] + 0.255, isl[1] + 0.255, isl[0] + 1.365, isl[1] + 1.365) == 9
    # Metal4 from the island to the nb vertical, down by Via3 / Via2 at a free spot
    yb = row_y[0] + 1.3       # above the centre row's lines at the nb vertical
    d.rect(M4, X_NB, yb - 0.2, isl[0] + 0.6, yb + 0.6)
    d.rect(M4, isl[0], yb - 0.2, isl[0] + 0.6, isl[3])
    d.rect(M3, X_NB, yb - 0.2, X_NB + NB_VERT_W, yb + 0.6)
    d.via_row(3, X_NB + 0.1, X_NB + NB_VERT_W - 0.1, yb + 0.2)
    d.via_row(2, X_NB + 0.1, X_NB + NB_VERT_W - 0.1, yb + 0.2)
    # vss: a Metal5 tab from the bottom plate, Via4 to Metal4, to the logic vss vertical
    d.rect(M5, XC + 3.0, YC - 3.0, XC + 7.0, YC)
    d.rect(M4, XC + 3.0, YC - 3.0, XC + 7.0, YC - 1.5)
    d.via_row(4, XC + 3.1, XC + 6.9, YC - 2.25)
    yv = YC - 2.6
    d.rect(M4, XC + 3.0, yv - 0.4, X_LVSS + 1.0, yv + 0.4)
    d.rect(M3, X_LVSS, yv - 0.4, X_LVSS + 1.0, yv + 0.4)
    if anchors is not None:
        # where the level above may tie the substrate ring to vss: the logic's vss rail
        # (Metal1; x from, x to, y from, y to) and the Metal3 on the logic's vss vertical
        # at the capacitor's tab (a box)
        anchors["logic_vss_rail"] = (LX0 - 0.5, X_LVSS + 1.0, LY0 + LG_VSS[0], LY0 + LG_VSS[1])
        anchors["cap_vss_m3"] = (X_LVSS, yv - 0.4, X_LVSS + 1.0, yv + 0.4)
    d.via_row(3, X_LVSS + 0.1, X_LVSS + 0.9, yv)
    d.via_row(2, X_LVSS + 0.1, X_LVSS + 0.9, yv)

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
