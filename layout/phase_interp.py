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
#   |  channel: busa, busb, ibias, vdd, vss   |   one Metal4 track each, joined to both
#   |  and code4, code5 to the left edge      |   parts' Metal2/Metal3 stubs by via stacks
#   +----------------------------------------+
#   |  current DAC (pi_dac.py)                |
#   |  code0..code3 enter at the left edge    |
#   +----------------------------------------+
#   a substrate tie ring at vss around the whole block
#
#   - The core sits above the DAC so that the clock inputs and outputs (the fast nets) leave
#     at the top edge, short and away from the DAC's code logic, and the DAC's two currents
#     (DC, up to 1.6 mA) cross the channel once.
#   - The code inputs are CMOS levels that change only when the logic moves the code: they
#     enter at the left edge, the side away from the clock and output nets.
#   - The block's supplies: vcc (the mixer's loads, the replica, the isolation boxes) enters
#     on the core's rail at the top; vdd (code logic, keep-down gates) and vss enter on the
#     channel's tracks, which reach the left edge as well.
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

# ---------------------------------------------------------------- layers (layer, datatype)
ACTIV, PSD, CONT, M1 = (1, 0), (14, 0), (6, 0), (8, 0)
M2, M3, M4 = (10, 0), (30, 0), (50, 0)
VIA = {(M1, M2): (19, 0), (M2, M3): (29, 0), (M3, M4): (49, 0)}
STACK = [M1, M2, M3, M4]

# ---------------------------------------------------------------- named dimensions (um)
VIA_W = 0.19        # Via1..Via3 size (V1.a, V2.a, V3.a)
VIA_S = 0.22        # their spacing (V1.b ..), taken 0.29 centre gap below for margin
VIA_ENC = 0.05      # metal enclosure of a via on every side (the end-of-line rules, Mn.c1)
TRACK_GAP = 0.6     # between two channel tracks on Metal4 (M4.b is 0.21; wide tracks need more)
CHANNEL_MARGIN = 1.0  # channel edge to the nearest track, and to either part
PART_GAP_X = 2.0    # more room at the left edge only, for the code and supply port stubs that leave there
RING_W = 0.8        # substrate tie ring: Activ width (ptap), contacts in one row
RING_GAP = 1.0      # ring to the parts

# Widths of the channel tracks: busa and busb carry up to 1.6 mA each (one of them the whole
# DAC current at codes 0, 16, 32, 48): 2 um of Metal4; the others are bias or CMOS nets.
TRACK_W = {"busa": 2.0, "busb": 2.0, "vdd": 1.0, "ibias": 0.6,
           "code4": 0.4, "code5": 0.4}


