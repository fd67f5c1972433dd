// obrix-meas settled: the run's operating point against the settled state (settled.hpp).
#include "settled.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>

#include "stress.hpp"
#include "util.hpp"

namespace obrix::meas {

SettledResult compare_settled(const std::string& settled_raw, const std::string& run_raw) {
    const std::map<std::string, double> a = raw_point_voltages(settled_raw, true);
    const std::map<std::string, double> b = raw_point_voltages(run_raw, false);
    SettledResult r;
    for (const auto& [node, v] : a) {
        const auto it = b.find(node);
        if (it == b.end()) continue;
        r.by_change.push_back({node, v, it->second});
    }
    r.nodes = r.by_change.size();
    std::stable_sort(r.by_change.begin(), r.by_change.end(), [](const SettledNode& x, const SettledNode& y) {
        return std::fabs(x.run - x.settled) > std::fabs(y.run - y.settled);
    });
    return r;
}

int cmd_settled(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    const char* usage = "settled --settled A.raw --run B.raw --max-mv X [--min-nodes N]";
    std::map<std::string, std::string> o;
    const std::set<std::string> allowed = {"settled", "run", "max-mv", "min-nodes"};
    for (std::size_t i = 1; i < args.size(); ++i) {
        const std::string& a = args[i];
        if (a.size() < 3 || a.compare(0, 2, "--") != 0)
            throw Error("settled: unexpected argument '" + a + "'\nusage: " + usage);
        const std::string key = a.substr(2);
        if (!allowed.count(key)) throw Error("settled: unknown option '" + a + "'\nusage: " + usage);
        if (i + 1 >= args.size()) throw Error("settled: option '" + a + "' needs a value");
        if (o.count(key)) throw Error("settled: option '" + a + "' given twice");
        o[key] = args[++i];
    }
    for (const char* k : {"settled", "run", "max-mv"})
        if (!o.count(k)) throw Error(std::string("settled: missing --") + k + "\nusage: " + usage);
    const double max_mv = parse_number(o["max-mv"], "settled --max-mv");
    if (!(max_mv > 0)) throw Error("settled: --max-mv must be above 0");
    long long min_nodes = 100;
    if (o.count("min-nodes")) {
        min_nodes = parse_integer(o["min-nodes"], "settled --min-nodes");
        if (min_nodes < 1) throw Error("settled: --min-nodes must be 1 or more");
    }
    const SettledResult r = compare_settled(o["settled"], o["run"]);
    if (r.nodes < static_cast<std::size_t>(min_nodes))
        throw Error("settled: " + std::to_string(r.nodes) + " nodes in both files, fewer than " +
                    std::to_string(min_nodes));
    const SettledNode& w = r.by_change.front();
    const double worst_mv = std::fabs(w.run - w.settled) * 1e3;
    if (worst_mv > max_mv) {
        err << "obrix-meas settled: the run does not start where the settled state ended: nodes over "
            << format_number(max_mv) << " mV (run less settled):\n";
        for (std::size_t i = 0; i < r.by_change.size() && i < 20; ++i) {
            const SettledNode& n = r.by_change[i];
            const double d = (n.run - n.settled) * 1e3;
            if (std::fabs(d) <= max_mv) break;
            err << "  " << n.node << " " << format_number(n.settled) << " V settled, " << format_number(n.run)
                << " V at the run's start (" << format_number(d) << " mV)\n";
        }
        return 1;
    }
    out << "settled_nodes = " << r.nodes << '\n';
    out << "settled_max_dv_mv = " << format_number(worst_mv) << '\n';
    err << "obrix-meas settled: " << r.nodes << " nodes; the largest change " << w.node << ": "
        << format_number(w.settled) << " V settled, " << format_number(w.run) << " V at the run's start\n";
    return 0;
}

int cmd_lastpoint(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    (void)err;
    const char* usage = "lastpoint --raw FILE (--nodeset OUT [--min N] | --value VEC)";
    std::map<std::string, std::string> o;
    const std::set<std::string> allowed = {"raw", "nodeset", "min", "value"};
    for (std::size_t i = 1; i < args.size(); ++i) {
        const std::string& a = args[i];
        if (a.size() < 3 || a.compare(0, 2, "--") != 0)
            throw Error("lastpoint: unexpected argument '" + a + "'\nusage: " + usage);
        const std::string key = a.substr(2);
        if (!allowed.count(key)) throw Error("lastpoint: unknown option '" + a + "'\nusage: " + usage);
        if (i + 1 >= args.size()) throw Error("lastpoint: option '" + a + "' needs a value");
        if (o.count(key)) throw Error("lastpoint: option '" + a + "' given twice");
        o[key] = args[++i];
    }
    if (!o.count("raw")) throw Error(std::string("lastpoint: missing --raw\nusage: ") + usage);
    if (o.count("nodeset") == o.count("value"))
        throw Error(std::string("lastpoint: give one of --nodeset and --value\nusage: ") + usage);
    if (o.count("value")) {
        if (o.count("min")) throw Error("lastpoint: --min goes with --nodeset");
        const std::map<std::string, double> all = raw_last_values(o["raw"]);
        const auto it = all.find(to_lower(o["value"]));
        if (it == all.end()) throw Error("lastpoint: " + o["raw"] + ": no vector " + o["value"]);
        char buf[64];
        std::snprintf(buf, sizeof buf, "%.10e", it->second);
        out << "value = " << buf << '\n';
        return 0;
    }
    long long min_nodes = 100;
    if (o.count("min")) {
        min_nodes = parse_integer(o["min"], "lastpoint --min");
        if (min_nodes < 1) throw Error("lastpoint: --min must be 1 or more");
    }
    const std::map<std::string, double> v = raw_point_voltages(o["raw"], true);
    if (v.size() < static_cast<std::size_t>(min_nodes))
        throw Error("lastpoint: " + o["raw"] + ": " + std::to_string(v.size()) + " nodes, fewer than " +
                    std::to_string(min_nodes));
    const std::map<std::string, double> all = raw_last_values(o["raw"]);
    const auto t = all.find("time");
    std::ofstream f(o["nodeset"]);
    if (!f) throw Error("lastpoint: cannot write " + o["nodeset"]);
    std::size_t c = 0;
    char buf[64];
    for (const auto& [node, x] : v) {
        std::snprintf(buf, sizeof buf, "%.10e", x);
        f << (c % 8 ? " " : (c ? "\n.nodeset " : ".nodeset ")) << "v(" << node << ")=" << buf;
        ++c;
    }
    f << '\n';
    if (!f) throw Error("lastpoint: cannot write " + o["nodeset"]);
    out << "lastpoint_nodes = " << c << '\n';
    if (t != all.end()) out << "lastpoint_time_s = " << format_number(t->second) << '\n';
    return 0;
}

}  // namespace obrix::meas
