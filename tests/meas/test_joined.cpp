// Tests of the joined even and odd words: two demultiplexers' words with known timing,
// carrying known sent bits, joined with one latency.
#include <cmath>
#include <functional>
#include <set>
#include <string>
#include <utility>

#include "harness.hpp"
#include "joined.hpp"
#include "prbs.hpp"
#include "signals.hpp"
#include "util.hpp"

using namespace obrix::meas;
using meas_test::nrz;

namespace {

const double UI = 62.5e-12;
const double T0 = 40e-12;
const long OFF = 9;     // even q(j) of word w carries sent bit 8w + 2j - OFF
const int LAT = 13;     // word w's slot is 8w + 4, so the latency is OFF + 4
const long FIRST = 2;   // first word after the settle of 14 UI (even instant at x = 20.3)
const long LAST = 33;   // last word whose window (8 UI) ends inside the table (x <= 280)
const std::size_t WORDS = LAST - FIRST + 1;  // 32
const std::set<long> GAP{15, 16, 17};  // words whose odd clock edge is held low on ckog

// Planted flips: word numbers per column j = 0..3.
const std::vector<std::set<long>> FLIP_EVEN{{3, 20}, {7}, {2}, {10, 11, 30}};  // 7
const std::vector<std::set<long>> FLIP_ODD{{5}, {}, {25, 26}, {33}};           // 4
const std::vector<std::set<long>> FLIP_EDGE_EVEN{{4, 5, 6}, {12}, {}, {20, 21, 22}};
const std::vector<std::set<long>> FLIP_EDGE_ODD{{8}, {9, 10, 11}, {31}, {13, 14, 33}};

// The bench, in x = (t - t0)/ui, with levels 0 / 1.2 V and thresholds at 0.6 V; the table
// runs to x = 280. Sent: 300 bits of PRBS7 from seed 0x7f, s[n] (0 outside 0..299).
//   cke:  even word clock, period 8 UI, 0.2 UI edges, rising at x = 8w + 4.3 (phase 0.3,
//         slot 8w + 4);
//   cko:  odd word clock in order, rising at 8w + 5.3 (1 UI after cke);
//   cko5: odd word clock out of order, rising at 8w + 9.3 (5 UI after cke);
//   ckog: cko held low over the high phases of the words in GAP (no rising edge there);
//   cz:   flat at 0.1 V (never crosses);
//   e<j>: even q(j), word w (held over [8w + 0.3, 8w + 8.3), centred on cke) carries
//         s[8w + 2j - OFF];
//   o<j>: odd q(j) in order, word w centred on cko, carries s[8w + 2j + 1 - OFF];
//   p<j>: odd q(j) out of order, word w centred on cko5, carries s[8w + 2j + 1 - OFF + 4];
//   x<j>, y<j>: e<j> and o<j> flipped at the words of FLIP_EVEN[j] and FLIP_ODD[j];
//   ee<j>, eo<j>: edge words on cke and cko: joined edge i of word w lies between
//         s[a] and s[a + 1], a = 8w + i - OFF (i = 2j even, 2j + 1 odd); where they are
//         equal it carries their value, else bit 8w + i of a PRBS7 from seed 0x25;
//   eef<j>, eof<j>: ee<j>, eo<j> flipped at FLIP_EDGE_EVEN[j], FLIP_EDGE_ODD[j] (some on
//         determined edges, some not);
//   een<j>, eon<j>: ee<j>, eo<j> with every undetermined edge inverted.
// Data words change halfway between their clock's rising edges, with 0.4 UI edges.
struct Bench {
    Wave wave;
    std::vector<std::uint8_t> sent;
    std::vector<std::uint8_t> coin;
    int s(long n) const { return n >= 0 && n < 300 ? sent[static_cast<std::size_t>(n)] : 0; }
};

Bench make_bench() {
    Bench b;
    b.sent = prbs_bits(7, 0x7f, 300);
    b.coin = prbs_bits(7, 0x25, 300);
    const double dt = UI / 16;
    const std::size_t n = static_cast<std::size_t>((T0 + 280 * UI) / dt) + 1;
    const std::vector<double> t = meas_test::grid(0, dt, n);
    b.wave.source = "synthetic";
    b.wave.names = {"time"};
    b.wave.cols = {t};
    auto add = [&](const std::string& name, const std::function<double(double)>& f) {
        std::vector<double> c(n);
        for (std::size_t i = 0; i < n; ++i) c[i] = f((t[i] - T0) / UI);
        b.wave.names.push_back("v(" + name + ")");
        b.wave.cols.push_back(std::move(c));
    };
    // Word clock rising at 8w + c: levels over half periods of 4 UI from c - 4.
    auto clock = [&](double c, const std::set<long>& gap) {
        std::vector<double> lv(80);
        for (std::size_t k = 0; k < lv.size(); ++k)
            lv[k] = (k % 2 == 1 && !gap.count(static_cast<long>(k / 2))) ? 1.2 : 0.0;
        return [lv, c](double x) { return nrz(x, lv, c - 4, 4.0, 0.2); };
    };
    // Data word column centred on the clock rising at 8w + c: word w carries bit(w).
    auto data = [&](double c, const std::function<int(long)>& bit) {
        std::vector<double> lv(36);
        for (long w = 0; w < 36; ++w) lv[static_cast<std::size_t>(w)] = 1.2 * bit(w);
        return [lv, c](double x) { return nrz(x, lv, c - 4, 8.0, 0.4); };
    };
    add("cke", clock(4.3, {}));
    add("cko", clock(5.3, {}));
    add("cko5", clock(9.3, {}));
    add("ckog", clock(5.3, GAP));
    add("cz", [](double) { return 0.1; });
    const Bench& cb = b;
    // Edge value of joined edge i of word w; flipped where `flip`; undetermined edges
    // inverted where `invert`.
    auto edge_bit = [&cb](long w, long i, bool flip, bool invert) {
        const long a = 8 * w + i - OFF;
        int v = cb.s(a) == cb.s(a + 1)
                    ? cb.s(a)
                    : (cb.coin[static_cast<std::size_t>(8 * w + i)] ^ (invert ? 1 : 0));
        return v ^ (flip ? 1 : 0);
    };
    for (long j = 0; j < 4; ++j) {
        const std::string J = std::to_string(j);
        const auto& fe = FLIP_EVEN[static_cast<std::size_t>(j)];
        const auto& fo = FLIP_ODD[static_cast<std::size_t>(j)];
        const auto& fee = FLIP_EDGE_EVEN[static_cast<std::size_t>(j)];
        const auto& feo = FLIP_EDGE_ODD[static_cast<std::size_t>(j)];
        add("e" + J, data(4.3, [&cb, j](long w) { return cb.s(8 * w + 2 * j - OFF); }));
        add("o" + J, data(5.3, [&cb, j](long w) { return cb.s(8 * w + 2 * j + 1 - OFF); }));
        add("p" + J, data(9.3, [&cb, j](long w) { return cb.s(8 * w + 2 * j + 1 - OFF + 4); }));
        add("x" + J, data(4.3, [&cb, j, fe](long w) {
                return cb.s(8 * w + 2 * j - OFF) ^ (fe.count(w) ? 1 : 0);
            }));
        add("y" + J, data(5.3, [&cb, j, fo](long w) {
                return cb.s(8 * w + 2 * j + 1 - OFF) ^ (fo.count(w) ? 1 : 0);
            }));
        add("ee" + J, data(4.3, [edge_bit, j](long w) { return edge_bit(w, 2 * j, false, false); }));
        add("eo" + J,
            data(5.3, [edge_bit, j](long w) { return edge_bit(w, 2 * j + 1, false, false); }));
        add("eef" + J, data(4.3, [edge_bit, j, fee](long w) {
                return edge_bit(w, 2 * j, fee.count(w) > 0, false);
            }));
        add("eof" + J, data(5.3, [edge_bit, j, feo](long w) {
                return edge_bit(w, 2 * j + 1, feo.count(w) > 0, false);
            }));
        add("een" + J, data(4.3, [edge_bit, j](long w) { return edge_bit(w, 2 * j, false, true); }));
        add("eon" + J,
            data(5.3, [edge_bit, j](long w) { return edge_bit(w, 2 * j + 1, false, true); }));
    }
    return b;
}

const Bench& bench() {
    static const Bench b = make_bench();
    return b;
}

std::vector<std::string> cols(const std::string& prefix) {
    return {prefix + "0", prefix + "1", prefix + "2", prefix + "3"};
}

JoinedConfig config(const std::string& even_clock, const std::string& even_prefix,
                    const std::string& odd_clock, const std::string& odd_prefix,
                    JoinedKind kind = JoinedKind::Data) {
    JoinedConfig c;
    c.ui = UI;
    c.t0 = T0;
    c.settle = T0 + 14 * UI;
    c.threshold = 0.6;
    c.data_threshold = 0.6;
    c.kind = kind;
    c.even_clock = even_clock;
    c.even_data = cols(even_prefix);
    c.odd_clock = odd_clock;
    c.odd_data = cols(odd_prefix);
    return c;
}

std::size_t planted(const std::vector<std::set<long>>& flips) {
    std::size_t n = 0;
    for (const auto& f : flips)
        for (long w : f)
            if (w >= FIRST && w <= LAST) ++n;
    return n;
}

// Determined edges of words FIRST..LAST outside `skip` (edge i of word w between s[a] and
// s[a + 1], a = 8w + i - OFF), and how many of them the flips hit, at even and odd i.
struct Determined {
    std::size_t n = 0, wrong_even = 0, wrong_odd = 0;
};
Determined determined(const std::vector<std::set<long>>& fe, const std::vector<std::set<long>>& fo,
                      const std::set<long>& skip = {}) {
    Determined d;
    for (long w = FIRST; w <= LAST; ++w) {
        if (skip.count(w)) continue;
        for (long i = 0; i < 8; ++i) {
            const long a = 8 * w + i - OFF;
            if (bench().s(a) != bench().s(a + 1)) continue;
            ++d.n;
            const auto& f = (i % 2 == 0 ? fe : fo)[static_cast<std::size_t>(i / 2)];
            if (f.count(w)) ++(i % 2 == 0 ? d.wrong_even : d.wrong_odd);
        }
    }
    return d;
}

std::string bench_file() {
    static std::string path;
    if (path.empty()) {
        path = meas_test::tmp_path("joined_bench.txt");
        meas_test::write_wave(path, bench().wave.names, bench().wave.cols);
        write_bits_file(meas_test::tmp_path("joined_sent.txt"), bench().sent);
        write_bits_file(meas_test::tmp_path("joined_sent_short.txt"),
                        std::vector<std::uint8_t>(bench().sent.begin(), bench().sent.begin() + 275));
    }
    return path;
}

std::vector<std::string> cli_args(const std::vector<std::string>& extra) {
    std::vector<std::string> a{"joined", "--wave", bench_file(), "--sent",
                               meas_test::tmp_path("joined_sent.txt"), "--ui", "62.5p", "--t0",
                               "40p", "--settle", "915p", "--threshold", "0.6"};
    a.insert(a.end(), extra.begin(), extra.end());
    return a;
}

std::vector<std::string> in_order(const std::vector<std::string>& extra = {}) {
    std::vector<std::string> a = cli_args({"--even-clock", "cke", "--even-data", "e0,e1,e2,e3",
                                           "--odd-clock", "cko", "--odd-data", "o0,o1,o2,o3"});
    a.insert(a.end(), extra.begin(), extra.end());
    return a;
}

}  // namespace

