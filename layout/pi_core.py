# pi_core.py: the drawn mixer core of the phase interpolator, phase_interp_core of
# cells/phase_interp.spice (IHP SG13G2), built from the kit's device cells (SG13_dev PCells
# and the kit's npn13G2 cell) and drawn wires and labels.
#
#   As a module:  cell, pins = draw(ly, lib, kit, labels=True)
#       ly   the pya.Layout to build in (dbu 0.001 um); the cell "phase_interp_core" is made
#       lib  the SG13_dev library; kit a pya.Layout holding sg13g2_pr.gds (for npn13G2)
#       pins {port: (layer, datatype, pya.DBox in um)}: the metal of each port's stub
#   As a script:  KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#                     klayout -zz -t -r layout/pi_core.py
#       writes build/gds/phase_interp_core.gds (with labels) under the project's root.
#
# Floorplan (x to the right, y up; origin at the lower left; about 102 x 64.5 um)
#
#   y 61.7..64.5  vcc rail on TopMetal1 along the whole top edge; vcc enters here. The two
#                 loads sit under it at the centre line, mirror images of each other.
#   y 54.4..60.9  the clock input lines, Metal4, in the order (bottom up) vss shield, i_p,
#                 i_n, shield, q_p, q_n, shield: mirror-symmetric about the middle shield, so
#                 each clock line has a shield on one side and its complement on the other.
#   y 48.4..53.6  out_n and out_p, Metal4, a parallel pair of equal width and length over
#                 the eight collectors, between two vss shields.
#   y 41.0..48.1  the eight npn13G2 in one row, four pairs in the order +I +Q -I -Q (the
#                 schematic's header, "Floorplan that the sizes assume": I and Q interleaved,
#                 so that I and Q pairs see the same surroundings). Each pair is the mirror
#                 image of itself about its own centre, and the pairs sit at one pitch, so the
#                 row is mirror-symmetric about the centre line x = 34 (between +Q and -I,
#                 the output pair's centre line). Collectors from left to right:
#                 out_n out_p out_n out_p | out_p out_n out_p out_n, also mirror-symmetric.
#                 Substrate-tie strips (p+ at vss) run above and below the row, and an
#                 n-well guard at vcc over the upper strip (y 49.15..49.93) and down
#                 both ends of the row to y 37.5 (npn_guard).
#   y 37.8..39.5  the eight emitter resistors, each under its own npn; each pair's two
#                 resistors join in one tail bar.
#   y 21.0..36.2  the four cascodes (sg13_hv_nmos, 10 gates of 10u/0.45u) in the same order
#                 as their pairs, each under its pair, each in its own isolation box (n-well
#                 ring and buried layer at vcc, p-well tap at the cascode's source); the tail
#                 wire from the resistors to the cascode's drain is one drawn copy for all
#                 four, so the tail wires are equal. Beside them (x 66..98) the bias replica:
#                 its hv finger in its own box, the 36 um rppd from vcc to vg, and the
#                 20 x 20 um cap_cmim from vg to vss.
#   y  9.6..20.6  under each cascode: its keep-down (vertical, left), its bus-A and bus-B
#                 switches (4 x 10u/0.13u each) and its bleed (right); substrate-tie strips
#                 at vss between the columns. On the right the replica's 8-finger diode and
#                 the quadrant decoder (2 inverters, 4 NOR2), at the edge away from the output
#                 pair.
#   y  2.2..7.1   horizontal lines: vdd, s0..s3 and nb on Metal2; busb and busa on Metal4
#                 (2 um wide) over them.
#   y  0.0..1.6   vss rail (Metal1 + Metal2 over a p+ substrate-tie strip); vss and vdd
#                 enter at the bottom edge, with busa, busb, nb, code4 and code5.
#
# Widths for the currents. Current densities are the kit's DC figures of its standard-cell
# technology LEF (LAYER sections, DCCURRENTDENSITY AVERAGE): Metal1 1 mA/um, Metal2..Metal5
# 2 mA/um, TopMetal1 15 mA/um, 0.4 mA per Via1..Via4 cut, 1.4 mA per TopVia1 cut; rppd bodies
# 1.2 mA/um (the kit's PCell technology table, rppdG2 ipspec 1.2e3 A/m, read as a current per
# width), so the 2 um loads and emitter resistors take 2.4 mA. A load, a pair's tail and one
# emitter each carry up to the whole DAC current, 1.6 mA (code 0 puts all 16 units on bus B;
# header "Topology"), and so do bus B and each bus switch (bus A at most 117 fingers,
# 1.46 mA). Each wide path below gives its width, cut count and density.
#
# Supplies and ties. vcc enters on the TopMetal1 rail: the loads and the 36 um rppd reach it
# through Metal1..Metal5 stacks and TopVia1; each isolation box's n-well ring (and so its
# buried layer) through a Metal1..Metal5 stack on the ring (on the row's outer side of each
# cascode box, mirror images about the centre line), a Metal5 bus through the five stacks
# at y 27.6..28.6 and two Metal5 straps from it up to the rail at x = 1 and x = 67; the
# npn row's n-well guard through Metal5 jogs onto the same two straps. vdd and vss enter at
# the bottom edge: vss on the Metal1/Metal2 rail over a p+ tie strip, tied to the substrate
# also by p+ strips between the switch columns (x = 3, 18.5, 34, 49.5, 65), above and below
# the npn row, and joined by a vss strap along the left edge (x 0.5..2.5, from the rail up
# to the clock shields), its mirror image at x 65.5..67.5 (from the npn row's lower tie
# strip up), so that every clock shield reaches vss at both ends, and a strap along the
# right edge (the cap's bottom plate).
#
# Symmetry. About x = 34, from the cascode boxes to the output lines (y 21..53.7, x 2.5 to
# 65.5) every drawn layer is the mirror image of itself but the Metal3 vg line (DC; it runs
# on to the replica), each output line's own Via3 at the loads' drops, and the pin marks
# that the kit's PCells put on their first strips (layers 1/2, 5/2, 8/2); above y 39.9 the
# two vss straps (x 0.5..2.5, 65.5..67.5) with the shields' stacks, and the n-well guard
# with its Metal5 jogs, are mirror images of each other as well. The switch columns are
# translated copies (bus-A switch left, bus-B switch right in each). The clock nets' taps and
# pin stubs are mirror images with the nets exchanged (i_p <-> q_n, i_n <-> q_p); their
# lines sit at heights mirrored about the middle shield (see the clock lines below).
#
# Devices and nets are those of the subcircuit phase_interp_core; names in comments follow
# it (xqip1, xreip1, xcip, ...).

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pi_common  # noqa: E402

