// obrix-meas stress: device over-stress from node voltages (definitions in stress.hpp).
#include "stress.hpp"

#include <algorithm>
#include <cmath>
#include <cstring>
#include <fstream>
#include <limits>
#include <map>
#include <ostream>
#include <set>
#include <sstream>
#include <unordered_map>

#include "util.hpp"

namespace obrix::meas {

namespace {

// Limits. lv: docs/blocks.md "Supplies and device limits" sets 1.5 V for |Vgs| |Vgd| |Vds|;
// the kit's model card for sg13g2_lv_[np]mos_psp (sg13g2_moslv_parm.lib) sets
// VGB_MAX = VDB_MAX = VSB_MAX = 1.6 V. hv: the card in sg13g2_moshv_parm.lib sets
// VGS_MAX = VGD_MAX = VGB_MAX = VDS_MAX = 3.0 V and VDB_MAX = VSB_MAX = 1.6 V.
// npn13G2: docs/blocks.md sets VCE <= 1.5 V (BVCEO 1.6 V in the process specification)
// and VBC below +0.3 V; the kit's card npn13g2_nx_vbic (sg13g2_hbt_mod.lib) sets
// vbe_max = 1.6 V and vbc_max = 5.1 V (reverse).
constexpr int D = 0, G = 1, S = 2, B = 3;  // MOS terminals
constexpr int C = 0, BB = 1, E = 2;        // npn terminals
const char* const kBlocks = "docs/blocks.md, Supplies and device limits";
const char* const kLvCard = "kit model card sg13g2_lv_*mos_psp (sg13g2_moslv_parm.lib)";
const char* const kHvCard = "kit model card sg13g2_hv_*mos_psp (sg13g2_moshv_parm.lib)";
const char* const kNpnCard = "kit model card npn13g2_nx_vbic (sg13g2_hbt_mod.lib)";

const std::vector<StressLimit> kLv = {
    {"vgs", G, S, -1.5, 1.5, kBlocks}, {"vgd", G, D, -1.5, 1.5, kBlocks},
    {"vds", D, S, -1.5, 1.5, kBlocks}, {"vgb", G, B, -1.6, 1.6, kLvCard},
    {"vdb", D, B, -1.6, 1.6, kLvCard}, {"vsb", S, B, -1.6, 1.6, kLvCard},
};
const std::vector<StressLimit> kHv = {
    {"vgs", G, S, -3.0, 3.0, kHvCard}, {"vgd", G, D, -3.0, 3.0, kHvCard},
    {"vds", D, S, -3.0, 3.0, kHvCard}, {"vgb", G, B, -3.0, 3.0, kHvCard},
    {"vdb", D, B, -1.6, 1.6, kHvCard}, {"vsb", S, B, -1.6, 1.6, kHvCard},
};
const std::vector<StressLimit> kNpn = {
    {"vce", C, E, -1.5, 1.5, kBlocks},
    // reverse VBC is bounded by the VCE and VBE limits (|VBC| <= 1.5 + 1.6 V), inside the
    // kit card's vbc_max of 5.1 V: only the forward side is checked
    {"vbc", BB, C, -std::numeric_limits<double>::infinity(), 0.3, "docs/blocks.md (forward VBC below +0.3 V)"},
    {"vbe", BB, E, -1.6, 1.6, kNpnCard},
};

bool starts_with(const std::string& s, const std::string& p) {
    return s.size() >= p.size() && s.compare(0, p.size(), p) == 0;
}

std::vector<std::string> split_words(const std::string& line) {
    std::vector<std::string> w;
    std::istringstream in(line);
    std::string t;
    while (in >> t) w.push_back(t);
    return w;
}

// ---- rawfile reading -------------------------------------------------------------

struct RawHeader {
    std::string plot;
    bool binary = false;
    std::size_t nvars = 0, npoints = 0;
    std::vector<std::string> names;  // lower case, as written
    std::vector<std::string> types;
};

// Read one header (from "Title:" or "Plotname:" to "Binary:"/"Values:"). Returns false at
// a clean end of file before any header line.
bool read_header(std::istream& in, RawHeader& h, const std::string& path) {
    std::string line;
    bool any = false, have_vars = false, have_points = false, have_flags = false;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (!any && line.find_first_not_of(" \t") == std::string::npos) continue;
        any = true;
        const std::string low = to_lower(line);
        if (starts_with(low, "plotname:")) {
            h.plot = line.substr(9);
            h.plot.erase(0, h.plot.find_first_not_of(" \t"));
        } else if (starts_with(low, "flags:")) {
            have_flags = true;
            if (low.find("complex") != std::string::npos)
                throw Error("stress: " + path + ": plot '" + h.plot +
                            "' holds complex data (only real analyses can be checked)");
        } else if (starts_with(low, "no. variables:")) {
            const auto w = split_words(line.substr(14));
            h.nvars = static_cast<std::size_t>(parse_integer(w.empty() ? "" : w[0], path + " No. Variables"));
            have_vars = true;
        } else if (starts_with(low, "no. points:")) {
            const auto w = split_words(line.substr(11));
            h.npoints = static_cast<std::size_t>(parse_integer(w.empty() ? "" : w[0], path + " No. Points"));
            have_points = true;
        } else if (starts_with(low, "variables:")) {
            if (!have_vars || h.nvars < 1) throw Error("stress: " + path + ": Variables before No. Variables");
            for (std::size_t i = 0; i < h.nvars; ++i) {
                if (!std::getline(in, line)) throw Error("stress: " + path + ": variable list cut short");
                const auto w = split_words(line);
                if (w.size() < 3 || w[0] != std::to_string(i))
                    throw Error("stress: " + path + ": garbled variable line '" + line + "'");
                h.names.push_back(to_lower(w[1]));
                h.types.push_back(to_lower(w[2]));
            }
        } else if (starts_with(low, "binary:") || starts_with(low, "values:")) {
            h.binary = starts_with(low, "binary:");
            if (!have_flags || !have_vars || !have_points || h.names.size() != h.nvars)
                throw Error("stress: " + path + ": incomplete header before '" + line + "'");
            if (h.npoints < 1) throw Error("stress: " + path + ": plot '" + h.plot + "' has no points");
            return true;
        } else if (!(starts_with(low, "title:") || starts_with(low, "date:") ||
                     starts_with(low, "command:") || starts_with(low, "option:") ||
                     starts_with(low, "offset:"))) {
            throw Error("stress: " + path + ": not an ngspice rawfile (line '" + line + "')");
        }
    }
    if (any) throw Error("stress: " + path + ": header with no Binary: or Values: section");
    return false;
}

// Reads the points of one plot, one vector of nvars values at a time.
class PointReader {
public:
    PointReader(std::istream& in, const RawHeader& h, const std::string& path)
        : in_(in), h_(h), path_(path), buf_(h.nvars) {}
    const std::vector<double>& next(std::size_t k) {
        if (h_.binary) {
            in_.read(reinterpret_cast<char*>(buf_.data()),
                     static_cast<std::streamsize>(buf_.size() * sizeof(double)));
            if (in_.gcount() != static_cast<std::streamsize>(buf_.size() * sizeof(double)))
                throw Error("stress: " + path_ + ": plot '" + h_.plot + "' cut short at point " +
                            std::to_string(k) + " of " + std::to_string(h_.npoints));
        } else {
            std::string tok;
            for (std::size_t i = 0; i < h_.nvars; ++i) {
                if (i == 0) {
                    if (!(in_ >> tok) || tok != std::to_string(k))
                        throw Error("stress: " + path_ + ": plot '" + h_.plot +
                                    "': point " + std::to_string(k) + " missing or misnumbered");
                }
                if (!(in_ >> tok))
                    throw Error("stress: " + path_ + ": plot '" + h_.plot + "' cut short at point " +
                                std::to_string(k) + " of " + std::to_string(h_.npoints));
                buf_[i] = parse_number(tok, path_ + " point " + std::to_string(k));
            }
        }
        for (double v : buf_)
            if (!std::isfinite(v))
                throw Error("stress: " + path_ + ": plot '" + h_.plot + "': non-finite value at point " +
                            std::to_string(k));
        return buf_;
    }

private:
    std::istream& in_;
    const RawHeader& h_;
    std::string path_;
    std::vector<double> buf_;
};

// Node name of a voltage variable: "v(x.y)" -> "x.y"; a bare name of type voltage too.
std::string node_of(const std::string& name, const std::string& type) {
    if (type != "voltage") return "";
    if (starts_with(name, "v(") && name.size() > 3 && name.back() == ')')
        return name.substr(2, name.size() - 3);
    if (name.find('(') != std::string::npos) return "";
    return name;
}

bool is_ground(const std::string& node) { return node == "0" || node == "gnd"; }

struct Track {
    double margin = std::numeric_limits<double>::infinity();
    int limit = -1;
    double value = 0, bound = 0, time = 0;
    std::string plot;
};

}  // namespace

