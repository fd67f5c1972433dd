# phase_interp.py: layout of the CML phase interpolator, phase_interp (cells/phase_interp.spice),
# drawn from the kit's device cells. This script places the block's two parts, each drawn by
# its own script beside this one, wires them, labels the block's ports and writes the GDS.
#
#   layout/pi_core.py  phase_interp_core: loads, mixing pairs, cascodes in isolation boxes,
#                      their bias replica, bleeds, keep-downs, bus switches, quadrant decoder
#   layout/pi_dac.py   phase_interp_dac: the 128-slice current DAC, its bias diode and
#                      capacitor, the thermometer and unit logic
#
# Usage (from the project's root):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -t -r layout/phase_interp.py
#       writes build/gds/phase_interp.gds
#   ... -rd png=docs/plots/phase_interp_layout.png
#       also writes that picture of the layout from the GDS just written (make layout-png)
#
# Floorplan (x to the right, y up; um)
#
#        i_p i_n q_p q_n  out_p out_n            (from the clock receivers above; to the
#   +----------------------------------------+    clock driver above)
#   |  vcc rail                               |
#   |  mixer core (pi_core.py)                |
#   |                                         |
#   +----------------------------------------+
#   |  channel: busa, busb, a vss shield,     |   one Metal4 track each, joined to both
#   |  ibias, vdd; code4, code5 to the left   |   parts' Metal2/Metal3 stubs by via stacks;
#   |  edge; the DAC's vss stub (Metal2) up   |   the DAC's vss on Metal2 under them
#   |  into the core's vss rail               |
#   +----------------------------------------+
#   |  current DAC (pi_dac.py)                |
#   |  code0..code3 enter at the left edge    |
#   +----------------------------------------+
#   a substrate tie ring at vss around the whole block, tied to vss at nine places
#
#   - The core sits above the DAC so that the clock inputs and outputs (the fast nets) leave
#     at the top edge, short and away from the DAC's code logic, and the DAC's two currents
#     (DC, up to 1.6 mA) cross the channel once.
#   - The code inputs are CMOS levels that change only when the logic moves the code: they
#     enter at the left edge, the side away from the clock and output nets.
#   - The block's supplies: vcc (the mixer's loads, the replica, the isolation boxes) enters
#     on the core's rail at the top; vdd (code logic, keep-down gates) on the channel's
#     vdd track, which reaches the left edge; vss at the place where the DAC's return (its
#     vss stub) enters the core's vss rail, so that the DAC's 1.6 mA does not run along
#     the core's rail before it meets the block's vss.
#   - busb and ibias would run side by side along the channel (busa does not meet ibias
#     there): a vss shield track between them, grounded at both ends (a Metal2 riser into
#     the core's vss rail at its left end, a via stack on the DAC's vss stub at its right).
#   - Every port is labelled on metal in this cell, the top cell (signoff help drawn).

import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import pi_common  # noqa: E402
import pi_core  # noqa: E402
import pi_dac  # noqa: E402

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# ---------------------------------------------------------------- layers, drawing helper
# pi_common's: its header names the rules of the contact and via arrays drawn here
from pi_common import ACTIV, PSD, METAL, level, Drawer  # noqa: E402
M1, M2, M4 = METAL[1], METAL[2], METAL[4]

# ---------------------------------------------------------------- named dimensions (um)
TRACK_GAP = 0.6     # between two channel tracks on Metal4 (M4.b is 0.21; wide tracks need more)
CHANNEL_MARGIN = 1.0  # channel edge to the nearest track, and to either part
PART_GAP_X = 2.0    # more room at the left edge only, for the code and supply port stubs that leave there
RING_W = 0.8        # substrate tie ring: Activ width (ptap), contacts in two rows
RING_GAP = 1.0      # ring to the parts

# Widths of the channel tracks: busa and busb carry up to 1.6 mA each (one of them the whole
# DAC current at codes 0, 16, 32, 48): 2 um of Metal4; the others are bias or CMOS nets.
TRACK_W = {"busa": 2.0, "busb": 2.0, "vdd": 1.0, "ibias": 0.6,
           "code4": 0.4, "code5": 0.4, "shb": 0.6}


def stack(t, lo, hi, box):
    """Metal on every level from layer lo to layer hi over box, with via arrays between."""
    a, b = sorted((level(lo), level(hi)))
    t.stack(a, b, box.left, box.bottom, box.right, box.top)