# ------------------------------------------------------------------------------------------
# layers (layer, datatype) and the drawing helper: pi_common's (its header gives the rule
# figures of the contact and via arrays, which every cut array here follows)
from pi_common import (ACTIV as L_ACTIV, GATPOLY as L_POLY, PSD as L_PSD,  # noqa: E402
                       NWELL as L_NWELL, METAL, PIN_DT, TEXT_DT, Drawer)

# ------------------------------------------------------------------------------------------
# floorplan constants (um)
X0 = 3.0            # left edge of the first pair column (room for the vss strap at x 0.5..2.5)
PITCH = 15.5        # pair column pitch: a cascode box is 12.2 um wide, plus 3.3 um between
                    # boxes for the vcc straps; two npn frames (6.7 um each) fit in it
XC = [X0 + PITCH * k + PITCH / 2 for k in range(4)]   # pair centres, order +I +Q -I -Q
XMID = X0 + 2 * PITCH                                 # the row's centre line (34.0)
NPN_DX = 3.35       # npn centre to pair centre: the two 6.7 um frames abut

Y_S = 9.6           # bottom of the switch row's Activ: its source bars (1 um under it) and
                    # gate bars clear the control lines (top 7.1) by 1.5 um
Y_C = 24.1          # bottom of the cascodes' Activ: the box's outer edge (3.1 um lower) at
                    # 21.0, over the switch row's drain bar (top 20.6); the buried layer
                    # (21.4) 1.06 um from the keep-downs' and bleeds' n+ Activ (NBL.e 1.0)
Y_R = 38.2          # emitter resistors' body bottom: the heads sit between the tail bar
                    # (top 38.12) and the tie strip under the npn row (40.2)
Y_N = 44.33         # npn centre: frame (pSD) bottom at 41.0, 0.3 above the tie strip
Y_RAIL_TOP = 61.7   # TopMetal1 vcc rail 61.7..64.5 (2.8 um; TM1.a 1.64)
Y_TOP = 64.5        # the cell's top edge
W_CELL = 102.0      # the cell's width

LINE_W = 0.4        # Metal2 control lines (vdd, s0..s3, nb)
Y_LINE = {"vdd": 2.4, "s0": 3.3, "s1": 4.2, "s2": 5.1, "s3": 6.0, "nb": 6.9}
BUS = {"busb": (2.2, 4.2), "busa": (5.0, 7.0)}   # Metal4, 2 um: 1.6 mA at 0.8 mA/um
# The output lines: Metal4, 1.2 um (1.6 mA, 1.33 mA/um), 1.6 um apart (a first extraction
# with 0.6 um gave 7.9 fF from out_n to out_p), each with a vss shield 0.75 um off its outer
# side (sh0 under out_n, sh1 over out_p), so that each line has one shield and the other
# line beside it. Each line's taps (collectors 1 3 6 8 for out_n, 2 4 5 7 for out_p) are
# mirror-symmetric about the centre line, and so is each line. (A version in which the two
# lines exchanged tracks at the centre line gave each 1 fF more and the same 0.6 fF
# difference between them, so it was not kept.)
OUT_LO, OUT_HI = (49.6, 50.8), (52.4, 53.6)
OUT = {"out_n": OUT_LO, "out_p": OUT_HI}

CLK_W = 0.5         # clock input lines (base current only)
Y_CLK = {"sh0": 48.6, "sh1": 54.6, "i_p": 55.6, "i_n": 56.6, "sh2": 57.6,
         "q_p": 58.6, "q_n": 59.6, "sh3": 60.6}
# The bases in the row are, left to right, i_p i_n q_p q_n i_p i_n q_p q_n, so the mirror
# image of i_p's taps about the centre line is q_n's, and of i_n's is q_p's. The lines'
# heights (mirror images about the middle shield) and the pins' stubs follow the same
# mapping: i_p <-> q_n, i_n <-> q_p.
X_CLK_PIN = {"i_p": XMID - 15.5, "i_n": XMID - 13.0, "q_p": XMID + 13.0, "q_n": XMID + 15.5}

# per pair column: pair name, the nets of its two npn (left, right), tail, cascode source,
# and its switches: (gate line, bus) for the bus-A switch and the bus-B switch
PAIRS = [
    # +I: xqip1 (c out_n, b i_p), xqip2 (c out_p, b i_n); tail eip; source xip
    dict(name="ip", npn=[("out_n", "i_p"), ("out_p", "i_n")], sw=[("s3", "busa"), ("s0", "busb")]),
    # +Q: xqqp1 (out_n, q_p), xqqp2 (out_p, q_n)
    dict(name="qp", npn=[("out_n", "q_p"), ("out_p", "q_n")], sw=[("s0", "busa"), ("s1", "busb")]),
    # -I: xqin1 (out_p, i_p), xqin2 (out_n, i_n)
    dict(name="in", npn=[("out_p", "i_p"), ("out_n", "i_n")], sw=[("s1", "busa"), ("s2", "busb")]),
    # -Q: xqqn1 (out_p, q_p), xqqn2 (out_n, q_n)
    dict(name="qn", npn=[("out_p", "q_p"), ("out_n", "q_n")], sw=[("s2", "busa"), ("s3", "busb")]),
]


# ------------------------------------------------------------------------------------------
# device-level pieces

def strap_fingers(d, dev, drain_top, source_bot, drain_bar, source_bar, m3=False, half=0.145,
                  strap_half=0.145):
    """Straps the source/drain strips of a multi-finger MOS with Metal2 (and Metal3 if m3).
    Odd strips are drains and run up to drain_top; even strips are sources and run down to
    source_bot. drain_bar and source_bar are (y1, y2) of the joining bars. The kit's 0.16 um
    strips carry 0.16 mA at Metal1's 1 mA/um, less than a finger's share, so each is widened
    to 0.29 um (a 0.19 um Via1 with 0.05 um enclosure, V1.c1) and carries a column of Via1
    (and Via2) to its strap."""
    strips = dev.strips()
    for i, s in enumerate(strips):
        cx = s.center().x
        d.m(1, cx - half, s.bottom, cx + half, s.top)
        d.via(1, cx - half, s.bottom, cx + half, s.top)
        top, bot = (drain_top, s.bottom) if i % 2 else (s.top, source_bot)
        d.m(2, cx - strap_half, bot, cx + strap_half, top)
        if m3:
            d.via(2, cx - half, s.bottom, cx + half, s.top)
            d.m(3, cx - strap_half, bot, cx + strap_half, top)
    drains = [s for i, s in enumerate(strips) if i % 2]
    levels = (2, 3) if m3 else (2,)
    for n in levels:
        d.m(n, drains[0].center().x - strap_half, drain_bar[0],
            drains[-1].center().x + strap_half, drain_bar[1])
        d.m(n, strips[0].center().x - strap_half, source_bar[0],
            strips[-1].center().x + strap_half, source_bar[1])
    return strips