TEST(joined_in_order_has_no_errors) {
    const auto r = measure_joined(bench().wave, bench().sent, config("cke", "e", "cko", "o"));
    CHECK_EQ(r.errors, std::size_t{0});
    CHECK_EQ(r.latency, LAT);
    CHECK_EQ(r.words, WORDS);
    CHECK_EQ(r.bits, 8 * WORDS);
    CHECK_EQ(r.missing_odd, std::size_t{0});
    CHECK_EQ(r.errors_even, std::size_t{0});
    CHECK_EQ(r.errors_odd, std::size_t{0});
    CHECK_NEAR(r.odd_lag_ui, 1.0, 0.01);
    CHECK_NEAR(r.phase_ui, 0.3, 1e-6);
}

TEST(joined_best_latency_at_the_top_of_the_search_range) {
    JoinedConfig c = config("cke", "e", "cko", "o");
    c.max_latency = LAT;  // 13 is the last latency tried and must be found
    auto r = measure_joined(bench().wave, bench().sent, c);
    CHECK_EQ(r.latency, LAT);
    CHECK_EQ(r.errors, std::size_t{0});
    c.max_latency = LAT - 1;  // out of reach: about half the bits are wrong
    r = measure_joined(bench().wave, bench().sent, c);
    CHECK(r.latency != LAT);
    CHECK(r.errors > 60);
}