def ptap_ring(t, box):
    """A p+ substrate tie ring at vss just inside box: Activ + pSD, contacts, Metal1."""
    w = RING_W
    inner = pya.DBox(box.left + w, box.bottom + w, box.right - w, box.top - w)
    for (x1, y1, x2, y2) in ((box.left, box.bottom, box.right, inner.bottom),
                             (box.left, inner.top, box.right, box.top),
                             (box.left, inner.bottom, inner.left, inner.top),
                             (inner.right, inner.bottom, box.right, inner.top)):
        t.rect(ACTIV, x1, y1, x2, y2)
        # pSD over the ring's Activ only (pSD.c1: 0.03 enclosure; 0.1 drawn)
        t.rect(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    # Metal1 as one ring 0.08 inside the Activ ring's edges (no notch at the corners, M1.b)
    m1 = pya.Region(pya.DBox(box.left + 0.08, box.bottom + 0.08, box.right - 0.08,
                             box.top - 0.08).to_itype(t.ly.dbu))
    m1 -= pya.Region(pya.DBox(inner.left - 0.08, inner.bottom - 0.08, inner.right + 0.08,
                              inner.top + 0.08).to_itype(t.ly.dbu))
    t.cell.shapes(t.li(M1)).insert(m1)
    # contacts in one row along each side (Cnt.c 0.07 inside the Activ), the sides' rows
    # 0.3 um short of the corners so that no two rows meet
    e = 0.32
    for (x1, y1, x2, y2) in ((box.left + e, box.bottom, box.right - e, inner.bottom),
                             (box.left + e, inner.top, box.right - e, box.top),
                             (box.left, inner.bottom + e, inner.left, inner.top - e),
                             (inner.right, inner.bottom + e, box.right, inner.top - e)):
        t.contacts(x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)


def draw(ly, lib, kit):
    core, cpins = pi_core.draw(ly, lib, kit, labels=False)
    danchor = {}
    dac, dpins = pi_dac.draw(ly, lib, labels=False, anchors=danchor)
    top = ly.create_cell("phase_interp")
    t = Drawer(ly, top)
    cb, db = core.dbbox(), dac.dbbox()

    nets_up = ["busa", "busb", "ibias", "vdd"]               # DAC top <-> core bottom
    core_name = {"ibias": "nb"}                               # the core's name of the net
    to_left = ["code4", "code5"]                              # core bottom -> left edge
    # channel tracks bottom up; shb is a vss shield between busb and ibias (without it busb
    # ran beside ibias here and busa did not)
    tracks = ["busa", "busb", "shb", "ibias", "vdd", "code4", "code5"]
    ch_h = 2 * CHANNEL_MARGIN + sum(TRACK_W[n] for n in tracks) + TRACK_GAP * (len(tracks) - 1)

    x0 = RING_W + RING_GAP + PART_GAP_X
    ox_d, oy_d = x0 - db.left, RING_W + RING_GAP - db.bottom
    oy_c = oy_d + db.top + ch_h - cb.bottom
    ox_c = x0 - cb.left
    top.insert(pya.DCellInstArray(dac.cell_index(), pya.DTrans(ox_d, oy_d)))
    top.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans(ox_c, oy_c)))

    def moved(pin, ox, oy):
        lay, box = (pin[0], pin[1]), pin[2]
        return lay, box.moved(pya.DVector(ox, oy))

    y_ch0 = oy_d + db.top            # channel bottom = DAC top edge
    y = y_ch0 + CHANNEL_MARGIN
    track_y = {}
    for n in tracks:
        track_y[n] = (y, y + TRACK_W[n])
        y += TRACK_W[n] + TRACK_GAP

    ports = {}
    # DAC <-> core through the channel: a vertical stub from each part's pin to the net's
    # track, on the pin's own layer, the track on Metal4 between them, via stacks at both ends
    for n in nets_up:
        (ld, bd) = moved(dpins[n], ox_d, oy_d)
        (lc, bc) = moved(cpins[core_name.get(n, n)], ox_c, oy_c)
        ya, yb = track_y[n]
        t.rect(ld, bd.left, bd.bottom, bd.right, yb)
        t.rect(lc, bc.left, ya, bc.right, bc.top)
        xa = min(bd.left, bc.left)
        xb = max(bd.right, bc.right)
        if n in ("vdd", "ibias"):       # these two are ports too: their tracks reach the left edge
            xa = 0.0
            ports[n] = (M4, pya.DBox(0.0, ya, 1.0, yb))
        t.rect(M4, xa, ya, xb, yb)
        stack(t, ld, M4, pya.DBox(bd.left, ya, bd.right, yb))
        stack(t, lc, M4, pya.DBox(bc.left, ya, bc.right, yb))
    # vss: the DAC's vss stub (its array's return) runs straight up on Metal2 into the core's
    # vss rail (Metal2 along the core's bottom edge), under the channel's Metal4 tracks; the
    # port is where it enters the rail, so that the block's vss meets the DAC's return and
    # the core's rail at one place
    (ld, bv) = moved(dpins["vss"], ox_d, oy_d)
    (lc, br) = moved(cpins["vss"], ox_c, oy_c)
    assert ld == M2 and lc == M2 and br.left <= bv.left and bv.right <= br.right
    t.rect(M2, bv.left, bv.bottom, bv.right, br.top)
    ports["vss"] = (M2, pya.DBox(bv.left, br.bottom, bv.right, br.top))
    # the shield track shb: from a Metal2 riser into the core's vss rail, left of the core's
    # busb stub, over the whole run where busb and ibias lie side by side, to a via stack on
    # the DAC's vss stub: grounded at both ends
    (_, bcb) = moved(cpins["busb"], ox_c, oy_c)
    ya, yb = track_y["shb"]
    xr = bcb.left - 1.2
    t.rect(M4, xr, ya, bv.right, yb)
    stack(t, M2, M4, pya.DBox(xr, ya, xr + 0.6, yb))
    t.rect(M2, xr, ya, xr + 0.6, br.bottom + 1.0)
    stack(t, M2, M4, pya.DBox(bv.left, ya, bv.right, yb))
    # code4, code5: from the core's bottom stubs to the left edge
    for n in to_left:
        (lc, bc) = moved(cpins[n], ox_c, oy_c)
        ya, yb = track_y[n]
        t.rect(lc, bc.left, ya, bc.right, bc.top)
        t.rect(M4, 0.0, ya, bc.right, yb)
        stack(t, lc, M4, pya.DBox(bc.left, ya, bc.right, yb))
        ports[n] = (M4, pya.DBox(0.0, ya, 1.0, yb))
    # code0..code3: the DAC's own left-edge stubs, carried to the block's left edge
    for k in range(4):
        n = "code%d" % k
        (ld, bd) = moved(dpins[n], ox_d, oy_d)
        t.rect(ld, 0.0, bd.bottom, bd.right, bd.top)
        ports[n] = (ld, pya.DBox(0.0, bd.bottom, 0.6, bd.top))
    # the core's top-edge ports: the clock inputs, the outputs and vcc
    for n in ("i_p", "i_n", "q_p", "q_n", "out_p", "out_n", "vcc"):
        (lc, bc) = moved(cpins[n], ox_c, oy_c)
        ports[n] = (lc, bc)

    # substrate tie ring at vss around everything, tied to vss at nine places, four on the
    # left side and five on the right: the ends of the core's vss rail (Metal2), the core's
    # left and right vss straps (Metal2, two heights each), the ends of the DAC's logic vss
    # rail (Metal1) and, on the right, the DAC's logic vss vertical at the bias capacitor's
    # vss tab (Metal3)
    bb = top.dbbox()
    ring = pya.DBox(0.0, 0.0, bb.right + RING_GAP + RING_W, bb.top + RING_GAP + RING_W)
    ptap_ring(t, ring)
    rl, rr = (ring.left, ring.left + RING_W), (ring.right - RING_W, ring.right)

    def tie(lay, xa, xb, ya, yb, side):
        """A strap on lay from xa to xb at ya..yb, and a stack down to the ring's side."""
        t.rect(lay, xa, ya, xb, yb)
        sx = rl if side < 0 else rr
        stack(t, M1, lay, pya.DBox(sx[0], ya, sx[1], yb))
    tie(M2, rl[0], br.left + 1.0, br.bottom, br.top, -1)
    tie(M2, br.right - 1.0, rr[1], br.bottom, br.top, 1)
    for yc in (30.0, 52.0):            # the core's left strap (x 0.5 .. 2.5, y 0 .. 61)
        tie(M2, rl[0], ox_c + 2.5, oy_c + yc, oy_c + yc + 1.0, -1)
    for yc in (10.0, 25.0):            # the core's right strap (x W_CELL - 2.2 .. - 0.3, y 0 .. 34)
        tie(M2, ox_c + pi_core.W_CELL - 2.2, rr[1], oy_c + yc, oy_c + yc + 1.0, 1)
    xa, xb, ya, yb = danchor["logic_vss_rail"]
    tie(M1, rl[0], ox_d + xa + 0.5, oy_d + ya, oy_d + yb, -1)
    tie(M1, ox_d + xb - 0.5, rr[1], oy_d + ya, oy_d + yb, 1)
    xa, ya, xb, yb = danchor["cap_vss_m3"]
    tie(pi_common.METAL[3], ox_d + xa, rr[1], oy_d + ya, oy_d + yb, 1)
    for n, (lay, box) in ports.items():
        t.label(n, lay, box.left, box.bottom, box.right, box.top)
    return top


def main():
    ly = pya.Layout()
    ly.dbu = 0.001
    top = draw(ly, pi_common.library(), pi_common.kit_cells())
    path = pi_common.write_gds(ly, top, "phase_interp")
    png = globals().get("png")
    if png:
        view = pya.LayoutView()
        view.load_layout(path, 0)
        view.load_layer_props(LYP)
        view.max_hier()
        view.zoom_fit()
        view.save_image(os.path.join(ROOT, png), 560, 960)
        print("wrote %s" % png)


main()