const std::vector<StressLimit>& stress_limits(StressKind kind) {
    switch (kind) {
        case StressKind::LvMos: return kLv;
        case StressKind::HvMos: return kHv;
        case StressKind::Npn: return kNpn;
    }
    return kLv;
}

std::vector<StressDevice> parse_device_listing(const std::string& text, const std::string& source) {
    std::vector<StressDevice> out;
    std::istringstream in(text);
    std::string line;
    std::size_t lineno = 0;
    std::set<std::string> names;
    bool any_card = false;
    while (std::getline(in, line)) {
        ++lineno;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        // a card line: spaces, a line number, " : ", the card
        const std::size_t colon = line.find(" : ");
        if (colon == std::string::npos) continue;
        const std::string num = line.substr(0, colon);
        const std::size_t a = num.find_first_not_of(' ');
        if (a == std::string::npos || num.find_first_not_of("0123456789", a) != std::string::npos) continue;
        any_card = true;
        const std::vector<std::string> w = split_words(line.substr(colon + 3));
        if (w.empty()) continue;
        const std::string name = to_lower(w[0]);
        const char letter = name[0];
        if (letter == '.' || letter == '*') continue;
        const std::string where = source + " line " + std::to_string(lineno);
        if (letter == 'm')
            throw Error("stress: " + where + ": MOS card '" + w[0] +
                        "' with a built-in model: only the kit's PSP devices can be judged");
        if (letter != 'n' && letter != 'q') continue;
        // nodes: every word after the name up to the model (the last word before the first
        // word holding '=')
        std::size_t first_param = w.size();
        for (std::size_t i = 1; i < w.size(); ++i)
            if (w[i].find('=') != std::string::npos) {
                first_param = i;
                break;
            }
        if (first_param < 3)
            throw Error("stress: " + where + ": garbled device card '" + line.substr(colon + 3) + "'");
        std::string model = to_lower(w[first_param - 1]);
        const std::size_t mc = model.rfind(':');
        if (mc != std::string::npos) model = model.substr(mc + 1);
        std::vector<std::string> nodes;
        for (std::size_t i = 1; i + 1 < first_param; ++i) nodes.push_back(to_lower(w[i]));
        StressDevice dev;
        dev.name = name;
        if (letter == 'n') {
            // the kit's OSDI resistors (r3_cmc: res_rppd, and rmod_rsil and rmod_rhigh of its
            // resistors_mod.lib): not judged
            if (starts_with(model, "res_") || model == "rmod_rsil" || model == "rmod_rhigh") continue;
            if (starts_with(model, "sg13g2_lv_nmos_psp") || starts_with(model, "sg13g2_lv_pmos_psp"))
                dev.kind = StressKind::LvMos;
            else if (starts_with(model, "sg13g2_hv_nmos_psp") || starts_with(model, "sg13g2_hv_pmos_psp"))
                dev.kind = StressKind::HvMos;
            else
                throw Error("stress: " + where + ": device '" + w[0] + "' has model '" + model +
                            "', which this check does not know");
            if (nodes.size() != 4)
                throw Error("stress: " + where + ": MOS '" + w[0] + "' has " +
                            std::to_string(nodes.size()) + " nodes, not 4 (d g s b)");
        } else {
            // the substrate PNP inside the kit's schottky_nbl1 model (sg13g2_dschottky_nbl1_mod.lib):
            // a part of the diode's model, not a transistor of the design
            if (model == "mod1_pnp") continue;
            if (model != "npn13g2_nx_vbic")
                throw Error("stress: " + where + ": bipolar device '" + w[0] + "' has model '" + model +
                            "', which this check does not know");
            if (nodes.size() < 3)
                throw Error("stress: " + where + ": bipolar device '" + w[0] + "' has fewer than 3 nodes");
            nodes.resize(3);
            dev.kind = StressKind::Npn;
        }
        if (!names.insert(name).second)
            throw Error("stress: " + where + ": device '" + w[0] + "' listed twice");
        dev.nodes = nodes;
        out.push_back(dev);
    }
    if (!any_card)
        throw Error("stress: " + source + ": no card lines (expected the output of ngspice's 'listing e')");
    if (out.empty()) throw Error("stress: " + source + ": no MOS or bipolar device to check");
    return out;
}