namespace {
// Out of order (odd q(j) carrying the bit 4 UI later, words FIRST = m0..LAST): at latency
// LAT the even bits fit and the odd bits are wrong where s[n] != s[n + 4], n their sent
// index; at LAT - 4 the odd bits fit and the even bits are wrong where s[n] != s[n + 4].
std::pair<std::size_t, std::size_t> out_of_order_counts(long m0) {
    std::size_t odd_wrong = 0, even_wrong = 0;
    for (long w = m0; w <= LAST; ++w)
        for (long j = 0; j < 4; ++j) {
            const long ne = 8 * w + 2 * j - OFF, no = ne + 1;
            if (bench().s(no) != bench().s(no + 4)) ++odd_wrong;
            if (bench().s(ne) != bench().s(ne + 4)) ++even_wrong;
        }
    return {odd_wrong, even_wrong};
}
}  // namespace

TEST(joined_out_of_order_odd_word_has_errors) {
    // From word 13 (settle at x = 104) the odd bits' count is the smaller (38 against
    // 42): the best latency is LAT, with every error on the odd bits.
    JoinedConfig c = config("cke", "e", "cko5", "p");
    c.settle = T0 + 104 * UI;
    auto counts = out_of_order_counts(13);
    std::size_t odd_wrong = counts.first, even_wrong = counts.second;
    CHECK_EQ(odd_wrong, std::size_t{38});
    CHECK_EQ(even_wrong, std::size_t{42});
    auto r = measure_joined(bench().wave, bench().sent, c);
    CHECK_EQ(r.words, std::size_t{LAST - 13 + 1});
    CHECK_EQ(r.latency, LAT);
    CHECK_EQ(r.errors_even, std::size_t{0});
    CHECK_EQ(r.errors_odd, odd_wrong);
    CHECK_EQ(r.errors, odd_wrong);
    CHECK_NEAR(r.odd_lag_ui, 5.0, 0.01);
    // From word 19 (settle at x = 152) the even bits' count is the smaller (29 against
    // 31): the best latency is LAT - 4, with every error on the even bits.
    c.settle = T0 + 152 * UI;
    counts = out_of_order_counts(19);
    odd_wrong = counts.first;
    even_wrong = counts.second;
    CHECK_EQ(odd_wrong, std::size_t{31});
    CHECK_EQ(even_wrong, std::size_t{29});
    r = measure_joined(bench().wave, bench().sent, c);
    CHECK_EQ(r.latency, LAT - 4);
    CHECK_EQ(r.errors_odd, std::size_t{0});
    CHECK_EQ(r.errors_even, even_wrong);
    CHECK_NEAR(r.odd_lag_ui, 5.0, 0.01);
    // The whole window: errors in any case.
    r = measure_joined(bench().wave, bench().sent, config("cke", "e", "cko5", "p"));
    CHECK(r.errors >= 60);
    CHECK_NEAR(r.odd_lag_ui, 5.0, 0.01);
}