def gate_bar(d, dev, y1, y2, m1_x1=None, m1_x2=None):
    """A GatPoly bar joining all gates of dev over y1..y2 (outside Activ), its contacts and
    a Metal1 bar over them."""
    g = dev.gates()
    x1, x2 = g[0].left, g[-1].right
    d.rect(L_POLY, x1, y1, x2, y2)
    # join the fingers' ends to the bar
    for b in g:
        if y1 > b.top:
            d.rect(L_POLY, b.left, b.top - 0.01, b.right, y1 + 0.01)
        elif y2 < b.bottom:
            d.rect(L_POLY, b.left, y2 - 0.01, b.right, b.bottom + 0.01)
    # contacts in one row at the bar's middle (poly enclosure 0.07 at least, Cnt.d; the
    # bars sit 0.18 um or more off the Activ, so the contacts are 0.28 um or more from it,
    # Cnt.e 0.14); Metal1 0.26 um high over them (0.05 endcap, M1.c1)
    cy = (y1 + y2) / 2
    n = d.contacts(x1 + 0.07, cy - 0.08, x2 - 0.07, cy + 0.08)
    d.m(1, m1_x1 if m1_x1 is not None else x1 + 0.02, cy - 0.13,
        m1_x2 if m1_x2 is not None else x2 - 0.02, cy + 0.13)
    return n


def p_tap(d, x1, y1, x2, y2, m1=True):
    """A p+ substrate or p-well tie (pi_common's), its pSD 0.1 um beyond the Activ (pSD.c1
    asks 0.03)."""
    d.p_tap(x1, y1, x2, y2, psd=0.1, m1=m1)


def cascode(d, ox, oy, ng, box_side):
    """An sg13_hv_nmos of ng gates of 10u/0.45u with its Activ's lower left at (ox, oy), in
    its own isolation box, p-well tap at the source. Returns the places the wiring needs.
      box hole (the isolated p-well): x ox-0.75 .. ox+Wd+0.75, y oy-2.05 .. oy+11.0; the
      0.75 um margins keep the Activ 1.4 um inside the buried layer's edge (nmosi.b, 1.24)
      and 0.75 um from the ring's n-well (nmosi.c, 0.39).
      tap: p+ strip 0.5 um high under the device, 0.33 um below its ThickGateOx.
      gate: poly bar over the top ends of the fingers and a Metal1 bar (the caller adds
      the pad onto the vg line)."""
    dev = d.pcell("nmosHV", {"w": "%gu" % (10 * ng), "l": "0.45u", "ng": str(ng)}, ox, oy)
    act = dev.boxes(L_ACTIV)[0]
    wd = act.width()
    hole = pya.DBox(ox - 0.75, oy - 2.05, ox + wd + 0.75, oy + 11.0)
    d.pcell("isolbox", {"w": "%gu" % round(hole.height() + 2.1, 3),
                        "l": "%gu" % round(hole.width() + 2.1, 3), "cont_ring": "t"},
            hole.left, hole.bottom)
    # p-well tap, wired to the source strips (even strips) on Metal1
    p_tap(d, ox, oy - 1.35, ox + wd, oy - 0.85)
    strips = dev.strips()
    for i, s in enumerate(strips):
        if i % 2 == 0:
            cx = s.center().x
            d.m(1, cx - 0.145, oy - 1.0, cx + 0.145, s.top)
    # ring at vcc: a Metal1..Metal5 stack on the ring's Metal1 (0.28 wide, 0.40..0.68 um
    # outside the hole), 0.34 um wide (one cut a level) and 2 um high
    if box_side < 0:
        rx = hole.left - 0.54
    else:
        rx = hole.right + 0.54
    ring = pya.DBox(rx - 0.17, oy + 3.0, rx + 0.17, oy + 5.0)
    d.stack(1, 5, ring.left, ring.bottom, ring.right, ring.top)
    return dev, hole, ring, strips


def npn_extras(d, t, base_y_top):
    """Wiring drawn over one npn13G2 (in its own coordinates, transformed by t; the kit
    cell's base bar is Metal1 y -1.26..-1.02, its collector bar Metal1 y 1.01..1.25, its
    emitter a Metal2 pad x -0.925..0.925, y -0.785..0.77): the base bar's extension toward
    the pair's centre (+x here) with its stub up to the clock line, and the collector's via
    stack. Returns the base stub's x, the collector's x and the collector's Metal1 pad."""
    def rect(ld, x1, y1, x2, y2):
        b = pya.DBox(x1, y1, x2, y2).transformed(t)
        d.rect(ld, b.left, b.bottom, b.right, b.top)
        return b
    # base: Metal1 extension of the kit's bar and a 0.8 x 0.48 um pad for 2 Via1; its Metal2
    # 0.52 um from the emitter's Metal2 (M2.b 0.21); a 0.6 um Metal3 stub up to the line
    rect(METAL[1], 0.9, -1.26, 2.3, -1.02)
    pad = rect(METAL[1], 1.5, -1.5, 2.3, -1.02)
    d.via(1, pad.left, pad.bottom, pad.right, pad.top)
    d.m(2, pad.left, pad.bottom, pad.right, pad.top)
    base_x = (pad.left + pad.right) / 2
    d.m(3, base_x - 0.3, pad.bottom, base_x + 0.3, base_y_top)
    d.via(2, base_x - 0.3, pad.bottom, base_x + 0.3, pad.top)
    # collector: Metal1 from the kit's bar (y 1.01..1.25) up to 2.3, then 12 Via1, Metal2,
    # 9 Via2 and a 1.4 um Metal3 stub (1.6 mA: 0.4 mA a cut, 2 mA/um). The Metal2 starts at
    # 1.06, 0.29 um above the emitter's Metal2 pad (M2.e 0.24).
    cpad = rect(METAL[1], -0.925, 1.01, 0.925, 2.3)
    d.via(1, cpad.left, cpad.bottom + 0.05, cpad.right, cpad.top)
    d.m(2, cpad.left, cpad.bottom + 0.05, cpad.right, cpad.top)
    cx = (cpad.left + cpad.right) / 2
    d.via(2, cx - 0.7, cpad.bottom + 0.05, cx + 0.7, cpad.top)
    return base_x, cx, cpad


# ------------------------------------------------------------------------------------------