std::vector<StressDevice> read_device_listing(const std::string& path) {
    return parse_device_listing(read_file(path), path);
}

StressResult check_stress(const std::vector<StressDevice>& all, const std::string& raw_path,
                          const std::string& prefix, const StressWindow& window) {
    if (!(window.from <= window.to)) throw Error("stress: the window's start is after its end");
    std::vector<const StressDevice*> devs;
    for (const StressDevice& d : all) {
        const std::string bare = d.name.size() > 2 ? d.name.substr(2) : d.name;
        if (prefix.empty() || starts_with(bare, to_lower(prefix))) devs.push_back(&d);
    }
    if (devs.empty()) throw Error("stress: no device under prefix '" + prefix + "'");

    std::ifstream in(raw_path, std::ios::binary);
    if (!in) throw Error("stress: cannot read " + raw_path);

    std::vector<std::vector<Track>> track(devs.size());
    for (std::size_t i = 0; i < devs.size(); ++i)
        track[i].resize(stress_limits(devs[i]->kind).size());
    StressResult r;
    r.devices = devs.size();
    RawHeader h;
    while (true) {
        h = RawHeader{};
        if (!read_header(in, h, raw_path)) break;
        ++r.plots;
        std::unordered_map<std::string, std::size_t> index;
        for (std::size_t i = 0; i < h.nvars; ++i) {
            const std::string n = node_of(h.names[i], h.types[i]);
            if (!n.empty()) index.emplace(n, i);
        }
        const bool has_time = !h.names.empty() && h.names[0] == "time";
        // terminal node -> column (or -1 for ground)
        std::vector<std::vector<long>> col(devs.size());
        std::vector<std::string> missing;
        for (std::size_t i = 0; i < devs.size(); ++i) {
            for (const std::string& n : devs[i]->nodes) {
                if (is_ground(n)) {
                    col[i].push_back(-1);
                    continue;
                }
                const auto it = index.find(n);
                if (it == index.end()) {
                    if (missing.size() < 5) missing.push_back(n + " (" + devs[i]->name + ")");
                    col[i].push_back(-1);
                } else {
                    col[i].push_back(static_cast<long>(it->second));
                }
            }
        }
        if (!missing.empty()) {
            std::string m;
            for (const auto& s : missing) m += (m.empty() ? "" : ", ") + s;
            throw Error("stress: " + raw_path + ": plot '" + h.plot + "' holds no voltage of node " + m);
        }
        PointReader reader(in, h, raw_path);
        double last_t = -std::numeric_limits<double>::infinity();
        for (std::size_t k = 0; k < h.npoints; ++k) {
            const std::vector<double>& v = reader.next(k);
            const double t = has_time ? v[0] : 0.0;
            if (has_time) {
                if (!(t > last_t) && k > 0)
                    throw Error("stress: " + raw_path + ": plot '" + h.plot +
                                "': time does not increase at point " + std::to_string(k));
                last_t = t;
            }
            if (t < window.from || t > window.to) continue;
            ++r.points;
            for (std::size_t i = 0; i < devs.size(); ++i) {
                const auto& lims = stress_limits(devs[i]->kind);
                const auto& c = col[i];
                for (std::size_t q = 0; q < lims.size(); ++q) {
                    const StressLimit& L = lims[q];
                    const double va = c[L.a] < 0 ? 0.0 : v[static_cast<std::size_t>(c[L.a])];
                    const double vb = c[L.b] < 0 ? 0.0 : v[static_cast<std::size_t>(c[L.b])];
                    const double x = va - vb;
                    const double mhi = L.hi - x, mlo = x - L.lo;
                    const double m = std::min(mhi, mlo);
                    Track& tr = track[i][q];
                    if (m < tr.margin) {
                        tr.margin = m;
                        tr.value = x;
                        tr.bound = mhi <= mlo ? L.hi : L.lo;
                        tr.time = t;
                        tr.limit = static_cast<int>(q);
                        tr.plot = h.plot;
                    }
                }
            }
        }
        // a binary plot ends right after its data; an ascii one at a line end
        if (!h.binary) {
            std::string rest;
            std::getline(in, rest);
        }
    }
    if (r.plots == 0) throw Error("stress: " + raw_path + ": empty rawfile (no plot)");
    if (r.points == 0)
        throw Error("stress: " + raw_path + ": no point in the window from " + format_number(window.from) +
                    " to " + format_number(window.to) + " s");
    for (std::size_t i = 0; i < devs.size(); ++i) {
        const auto& lims = stress_limits(devs[i]->kind);
        std::size_t wq = 0;
        bool over = false;
        for (std::size_t q = 0; q < track[i].size(); ++q) {
            if (track[i][q].margin < 0) over = true;
            if (track[i][q].margin < track[i][wq].margin) wq = q;
        }
        if (over) ++r.over;
        const Track& tr = track[i][wq];
        StressWorst w;
        w.device = devs[i]->name;
        w.quantity = lims[wq].quantity;
        w.value = tr.value;
        w.bound = tr.bound;
        w.margin = tr.margin;
        w.time = tr.time;
        w.plot = tr.plot;
        w.source = lims[wq].source;
        r.worst.push_back(w);
    }
    std::stable_sort(r.worst.begin(), r.worst.end(),
                     [](const StressWorst& a, const StressWorst& b) { return a.margin < b.margin; });
    return r;
}