TEST(joined_counts_planted_flips_as_even_and_odd) {
    CHECK_EQ(planted(FLIP_EVEN), std::size_t{7});
    CHECK_EQ(planted(FLIP_ODD), std::size_t{4});
    auto r = measure_joined(bench().wave, bench().sent, config("cke", "x", "cko", "y"));
    CHECK_EQ(r.latency, LAT);
    CHECK_EQ(r.errors_even, std::size_t{7});
    CHECK_EQ(r.errors_odd, std::size_t{4});
    CHECK_EQ(r.errors, std::size_t{11});
    CHECK_EQ(r.bits, 8 * WORDS);
    // flips on one side only, each side in turn
    r = measure_joined(bench().wave, bench().sent, config("cke", "x", "cko", "o"));
    CHECK_EQ(r.errors_even, std::size_t{7});
    CHECK_EQ(r.errors_odd, std::size_t{0});
    r = measure_joined(bench().wave, bench().sent, config("cke", "e", "cko", "y"));
    CHECK_EQ(r.errors_even, std::size_t{0});
    CHECK_EQ(r.errors_odd, std::size_t{4});
}

TEST(joined_swapped_roles_or_reversed_columns_fail) {
    // The odd demultiplexer given as the even one and the other way round: its words
    // join as s[8w - 8], s[8w - 1], s[8w - 6], ... (the next even word 7 UI later).
    auto r = measure_joined(bench().wave, bench().sent, config("cko", "o", "cke", "e"));
    CHECK(r.errors > 40);
    CHECK_NEAR(r.odd_lag_ui, 7.0, 0.01);
    // Columns listed from q3 to q0.
    JoinedConfig c = config("cke", "e", "cko", "o");
    c.even_data = {"e3", "e2", "e1", "e0"};
    c.odd_data = {"o3", "o2", "o1", "o0"};
    r = measure_joined(bench().wave, bench().sent, c);
    CHECK(r.errors > 40);
    // Only the odd columns reversed.
    c.even_data = cols("e");
    r = measure_joined(bench().wave, bench().sent, c);
    CHECK(r.errors > 20);
}