def draw(ly, lib, kit, labels=True):
    top = ly.create_cell("phase_interp_core")
    d = Drawer(ly, top, lib)
    pins = {}

    npn = ly.cell("npn13G2")
    if npn is None:
        npn = ly.create_cell("npn13G2")
        npn.copy_tree(kit.cell("npn13G2"))

    # ---- vss rail along the bottom edge: p+ tie strip, Metal1 and Metal2 (the vss pin)
    p_tap(d, 0.5, 0.3, W_CELL - 0.5, 1.3)
    d.m(1, 0.0, 0.0, W_CELL, 1.6)
    d.m(2, 0.0, 0.0, W_CELL, 1.6)
    for x in range(1, int(W_CELL) - 1, 4):
        d.via(1, x, 0.2, x + 2.0, 1.4)
    pins["vss"] = (10, 0, pya.DBox(0.0, 0.0, W_CELL, 1.6))
    # left vss strap (Metal1 + Metal2) up to the clock shields, joining the row's tie strips
    d.m(1, 0.5, 0.0, 2.5, 61.0)
    d.m(2, 0.5, 0.0, 2.5, 61.0)
    for y in (40.2, 48.4):
        d.via(1, 0.5, y - 0.3, 2.5, y + 0.8)
    # right vss strap, the left one's mirror image about the centre line from the npn row's
    # lower tie strip up: the clock shields reach vss at both ends
    d.m(1, 2 * XMID - 2.5, 39.9, 2 * XMID - 0.5, 61.0)
    d.m(2, 2 * XMID - 2.5, 39.9, 2 * XMID - 0.5, 61.0)
    for y in (40.2, 48.4):
        d.via(1, 2 * XMID - 2.5, y - 0.3, 2 * XMID - 0.5, y + 0.8)

    # ---- horizontal Metal2 lines under the switch row
    line_x = {"vdd": (4.0, 75.4), "nb": (4.0, 63.0)}
    for name, y in Y_LINE.items():
        x1, x2 = line_x.get(name, (8.0, 98.2))
        d.m(2, x1, y - LINE_W / 2, x2, y + LINE_W / 2)
    # busa and busb: a parallel pair on Metal4 over the control lines, each over all eight
    # switches' source drops (x 8..60), equal in width and length
    for name, (y1, y2) in BUS.items():
        d.m(4, 8.0, y1, 60.0, y2)

    # ---- substrate-tie strips between the columns (vss), y 9..20 (LU.b: every n+ Activ of
    #      the switch row within 20 um of a tie), their Metal1 down to the rail
    for k in range(5):
        bx = X0 + PITCH * k
        p_tap(d, bx - 0.25, 9.0, bx + 0.25, 20.0)
        d.m(1, bx - 0.25, 1.0, bx + 0.25, 20.0)

    vg_line_y = (Y_C + 10.25, Y_C + 10.75)   # the cascodes' gate line, Metal3

    for k, pr in enumerate(PAIRS):
        xc = XC[k]
        side = -1 if k < 2 else 1   # ring stack and gate pad on the row's outer side

        # ---- the pair: left npn as drawn, right npn mirrored about the pair's centre
        for j, (cnet, bnet) in enumerate(pr["npn"]):
            x = xc - NPN_DX if j == 0 else xc + NPN_DX
            t = pya.DCplxTrans(1.0, 0.0, False, x, Y_N) if j == 0 else \
                pya.DCplxTrans(1.0, 180.0, True, x, Y_N)
            top.insert(pya.DCellInstArray(npn.cell_index(), t))
            base_x, cx, cpad = npn_extras(d, t, Y_CLK[bnet] + CLK_W / 2)
            # base to its clock line: one Via3 (base current only)
            d.via(3, base_x - 0.3, Y_CLK[bnet] - CLK_W / 2, base_x + 0.3, Y_CLK[bnet] + CLK_W / 2)
            # collector stub, Metal3 1.4 um, up under both output lines (the same length for
            # out_n and out_p collectors: a symmetric pair), 6 Via3 onto its own line
            d.m(3, cx - 0.7, cpad.bottom + 0.05, cx + 0.7, OUT_HI[1])
            d.via(3, cx - 0.7, OUT[cnet][0], cx + 0.7, OUT[cnet][1])
            # emitter: the kit's Metal2 pad (x +-0.925) continued down, 1.96 um wide (1.6 mA,
            # 0.82 mA/um), to its resistor's upper head
            d.m(2, x - 0.98, Y_R + 0.97, x + 0.98, Y_N - 0.5)
            # emitter resistor (xre..): rppd w=2u l=0.89u (150 ohm), body y 38.2..39.09
            r = d.pcell("rppd", {"w": "2u", "l": "0.89u", "b": "0"}, x - 1.0, Y_R)
            heads = r.strips()   # Metal1 heads, lower first
            hb = [h for h in heads if h.top < Y_R][0]
            ht = [h for h in heads if h.bottom > Y_R][0]
            d.via(1, ht.left, ht.bottom, ht.right, ht.top)     # 5 Via1: 2.0 mA
            d.via(1, hb.left, hb.bottom, hb.right, hb.top)
        # tail bar: Metal2, 1.32 um high (1.6 mA along it: 1.2 mA/um), joining the two lower
        # heads, and a 4 um link down to the cascode's drain bar; one drawing for all pairs
        d.m(2, xc - NPN_DX - 1.0, Y_R - 1.4, xc + NPN_DX + 1.0, Y_R - 0.08)
        d.m(2, xc - 2.0, Y_C + 10.7, xc + 2.0, Y_R - 0.7)

        # ---- cascode (xc..): 10 gates, Activ 8.6 x 10 um, centred under the pair
        ox = xc - 4.3
        dev, hole, ring, strips = cascode(d, ox, Y_C, 10, side)
        # 11 strips: odd ones drains (eip..), even ones sources (xip..). Each strip gets a
        # 0.38 um Metal2 strap over 24 Via1: 0.32 mA a strap (two half fingers), 0.84 mA/um.
        strap_fingers(d, dev, drain_top=Y_C + 11.6, source_bot=Y_C - 1.3,
                      drain_bar=(Y_C + 10.8, Y_C + 11.6), source_bar=(Y_C - 1.3, Y_C - 0.25),
                      strap_half=0.19)
        # gate pad at the row's outer end of the bar (mirror images about the centre
        # line): Metal1..Metal3 onto the vg line
        if side < 0:
            gate_bar(d, dev, Y_C + 10.18, Y_C + 10.6, m1_x1=ox - 0.6, m1_x2=ox + 8.2)
            d.stack(1, 3, ox - 0.6, Y_C + 10.26, ox - 0.1, Y_C + 10.76)
        else:
            gate_bar(d, dev, Y_C + 10.18, Y_C + 10.6, m1_x1=ox + 0.4, m1_x2=ox + 9.2)
            d.stack(1, 3, ox + 8.7, Y_C + 10.26, ox + 9.2, Y_C + 10.76)
        # source bar down to the switch row's drain bar: Metal2, 6 um wide
        d.m(2, xc - 3.0, Y_S + 10.25, xc + 3.0, Y_C - 0.25)

        # ---- switches, bleed, keep-down
        # drain bar (the cascode source's net, xip..): Metal2 + Metal3, y 19.85..20.6
        d.m(2, xc - 4.45, Y_S + 10.25, xc + 4.45, Y_S + 11.0)
        d.m(3, xc - 3.0, Y_S + 10.25, xc + 3.0, Y_S + 11.0)
        for j, (gnet, bus) in enumerate(pr["sw"]):
            sx = xc - 2.92 if j == 0 else xc + 0.58
            sw = d.pcell("nmos", {"w": "40u", "l": "0.13u", "ng": "4"}, sx, Y_S)
            # 5 strips: odd drains (to the bar above), even sources (to the bar below).
            # Metal2 + Metal3 straps 0.29 um each: 0.8 mA on an inner strip, 1.38 mA/um.
            strap_fingers(d, sw, drain_top=Y_S + 11.0, source_bot=Y_S - 1.0,
                          drain_bar=(Y_S + 10.25, Y_S + 11.0),
                          source_bar=(Y_S - 1.0, Y_S - 0.25), m3=True)
            gate_bar(d, sw, Y_S - 0.55, Y_S - 0.18)
            gx = sx + 1.17
            # gate: Metal1 down to its line, one Via1
            gy = Y_LINE[gnet]
            d.m(1, gx - 0.15, gy - LINE_W / 2, gx + 0.15, Y_S - 0.3)
            d.via(1, gx - 0.15, gy - LINE_W / 2, gx + 0.15, gy + LINE_W / 2)
            # source: Metal3 1.0 um down to its bus (1.6 mA at 1.6 mA/um), crossing the
            # control lines; 8 Via3 (3.2 mA) onto the bus
            by1, by2 = BUS[bus]
            d.m(3, gx - 0.5, by1, gx + 0.5, Y_S - 0.25)
            d.via(3, gx - 0.5, by1, gx + 0.5, by2)
        # keep-down (xk..): w=0.15u l=10u, standing (rotated: its 10.74 um Activ beside the
        # 10 um switches), drain at the top into the bar, source and gate (vdd) down on
        # Metal1 across the Metal2 lines
        kx = xc - 4.1
        d.pcell("nmos", {"w": "0.15u", "l": "10u", "ng": "1"}, kx, Y_S, rot=90)
        d.stack(1, 2, kx - 0.3, Y_S + 10.44, kx, Y_S + 10.74)
        d.m(1, kx - 0.3, 1.0, kx, Y_S + 0.3)                     # source to vss
        d.rect(L_POLY, kx - 1.0, Y_S + 5.0, kx - 0.4, Y_S + 5.3)  # gate contact pad
        d.contacts(kx - 0.93, Y_S + 5.07, kx - 0.77, Y_S + 5.23)
        d.m(1, kx - 1.0, Y_LINE["vdd"] - LINE_W / 2, kx - 0.7, Y_S + 5.3)   # gate to vdd
        d.via(1, kx - 1.0, Y_LINE["vdd"] - LINE_W / 2, kx - 0.7, Y_LINE["vdd"] + LINE_W / 2)
        # bleed (xb..): w=0.5u l=1u, standing, drain at the top into the bar, gate (nb) and
        # source down on Metal1
        bx, by = xc + 4.4, Y_S + 9.06
        d.pcell("nmos", {"w": "0.5u", "l": "1u", "ng": "1"}, bx, by, rot=90)
        d.stack(1, 2, bx - 0.5, by + 1.38, bx, by + 1.68)
        d.m(1, bx - 0.5, 1.0, bx, by + 0.23)                      # source to vss
        d.rect(L_POLY, bx + 0.1, by + 0.69, bx + 0.62, by + 0.99)  # gate contact pad
        d.contacts(bx + 0.39, by + 0.76, bx + 0.55, by + 0.92)
        d.m(1, bx + 0.32, Y_LINE["nb"] - LINE_W / 2, bx + 0.62, by + 0.99)  # gate to nb
        d.via(1, bx + 0.32, Y_LINE["nb"] - LINE_W / 2, bx + 0.62, Y_LINE["nb"] + LINE_W / 2)

    # ---- the cascodes' gate line vg: Metal3 from the first cascode to the replica's rppd
    d.m(3, XC[0] - 4.9, vg_line_y[0], 74.48, vg_line_y[1])

    # ---- tie strips above and below the npn row (Metal1 to the left strap)
    for y in (40.2, 48.4):
        p_tap(d, X0 + 0.5, y, X0 + 4 * PITCH - 0.5, y + 0.5, m1=True)
        d.m(1, 0.5, y, 2 * XMID - 0.5, y + 0.5)
        # pSD joined to the frames' pSD rings (closer than pSD.b 0.31 would be an error)
        d.rect(L_PSD, X0 + 0.4, y - 0.1 if y > Y_N else 40.1,
               X0 + 4 * PITCH - 0.4, Y_N + 3.73 if y > Y_N else Y_N - 3.28)

    npn_guard(d)

    # ---- output lines, the loads and the output stubs
    for (y1, y2) in (OUT_LO, OUT_HI):
        d.m(4, 6.5, y1, 2 * XMID - 6.5, y2)
    y_l = 61.1
    for name, lx, drop_x, stub_x in (("out_n", XMID - 3.3, XMID - 3.0, XMID - 1.0),
                                     ("out_p", XMID + 1.3, XMID + 1.6, XMID + 0.2)):
        # load (xrl.): rppd w=2u l=1.16u (185 ohm), body y 61.1..62.26, under the vcc rail
        rl = d.pcell("rppd", {"w": "2u", "l": "1.16u", "b": "0"}, lx, y_l)
        heads = rl.strips()
        hb = [h for h in heads if h.top < y_l][0]
        ht = [h for h in heads if h.bottom > y_l][0]
        # lower head (out): Metal1 widened downward to 0.87 um, 10 Via1 (4 mA), Metal2 pad
        # to the drop and the stub
        d.m(1, hb.left, y_l - 1.0, hb.right, hb.top)
        d.via(1, hb.left, y_l - 1.0, hb.right, hb.top)
        d.m(2, min(hb.left, stub_x), y_l - 1.0, max(hb.right, stub_x + 0.8), hb.top)
        # drop to its output line: Metal3 1.4 um (1.6 mA, 1.14 mA/um), 6 Via2 and 6 Via3,
        # down under both output lines (out_n's and out_p's drops alike)
        d.m(3, drop_x, OUT_LO[0], drop_x + 1.4, hb.top)
        d.via(2, drop_x, y_l - 1.0, drop_x + 1.4, hb.top)
        d.via(3, drop_x, OUT[name][0], drop_x + 1.4, OUT[name][1])
        # the pin stub to the top edge: Metal3 0.8 um (signal current only)
        d.m(3, stub_x, y_l - 1.0, stub_x + 0.8, Y_TOP)
        d.via(2, stub_x, y_l - 1.0, stub_x + 0.8, hb.top)
        pins[name] = (30, 0, pya.DBox(stub_x, y_l - 1.0, stub_x + 0.8, Y_TOP))
        # upper head (vcc): Metal1..Metal5 stack of 10 cuts a level, 2 TopVia1 (2.8 mA)
        # into the rail
        d.stack(1, 5, ht.left, ht.bottom, ht.right, ht.top + 0.9)
        d.via(5, ht.left, ht.bottom + 0.3, ht.right, ht.top + 0.9)

    # ---- clock input lines: Metal4, 0.5 um at a 1 um pitch, each over all eight bases
    #      (x 9.0..59.0) so that its neighbours (a shield, its complement) run its whole
    #      length. Every tap's path runs up from its base to the top edge (the base stub up to
    #      the line, the pin stub from the line on: the same 21.7 um for every tap), and along
    #      the line from the pin to the tap: 9.2 and 21.8 um for i_p and q_n, 8.8 and 22.2 um
    #      for i_n and q_p (mirror images). A net's metal is its line, its pin stub and two
    #      base stubs: a line that sits e um lower (two base stubs 2e shorter, the pin stub e
    #      longer) runs e um longer, half at each end, so that every clock net has the same
    #      89.2 um of 0.5 to 0.6 um wire (drawn area over width).
    base_lo, base_hi = XC[0] - 1.45 - 0.3, XC[3] + 1.45 + 0.3
    y_hi = max(y for n, y in Y_CLK.items() if not n.startswith("sh"))
    for name, y in Y_CLK.items():
        if name.startswith("sh"):
            x1, x2 = 0.5, 2 * XMID - 0.5     # mirror-symmetric about the centre line
            d.stack(2, 4, 0.6, y - CLK_W / 2, 2.4, y + CLK_W / 2)   # to both vss straps
            d.stack(2, 4, 2 * XMID - 2.4, y - CLK_W / 2, 2 * XMID - 0.6, y + CLK_W / 2)
        else:
            e = y_hi - y
            x1, x2 = base_lo - e / 2, base_hi + e / 2
            px = X_CLK_PIN[name]
            d.m(3, px - 0.3, y - CLK_W / 2, px + 0.3, Y_TOP)
            d.via(3, px - 0.3, y - CLK_W / 2, px + 0.3, y + CLK_W / 2)
            pins[name] = (30, 0, pya.DBox(px - 0.3, y - CLK_W / 2, px + 0.3, Y_TOP))
        d.m(4, x1, y - CLK_W / 2, x2, y + CLK_W / 2)

    # ---- vcc rail: TopMetal1 along the top edge
    d.m(6, 0.0, Y_RAIL_TOP, W_CELL, Y_TOP)
    pins["vcc"] = (126, 0, pya.DBox(0.0, Y_RAIL_TOP, W_CELL, Y_TOP))

    # ---- bus pin stubs: Metal3 1.4 um (1.6 mA), mirror-symmetric about the centre line,
    #      both up under busa; 8 Via3 each onto its own bus
    for name, x in (("busa", XMID - 2.4), ("busb", XMID + 1.0)):
        d.m(3, x, 0.0, x + 1.4, BUS["busa"][1])
        d.via(3, x, BUS[name][0], x + 1.4, BUS[name][1])
        pins[name] = (30, 0, pya.DBox(x, 0.0, x + 1.4, BUS["busa"][1]))
    # nb: Metal3 stub onto its line
    d.m(3, 47.0, 0.0, 47.5, Y_LINE["nb"] + LINE_W / 2)
    d.via(2, 47.0, Y_LINE["nb"] - LINE_W / 2, 47.5, Y_LINE["nb"] + LINE_W / 2)
    pins["nb"] = (30, 0, pya.DBox(47.0, 0.0, 47.5, Y_LINE["nb"] + LINE_W / 2))

    replica(d)
    decap(d)
    logic(d, pins)

    # ---- right vss strap (Metal2) up to the cap's bottom plate
    d.m(2, W_CELL - 2.2, 0.0, W_CELL - 0.3, 34.0)

    if labels:
        for name, (lay, dt, b) in pins.items():
            # pin box: the last 0.5 um of the stub at the cell's edge, or the rail's left end
            if name in ("vss", "vcc"):
                pb = pya.DBox(b.left, b.bottom, b.left + 2.0, b.top)
            elif b.top >= Y_TOP - 1e-6:
                pb = pya.DBox(b.left, b.top - 0.5, b.right, b.top)
            else:
                pb = pya.DBox(b.left, b.bottom, b.right, b.bottom + 0.5)
            top.shapes(ly.layer(lay, PIN_DT)).insert(pb)
            top.shapes(ly.layer(lay, TEXT_DT)).insert(pya.DText(name, pb.center().x, pb.center().y))
    return top, pins