// One point of a rawfile's first plot (its first or its last), with the plot's header;
// `who` names the command in messages.
static std::vector<double> read_one_point(const std::string& raw_path, bool last_point, const char* who, RawHeader& h) {
    std::ifstream in(raw_path, std::ios::binary);
    if (!in) throw Error(std::string(who) + ": cannot read " + raw_path);
    if (!read_header(in, h, raw_path)) throw Error(std::string(who) + ": " + raw_path + ": empty rawfile (no plot)");
    PointReader reader(in, h, raw_path);
    std::vector<double> values;
    const std::size_t n = last_point ? h.npoints : 1;
    for (std::size_t k = 0; k < n; ++k) values = reader.next(k);
    return values;
}

std::map<std::string, double> raw_point_voltages(const std::string& raw_path, bool last_point) {
    RawHeader h;
    const std::vector<double> values = read_one_point(raw_path, last_point, "settled", h);
    std::map<std::string, double> out;
    for (std::size_t i = 0; i < h.nvars; ++i) {
        const std::string node = node_of(h.names[i], h.types[i]);
        if (node.empty() || node.find('#') != std::string::npos || is_ground(node)) continue;
        out[node] = values[i];
    }
    if (out.empty()) throw Error("settled: " + raw_path + ": plot '" + h.plot + "' holds no node voltage");
    return out;
}

