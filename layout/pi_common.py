# pi_common.py: what the interpolator's three layout scripts share when run on their own: the
# kit's PCell library and the writing of a cell's GDS into build/gds/.
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")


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
