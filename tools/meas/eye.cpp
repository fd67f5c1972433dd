// obrix-meas: folded eye (definitions in eye.hpp).
#include "eye.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

#include "util.hpp"
#include "wave.hpp"

namespace obrix::meas {

std::pair<std::size_t, std::size_t> longest_circular_run(const std::vector<bool>& flags) {
    const std::size_t n = flags.size();
    std::size_t first_false = n;
    for (std::size_t i = 0; i < n; ++i)
        if (!flags[i]) {
            first_false = i;
            break;
        }
    if (first_false == n) return {0, n};
    std::size_t best_start = 0, best_len = 0, run_start = 0, run_len = 0;
    for (std::size_t s = 1; s <= n; ++s) {
        const std::size_t i = (first_false + s) % n;
        if (flags[i]) {
            if (run_len == 0) run_start = i;
            ++run_len;
            if (run_len > best_len) {
                best_len = run_len;
                best_start = run_start;
            }
        } else {
            run_len = 0;
        }
    }
    return {best_start, best_len};
}

bool nearest_crossing(const std::vector<double>& t, const std::vector<double>& v, double level,
                      double ta, double tb, bool rising, double tm, double& tc) {
    if (t.size() < 2 || v.size() != t.size()) throw Error("eye: bad waveform");
    std::size_t i =
        static_cast<std::size_t>(std::lower_bound(t.begin(), t.end(), ta) - t.begin());
    bool found = false;
    double best_d = std::numeric_limits<double>::infinity();
    for (; i + 1 < t.size() && t[i] < tb; ++i) {
        const double y0 = v[i] - level, y1 = v[i + 1] - level;
        const bool hit = rising ? (y0 < 0 && y1 >= 0) : (y0 > 0 && y1 <= 0);
        if (!hit) continue;
        const double c = t[i] + (t[i + 1] - t[i]) * (y0 / (y0 - y1));
        const double d = std::fabs(c - tm);
        if (d < best_d) {
            best_d = d;
            tc = c;
            found = true;
        }
    }
    return found;
}

EyeResult measure_eye(const std::vector<double>& t, const std::vector<double>& v,
                      const std::vector<std::uint8_t>& sent, const EyeConfig& cfg) {
    if (!(cfg.ui > 0)) throw Error("eye: --ui must be positive");
    if (cfg.bins < 4 || cfg.bins > 100000) throw Error("eye: --bins must be in 4..100000");
    if (cfg.max_latency < 0) throw Error("eye: --max-latency must not be negative");
    if (!(cfg.to > cfg.from)) throw Error("eye: --to must be after --from");
    if (t.size() < 2 || v.size() != t.size()) throw Error("eye: bad waveform");
    if (cfg.from < t.front() || cfg.to > t.back())
        throw Error("eye: window " + format_number(cfg.from) + " to " + format_number(cfg.to) +
                    " s is not inside the waveform (" + format_number(t.front()) + " to " +
                    format_number(t.back()) + " s)");
    if (sent.empty()) throw Error("eye: no sent bits");

    const std::size_t B = static_cast<std::size_t>(cfg.bins);
    const double uf = (cfg.from - cfg.t0) / cfg.ui;
    const double ut = (cfg.to - cfg.t0) / cfg.ui;
    const long long nsent = static_cast<long long>(sent.size());

    // 1. Latency and rough phase.
    const long long m_lo = static_cast<long long>(std::ceil(uf));
    const long long m_hi = static_cast<long long>(std::floor(ut)) - 1;
    if (m_hi < m_lo) throw Error("eye: the window holds no whole UI");
    const std::size_t M = static_cast<std::size_t>(m_hi - m_lo + 1);
    std::vector<double> g(M * B);
    double mean = 0;
    for (std::size_t i = 0; i < M; ++i)
        for (std::size_t j = 0; j < B; ++j) {
            const double u = static_cast<double>(m_lo + static_cast<long long>(i)) +
                             static_cast<double>(j) / static_cast<double>(B);
            const double val = interpolate(t, v, cfg.t0 + u * cfg.ui);
            g[i * B + j] = val;
            mean += val;
        }
    mean /= static_cast<double>(M * B);
    // The sent bits must reach every slot of the window at latency 0 (a candidate): a
    // shorter sequence would leave the right latency untried.
    if (m_hi > nsent - 1)
        throw Error("eye: the sent bits are too short for the window: its UI slots reach " +
                    std::to_string(m_hi) + " from t0, " + std::to_string(nsent) +
                    " bits were sent (at least " + std::to_string(m_hi + 1) + " are needed)");
    const long long l_lo = std::max<long long>(0, m_hi - nsent + 1);
    const long long l_hi = std::min<long long>(cfg.max_latency, m_lo);
    if (l_lo > l_hi)
        throw Error("eye: for every latency 0.." + std::to_string(cfg.max_latency) +
                    " the window's UI slots " + std::to_string(m_lo) + ".." +
                    std::to_string(m_hi) + " from t0 fall outside the " +
                    std::to_string(nsent) + " bits sent");
    double best = -std::numeric_limits<double>::infinity();
    long long best_l = l_lo;
    std::size_t best_j = 0;
    std::vector<double> score(B);
    for (long long L = l_lo; L <= l_hi; ++L) {
        std::fill(score.begin(), score.end(), 0.0);
        for (std::size_t i = 0; i < M; ++i) {
            const double sgn =
                sent[static_cast<std::size_t>(m_lo + static_cast<long long>(i) - L)] ? 1.0 : -1.0;
            const double* row = &g[i * B];
            for (std::size_t j = 0; j < B; ++j) score[j] += sgn * (row[j] - mean);
        }
        for (std::size_t j = 0; j < B; ++j)
            if (score[j] > best) {
                best = score[j];
                best_l = L;
                best_j = j;
            }
    }
    const double c = static_cast<double>(best_j) / static_cast<double>(B);
    const long long L0 = best_l;

    // 2a. Where the bits change: the crossings of the mid level between bit centres.
    double mean1 = 0, mean0 = 0;
    std::size_t cnt1 = 0, cnt0 = 0;
    for (std::size_t i = 0; i < M; ++i) {
        const double val = g[i * B + best_j];
        if (sent[static_cast<std::size_t>(m_lo + static_cast<long long>(i) - L0)]) {
            mean1 += val;
            ++cnt1;
        } else {
            mean0 += val;
            ++cnt0;
        }
    }
    const double mid = (cnt1 && cnt0) ? 0.5 * (mean1 / static_cast<double>(cnt1) +
                                               mean0 / static_cast<double>(cnt0))
                                      : mean;
    std::vector<double> cross;
    {
        // Bits n-1 and n are centred near u = n + L0 + c - 1 and u = n + L0 + c.
        const long long first = static_cast<long long>(std::ceil(uf - static_cast<double>(L0) - c + 1));
        const long long last = static_cast<long long>(std::floor(ut - static_cast<double>(L0) - c));
        for (long long n = std::max<long long>(first, 1); n <= last && n < nsent; ++n) {
            const std::uint8_t b1 = sent[static_cast<std::size_t>(n - 1)];
            const std::uint8_t b2 = sent[static_cast<std::size_t>(n)];
            if (b1 == b2) continue;
            const double ua = static_cast<double>(n + L0) + c - 1, ub = ua + 1;
            const double ta = cfg.t0 + ua * cfg.ui, tb = cfg.t0 + ub * cfg.ui;
            double tc = 0;
            if (nearest_crossing(t, v, mid, ta, tb, b2 != 0, 0.5 * (ta + tb), tc))
                cross.push_back((tc - cfg.t0) / cfg.ui - static_cast<double>(n + L0));
        }
    }
    // Bit n's UI runs from u = n + L0 + s to n + L0 + s + 1.
    double s = c - 0.5;
    if (!cross.empty()) {
        std::sort(cross.begin(), cross.end());
        const std::size_t q = cross.size();
        s = (q % 2) ? cross[q / 2] : 0.5 * (cross[q / 2 - 1] + cross[q / 2]);
    }

    // 2b. Folded eye over that UI.
    long long n_lo = static_cast<long long>(std::ceil(uf - static_cast<double>(L0) - s));
    long long n_hi = static_cast<long long>(std::floor(ut - static_cast<double>(L0) - s)) - 1;
    n_lo = std::max<long long>(n_lo, 0);
    n_hi = std::min<long long>(n_hi, nsent - 1);
    if (n_hi < n_lo) throw Error("eye: the window holds no whole bit");
    EyeResult r;
    for (long long n = n_lo; n <= n_hi; ++n) (sent[static_cast<std::size_t>(n)] ? r.ones : r.zeros)++;
    r.bits = r.ones + r.zeros;
    if (r.ones == 0 || r.zeros == 0)
        throw Error("eye: the window holds no bit sent as " + std::string(r.ones ? "0" : "1"));

    std::vector<double> phase(B), mn1(B), mx0(B), inner(B);
    std::vector<bool> open(B);
    for (std::size_t k = 0; k < B; ++k) {
        phase[k] = s + (static_cast<double>(k) + 0.5) / static_cast<double>(B);
        double lo1 = std::numeric_limits<double>::infinity();
        double hi0 = -std::numeric_limits<double>::infinity();
        for (long long n = n_lo; n <= n_hi; ++n) {
            const double u = static_cast<double>(n + L0) + phase[k];
            const double val = interpolate(t, v, cfg.t0 + u * cfg.ui);
            if (sent[static_cast<std::size_t>(n)]) lo1 = std::min(lo1, val);
            else hi0 = std::max(hi0, val);
        }
        mn1[k] = lo1;
        mx0[k] = hi0;
        inner[k] = lo1 - hi0;
        open[k] = lo1 > 0 && hi0 < 0;
    }

    // 3. Figures.
    r.height = *std::max_element(inner.begin(), inner.end());
    std::vector<bool> top(B);
    for (std::size_t k = 0; k < B; ++k) top[k] = inner[k] >= r.height - 1e-9;
    const auto [ts, tl] = longest_circular_run(top);
    double centre = static_cast<double>(ts) + (static_cast<double>(tl) - 1) / 2;
    if (centre >= static_cast<double>(B)) centre -= static_cast<double>(B);
    const double best_phase = s + (centre + 0.5) / static_cast<double>(B);
    const double shift = std::floor(best_phase);
    r.phase_ui = best_phase - shift;
    r.latency = static_cast<int>(L0 + static_cast<long long>(shift));
    r.width_ui = static_cast<double>(longest_circular_run(open).second) / static_cast<double>(B);
    r.folded.reserve(B);
    for (std::size_t k = 0; k < B; ++k) r.folded.push_back({phase[k] - shift, mn1[k], mx0[k]});
    return r;
}

}  // namespace obrix::meas