class Top:
    def __init__(self, ly, cell):
        self.ly, self.cell = ly, cell

    def li(self, lay):
        return self.ly.layer(lay[0], lay[1])

    def rect(self, lay, x1, y1, x2, y2):
        self.cell.shapes(self.li(lay)).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def vias(self, lo, hi, box):
        """An array of vias from layer lo to hi (adjacent) filling box, with enclosure."""
        v = VIA[(lo, hi)]
        pitch = VIA_W + VIA_S + 0.07
        x1, y1, x2, y2 = box.left + VIA_ENC, box.bottom + VIA_ENC, box.right - VIA_ENC, box.top - VIA_ENC
        nx = max(1, int((x2 - x1 - VIA_W) / pitch) + 1)
        ny = max(1, int((y2 - y1 - VIA_W) / pitch) + 1)
        ox = x1 + (x2 - x1 - (VIA_W + (nx - 1) * pitch)) / 2
        oy = y1 + (y2 - y1 - (VIA_W + (ny - 1) * pitch)) / 2
        for i in range(nx):
            for j in range(ny):
                x, y = ox + i * pitch, oy + j * pitch
                self.rect(v, x, y, x + VIA_W, y + VIA_W)

    def stack(self, lo, hi, box):
        """Metal on every layer from lo to hi over box, with via arrays between."""
        a, b = STACK.index(lo), STACK.index(hi)
        if a > b:
            a, b = b, a
        for k in range(a, b + 1):
            self.rect(STACK[k], box.left, box.bottom, box.right, box.top)
        for k in range(a, b):
            self.vias(STACK[k], STACK[k + 1], box)

    def label(self, name, lay, box):
        """A port: a pin box on the layer's pin datatype inside the metal, and its text."""
        self.rect((lay[0], 2), box.left, box.bottom, box.right, box.top)
        self.cell.shapes(self.li((lay[0], 25))).insert(
            pya.DText(name, pya.DTrans(box.center().x, box.center().y)))

    def ptap_ring(self, box):
        """A p+ substrate tie ring at vss just inside box: Activ + pSD, contacts, Metal1."""
        w = RING_W
        inner = pya.DBox(box.left + w, box.bottom + w, box.right - w, box.top - w)
        for (x1, y1, x2, y2) in ((box.left, box.bottom, box.right, inner.bottom),
                                 (box.left, inner.top, box.right, box.top),
                                 (box.left, inner.bottom, inner.left, inner.top),
                                 (inner.right, inner.bottom, box.right, inner.top)):
            self.rect(ACTIV, x1, y1, x2, y2)
            # pSD over the ring's Activ only (pSD.c: 0.03 enclosure; 0.1 drawn)
            self.rect(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        # Metal1 as one ring 0.08 inside the Activ ring's edges (no notch at the corners, M1.b)
        m1 = pya.Region(pya.DBox(box.left + 0.08, box.bottom + 0.08, box.right - 0.08,
                                 box.top - 0.08).to_itype(self.ly.dbu))
        m1 -= pya.Region(pya.DBox(inner.left - 0.08, inner.bottom - 0.08, inner.right + 0.08,
                                  inner.top + 0.08).to_itype(self.ly.dbu))
        self.cell.shapes(self.li(M1)).insert(m1)
        # contacts (Cont 0.16, Cnt.b 0.18 spacing), one row along each side
        c, pitch = 0.16, 0.40
        for (x1, y1, x2, y2, horiz) in ((box.left, box.bottom, box.right, inner.bottom, True),
                                        (box.left, inner.top, box.right, box.top, True),
                                        (box.left, inner.bottom + 0.3, inner.left, inner.top - 0.3, False),
                                        (inner.right, inner.bottom + 0.3, box.right, inner.top - 0.3, False)):
            if horiz:
                yc = (y1 + y2) / 2
                n = int((x2 - x1 - 0.6) / pitch)
                for i in range(n):
                    x = x1 + 0.3 + i * pitch
                    self.rect(CONT, x, yc - c / 2, x + c, yc + c / 2)
            else:
                xc = (x1 + x2) / 2
                n = int((y2 - y1) / pitch)
                for i in range(n):
                    y = y1 + i * pitch
                    self.rect(CONT, xc - c / 2, y, xc + c / 2, y + c)


def draw(ly, lib, kit):
    core, cpins = pi_core.draw(ly, lib, kit, labels=False)
    dac, dpins = pi_dac.draw(ly, lib, labels=False)
    top = ly.create_cell("phase_interp")
    t = Top(ly, top)
    cb, db = core.dbbox(), dac.dbbox()

    nets_up = ["busa", "busb", "ibias", "vdd"]               # DAC top <-> core bottom
    core_name = {"ibias": "nb"}                               # the core's name of the net
    to_left = ["code4", "code5"]                              # core bottom -> left edge
    tracks = nets_up + to_left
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
        t.stack(ld, M4, pya.DBox(bd.left, ya, bd.right, yb))
        t.stack(lc, M4, pya.DBox(bc.left, ya, bc.right, yb))
    # vss: the DAC's vss stub runs straight up on Metal2 into the core's vss rail (Metal2
    # along the core's bottom edge), under the channel's Metal4 tracks
    (ld, bd) = moved(dpins["vss"], ox_d, oy_d)
    (lc, bc) = moved(cpins["vss"], ox_c, oy_c)
    assert ld == M2 and lc == M2 and bc.left <= bd.left and bd.right <= bc.right
    t.rect(M2, bd.left, bd.bottom, bd.right, bc.top)
    ports["vss"] = (M2, pya.DBox(bc.left, bc.bottom, bc.left + 2.0, bc.top))
    # code4, code5: from the core's bottom stubs to the left edge
    for n in to_left:
        (lc, bc) = moved(cpins[n], ox_c, oy_c)
        ya, yb = track_y[n]
        t.rect(lc, bc.left, ya, bc.right, bc.top)
        t.rect(M4, 0.0, ya, bc.right, yb)
        t.stack(lc, M4, pya.DBox(bc.left, ya, bc.right, yb))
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

    # substrate tie ring at vss around everything, joined on Metal2 to the core's vss rail
    bb = top.dbbox()
    ring = pya.DBox(0.0, 0.0, bb.right + RING_GAP + RING_W, bb.top + RING_GAP + RING_W)
    t.ptap_ring(ring)
    (lc, bc) = moved(cpins["vss"], ox_c, oy_c)
    t.rect(M2, 0.0, bc.bottom, bc.left + 1.0, bc.top)
    t.stack(M1, M2, pya.DBox(0.0, bc.bottom, RING_W, bc.top))
    for n, (lay, box) in ports.items():
        t.label(n, lay, box)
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
