// obrix-meas: bit comparison (definitions in bits.hpp).
#include "bits.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>

#include "util.hpp"

namespace obrix::meas {

std::vector<Crossing> rising_crossings(const std::vector<double>& t, const std::vector<double>& clk,
                                       double threshold, double settle) {
    std::vector<Crossing> out;
    const std::size_t n = std::min(t.size(), clk.size());
    for (std::size_t i = 0; i + 1 < n; ++i) {
        if (clk[i] < threshold && clk[i + 1] >= threshold) {
            const double f = (threshold - clk[i]) / (clk[i + 1] - clk[i]);
            const double tc = t[i] + f * (t[i + 1] - t[i]);
            if (tc >= settle) out.push_back({tc, i, f});
        }
    }
    return out;
}

double median_phase(const std::vector<double>& x) {
    if (x.empty()) throw Error("median_phase: no samples");
    const double two_pi = 2 * std::acos(-1.0);
    double s = 0, c = 0;
    for (double v : x) {
        const double f = v - std::floor(v);
        s += std::sin(two_pi * f);
        c += std::cos(two_pi * f);
    }
    const double centre = std::atan2(s, c) / two_pi;  // in (-0.5, 0.5]
    std::vector<double> u;
    u.reserve(x.size());
    for (double v : x) {
        double g = (v - std::floor(v)) - centre;
        g -= std::round(g);  // now within [-0.5, 0.5] of the circular mean
        u.push_back(centre + g);
    }
    std::sort(u.begin(), u.end());
    const std::size_t m = u.size();
    double med = (m % 2) ? u[m / 2] : 0.5 * (u[m / 2 - 1] + u[m / 2]);
    med -= std::floor(med);
    if (med >= 1) med = 0;
    return med;
}

StreamResult compare_stream(const std::vector<double>& sample_times,
                            const std::vector<std::uint8_t>& decisions,
                            const std::vector<std::uint8_t>& sent, double ui, double t0,
                            int max_latency) {
    if (!(ui > 0)) throw Error("bits: --ui must be positive");
    if (max_latency < 0) throw Error("bits: --max-latency must not be negative");
    if (sample_times.empty()) throw Error("bits: no samples");
    if (sample_times.size() != decisions.size()) throw Error("bits: sample count mismatch");
    if (sent.empty()) throw Error("bits: no sent bits");

    StreamResult r;
    r.samples = sample_times.size();
    std::vector<double> x(sample_times.size());
    for (std::size_t k = 0; k < x.size(); ++k) x[k] = (sample_times[k] - t0) / ui;
    r.phase_ui = median_phase(x);
    std::vector<long long> slot(x.size());
    long long smin = std::numeric_limits<long long>::max();
    long long smax = std::numeric_limits<long long>::min();
    for (std::size_t k = 0; k < x.size(); ++k) {
        slot[k] = static_cast<long long>(std::floor(x[k] - r.phase_ui + 0.5));
        smin = std::min(smin, slot[k]);
        smax = std::max(smax, slot[k]);
    }
    const long long nsent = static_cast<long long>(sent.size());
    // The sent bits must reach every sample's slot (latency 0, a path without delay, is
    // a candidate): a shorter sequence would leave the right latency untried and count
    // errors at another one.
    if (smax > nsent - 1)
        throw Error("bits: the sent bits are too short for the compared window: the samples "
                    "reach slot " + std::to_string(smax) + " from t0, " +
                    std::to_string(nsent) + " bits were sent (at least " +
                    std::to_string(smax + 1) + " are needed)");
    // Valid L: smin - L >= 0 and smax - L <= nsent - 1.
    const long long lo = std::max<long long>(0, smax - nsent + 1);
    const long long hi = std::min<long long>(max_latency, smin);
    for (long long L = 0; L <= max_latency; ++L)
        if (L < lo || L > hi) r.skipped_latencies.push_back(static_cast<int>(L));
    if (lo > hi)
        throw Error("bits: for every latency 0.." + std::to_string(max_latency) +
                    " some samples fall outside the sent sequence (sample slots " +
                    std::to_string(smin) + ".." + std::to_string(smax) + " from t0, " +
                    std::to_string(nsent) + " bits sent)");
    std::size_t best = std::numeric_limits<std::size_t>::max();
    long long best_l = lo;
    for (long long L = lo; L <= hi; ++L) {
        std::size_t err = 0;
        for (std::size_t k = 0; k < slot.size(); ++k)
            if (decisions[k] != sent[static_cast<std::size_t>(slot[k] - L)]) ++err;
        if (err < best) {
            best = err;
            best_l = L;
        }
    }
    r.latency = static_cast<int>(best_l);
    r.errors = best;
    return r;
}

StreamResult compare_edge_stream(const std::vector<double>& sample_times,
                                 const std::vector<std::uint8_t>& decisions,
                                 const std::vector<std::uint8_t>& sent, double ui, double t0,
                                 int max_latency) {
    if (!(ui > 0)) throw Error("bits: --ui must be positive");
    if (max_latency < 0) throw Error("bits: --max-latency must not be negative");
    if (sample_times.empty()) throw Error("bits: no edge samples");
    if (sample_times.size() != decisions.size()) throw Error("bits: sample count mismatch");
    if (sent.size() < 2) throw Error("bits: fewer than two sent bits");
    StreamResult r;
    std::vector<double> x(sample_times.size());
    for (std::size_t k = 0; k < x.size(); ++k) x[k] = (sample_times[k] - t0) / ui;
    r.phase_ui = median_phase(x);
    std::vector<long long> slot(x.size());
    long long smin = std::numeric_limits<long long>::max();
    long long smax = std::numeric_limits<long long>::min();
    for (std::size_t k = 0; k < x.size(); ++k) {
        slot[k] = static_cast<long long>(std::floor(x[k] - r.phase_ui + 0.5));
        smin = std::min(smin, slot[k]);
        smax = std::max(smax, slot[k]);
    }
    const long long nsent = static_cast<long long>(sent.size());
    // Sample k lies between bits slot - L and slot - L + 1: at L = 0 they must exist.
    if (smax + 1 > nsent - 1)
        throw Error("bits: the sent bits are too short for the compared window: the edge "
                    "samples reach slot " + std::to_string(smax) + " from t0 (between bits " +
                    std::to_string(smax) + " and " + std::to_string(smax + 1) + "), " +
                    std::to_string(nsent) + " bits were sent");
    const long long hi = std::min<long long>(max_latency, smin);
    for (long long L = hi + 1; L <= max_latency; ++L)
        r.skipped_latencies.push_back(static_cast<int>(L));
    if (hi < 0)
        throw Error("bits: edge samples fall before the first sent bit for every latency "
                    "(sample slots from " + std::to_string(smin) + " from t0)");
    std::size_t best = std::numeric_limits<std::size_t>::max();
    std::size_t best_n = 0;
    long long best_l = 0;
    for (long long L = 0; L <= hi; ++L) {
        std::size_t err = 0, n = 0;
        for (std::size_t k = 0; k < slot.size(); ++k) {
            const std::size_t a = static_cast<std::size_t>(slot[k] - L);
            if (sent[a] != sent[a + 1]) continue;  // not determined
            ++n;
            if (decisions[k] != sent[a]) ++err;
        }
        if (err < best) {
            best = err;
            best_n = n;
            best_l = L;
        }
    }
    if (best_n == 0)
        throw Error("bits: no edge sample lies between two equal sent bits (no determined "
                    "edge to compare)");
    r.latency = static_cast<int>(best_l);
    r.errors = best;
    r.samples = best_n;
    return r;
}

// The samples of one clock group: the clock's rising crossings of the threshold after
// settle (an error if it has none) and each data column read at them, linearly between
// rows, as 1 above the data threshold. `kind` names the group in messages ("clock" or
// "edge clock", with the option that gives its columns).
struct GroupSamples {
    std::vector<double> times;
    std::vector<std::vector<std::uint8_t>> decisions;  // one a data column, in order
};

static GroupSamples sample_group(const Wave& wave, const BitsGroup& g, const BitsConfig& cfg,
                          const std::string& kind, const std::string& data_option) {
    if (g.data.empty()) throw Error("bits: " + kind + " '" + g.clock + "' has no " + data_option);
    const auto& t = wave.time();
    const auto& clk = wave.column(g.clock);
    const std::vector<Crossing> cr = rising_crossings(t, clk, cfg.threshold, cfg.settle);
    if (cr.empty())
        throw Error("bits: " + kind + " '" + g.clock + "' has no rising crossing of " +
                    format_number(cfg.threshold) + " V after " + format_number(cfg.settle) +
                    " s in " + wave.source);
    GroupSamples out;
    out.times.resize(cr.size());
    for (std::size_t k = 0; k < cr.size(); ++k) out.times[k] = cr[k].time;
    for (const std::string& dname : g.data) {
        const auto& d = wave.column(dname);
        std::vector<std::uint8_t> dec(cr.size());
        for (std::size_t k = 0; k < cr.size(); ++k) {
            const std::size_t i = cr[k].row;
            const double v = d[i] + cr[k].frac * (d[i + 1] - d[i]);
            dec[k] = v > cfg.data_threshold ? 1 : 0;
        }
        out.decisions.push_back(std::move(dec));
    }
    return out;
}

BitsResult compare_bits(const Wave& wave, const std::vector<std::uint8_t>& sent,
                        const BitsConfig& cfg) {
    if (!(cfg.ui > 0)) throw Error("bits: --ui must be positive");
    if (cfg.groups.empty()) throw Error("bits: no --clock/--data given");
    if (cfg.positions < 0) throw Error("bits: --positions must not be negative");
    BitsResult res;
    // Slot of every sample at the best latency, kept for the position check.
    std::vector<std::vector<long long>> bit_index;
    for (const BitsGroup& g : cfg.groups) {
        const GroupSamples gs = sample_group(wave, g, cfg, "clock", "--data");
        const std::vector<double>& times = gs.times;
        for (std::size_t j = 0; j < g.data.size(); ++j) {
            StreamResult s =
                compare_stream(times, gs.decisions[j], sent, cfg.ui, cfg.t0, cfg.max_latency);
            s.clock = g.clock;
            s.data = g.data[j];
            res.bit_errors += s.errors;
            res.bits += s.samples;
            if (cfg.positions > 0) {
                std::vector<long long> idx(times.size());
                for (std::size_t k = 0; k < times.size(); ++k)
                    idx[k] = static_cast<long long>(
                                 std::floor((times[k] - cfg.t0) / cfg.ui - s.phase_ui + 0.5)) -
                             s.latency;
                bit_index.push_back(std::move(idx));
            }
            res.streams.push_back(std::move(s));
        }
    }
    for (const BitsGroup& g : cfg.edge_groups) {
        const GroupSamples gs = sample_group(wave, g, cfg, "edge clock", "--edge-data");
        for (std::size_t j = 0; j < g.data.size(); ++j) {
            StreamResult s = compare_edge_stream(gs.times, gs.decisions[j], sent, cfg.ui, cfg.t0,
                                                 cfg.max_latency);
            s.clock = g.clock;
            s.data = g.data[j];
            res.edge_errors += s.errors;
            res.edge_bits += s.samples;
            res.edges.push_back(std::move(s));
        }
    }
    if (cfg.positions > 0) {
        const long long P = cfg.positions;
        std::string clash;
        std::map<int, std::vector<std::size_t>> by_pos;
        for (std::size_t i = 0; i < res.streams.size(); ++i) {
            const auto& idx = bit_index[i];
            const long long p0 = ((idx[0] % P) + P) % P;
            for (long long n : idx) {
                const long long p = ((n % P) + P) % P;
                if (p != p0) {
                    clash += "stream " + std::to_string(i) + " (" + res.streams[i].data +
                             ") carries more than one position mod " + std::to_string(P) +
                             " (" + std::to_string(p0) + " and " + std::to_string(p) + "); ";
                    break;
                }
            }
            res.streams[i].position = static_cast<int>(p0);
            by_pos[static_cast<int>(p0)].push_back(i);
        }
        for (const auto& [pos, list] : by_pos) {
            if (list.size() > 1) {
                clash += "position " + std::to_string(pos) + " is carried by streams";
                for (std::size_t i : list)
                    clash += " " + std::to_string(i) + " (" + res.streams[i].data + ")";
                clash += "; ";
            }
        }
        for (long long p = 0; p < P; ++p)
            if (!by_pos.count(static_cast<int>(p)))
                clash += "position " + std::to_string(p) + " is carried by no stream; ";
        if (!clash.empty()) {
            clash.resize(clash.size() - 2);
            res.clash = "positions mod " + std::to_string(P) + ": " + clash;
        }
    }
    return res;
}

}  // namespace obrix::meas
