// obrix-meas clockphase: the data clock's phase against the model's (definitions in
// clockphase.hpp).
#include "clockphase.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <sstream>

#include "util.hpp"

namespace obrix::meas {

std::map<std::string, std::vector<double>> parse_params(const std::string& text,
                                                        const std::string& source) {
    std::map<std::string, std::vector<double>> out;
    std::istringstream in(text);
    std::string line;
    int lineno = 0;
    while (std::getline(in, line)) {
        ++lineno;
        const std::string where = source + " line " + std::to_string(lineno);
        const std::size_t hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream ls(line);
        std::string name, eq, field;
        if (!(ls >> name)) continue;  // blank or comment
        bool good_name = !name.empty();
        for (char c : name)
            if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_')) good_name = false;
        if (!good_name) throw Error(where + ": '" + name + "' is not a field name (name = values)");
        if (!(ls >> eq) || eq != "=") throw Error(where + ": no ' = ' after " + name);
        std::vector<double> values;
        while (ls >> field) {
            char* end = nullptr;
            const double v = std::strtod(field.c_str(), &end);
            if (end == field.c_str() || *end != '\0' || !std::isfinite(v))
                throw Error(where + ": field " + name + ": '" + field + "' is not a number");
            values.push_back(v);
        }
        if (values.empty()) throw Error(where + ": field " + name + " has no value");
        if (out.count(name)) throw Error(where + ": field " + name + " appears twice");
        out[name] = std::move(values);
    }
    if (out.empty()) throw Error(source + ": no field (an empty parameter file)");
    return out;
}

void prediction_from_params(const std::map<std::string, std::vector<double>>& params, long long code,
                            const std::string& source, double& clk_t0, double& delay) {
    const auto a = params.find("clk_t0_s");
    if (a == params.end()) throw Error(source + ": no clk_t0_s");
    if (a->second.size() != 1)
        throw Error(source + ": clk_t0_s holds " + std::to_string(a->second.size()) + " values, not 1");
    const auto d = params.find("pi_delay_s");
    if (d == params.end()) throw Error(source + ": no pi_delay_s");
    if (d->second.size() != 64)
        throw Error(source + ": pi_delay_s holds " + std::to_string(d->second.size()) +
                    " values, not 64");
    if (code < 0 || code >= 64) throw Error("the code " + std::to_string(code) + " is outside 0..63");
    clk_t0 = a->second[0];
    delay = d->second[static_cast<std::size_t>(code)];
}

double wrap_half(double x, double period) {
    return x - period * std::floor((x + period / 2) / period);
}

ClockPhaseResult measure_clock_phase(const std::vector<double>& t, const std::vector<double>& clk,
                                     const ClockPhaseConfig& cfg) {
    if (!(cfg.ui > 0)) throw Error("clockphase: --ui must be positive");
    if (clk.size() != t.size() || t.size() < 2) throw Error("clockphase: bad waveform");
    if (!(cfg.from < cfg.to)) throw Error("clockphase: the window is empty (--from not before --to)");
    if (cfg.from < t.front() || cfg.to > t.back())
        throw Error("clockphase: the window " + format_number(cfg.from) + " to " + format_number(cfg.to) +
                    " s is not inside the waveform (" + format_number(t.front()) + " to " +
                    format_number(t.back()) + " s)");
    const double per = 2 * cfg.ui;
    const double pred = cfg.clk_t0 + cfg.delay;
    std::vector<double> err;
    for (std::size_t i = 0; i + 1 < t.size(); ++i) {
        const double y0 = clk[i] - cfg.threshold, y1 = clk[i + 1] - cfg.threshold;
        if (!(y0 < 0 && y1 >= 0)) continue;
        const double tc = t[i] + (t[i + 1] - t[i]) * (y0 / (y0 - y1));
        if (tc < cfg.from || tc > cfg.to) continue;
        err.push_back(wrap_half(tc - cfg.t0 - pred, per));
    }
    if (err.empty())
        throw Error("clockphase: the clock has no rising crossing of " + format_number(cfg.threshold) +
                    " V in the window");
    const double ref = err.front();
    double sum = 0, lo = 0, hi = 0;
    for (std::size_t k = 0; k < err.size(); ++k) {
        const double u = ref + wrap_half(err[k] - ref, per);
        sum += u;
        if (k == 0 || u < lo) lo = u;
        if (k == 0 || u > hi) hi = u;
    }
    ClockPhaseResult r;
    r.crossings = err.size();
    r.spread_ui = (hi - lo) / cfg.ui;
    if (!(hi - lo < cfg.ui / 2))
        throw Error("clockphase: the crossings' phases spread over " + format_number(r.spread_ui) +
                    " UI, half a UI or more: no single phase");
    const double mean = wrap_half(sum / static_cast<double>(err.size()), per);
    r.error_ui = mean / cfg.ui;
    auto phase = [per](double x) { double y = std::fmod(x, per); if (y < 0) y += per; if (y >= per) y -= per; return y; };
    r.model_ui = phase(pred) / cfg.ui;
    r.lane_ui = phase(pred + mean) / cfg.ui;
    return r;
}

}  // namespace obrix::meas
