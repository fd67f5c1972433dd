// obrix-meas stress: device over-stress of a whole run, from node voltages.
//
// Inputs
//   devices  ngspice's flattened netlist, as `listing e > FILE` writes it in the same
//            session as the run. Every card line "  N : NAME NODE... MODEL PARAM=..." is
//            read; a transistor's model is the last word before the first "name=value".
//   raw      ngspice rawfile (`write FILE` after the analysis; binary or ascii, real
//            data, one or more plots: an op plot and a tran plot are both checked). It
//            must hold the voltage v(NODE) of every terminal node of every checked
//            device ("0" is ground and needs none).
//
// Checked devices and limits (each over-stress is a value outside [lo, hi] at any point
// of any plot; each limit names its source):
//   sg13_lv_nmos / sg13_lv_pmos (model sg13g2_lv_[np]mos_psp*), terminals d g s b
//     |Vgs| |Vgd| |Vds| <= 1.5 V   docs/blocks.md "Supplies and device limits" (the
//                                   kit's valid range: Vds up to 1.5 V)
//     |Vgb| |Vdb| |Vsb| <= 1.6 V   the kit's model card (sg13g2_moslv_parm.lib:
//                                   VGB_MAX VDB_MAX VSB_MAX = 1.6)
//   sg13_hv_nmos / sg13_hv_pmos (model sg13g2_hv_[np]mos_psp*)
//     |Vgs| |Vgd| |Vds| |Vgb| <= 3.0 V, |Vdb| |Vsb| <= 1.6 V   the kit's model card
//                                   (sg13g2_moshv_parm.lib: VGS_MAX ... VSB_MAX)
//   npn13G2 (model npn13g2_nx_vbic), terminals c b e (substrate and thermal nodes unused)
//     |VCE| <= 1.5 V               docs/blocks.md (BVCEO 1.6 V, process specification)
//     VBC  <  +0.3 V (forward)     docs/blocks.md (out of saturation)
//     (reverse VBC needs no bound of its own: |VBC| <= |VCE| + |VBE| <= 3.1 V, inside the
//      kit card's vbc_max of 5.1 V)
//     |VBE| <= 1.6 V               the kit's model card (vbe_max = 1.6)
// Why node voltages and not ngspice's own safe-operating-area checks: the kit's PSP cards
// carry VGS_MAX ... VSB_MAX and a switch SWSOA (0 in the model files; the compiled PSP
// OSDI module holds the messages), but `.param SWSOA=1` in a deck printed nothing for an
// sg13_lv_nmos at Vds = Vgs = 2 V, and the cards' lv limits are 1.6 V, not the 1.5 V of
// docs/blocks.md. The npn13G2 VBIC card does warn through `.option warn=1` (vce_max 1.6,
// vbe_max 1.6, vbc_max 5.1, all as magnitudes), at the kit's 1.6 V rather than 1.5 V and
// with no forward-VBC check. So the check reads the voltages itself.
//
// Resistors of the kit (OSDI models res_*), capacitors, diodes (the substrate PNP
// mod1_pnp inside the kit's schottky_nbl1 diode model included) and sources are not
// judged. Any other transistor (an N or Q card with another model, or an M card) is an
// error: a device that can't be judged fails the check instead of passing unseen.
#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <vector>

namespace obrix::meas {

enum class StressKind { LvMos, HvMos, Npn };

struct StressDevice {
    std::string name;                // as ngspice lists it, e.g. n.xlane.xctle.xdb.nsg13_lv_nmos
    StressKind kind = StressKind::LvMos;
    std::vector<std::string> nodes;  // MOS: d g s b; npn: c b e
};

// Parse the listing text; `source` names it in messages. Throws Error on a garbled card,
// an unknown transistor model, or no checked device at all.
std::vector<StressDevice> parse_device_listing(const std::string& text, const std::string& source);
std::vector<StressDevice> read_device_listing(const std::string& path);

// One quantity of a device kind: value = v(nodes[a]) - v(nodes[b]), allowed lo..hi.
struct StressLimit {
    const char* quantity;  // "vgs", ...
    int a, b;              // terminal indices into StressDevice::nodes
    double lo, hi;         // allowed range in volts (a value equal to a bound passes)
    const char* source;    // where the limit comes from
};
const std::vector<StressLimit>& stress_limits(StressKind kind);

// The worst point of one device: the quantity nearest to (or furthest past) its bound.
struct StressWorst {
    std::string device;
    std::string quantity;
    double value = 0;      // volts
    double bound = 0;      // the bound it came nearest to or passed
    double margin = 0;     // volts inside the bound (negative: over)
    double time = 0;       // of the worst point (0 for an op plot)
    std::string plot;      // plot name of the worst point
    const char* source = "";
};

struct StressResult {
    std::size_t devices = 0;      // devices checked
    std::size_t over = 0;         // devices with any quantity outside its range
    std::size_t points = 0;       // points read, over all plots
    std::size_t plots = 0;
    std::vector<StressWorst> worst;  // one entry a device, worst margin first
};

// The span of a run to check: the points whose time t has from <= t <= to (an op plot's
// one point counts as t = 0). The default takes every point.
struct StressWindow {
    double from = -1e300, to = 1e300;
};

// Stream the rawfile once and check every device. `prefix`, if not empty, keeps only the
// devices whose name with its first letter and dot removed starts with it (for one block
// of a level: "xlane.xctle."); no device left is an error. Only the points inside `window`
// are judged (every point is still read and checked for being well formed); a window that
// holds no point of the file is an error.
StressResult check_stress(const std::vector<StressDevice>& devices, const std::string& raw_path,
                          const std::string& prefix, const StressWindow& window = StressWindow{});

// The `.save` lines for every terminal node of the devices (ground excepted), ten
// vectors a line; returns the number of nodes.
std::size_t stress_save_lines(const std::vector<StressDevice>& devices, std::string& text);

// The node voltages (v(NODE) or bare voltage names; device-internal nodes, with '#', and
// ground left out) of the first plot of a rawfile at its first point, or at its last.
std::map<std::string, double> raw_point_voltages(const std::string& raw_path, bool last_point);

// Every vector of the first plot of a rawfile at its last point, by its name as written
// (lower case): voltages, currents and the scale (time) alike.
std::map<std::string, double> raw_last_values(const std::string& raw_path);

// The command line: stress --devices FILE (--raw FILE [--prefix P] [--top N] [--from T]
// [--to T] [--over-list FILE] | --save-list FILE). --over-list writes the name of every
// device over a limit, one a line (an empty file when none is), so that a bench can count
// the devices over in more than one run or window once each.
int cmd_stress(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace obrix::meas