TEST(joined_latency_ties_take_the_smallest) {
    // From word 18 (slot 148) on, latencies 13 and 13 + 127 both fit PRBS7 (period 127)
    // equally, with the planted flips of words 18..33 at both.
    JoinedConfig c = config("cke", "x", "cko", "y");
    c.settle = T0 + 144 * UI;
    c.max_latency = 200;
    const auto r = measure_joined(bench().wave, bench().sent, c);
    CHECK_EQ(r.latency, LAT);
    CHECK_EQ(r.words, std::size_t{LAST - 18 + 1});
    CHECK_EQ(r.errors_even, std::size_t{2});  // FLIP_EVEN at words 20 (q0) and 30 (q3)
    CHECK_EQ(r.errors_odd, std::size_t{3});   // FLIP_ODD at words 25, 26 (q2) and 33 (q3)
    // The tie is real: latency 13 compares sent bits 135..262, latency 140 bits 8..135,
    // and the sent sequence repeats after 127 bits over them.
    for (long k = 8; k <= 135; ++k) CHECK_EQ(bench().s(k), bench().s(k + 127));
}

TEST(joined_missing_odd_clock_counts_the_words_bits) {
    auto r = measure_joined(bench().wave, bench().sent, config("cke", "e", "ckog", "o"));
    CHECK_EQ(r.missing_odd, GAP.size());
    CHECK_EQ(r.words, WORDS);
    CHECK_EQ(r.errors, 8 * GAP.size());
    CHECK_EQ(r.errors_even, 4 * GAP.size());
    CHECK_EQ(r.errors_odd, 4 * GAP.size());
    CHECK_EQ(r.bits, 8 * WORDS);
    CHECK_EQ(r.latency, LAT);
    CHECK_NEAR(r.odd_lag_ui, 1.0, 0.01);
    CHECK_EQ(r.missing_times.size(), GAP.size());
    if (r.missing_times.size() == GAP.size())
        CHECK_NEAR((r.missing_times.front() - T0) / UI, 8 * 15 + 4.3, 1e-6);
    // with planted flips as well: both add up
    r = measure_joined(bench().wave, bench().sent, config("cke", "x", "ckog", "y"));
    // FLIP_ODD has no word in GAP, FLIP_EVEN none either
    CHECK_EQ(r.errors, 11 + 8 * GAP.size());
    // edges: the missing words' bits are compared bits and errors too
    const Determined d = determined(FLIP_EDGE_EVEN, FLIP_EDGE_ODD, GAP);
    r = measure_joined(bench().wave, bench().sent,
                       config("cke", "ee", "ckog", "eo", JoinedKind::Edge));
    CHECK_EQ(r.missing_odd, GAP.size());
    CHECK_EQ(r.errors, 8 * GAP.size());
    CHECK_EQ(r.bits, d.n + 8 * GAP.size());
    CHECK_EQ(r.latency, LAT);
}

