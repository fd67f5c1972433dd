// obrix-meas words: word-clocked parallel outputs against the sent streams (definitions
// in words.hpp).
#include "words.hpp"

#include <cmath>
#include <limits>

#include "util.hpp"

namespace obrix::meas {

WordsResult compare_words(const Wave& wave, const WordsConfig& cfg) {
    if (cfg.streams.empty()) throw Error("words: no --stream given");
    if (cfg.count < 1) throw Error("words: --count must be at least 1");
    if (!(cfg.period > 0)) throw Error("words: --period must be positive");
    if (!(cfg.window > 0)) throw Error("words: --window must be positive");
    if (!(cfg.guard > 0)) throw Error("words: --guard must be positive");
    const auto& t = wave.time();
    // Further time columns (tables pasted side by side) must repeat the first.
    for (std::size_t c = 1; c < wave.names.size(); ++c) {
        if (to_lower(wave.names[c]) != "time") continue;
        for (std::size_t i = 0; i < t.size(); ++i)
            if (std::fabs(wave.cols[c][i] - t[i]) > 1e-15)
                throw Error("words: " + wave.source + ": column " + std::to_string(c + 1) +
                            " (time) differs from the first time column at row " +
                            std::to_string(i + 1) + " (" + format_number(wave.cols[c][i]) +
                            " s against " + format_number(t[i]) + " s)");
    }
    // Every sent-bit index must exist, whatever the waveform shows.
    for (const WordStream& s : cfg.streams) {
        if (s.columns.empty()) throw Error("words: stream " + s.name + " has no column");
        const long long w = static_cast<long long>(s.columns.size());
        const long long lo = cfg.bit_offset + w;  // m = 1, k = 0
        const long long hi = cfg.bit_offset + static_cast<long long>(cfg.count) * w + w - 1;
        if (lo < 0 || hi > static_cast<long long>(s.sent.size()) - 1)
            throw Error("words: the sent bits of " + s.name +
                        " are too short for the compared words: bits " + std::to_string(lo) +
                        ".." + std::to_string(hi) + " are needed, " +
                        std::to_string(s.sent.size()) + " were sent");
    }
    const auto& clk = wave.column(cfg.clock);
    std::vector<double> cross;
    for (std::size_t i = 0; i + 1 < t.size(); ++i) {
        const bool hit = cfg.falling ? (clk[i] >= cfg.threshold && clk[i + 1] < cfg.threshold)
                                     : (clk[i] < cfg.threshold && clk[i + 1] >= cfg.threshold);
        if (!hit) continue;
        const double f = (cfg.threshold - clk[i]) / (clk[i + 1] - clk[i]);
        cross.push_back(t[i] + f * (t[i + 1] - t[i]));
    }
    if (cross.empty())
        throw Error("words: clock '" + cfg.clock + "' has no " +
                    (cfg.falling ? "falling" : "rising") + " crossing of " +
                    format_number(cfg.threshold) + " V in " + wave.source);
    std::vector<std::vector<const std::vector<double>*>> cols;
    for (const WordStream& s : cfg.streams) {
        cols.emplace_back();
        for (const std::string& c : s.columns) cols.back().push_back(&wave.column(c));
    }
    WordsResult r;
    r.stream_errors.assign(cfg.streams.size(), 0);
    r.stream_bits.assign(cfg.streams.size(), 0);
    for (int m = 1; m <= cfg.count; ++m) {
        const double a = cfg.first + (m - 1) * cfg.period, b = a + cfg.window;
        double tw = std::numeric_limits<double>::quiet_NaN();
        for (double c : cross)
            if (c >= a && c <= b) {
                tw = c;
                break;
            }
        if (std::isnan(tw)) r.missing_words.push_back(m);
        else ++r.words_read;
        r.word_times.push_back(tw);
        for (std::size_t s = 0; s < cfg.streams.size(); ++s) {
            const WordStream& st = cfg.streams[s];
            const long long w = static_cast<long long>(st.columns.size());
            for (long long k = 0; k < w; ++k) {
                const std::uint8_t want =
                    st.sent[static_cast<std::size_t>(cfg.bit_offset + m * w + k)];
                ++r.stream_bits[s];
                bool wrong = true;
                if (!std::isnan(tw)) {
                    const double v = interpolate(t, *cols[s][static_cast<std::size_t>(k)], tw);
                    if (std::fabs(v - cfg.threshold) >= cfg.guard)
                        wrong = (v > cfg.threshold ? 1 : 0) != want;
                }
                if (wrong) ++r.stream_errors[s];
            }
        }
    }
    for (std::size_t s = 0; s < cfg.streams.size(); ++s) {
        r.bit_errors += r.stream_errors[s];
        r.bits += r.stream_bits[s];
    }
    return r;
}

}  // namespace obrix::meas