def npn_guard(d):
    """An n-well guard at vcc round the npn row (its tie strips and emitter resistors
    inside): a strip over the row's upper tie strip, NWell y 49.15..49.93 (NW.f 0.24 from
    the tie's p+ Activ) holding an n+ tie (Activ, contacts, Metal1 y 49.39..49.69; NW.e
    0.24), and an NWell side at each end, x 2.64..3.26 and 64.74..65.36 (NW.a 0.62; NW.f
    0.24 from the tie strips' Activ), down to y 37.5, where their p-well gap to the
    cascode boxes' buried layer is 2.2 um or more (NBL.d). Below the row the boxes' own
    n-well rings at vcc stand between it and the switches. The tie reaches vcc at both ends
    through a Metal1..Metal5 stack and a Metal5 jog onto the vcc straps at x = 1 and 67.
    Mirror-symmetric about the centre line."""
    x1, x2 = 2.64, 2 * XMID - 2.64
    d.rect(L_NWELL, x1, 49.15, x2, 49.93)
    for sx in (x1, x2 - 0.62):
        d.rect(L_NWELL, sx, 37.5, sx + 0.62, 49.93)
    d.n_tap(x1 + 0.24, 49.39, x2 - 0.24, 49.69)
    for lo, hi, strap in ((x1 + 0.26, x1 + 1.06, 0.6), (x2 - 1.06, x2 - 0.26, 2 * XMID - 0.6)):
        d.stack(1, 5, lo, 49.39, hi, 49.69)
        d.m(5, min(lo, strap), 49.39, max(hi, strap), 49.69)