std::map<std::string, double> raw_last_values(const std::string& raw_path) {
    RawHeader h;
    const std::vector<double> values = read_one_point(raw_path, true, "lastpoint", h);
    std::map<std::string, double> out;
    for (std::size_t i = 0; i < h.nvars; ++i) out[h.names[i]] = values[i];
    return out;
}

std::size_t stress_save_lines(const std::vector<StressDevice>& devices, std::string& text) {
    std::set<std::string> nodes;
    for (const StressDevice& d : devices)
        for (const std::string& n : d.nodes)
            if (!is_ground(n)) nodes.insert(n);
    std::ostringstream o;
    std::size_t k = 0;
    for (const std::string& n : nodes) {
        if (k % 10 == 0) o << (k ? "\n" : "") << ".save";
        o << " v(" << n << ")";
        ++k;
    }
    if (k) o << '\n';
    text = o.str();
    return k;
}

int cmd_stress(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    const char* usage =
        "stress --devices LISTING --raw RAWFILE [--prefix P] [--top N] [--from T] [--to T] [--over-list FILE]\n"
        "stress --devices LISTING --save-list FILE";
    std::map<std::string, std::string> o;
    const std::set<std::string> allowed = {"devices", "raw", "prefix", "top", "save-list", "from", "to", "over-list"};
    for (std::size_t i = 1; i < args.size(); ++i) {
        const std::string& a = args[i];
        if (a.size() < 3 || a.compare(0, 2, "--") != 0)
            throw Error("stress: unexpected argument '" + a + "'\nusage: " + usage);
        const std::string key = a.substr(2);
        if (!allowed.count(key)) throw Error("stress: unknown option '" + a + "'\nusage: " + usage);
        if (i + 1 >= args.size()) throw Error("stress: option '" + a + "' needs a value");
        if (o.count(key)) throw Error("stress: option '" + a + "' given twice");
        o[key] = args[++i];
    }
    if (!o.count("devices")) throw Error("stress: missing --devices\nusage: " + std::string(usage));
    const std::vector<StressDevice> devices = read_device_listing(o["devices"]);
    if (o.count("save-list")) {
        for (const char* k : {"raw", "prefix", "top", "from", "to", "over-list"})
            if (o.count(k)) throw Error("stress: --save-list takes no --raw, --prefix, --top, --from, --to or --over-list");
        std::string text;
        const std::size_t n = stress_save_lines(devices, text);
        std::ofstream f(o["save-list"]);
        if (!f) throw Error("stress: cannot write " + o["save-list"]);
        f << text;
        if (!f) throw Error("stress: cannot write " + o["save-list"]);
        out << "stress_nodes = " << n << '\n';
        out << "stress_devices = " << devices.size() << '\n';
        return 0;
    }
    if (!o.count("raw")) throw Error("stress: missing --raw\nusage: " + std::string(usage));
    long long top = 10;
    if (o.count("top")) {
        top = parse_integer(o["top"], "stress --top");
        if (top < 0 || top > 100000) throw Error("stress: --top must be in 0..100000");
    }
    StressWindow window;
    if (o.count("from")) window.from = parse_number(o["from"], "stress --from");
    if (o.count("to")) window.to = parse_number(o["to"], "stress --to");
    const StressResult r = check_stress(devices, o["raw"], o.count("prefix") ? o["prefix"] : "", window);
    if (o.count("over-list")) {
        std::ofstream f(o["over-list"]);
        if (!f) throw Error("stress: cannot write " + o["over-list"]);
        for (std::size_t i = 0; i < r.over; ++i) f << r.worst[i].device << '\n';
        if (!f) throw Error("stress: cannot write " + o["over-list"]);
    }
    out << "device_overstress = " << r.over << '\n';
    out << "devices_checked = " << r.devices << '\n';
    out << "stress_points = " << r.points << '\n';
    out << "worst_margin_mv = " << format_number(r.worst.front().margin * 1e3) << '\n';
    // every device over a limit (r.worst is sorted worst first, so they lead it), then the
    // next `top` devices, the nearest to a limit among those inside every one
    const std::size_t listed = std::min<std::size_t>(r.over + static_cast<std::size_t>(top), r.worst.size());
    err << "obrix-meas stress: " << r.over << " of " << r.devices << " devices over a limit; every one of them, then "
        << (listed - std::min(listed, r.over)) << " more nearest to a limit:\n";
    for (std::size_t i = 0; i < listed; ++i) {
        const StressWorst& w = r.worst[i];
        err << "  " << w.device << " " << w.quantity << " = " << format_number(w.value) << " V (bound "
            << format_number(w.bound) << " V, margin " << format_number(w.margin * 1e3) << " mV) at t = "
            << format_number(w.time) << " s in '" << w.plot << "'; limit: " << w.source << '\n';
    }
    return 0;
}

}  // namespace obrix::meas