TEST(joined_edges_count_wrong_determined_edges_only) {
    const Determined d = determined(FLIP_EDGE_EVEN, FLIP_EDGE_ODD);
    CHECK(d.n > 90 && d.n < 170);
    // some planted flips fall on undetermined edges and are not counted
    CHECK(d.wrong_even >= 2 && d.wrong_even < planted(FLIP_EDGE_EVEN));
    CHECK(d.wrong_odd >= 2 && d.wrong_odd < planted(FLIP_EDGE_ODD));
    auto r = measure_joined(bench().wave, bench().sent,
                            config("cke", "ee", "cko", "eo", JoinedKind::Edge));
    CHECK_EQ(r.errors, std::size_t{0});
    CHECK_EQ(r.bits, d.n);
    CHECK_EQ(r.latency, LAT);
    CHECK_EQ(r.words, WORDS);
    CHECK_NEAR(r.odd_lag_ui, 1.0, 0.01);
    r = measure_joined(bench().wave, bench().sent,
                       config("cke", "eef", "cko", "eof", JoinedKind::Edge));
    CHECK_EQ(r.latency, LAT);
    CHECK_EQ(r.errors_even, d.wrong_even);
    CHECK_EQ(r.errors_odd, d.wrong_odd);
    CHECK_EQ(r.errors, d.wrong_even + d.wrong_odd);
    CHECK_EQ(r.bits, d.n);
    // every undetermined edge inverted: still no error
    r = measure_joined(bench().wave, bench().sent,
                       config("cke", "een", "cko", "eon", JoinedKind::Edge));
    CHECK_EQ(r.errors, std::size_t{0});
    CHECK_EQ(r.bits, d.n);
    CHECK_EQ(r.latency, LAT);
    // the data columns read as edges: joined bit i of word w carries s[a], the first of
    // the two bits of its edge at LAT, so every determined edge agrees there
    r = measure_joined(bench().wave, bench().sent,
                       config("cke", "e", "cko", "o", JoinedKind::Edge));
    CHECK_EQ(r.errors, std::size_t{0});
    CHECK_EQ(r.latency, LAT);
    // no determined edge at all: alternating sent bits
    std::vector<std::uint8_t> alt(300);
    for (std::size_t k = 0; k < alt.size(); ++k) alt[k] = static_cast<std::uint8_t>(k % 2);
    CHECK_THROWS(measure_joined(bench().wave, alt,
                                config("cke", "ee", "cko", "eo", JoinedKind::Edge)),
                 "no determined edge");
}

TEST(joined_errors_on_bad_input) {
    const Bench& b = bench();
    // missing column
    JoinedConfig c = config("cke", "e", "cko", "o");
    c.even_data[1] = "e9";
    CHECK_THROWS(measure_joined(b.wave, b.sent, c), "no column 'e9'");
    c = config("cke", "e", "ckq", "o");
    CHECK_THROWS(measure_joined(b.wave, b.sent, c), "no column 'ckq'");
    // unequal column counts, no column
    c = config("cke", "e", "cko", "o");
    c.odd_data.pop_back();
    CHECK_THROWS(measure_joined(b.wave, b.sent, c), "same number");
    c.even_data.clear();
    c.odd_data.clear();
    CHECK_THROWS(measure_joined(b.wave, b.sent, c), "no column");
    // sent bits too short: the last word (slot 268) reaches bit 275 at latency 0 (276 for
    // edges), although latency 13 needs only up to 262
    c = config("cke", "e", "cko", "o");
    std::vector<std::uint8_t> s275(b.sent.begin(), b.sent.begin() + 275);
    std::vector<std::uint8_t> s276(b.sent.begin(), b.sent.begin() + 276);
    std::vector<std::uint8_t> s277(b.sent.begin(), b.sent.begin() + 277);
    CHECK_THROWS(measure_joined(b.wave, s275, c), "too short");
    CHECK_EQ(measure_joined(b.wave, s276, c).latency, LAT);
    c.kind = JoinedKind::Edge;
    c.even_data = cols("ee");
    c.odd_data = cols("eo");
    CHECK_THROWS(measure_joined(b.wave, s276, c), "too short");
    CHECK_EQ(measure_joined(b.wave, s277, c).latency, LAT);
    // no even crossing after settle
    c = config("cke", "e", "cko", "o");
    c.settle = 1;
    CHECK_THROWS(measure_joined(b.wave, b.sent, c), "no rising crossing");
    CHECK_THROWS(measure_joined(b.wave, b.sent, config("cz", "e", "cko", "o")),
                 "no rising crossing");
    // the one even instant left (x = 276.3) has its window past the end: no word
    c.settle = T0 + 275 * UI;
    CHECK_THROWS(measure_joined(b.wave, b.sent, c), "no word");
    // the odd clock never crosses
    CHECK_THROWS(measure_joined(b.wave, b.sent, config("cke", "e", "cz", "o")),
                 "odd clock 'cz' has no rising crossing");
    // t0 late: every word's slot is below 0, no latency is a candidate
    c = config("cke", "e", "cko", "o");
    c.t0 = T0 + 300 * UI;
    CHECK_THROWS(measure_joined(b.wave, b.sent, c), "before the first sent bit");
    // ui, max latency
    c = config("cke", "e", "cko", "o");
    c.ui = 0;
    CHECK_THROWS(measure_joined(b.wave, b.sent, c), "--ui");
    c = config("cke", "e", "cko", "o");
    c.max_latency = -1;
    CHECK_THROWS(measure_joined(b.wave, b.sent, c), "--max-latency");
    // missing and garbled files, kind, number
    CHECK_THROWS(read_wave(meas_test::tmp_path("no_such_wave.txt")), "no_such_wave.txt");
    CHECK_THROWS(read_bits_file(meas_test::tmp_path("no_such_sent.txt")), "no_such_sent.txt");
    CHECK_THROWS(read_wave(meas_test::env().cases + "/nan.txt"), "nan.txt");
    CHECK_THROWS(read_wave(meas_test::env().cases + "/truncated.txt"), "truncated.txt");
    CHECK_THROWS(parse_joined_kind("both"), "'data' or 'edge'");
    CHECK_THROWS(parse_joined_kind("Data"), "'data' or 'edge'");
    CHECK(parse_joined_kind("data") == JoinedKind::Data);
    CHECK(parse_joined_kind("edge") == JoinedKind::Edge);
    CHECK_THROWS(parse_number("62.5ps", "joined --ui"), "not a number");
}

