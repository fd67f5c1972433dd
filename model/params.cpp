// obrix-model: the strict reader of the parameter file (see params.hpp).
#include "params.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>

namespace obrix::model {

const char* const kSamplerNames[kSamplers] = {"de", "do", "ee", "eo"};

namespace {

struct Entry {
    int line = 0;
    std::vector<double> values;
};

[[noreturn]] void fail(const std::string& source, int line, const std::string& field,
                       const std::string& what) {
    std::ostringstream os;
    os << source << ":" << line << ": field " << field << ": " << what;
    throw ParamError(os.str());
}

bool valid_name(const std::string& s) {
    if (s.empty()) return false;
    for (char c : s)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_')) return false;
    return true;
}

std::string fmt(double v) {
    std::ostringstream os;
    os.precision(9);
    os << v;
    return os.str();
}

// One field's rule: its count (exact, or 0 for "checked elsewhere") and range.
struct Rule {
    std::string name;
    int count;                                   // 0: variable length, checked below
    std::function<bool(double)> in_range;
    std::string range_text;
};

}  // namespace

Params parse_params(const std::string& text, const std::string& source) {
    std::map<std::string, Entry> entries;
    std::istringstream in(text);
    std::string raw;
    int lineno = 0;
    while (std::getline(in, raw)) {
        ++lineno;
        std::string line = raw.substr(0, raw.find('#'));
        if (!line.empty() && line.back() == '\r') line.pop_back();
        std::istringstream ls(line);
        std::string name;
        if (!(ls >> name)) continue;  // blank or comment
        std::string eq;
        // Allow "name=v" only as "name = v": the format puts spaces around '='.
        if (!(ls >> eq) || eq != "=")
            fail(source, lineno, valid_name(name) ? name : "?",
                 "expected 'name = v1 v2 ...'");
        if (!valid_name(name))
            fail(source, lineno, name, "a name is letters, digits and underscores");
        if (entries.count(name))
            fail(source, lineno, name,
                 "repeated (first on line " + std::to_string(entries[name].line) + ")");
        Entry e;
        e.line = lineno;
        std::string tok;
        while (ls >> tok) {
            const char* b = tok.c_str();
            char* end = nullptr;
            errno = 0;
            double v = std::strtod(b, &end);
            if (end == b || *end != '\0')
                fail(source, lineno, name, "'" + tok + "' is not a number");
            if (!std::isfinite(v) || errno == ERANGE)
                fail(source, lineno, name, "'" + tok + "' is not a finite number");
            e.values.push_back(v);
        }
        if (e.values.empty()) fail(source, lineno, name, "no value");
        entries[name] = e;
    }
    const int last_line = lineno;

    auto any = [](double) { return true; };
    std::vector<Rule> rules = {
        {"format", 1, [](double v) { return v == 1; }, "1"},
        {"ui_s", 1, [](double v) { return v >= 50e-12 && v <= 75e-12; }, "50e-12 to 75e-12"},
        {"pulse_dt_s", 1, [](double v) { return v > 0; }, "above 0 and at most ui_s/8"},
        {"pulse_t0_s", 1, any, "any"},
        {"fe_delay_s", 1, [](double v) { return v >= -20e-12 && v <= 20e-12; }, "-20e-12 to 20e-12"},
        {"sat_lin_v", 0, any, "increasing"},
        {"sat_out_v", 0, any, "increasing"},
        {"pi_delay_s", kCodes, [](double v) { return v >= 0 && v <= 1e-9; }, "0 to 1e-9"},
        {"clk_t0_s", 1, any, "any"},
        {"noise_mv_rms", 1, [](double v) { return v >= 0 && v <= 50; }, "0 to 50"},
        {"rj_clk_s_rms", 1, [](double v) { return v >= 0 && v <= 5e-12; }, "0 to 5e-12"},
        {"rj_tx_s_rms", 1, [](double v) { return v >= 0 && v <= 5e-12; }, "0 to 5e-12"},
        {"latency_ui", 1, [](double v) { return v >= 0 && v <= 4096; }, "0 to 4096"},
    };
    for (int b = 0; b < kBoosts; ++b)
        rules.push_back({"pulse_b" + std::to_string(b), 0,
                         [](double v) { return std::fabs(v) < 2; }, "abs below 2"});
    for (int s = 0; s < kSamplers; ++s)
        rules.push_back({std::string("offset_mv_") + kSamplerNames[s], kCodes,
                         [](double v) { return std::fabs(v) < 200; }, "abs below 200"});

    // Unknown names first (in file order of line numbers), then missing ones.
    {
        std::map<std::string, bool> known;
        for (const auto& r : rules) known[r.name] = true;
        const Entry* first_unknown = nullptr;
        std::string unknown_name;
        for (const auto& [n, e] : entries)
            if (!known.count(n) && (!first_unknown || e.line < first_unknown->line)) {
                first_unknown = &e;
                unknown_name = n;
            }
        if (first_unknown) fail(source, first_unknown->line, unknown_name, "unknown field");
        for (const auto& r : rules)
            if (!entries.count(r.name)) fail(source, last_line, r.name, "missing");
    }
    for (const auto& r : rules) {
        const Entry& e = entries.at(r.name);
        if (r.count > 0 && static_cast<int>(e.values.size()) != r.count)
            fail(source, e.line, r.name,
                 std::to_string(e.values.size()) + " values where " + std::to_string(r.count) +
                     " are needed");
        for (std::size_t i = 0; i < e.values.size(); ++i)
            if (!r.in_range(e.values[i]))
                fail(source, e.line, r.name,
                     "value " + std::to_string(i + 1) + " (" + fmt(e.values[i]) +
                         ") is outside " + r.range_text);
    }

    Params p;
    p.source = source;
    auto one = [&](const char* n) { return entries.at(n).values[0]; };
    p.ui_s = one("ui_s");
    p.pulse_dt_s = one("pulse_dt_s");
    if (p.pulse_dt_s > p.ui_s / 8 * (1 + 1e-12))
        fail(source, entries.at("pulse_dt_s").line, "pulse_dt_s",
             "value 1 (" + fmt(p.pulse_dt_s) + ") is above ui_s/8 (" + fmt(p.ui_s / 8) + ")");
    p.pulse_t0_s = one("pulse_t0_s");
    p.fe_delay_s = one("fe_delay_s");
    std::size_t n0 = 0;
    for (int b = 0; b < kBoosts; ++b) {
        const std::string n = "pulse_b" + std::to_string(b);
        const Entry& e = entries.at(n);
        if (e.values.size() < 16 || e.values.size() > 8192)
            fail(source, e.line, n,
                 std::to_string(e.values.size()) + " values where 16 to 8192 are needed");
        if (b == 0) n0 = e.values.size();
        else if (e.values.size() != n0)
            fail(source, e.line, n,
                 std::to_string(e.values.size()) + " values where pulse_b0 has " +
                     std::to_string(n0) + " (all pulse responses have one length)");
        p.pulse[b] = e.values;
    }
    p.sat_lin_v = entries.at("sat_lin_v").values;
    p.sat_out_v = entries.at("sat_out_v").values;
    for (const char* n : {"sat_lin_v", "sat_out_v"}) {
        const Entry& e = entries.at(n);
        if (e.values.size() < 3 || e.values.size() > 200)
            fail(source, e.line, n,
                 std::to_string(e.values.size()) + " values where 3 to 200 are needed");
        for (std::size_t i = 1; i < e.values.size(); ++i)
            if (!(e.values[i] > e.values[i - 1]))
                fail(source, e.line, n,
                     "value " + std::to_string(i + 1) + " (" + fmt(e.values[i]) +
                         ") is not above the one before it: the list must be increasing");
    }
    if (p.sat_out_v.size() != p.sat_lin_v.size())
        fail(source, entries.at("sat_out_v").line, "sat_out_v",
             std::to_string(p.sat_out_v.size()) + " values where sat_lin_v has " +
                 std::to_string(p.sat_lin_v.size()));
    const auto& pd = entries.at("pi_delay_s").values;
    for (int c = 0; c < kCodes; ++c) p.pi_delay_s[c] = pd[c];
    p.clk_t0_s = one("clk_t0_s");
    for (int s = 0; s < kSamplers; ++s) {
        const auto& v = entries.at(std::string("offset_mv_") + kSamplerNames[s]).values;
        for (int c = 0; c < kCodes; ++c) p.offset_mv[s][c] = v[c];
    }
    p.noise_mv_rms = one("noise_mv_rms");
    p.rj_clk_s_rms = one("rj_clk_s_rms");
    p.rj_tx_s_rms = one("rj_tx_s_rms");
    p.latency_ui = one("latency_ui");
    return p;
}

Params read_params(const std::string& path) {
    std::ifstream f(path, std::ios::binary);
    if (!f) throw ParamError(path + ":0: field (none): cannot open the parameter file");
    std::ostringstream ss;
    ss << f.rdbuf();
    return parse_params(ss.str(), path);
}

}  // namespace obrix::model