def replica(d):
    """The cascode bias: xrg (rppd 1u/36u from vcc to vg), xhg (one sg13_hv_nmos finger,
    gate and drain vg, source vr, in its own box), xlg (8-finger lv diode from vr to vss),
    xcg (cap_cmim 20 x 20 um from vg to vss)."""
    xr = 68.3
    dev, hole, ring, strips = cascode(d, xr, Y_C, 1, -1)
    s_src, s_drn = strips[0], strips[1]
    g = dev.gates()[0]
    # gate and drain joined: poly bar with one contact, Metal1 from the contact to the drain
    d.rect(L_POLY, g.left, g.top - 0.01, g.right, Y_C + 10.6)
    d.contacts(g.center().x - 0.08, Y_C + 10.31, g.center().x + 0.08, Y_C + 10.47)
    d.m(1, g.center().x - 0.13, Y_C + 10.26, s_drn.right, Y_C + 10.52)
    d.m(1, s_drn.left, s_drn.bottom, s_drn.right, Y_C + 10.52)
    d.stack(1, 3, s_drn.right - 0.5, Y_C + 10.26, s_drn.right, Y_C + 10.76)
    # the boxes' vcc: a Metal5 bus through all five rings' stacks, and two Metal5 straps up to
    # the rail at x = 1.0 and x = 67.0 (the replica's ring), mirror images about the centre
    # line and 5 um or more from the nearest collector (per-box straps over the npn row
    # coupled vcc to the out_n collectors next to them)
    d.m(5, 0.6, Y_C + 3.5, ring.right, Y_C + 4.5)
    for xs in (1.0, 2 * XMID - 1.0):
        d.m(5, xs - 0.4, Y_C + 3.5, xs + 0.4, Y_TOP - 0.6)
        d.via(5, xs - 0.4, Y_RAIL_TOP + 0.5, xs + 0.4, Y_TOP - 0.6)
    # vr: the tap (already joined to the source strip) down to the diode on Metal2
    d.stack(1, 2, xr + 0.05, Y_C - 1.35, xr + 1.08, Y_C - 0.85)
    # diode xlg: 8 fingers of 0.5u/1u, Activ 11.34 x 0.5 at (66.0, 12.0)
    dx, dy = 66.0, 12.0
    dio = d.pcell("nmos", {"w": "4u", "l": "1u", "ng": "8"}, dx, dy)
    gate_bar(d, dio, dy + 0.68, dy + 1.05)
    d.m(1, dx + 0.3, dy + 0.735, dx + 11.0, dy + 1.135)
    for i, s in enumerate(dio.strips()):
        if i % 2:   # drains up to the gate bar (diode)
            d.m(1, s.left, s.bottom, s.right, dy + 0.9)
        else:       # sources down to the vss bar
            d.m(1, s.left, dy - 0.45, s.right, s.top)
    d.m(1, dx, dy - 0.71, dx + 11.34, dy - 0.45)
    d.m(1, dx + 0.1, 1.0, dx + 0.6, dy - 0.45)   # to the vss rail
    d.stack(1, 2, xr + 0.1, dy + 0.735, xr + 1.03, dy + 1.135)
    d.m(2, xr + 0.1, dy + 0.735, xr + 1.03, Y_C - 0.85)
    # xrg: rppd 1u x 36u standing at x 73.5, vg at the bottom, vcc at the top
    xp, yp = 73.5, 25.0
    rg = d.pcell("rppd", {"w": "1u", "l": "36u", "b": "0"}, xp, yp)
    heads = rg.strips()
    hb = [h for h in heads if h.top < yp][0]
    ht = [h for h in heads if h.bottom > yp][0]
    d.stack(1, 3, hb.left, hb.bottom, hb.right, hb.top + 0.0)
    d.m(3, hb.left, hb.bottom, hb.right, Y_C + 10.75)          # up to the vg line
    d.stack(1, 5, ht.left, ht.bottom, ht.right, Y_RAIL_TOP + 1.2)
    d.via(5, ht.left - 0.1, Y_RAIL_TOP + 0.45, ht.right + 0.1, Y_RAIL_TOP + 1.2)
    # xcg: cap_cmim 20 x 20 um, MIM at (77, 26); top plate (TopMetal1) vg, bottom (Metal5) vss
    cx, cy = 77.0, 26.0
    d.pcell("cmim", {"w": "20u", "l": "20u"}, cx, cy)
    # vg: TopMetal1 tab to the left, TopVia1 onto a Metal5 island, down to Metal3
    d.m(6, 74.8, 29.8, cx + 0.6, 32.2)
    d.m(5, 75.1, 30.2, 75.9, 31.8)
    d.via(5, 75.1, 30.2, 75.9, 31.8)
    d.stack(3, 5, 75.1, 30.2, 75.9, 31.8)
    d.m(3, hb.left, 30.2, 75.9, 31.8)
    # vss: Metal5 tab to the right, stack down to the right vss strap
    d.m(5, cx + 20.5, 30.0, W_CELL - 0.3, 34.0)
    d.stack(2, 5, W_CELL - 2.2, 30.0, W_CELL - 0.3, 34.0)