TEST(cli_joined_prints_the_figures) {
    auto r = meas_test::run_cli(in_order());
    CHECK_EQ(r.code, 0);
    CHECK_EQ(r.lines(), std::size_t{8});
    CHECK_EQ(r.fig("joined_errors"), 0.0);
    CHECK_EQ(r.fig("joined_bits"), 8.0 * WORDS);
    CHECK_EQ(r.fig("joined_latency"), static_cast<double>(LAT));
    CHECK_EQ(r.fig("joined_words"), static_cast<double>(WORDS));
    CHECK_EQ(r.fig("joined_missing_odd"), 0.0);
    CHECK_EQ(r.fig("joined_errors_even"), 0.0);
    CHECK_EQ(r.fig("joined_errors_odd"), 0.0);
    CHECK_NEAR(r.fig("odd_lag_ui"), 1.0, 0.01);
    std::istringstream lines(r.out);
    std::string line;
    while (std::getline(lines, line)) CHECK(line.find(" = ") != std::string::npos);
    // planted flips, names as v(...), kind given
    r = meas_test::run_cli(cli_args({"--even-clock", "v(cke)", "--even-data", "x0,x1,v(x2),x3",
                                     "--odd-clock", "cko", "--odd-data", "y0,y1,y2,y3", "--kind",
                                     "data"}));
    CHECK_EQ(r.code, 0);
    CHECK_EQ(r.fig("joined_errors"), 11.0);
    CHECK_EQ(r.fig("joined_errors_even"), 7.0);
    CHECK_EQ(r.fig("joined_errors_odd"), 4.0);
    // the odd word 5 UI late
    r = meas_test::run_cli(cli_args({"--even-clock", "cke", "--even-data", "e0,e1,e2,e3",
                                     "--odd-clock", "cko5", "--odd-data", "p0,p1,p2,p3"}));
    CHECK_EQ(r.code, 0);
    CHECK(r.fig("joined_errors") >= 60);
    CHECK_NEAR(r.fig("odd_lag_ui"), 5.0, 0.01);
    // swapped roles
    r = meas_test::run_cli(cli_args({"--even-clock", "cko", "--even-data", "o0,o1,o2,o3",
                                     "--odd-clock", "cke", "--odd-data", "e0,e1,e2,e3"}));
    CHECK_EQ(r.code, 0);
    CHECK(r.fig("joined_errors") > 40);
    // the missing odd clock: figures and a line on stderr
    r = meas_test::run_cli(cli_args({"--even-clock", "cke", "--even-data", "e0,e1,e2,e3",
                                     "--odd-clock", "ckog", "--odd-data", "o0,o1,o2,o3"}));
    CHECK_EQ(r.code, 0);
    CHECK_EQ(r.fig("joined_missing_odd"), 3.0);
    CHECK_EQ(r.fig("joined_errors"), 24.0);
    CHECK(r.err.find("3 of 32 words") != std::string::npos);
    // edges
    const Determined d = determined(FLIP_EDGE_EVEN, FLIP_EDGE_ODD);
    r = meas_test::run_cli(cli_args({"--even-clock", "cke", "--even-data", "eef0,eef1,eef2,eef3",
                                     "--odd-clock", "cko", "--odd-data", "eof0,eof1,eof2,eof3",
                                     "--kind", "edge"}));
    CHECK_EQ(r.code, 0);
    CHECK_EQ(r.fig("joined_errors"), static_cast<double>(d.wrong_even + d.wrong_odd));
    CHECK_EQ(r.fig("joined_bits"), static_cast<double>(d.n));
    CHECK_EQ(r.fig("joined_latency"), static_cast<double>(LAT));
    // --max-latency and --data-threshold reach the measurement
    r = meas_test::run_cli(in_order({"--max-latency", "12"}));
    CHECK_EQ(r.code, 0);
    CHECK(r.fig("joined_errors") > 60);
    r = meas_test::run_cli(in_order({"--data-threshold", "1.3"}));  // every bit reads 0
    CHECK_EQ(r.code, 0);
    CHECK(r.fig("joined_errors") > 60);
}

