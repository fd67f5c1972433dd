#!/usr/bin/env python3
# DELIBERATE TEST BUG: this script breaks a layout on purpose, for tests/layout/test_iso_wells.py.
# It writes a copy of a GDS in which one isolation box has lost its tie to its supply: every
# contact (Cont, 6/0) over n+ Activ (Activ without pSD) inside the NWell of that box's well
# piece (its NWell and nBuLay, merged) is deleted, so its n-well ring and buried layer float.
# The devices inside the box keep their contacts (their Activ lies in the p-well, outside the
# NWell). Nothing else changes. The check of the drawn cell must report that box, and that box
# alone, as not tied.
#
#   cut_box_tie.py IN OUT [--top CELL] [--box K]
# K (default 0) counts the buried layers in the order of layout/iso_wells.py (lower left
# corners, by y and then x). The top cell is flattened in the copy (the kit's PCells put one
# box's contacts in a cell that the other boxes share). Prints the box's place and the number
# of contacts deleted; exits 1 when there is no such box or no contact to delete.
import sys

import klayout.db as db


def main(argv):
    args, top, box = [], None, 0
    it = iter(argv[1:])
    for a in it:
        if a == "--top":
            top = next(it)
        elif a == "--box":
            box = int(next(it))
        else:
            args.append(a)
    if len(args) != 2:
        print("usage: cut_box_tie.py IN OUT [--top CELL] [--box K]", file=sys.stderr)
        return 2
    ly = db.Layout()
    ly.read(args[0])
    cell = ly.cell(top) if top else ly.top_cells()[0]
    cell.flatten(-1, True)

    def region(l, d):
        li = ly.find_layer(l, d)
        return db.Region() if li is None else db.Region(cell.shapes(li))

    nbl = region(32, 0).merged()
    nwell = region(31, 0).merged()
    polys = sorted(nbl.each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
    if box >= len(polys):
        print("cut_box_tie: %d buried layers, no box %d" % (len(polys), box), file=sys.stderr)
        return 1
    piece = (nwell + nbl).merged().interacting(db.Region(polys[box]))
    ntap = (region(1, 0) - region(14, 0)) & nwell & piece
    li = ly.find_layer(6, 0)
    doomed = [s for s in cell.shapes(li).each()
              if not ntap.interacting(db.Region(s.polygon)).is_empty()] if li is not None else []
    if not doomed:
        print("cut_box_tie: no contact on the well tie of box %d" % box, file=sys.stderr)
        return 1
    for s in doomed:
        cell.shapes(li).erase(s)
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(args[1], opt)
    print("cut_box_tie: box %d at %s: %d contacts deleted" % (box, polys[box].bbox().to_dtype(ly.dbu), len(doomed)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
