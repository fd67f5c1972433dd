// obrix-meas: PWL stimulus for ngspice (definitions in pwl.hpp).
#include "pwl.hpp"

#include <cmath>
#include <cstdio>
#include <sstream>

#include "util.hpp"

namespace obrix::meas {

namespace {

void check_config(double ui, double edge, double delay) {
    if (!(ui > 0)) throw Error("pwl: --ui must be positive");
    if (!(edge > 0 && edge < ui)) throw Error("pwl: --edge must be above 0 and below --ui");
    if (!(delay >= 0)) throw Error("pwl: --delay must not be negative");
}

bool valid_token(const std::string& s) {
    if (s.empty()) return false;
    for (char c : s)
        if (c == ' ' || c == '\t' || c == '\n' || c == '\r' || c == '(' || c == ')' || c == '=')
            return false;
    return true;
}

std::string fmt_time(double t) {
    if (t == 0) t = 0;
    char buf[48];
    std::snprintf(buf, sizeof buf, "%.12g", t);
    return buf;
}

void write_source(std::ostringstream& out, const std::string& inst, const std::string& node,
                  const std::vector<std::pair<double, double>>& pts) {
    out << inst << ' ' << node << " 0 PWL(\n";
    const std::size_t per_line = 4;
    for (std::size_t i = 0; i < pts.size(); i += per_line) {
        out << '+';
        for (std::size_t j = i; j < pts.size() && j < i + per_line; ++j)
            out << ' ' << fmt_time(pts[j].first) << ' ' << format_number(pts[j].second);
        out << '\n';
    }
    out << "+ )\n";
}

}  // namespace

std::vector<std::pair<double, double>> pwl_points(const std::vector<std::uint8_t>& bits,
                                                  double ui, double edge, double delay,
                                                  double level_one, double level_zero,
                                                  bool idle_lead, double level_idle) {
    check_config(ui, edge, delay);
    if (bits.empty()) throw Error("pwl: no bits");
    if (idle_lead && delay < edge / 2)
        throw Error("pwl: --lead idle needs --delay of at least half the --edge");
    auto level = [&](std::uint8_t b) { return b ? level_one : level_zero; };
    std::vector<std::pair<double, double>> pts;
    if (idle_lead) {
        pts.emplace_back(0.0, level_idle);
        if (delay - edge / 2 > 0) pts.emplace_back(delay - edge / 2, level_idle);
        pts.emplace_back(delay + edge / 2, level(bits[0]));
    } else {
        pts.emplace_back(0.0, level(bits[0]));
    }
    for (std::size_t k = 1; k < bits.size(); ++k) {
        if (bits[k] == bits[k - 1]) continue;
        const double tb = delay + static_cast<double>(k) * ui;
        pts.emplace_back(tb - edge / 2, level(bits[k - 1]));
        pts.emplace_back(tb + edge / 2, level(bits[k]));
    }
    pts.emplace_back(delay + static_cast<double>(bits.size()) * ui, level(bits.back()));
    return pts;
}

std::string pwl_netlist(const std::vector<std::uint8_t>& bits, const PwlConfig& cfg) {
    if (!valid_token(cfg.name)) throw Error("pwl: --name must be one word");
    if (!valid_token(cfg.node_p) || !valid_token(cfg.node_n))
        throw Error("pwl: --nodes must be two node names");
    const double hi = cfg.vcm + cfg.vdiff / 2;
    const double lo = cfg.vcm - cfg.vdiff / 2;
    std::ostringstream out;
    write_source(out, "V" + cfg.name + "_p", cfg.node_p,
                 pwl_points(bits, cfg.ui, cfg.edge, cfg.delay, hi, lo, cfg.idle_lead, cfg.vcm));
    write_source(out, "V" + cfg.name + "_n", cfg.node_n,
                 pwl_points(bits, cfg.ui, cfg.edge, cfg.delay, lo, hi, cfg.idle_lead, cfg.vcm));
    return out.str();
}

std::string nrz_netlist(const std::vector<std::uint8_t>& bits, double ui, double edge,
                        double delay, double low, double high, const std::string& name,
                        const std::string& node) {
    if (!valid_token(name)) throw Error("nrz: --name must be one word");
    if (!valid_token(node)) throw Error("nrz: --node must be one node name");
    if (!(high > low)) throw Error("nrz: --high must be above --low");
    std::ostringstream out;
    write_source(out, "V" + name, node, pwl_points(bits, ui, edge, delay, high, low));
    return out.str();
}

}  // namespace obrix::meas
