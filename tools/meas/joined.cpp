// obrix-meas: the joined even and odd words (definitions in joined.hpp).
#include "joined.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

#include "bits.hpp"
#include "util.hpp"

namespace obrix::meas {

JoinedKind parse_joined_kind(const std::string& text) {
    if (text == "data") return JoinedKind::Data;
    if (text == "edge") return JoinedKind::Edge;
    throw Error("joined: --kind must be 'data' or 'edge', not '" + text + "'");
}

namespace {

struct Word {
    double te = 0;
    bool has_odd = false;
    double to = 0;
    long long slot = 0;
    std::vector<std::uint8_t> bits;  // the 2N joined bits, when has_odd
};

std::vector<const std::vector<double>*> columns(const Wave& wave,
                                                const std::vector<std::string>& names) {
    std::vector<const std::vector<double>*> out;
    for (const std::string& n : names) out.push_back(&wave.column(n));
    return out;
}

}  // namespace

JoinedResult measure_joined(const Wave& wave, const std::vector<std::uint8_t>& sent,
                            const JoinedConfig& cfg) {
    if (!(cfg.ui > 0)) throw Error("joined: --ui must be positive");
    if (cfg.max_latency < 0) throw Error("joined: --max-latency must not be negative");
    const std::size_t n = cfg.even_data.size();
    if (n == 0) throw Error("joined: --even-data lists no column");
    if (cfg.odd_data.size() != n)
        throw Error("joined: --even-data lists " + std::to_string(n) + " columns and --odd-data " +
                    std::to_string(cfg.odd_data.size()) + " (they must list the same number)");
    if (sent.empty()) throw Error("joined: no sent bits");

    const std::vector<double>& t = wave.time();
    const std::vector<double>& even_clk = wave.column(cfg.even_clock);
    const std::vector<double>& odd_clk = wave.column(cfg.odd_clock);
    const auto even_cols = columns(wave, cfg.even_data);
    const auto odd_cols = columns(wave, cfg.odd_data);

    const std::vector<Crossing> even =
        rising_crossings(t, even_clk, cfg.threshold, cfg.settle);
    if (even.empty())
        throw Error("joined: even clock '" + cfg.even_clock + "' has no rising crossing of " +
                    format_number(cfg.threshold) + " V after " + format_number(cfg.settle) +
                    " s in " + wave.source);
    const std::vector<Crossing> odd = rising_crossings(t, odd_clk, cfg.threshold, cfg.settle);
    std::vector<double> odd_times(odd.size());
    for (std::size_t k = 0; k < odd.size(); ++k) odd_times[k] = odd[k].time;

    const std::size_t width = 2 * n;  // joined bits per word
    const double period = static_cast<double>(width) * cfg.ui;
    const double t_end = t.back();
    std::vector<Word> words;
    for (const Crossing& c : even) {
        if (c.time + period > t_end) break;  // the window runs past the waveform
        Word w;
        w.te = c.time;
        auto it = std::upper_bound(odd_times.begin(), odd_times.end(), w.te);
        if (it != odd_times.end() && *it <= w.te + period) {
            w.has_odd = true;
            w.to = *it;
            w.bits.resize(width);
            for (std::size_t j = 0; j < n; ++j) {
                w.bits[2 * j] = interpolate(t, *even_cols[j], w.te) > cfg.data_threshold ? 1 : 0;
                w.bits[2 * j + 1] =
                    interpolate(t, *odd_cols[j], w.to) > cfg.data_threshold ? 1 : 0;
            }
        }
        words.push_back(std::move(w));
    }
    if (words.empty())
        throw Error("joined: no word: every rising crossing of '" + cfg.even_clock +
                    "' after " + format_number(cfg.settle) + " s lies within one word period (" +
                    format_number(period) + " s) of the end of " + wave.source);

    JoinedResult r;
    r.words = words.size();
    std::vector<double> x(words.size());
    for (std::size_t m = 0; m < words.size(); ++m) x[m] = (words[m].te - cfg.t0) / cfg.ui;
    r.phase_ui = median_phase(x);
    long long smin = std::numeric_limits<long long>::max();
    long long smax = std::numeric_limits<long long>::min();
    std::vector<double> lags;
    for (std::size_t m = 0; m < words.size(); ++m) {
        Word& w = words[m];
        w.slot = static_cast<long long>(std::floor(x[m] - r.phase_ui + 0.5));
        smin = std::min(smin, w.slot);
        smax = std::max(smax, w.slot);
        if (w.has_odd) lags.push_back((w.to - w.te) / cfg.ui);
        else {
            ++r.missing_odd;
            r.missing_times.push_back(w.te);
        }
    }
    if (lags.empty())
        throw Error("joined: odd clock '" + cfg.odd_clock + "' has no rising crossing of " +
                    format_number(cfg.threshold) + " V within one word period after any of the " +
                    std::to_string(words.size()) + " even word instants in " + wave.source);
    std::sort(lags.begin(), lags.end());
    const std::size_t nl = lags.size();
    r.odd_lag_ui = (nl % 2) ? lags[nl / 2] : 0.5 * (lags[nl / 2 - 1] + lags[nl / 2]);

    const bool edge = cfg.kind == JoinedKind::Edge;
    const long long nsent = static_cast<long long>(sent.size());
    const long long w1 = static_cast<long long>(width);
    // The highest sent index compared at latency 0: the last joined bit, or for an edge
    // the bit after it.
    const long long reach = smax + w1 - 1 + (edge ? 1 : 0);
    if (reach > nsent - 1)
        throw Error("joined: the sent bits are too short for the compared window: the words "
                    "reach sent bit " + std::to_string(reach) + " from t0 at latency 0, " +
                    std::to_string(nsent) + " bits were sent (at least " +
                    std::to_string(reach + 1) + " are needed)");
    const long long hi = std::min<long long>(cfg.max_latency, smin);
    if (hi < 0)
        throw Error("joined: every latency puts words before the first sent bit (word slots "
                    "from " + std::to_string(smin) + " from t0)");
    r.latencies_tried = static_cast<int>(hi + 1);

    std::size_t best = std::numeric_limits<std::size_t>::max();
    std::size_t best_even = 0, best_odd = 0, best_n = 0;
    long long best_l = 0;
    for (long long L = 0; L <= hi; ++L) {
        std::size_t err_even = 0, err_odd = 0, compared = 0;
        for (const Word& w : words) {
            if (!w.has_odd) continue;
            for (std::size_t i = 0; i < width; ++i) {
                const std::size_t a =
                    static_cast<std::size_t>(w.slot + static_cast<long long>(i) - L);
                if (edge && sent[a] != sent[a + 1]) continue;  // not determined
                ++compared;
                if (w.bits[i] != sent[a]) ++(i % 2 == 0 ? err_even : err_odd);
            }
        }
        if (err_even + err_odd < best) {
            best = err_even + err_odd;
            best_even = err_even;
            best_odd = err_odd;
            best_n = compared;
            best_l = L;
        }
    }
    if (edge && best_n == 0)
        throw Error("joined: no joined edge lies between two equal sent bits at the best "
                    "latency (no determined edge to compare)");
    r.latency = static_cast<int>(best_l);
    r.errors_even = best_even + n * r.missing_odd;
    r.errors_odd = best_odd + n * r.missing_odd;
    r.errors = r.errors_even + r.errors_odd;
    r.bits = (edge ? best_n : width * (r.words - r.missing_odd)) + width * r.missing_odd;
    return r;
}

}  // namespace obrix::meas