TEST(cli_joined_exit_codes) {
    const std::string nan_file = meas_test::env().cases + "/nan.txt";
    std::vector<std::string> missing_wave = in_order();
    missing_wave[2] = meas_test::tmp_path("no_such_wave.txt");
    std::vector<std::string> garbled = in_order();
    garbled[2] = nan_file;
    std::vector<std::string> truncated = in_order();
    truncated[2] = meas_test::env().cases + "/truncated.txt";
    std::vector<std::string> missing_sent = in_order();
    missing_sent[4] = meas_test::tmp_path("no_such_sent.txt");
    std::vector<std::string> short_sent = in_order();
    short_sent[4] = meas_test::tmp_path("joined_sent_short.txt");
    std::vector<std::string> late = in_order();
    CHECK_EQ(late[9], std::string("--settle"));
    late[10] = "1";
    std::vector<std::string> bad_ui = in_order();
    CHECK_EQ(bad_ui[5], std::string("--ui"));
    bad_ui[6] = "62.5ps";
    meas_test::expect_exit_2(
        {
            cli_args({"--even-clock", "cke", "--even-data", "e0,e1,e9,e3", "--odd-clock", "cko",
                      "--odd-data", "o0,o1,o2,o3"}),  // missing column
            cli_args({"--even-clock", "cke", "--even-data", "e0,e1,e2,e3", "--odd-clock", "ckq",
                      "--odd-data", "o0,o1,o2,o3"}),  // missing clock column
            cli_args({"--even-clock", "cke", "--even-data", "e0,e1,e2,e3", "--odd-clock", "cko",
                      "--odd-data", "o0,o1,o2"}),  // unequal column counts
            cli_args({"--even-clock", "cke", "--even-data", "e0,e1,e2,e3", "--odd-clock", "cz",
                      "--odd-data", "o0,o1,o2,o3"}),  // odd clock never crosses
            cli_args({"--even-clock", "cke", "--even-data", "e0,,e2,e3", "--odd-clock", "cko",
                      "--odd-data", "o0,o1,o2,o3"}),  // empty name
            short_sent,
            late,
            missing_wave,
            missing_sent,
            garbled,
            truncated,
            in_order({"--kind", "both"}),
            bad_ui,
            in_order({"--max-latency", "-1"}),
            in_order({"--max-latency", "12.5"}),
            in_order({"--threshold", "0.6"}),  // given twice
            in_order({"--positions", "2"}),    // not an option of joined
            cli_args({"--even-clock", "cke", "--even-data", "e0,e1,e2,e3", "--odd-data",
                      "o0,o1,o2,o3"}),  // no odd clock
        },
        __FILE__, __LINE__);
    auto r = meas_test::run_cli(short_sent);
    CHECK(r.err.find("too short") != std::string::npos);
    r = meas_test::run_cli(in_order({"--kind", "both"}));
    CHECK(r.err.find("'data' or 'edge'") != std::string::npos);
}
