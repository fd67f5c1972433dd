// obrix-meas margin: sampling margin of the two data samplers (definitions in margin.hpp).
#include "margin.hpp"

#include <cmath>
#include <limits>

#include "eye.hpp"
#include "util.hpp"
#include "wave.hpp"

namespace obrix::meas {

MarginResult measure_margin(const std::vector<double>& t, const std::vector<double>& v,
                            const std::vector<double>& clk, const std::vector<std::uint8_t>& sent,
                            const MarginConfig& cfg) {
    if (clk.size() != t.size() || v.size() != t.size()) throw Error("margin: bad waveform");
    EyeConfig ec;
    ec.ui = cfg.ui;
    ec.t0 = cfg.t0;
    ec.from = cfg.from;
    ec.to = cfg.to;
    ec.max_latency = cfg.max_latency;
    const EyeResult eye = measure_eye(t, v, sent, ec);  // checks the window and the bits
    MarginResult r;
    r.latency = eye.latency;
    r.phase_ui = eye.phase_ui;
    const long long nsent = static_cast<long long>(sent.size());
    SamplerMargin* sm[2] = {&r.even, &r.odd};
    for (SamplerMargin* s : sm) s->margin = std::numeric_limits<double>::infinity();
    for (std::size_t i = 0; i + 1 < t.size(); ++i) {
        const double y0 = clk[i] - cfg.threshold, y1 = clk[i + 1] - cfg.threshold;
        int which = -1;
        if (y0 < 0 && y1 >= 0) which = 0;        // rising: the even sampler
        else if (y0 > 0 && y1 <= 0) which = 1;   // falling: the odd sampler
        if (which < 0) continue;
        const double tc = t[i] + (t[i + 1] - t[i]) * (y0 / (y0 - y1));
        if (tc < cfg.from || tc > cfg.to) continue;
        const double u = (tc - cfg.t0) / cfg.ui;
        const long long n = static_cast<long long>(
            std::floor(u - static_cast<double>(r.latency) - r.phase_ui + 0.5));
        if (n < 0 || n >= nsent)
            throw Error("margin: the decision at " + format_number(tc) + " s carries bit " +
                        std::to_string(n) + ", outside the " + std::to_string(nsent) +
                        " bits sent");
        const double off = which == 0 ? cfg.even_offset : cfg.odd_offset;
        const double val = interpolate(t, v, tc) + off;
        const double m = sent[static_cast<std::size_t>(n)] ? val : -val;
        SamplerMargin& s = *sm[which];
        ++s.decisions;
        const double where = u - static_cast<double>(r.latency) - r.phase_ui - static_cast<double>(n);
        s.offset_ui += where;
        r.offset_ui += where;
        if (m < s.margin) {
            s.margin = m;
            s.worst_time = tc;
            s.worst_bit = n;
        }
    }
    if (r.even.decisions == 0 || r.odd.decisions == 0)
        throw Error(std::string("margin: the clock has no ") +
                    (r.even.decisions == 0 ? "rising" : "falling") + " crossing of " +
                    format_number(cfg.threshold) + " V in the window (no decision of the " +
                    (r.even.decisions == 0 ? "even" : "odd") + " sampler)");
    r.margin = std::min(r.even.margin, r.odd.margin);
    r.offset_ui /= static_cast<double>(r.even.decisions + r.odd.decisions);
    r.even.offset_ui /= static_cast<double>(r.even.decisions);
    r.odd.offset_ui /= static_cast<double>(r.odd.decisions);
    return r;
}

double margin_error_pct(double model, double lane) {
    if (!std::isfinite(model) || !std::isfinite(lane)) throw Error("margin-error: a margin is not finite");
    if (!(lane > 0))
        throw Error("margin-error: the lane's margin is " + format_number(lane) +
                    ", at or below 0 (a wrong decision): no share to take, no figure");
    return 100 * std::fabs(model - lane) / lane;
}

}  // namespace obrix::meas