def decap(d):
    """xcd: vcc-to-vss decoupling in the core's empty corner above the replica's capacitor,
    cap_cmim 20 x 15 um (about 450 fF at the kit's 1.5 fF/um2), MIM y 47.3..62.3 at x 77.
    Its top plate (the PCell's TopMetal1, 0.06 um beyond the MIM) runs into the TopMetal1 vcc
    rail (from Y_RAIL_TOP = 61.7) and stands 1.79 um above the replica capacitor's TopMetal1
    (TM1.b 1.64); its bottom plate (Metal5) is joined to the replica capacitor's bottom plate,
    which is vss, by a Metal5 bridge y 46.0..47.5."""
    d.pcell("cmim", {"w": "20u", "l": "15u"}, 77.0, 47.3)
    d.m(5, 76.4, 46.0, 97.6, 47.5)


def logic(d, pins):
    """Quadrant decoder: xi4, xi5 (inverters, code4 -> c4n, code5 -> c5n) and xd0..xd3
    (NOR2 -> s0..s3), static CMOS at vdd. NMOS row at y 10.0, PMOS row at y 12.5; poly
    columns cross the 2 um gap, where the input contacts (low, y 10.8..11.1) and the NOR2
    output jog (y 11.4..11.7) sit. Inputs come down from Metal2 tracks above the row on
    Metal3; outputs leave on Metal3."""
    xl, yn, yp = 80.0, 10.0, 12.5
    tracks = {"code4": 16.5, "code5": 17.3, "c4n": 18.1, "c5n": 18.9}
    cells = [("inv", "code4", None, "c4n"), ("inv", "code5", None, "c5n"),
             ("nor", "code5", "code4", "s0"), ("nor", "code5", "c4n", "s1"),
             ("nor", "c5n", "code4", "s2"), ("nor", "c5n", "c4n", "s3")]
    x = xl
    x_end = xl
    for kind, a, b, y in cells:
        wp = "1u" if kind == "inv" else "2u"
        hp = 1.0 if kind == "inv" else 2.0
        n1 = d.pcell("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}, x, yn)
        p1 = d.pcell("pmos", {"w": wp, "l": "0.13u", "ng": "1"}, x, yp)
        gates = [x + 0.34]
        if kind == "nor":
            d.pcell("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}, x + 0.51, yn)
            d.pcell("pmos", {"w": wp, "l": "0.13u", "ng": "1"}, x + 0.51, yp)
            gates.append(x + 0.85)
        for gx in gates:   # poly across the gap
            d.rect(L_POLY, gx, yn + 0.5, gx + 0.13, yp)
        # input a: contact left of the first gate
        d.rect(L_POLY, x - 0.1, yn + 0.8, x + 0.47, yn + 1.1)
        d.contacts(x - 0.03, yn + 0.87, x + 0.13, yn + 1.03)
        d.stack(1, 3, x - 0.1, yn + 0.8, x + 0.2, yn + 1.1)
        d.m(2, x - 0.1, yn + 0.6, x + 0.2, yn + 1.1)     # M2.d: 0.15 um2
        d.m(3, x - 0.1, yn + 0.8, x + 0.2, tracks[a] + 0.15)
        d.via(2, x - 0.1, tracks[a] - 0.15, x + 0.2, tracks[a] + 0.15)
        # sources: NMOS left strip to the vss line, PMOS left strip to the vdd line
        d.m(1, x + 0.07, 9.0, x + 0.23, yn)
        d.m(1, x + 0.07, yp + hp, x + 0.23, 15.1)
        if kind == "inv":
            # output: drains (right strips) joined on Metal1 across the gap, up on Metal3
            d.m(1, x + 0.58, yn + 0.5, x + 0.74, yp)
            d.m(1, x + 0.58, yn + 1.3, x + 1.0, yn + 1.7)
            d.stack(1, 3, x + 0.58, yn + 1.3, x + 1.0, yn + 1.7)
            d.m(3, x + 0.58, yn + 1.3, x + 1.0, tracks[y] + 0.15)
            d.via(2, x + 0.58, tracks[y] - 0.15, x + 1.0, tracks[y] + 0.15)
            x_end = x + 0.81
            x += 3.0
        else:
            # input b: contact right of the second gate
            d.rect(L_POLY, x + 0.85, yn + 0.8, x + 1.6, yn + 1.1)
            d.contacts(x + 1.37, yn + 0.87, x + 1.53, yn + 1.03)
            d.stack(1, 3, x + 1.3, yn + 0.8, x + 1.6, yn + 1.1)
            d.m(2, x + 1.3, yn + 0.6, x + 1.6, yn + 1.1)
            d.m(3, x + 1.3, yn + 0.8, x + 1.6, tracks[b] + 0.15)
            d.via(2, x + 1.3, tracks[b] - 0.15, x + 1.6, tracks[b] + 0.15)
            # NMOS right strip to vss; output from the shared NMOS strip over a jog to the
            # PMOS right strip (the PMOS middle strip is the series node m)
            d.m(1, x + 1.09, 9.0, x + 1.25, yn)
            d.m(1, x + 0.58, yn + 0.5, x + 0.74, yn + 1.7)
            d.m(1, x + 0.58, yn + 1.4, x + 1.25, yn + 1.7)
            d.m(1, x + 1.09, yn + 1.4, x + 1.25, yp)
            d.stack(1, 3, x + 0.77, yn + 1.4, x + 1.06, yn + 1.7)
            d.m(2, x + 0.77, yn + 1.4, x + 1.06, yn + 1.95)
            ly_ = Y_LINE[y]
            d.m(3, x + 0.77, ly_ - LINE_W / 2, x + 1.06, yn + 1.7)
            d.via(2, x + 0.77, ly_ - LINE_W / 2, x + 1.06, ly_ + LINE_W / 2)
            x_end = x + 1.32
            x += 3.6
    # rails, ntap, n-well, tracks
    d.m(1, xl - 0.5, 8.9, x_end + 0.5, 9.4)                    # vss line
    d.m(1, xl - 0.5, 1.0, xl - 0.1, 9.4)                       # to the vss rail
    d.m(1, 74.6, 15.1, x_end + 0.5, 15.6)                      # vdd line
    d.rect(L_ACTIV, xl, 15.15, x_end, 15.55)                   # n+ well tie
    d.contacts(xl + 0.07, 15.22, x_end - 0.07, 15.48)
    d.rect(L_NWELL, xl - 0.6, yp - 0.31, x_end + 0.6, 16.0)
    for name, y in tracks.items():
        x1 = {"code4": 76.0, "code5": 77.0}.get(name, xl - 0.5)
        d.m(2, x1, y - 0.15, x_end + 0.3, y + 0.15)
    # pins: vdd, code4, code5 as Metal3 stubs from the bottom edge
    d.m(3, 74.6, 0.0, 75.4, 15.6)
    d.stack(1, 3, 74.6, 15.1, 75.4, 15.6)
    d.via(2, 74.6, Y_LINE["vdd"] - LINE_W / 2, 75.4, Y_LINE["vdd"] + LINE_W / 2)
    pins["vdd"] = (30, 0, pya.DBox(74.6, 0.0, 75.4, 15.6))
    for name, x1 in (("code4", 76.0), ("code5", 77.0)):
        y = tracks[name]
        d.m(3, x1, 0.0, x1 + 0.5, y + 0.15)
        d.via(2, x1, y - 0.15, x1 + 0.5, y + 0.15)
        pins[name] = (30, 0, pya.DBox(x1, 0.0, x1 + 0.5, y + 0.15))


def main():
    ly = pya.Layout()
    ly.dbu = 0.001
    cell, pins = draw(ly, pi_common.library(), pi_common.kit_cells(), labels=True)
    pi_common.write_gds(ly, cell, "phase_interp_core")
    for name in sorted(pins):
        lay, dt, pb = pins[name]
        print("pin %-6s %d/%d %s" % (name, lay, dt, pb))


if __name__ == "__main__":
    main()
