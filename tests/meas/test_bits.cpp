// Tests of the bit comparison: clocks with known edges, data with planted errors.
#include <cmath>
#include <set>

#include "bits.hpp"
#include "harness.hpp"
#include "prbs.hpp"
#include "signals.hpp"
#include "util.hpp"

using namespace obrix::meas;
using meas_test::nrz;

namespace {

const double UI = 62.5e-12;
const double T0 = 40e-12;

// A half-rate bench, in x = (t - t0)/ui:
//   clka: 0/1.2 V, period 2 UI, 0.2 UI edges, rising through 0.6 V at x = 2j + 0.3;
//   clkb: clka inverted, rising at x = 2j + 1.3;
//   d0:   on clka, sample j carries sent bit 2j - 6 (latency 6, even bits), flipped at j in F0;
//   d1:   on clka, sample j carries sent bit 2j - 5 (latency 5, odd bits), flipped at j in F1;
//   e1:   on clkb, sample j (x = 2j + 1.3, slot 2j + 1) carries sent bit 2j - 5 (latency 6),
//         flipped at j in FE.
//   clke: clka half a UI later, rising at x = 2j + 0.8 (an edge clock);
//   ed:   on clke, sample j is the edge between sent bits 2j - 6 and 2j - 5 (latency 6):
//         where they are equal it carries their value, flipped at j in FED; where they
//         differ (not determined) it carries bit j of a PRBS7 from seed 0x25, as a sampler
//         at the crossing gives either bit (never counted);
//   edn:  ed with every undetermined edge inverted;
//   ed2:  as ed, flipped at j in FED2 only.
// Data change halfway between their clock's rising edges, with 0.4 UI edges.
// The table runs to x = 282; the sent bits are 300 bits of PRBS7 from seed 0x7f.
const std::set<long> F0{20, 50, 90};
const std::set<long> F1{15, 33, 60, 61, 120};
const std::set<long> FE{40, 41};
const std::set<long> FED{10, 11, 12, 30, 31, 77, 100, 101, 102, 103};
const std::set<long> FED2{50, 51};

struct Bench {
    Wave wave;
    std::vector<std::uint8_t> sent;
};

Bench make_bench() {
    Bench b;
    b.sent = prbs_bits(7, 0x7f, 300);
    const double dt = UI / 17;
    const double t_end = T0 + 282 * UI;
    const std::size_t n = static_cast<std::size_t>(t_end / dt) + 1;
    std::vector<double> clk_levels, d0, d1, e1, ed, edn, ed2;
    const std::vector<std::uint8_t> coin = prbs_bits(7, 0x25, 150);
    for (long k = 0; k < 300; ++k) clk_levels.push_back(k % 2 == 0 ? 1.2 : 0.0);
    auto bit = [&](long idx, const std::set<long>& flips, long j) {
        int v = idx >= 0 ? b.sent[static_cast<std::size_t>(idx)] : 0;
        if (flips.count(j)) v ^= 1;
        return 1.2 * v;
    };
    for (long j = 0; j < 150; ++j) {
        d0.push_back(bit(2 * j - 6, F0, j));
        d1.push_back(bit(2 * j - 5, F1, j));
        e1.push_back(bit(2 * j - 5, FE, j));
        const long a = 2 * j - 6;
        const int b0 = a >= 0 ? b.sent[static_cast<std::size_t>(a)] : 0;
        const int b1 = a + 1 >= 0 ? b.sent[static_cast<std::size_t>(a + 1)] : 0;
        if (b0 == b1) {
            ed.push_back(1.2 * (b0 ^ (FED.count(j) ? 1 : 0)));
            edn.push_back(ed.back());
            ed2.push_back(1.2 * (b0 ^ (FED2.count(j) ? 1 : 0)));
        } else {
            const int x = coin[static_cast<std::size_t>(j)];
            ed.push_back(1.2 * x);
            edn.push_back(1.2 * (x ^ 1));
            ed2.push_back(1.2 * x);
        }
    }
    b.wave.source = "synthetic";
    b.wave.names = {"time", "v(clka)", "v(clkb)", "v(d0)", "v(d1)", "v(e1)",
                    "v(clke)", "v(ed)", "v(edn)", "v(ed2)"};
    b.wave.cols.assign(10, std::vector<double>(n));
    for (std::size_t i = 0; i < n; ++i) {
        const double t = static_cast<double>(i) * dt;
        const double x = (t - T0) / UI;
        const double ca = nrz(x, clk_levels, -1.7, 1.0, 0.2);
        b.wave.cols[0][i] = t;
        b.wave.cols[1][i] = ca;
        b.wave.cols[2][i] = 1.2 - ca;
        b.wave.cols[3][i] = nrz(x, d0, -0.7, 2.0, 0.4);
        b.wave.cols[4][i] = nrz(x, d1, -0.7, 2.0, 0.4);
        b.wave.cols[5][i] = nrz(x, e1, 0.3, 2.0, 0.4);
        b.wave.cols[6][i] = nrz(x - 0.5, clk_levels, -1.7, 1.0, 0.2);
        b.wave.cols[7][i] = nrz(x, ed, -0.2, 2.0, 0.4);
        b.wave.cols[8][i] = nrz(x, edn, -0.2, 2.0, 0.4);
        b.wave.cols[9][i] = nrz(x, ed2, -0.2, 2.0, 0.4);
    }
    return b;
}

const Bench& bench() {
    static const Bench b = make_bench();
    return b;
}

BitsConfig config(std::vector<BitsGroup> groups, int positions = 0) {
    BitsConfig c;
    c.ui = UI;
    c.t0 = T0;
    c.settle = T0 + 14 * UI;  // first clka sample at x = 14.3 (j = 7)
    c.threshold = 0.6;
    c.data_threshold = 0.6;
    c.positions = positions;
    c.groups = std::move(groups);
    return c;
}

// Samples per stream: j = 7..140.
const std::size_t SAMPLES = 134;

std::string bench_file() {
    static std::string path;
    if (path.empty()) {
        path = meas_test::tmp_path("bits_bench.txt");
        meas_test::write_wave(path, bench().wave.names, bench().wave.cols);
        write_bits_file(meas_test::tmp_path("bits_sent.txt"), bench().sent);
        write_bits_file(meas_test::tmp_path("bits_sent_short.txt"),
                        std::vector<std::uint8_t>(bench().sent.begin(), bench().sent.begin() + 100));
    }
    return path;
}

std::vector<std::string> cli_args(const std::vector<std::string>& extra) {
    std::vector<std::string> a{"bits", "--wave", bench_file(), "--sent", meas_test::tmp_path("bits_sent.txt"),
                               "--ui", "62.5p", "--t0", "40p", "--settle", "915p", "--threshold", "0.6"};
    a.insert(a.end(), extra.begin(), extra.end());
    return a;
}

}  // namespace

TEST(rising_crossings_interpolate_and_ignore_falling_edges) {
    const std::vector<double> t{0, 1, 2, 3, 4, 5};
    const std::vector<double> c{0, 0, 1.2, 1.2, 0, 1.2};
    auto cr = rising_crossings(t, c, 0.3, 0);
    CHECK_EQ(cr.size(), std::size_t{2});
    CHECK_NEAR(cr[0].time, 1.25, 1e-12);
    CHECK_EQ(cr[0].row, std::size_t{1});
    CHECK_NEAR(cr[0].frac, 0.25, 1e-12);
    CHECK_NEAR(cr[1].time, 4.25, 1e-12);
    cr = rising_crossings(t, c, 0.9, 2.0);  // settle drops the first edge
    CHECK_EQ(cr.size(), std::size_t{1});
    CHECK_NEAR(cr[0].time, 4.75, 1e-12);
}

TEST(median_phase_is_circular) {
    CHECK_NEAR(median_phase({3.3, 5.3, 7.31, 9.29, 11.3}), 0.3, 1e-9);
    // Samples straddling a UI boundary: 0.98, 0.99, 0.01, 0.02, 0.03 -> median 0.01.
    const double m = median_phase({2.98, 4.99, 7.01, 9.02, 11.03});
    CHECK_NEAR(m, 0.01, 1e-9);
}

TEST(bits_counts_planted_errors_per_stream) {
    const auto r = compare_bits(bench().wave, bench().sent, config({{"clka", {"d0", "d1"}}}));
    CHECK_EQ(r.streams.size(), std::size_t{2});
    CHECK_EQ(r.bit_errors, std::size_t{8});
    CHECK_EQ(r.bits, 2 * SAMPLES);
    CHECK_EQ(r.streams[0].errors, std::size_t{3});
    CHECK_EQ(r.streams[0].latency, 6);
    CHECK_EQ(r.streams[1].errors, std::size_t{5});
    CHECK_EQ(r.streams[1].latency, 5);
    CHECK_NEAR(r.streams[0].phase_ui, 0.3, 1e-6);
    CHECK(r.clash.empty());
}

TEST(bits_streams_listed_in_the_other_order) {
    const auto r = compare_bits(bench().wave, bench().sent, config({{"clka", {"d1", "d0"}}}));
    CHECK_EQ(r.bit_errors, std::size_t{8});
    CHECK_EQ(r.streams[0].errors, std::size_t{5});
    CHECK_EQ(r.streams[0].latency, 5);
    CHECK_EQ(r.streams[1].errors, std::size_t{3});
    CHECK_EQ(r.streams[1].latency, 6);
}

TEST(bits_groups_with_two_clocks_in_both_orders) {
    auto r = compare_bits(bench().wave, bench().sent,
                          config({{"clka", {"d0"}}, {"clkb", {"e1"}}}, 2));
    CHECK(r.clash.empty());
    CHECK_EQ(r.bit_errors, std::size_t{5});
    CHECK_EQ(r.streams[0].errors, std::size_t{3});
    CHECK_EQ(r.streams[1].errors, std::size_t{2});
    CHECK_EQ(r.streams[0].latency, 6);
    CHECK_EQ(r.streams[1].latency, 6);
    CHECK_EQ(r.streams[0].position, 0);
    CHECK_EQ(r.streams[1].position, 1);
    CHECK_NEAR(r.streams[1].phase_ui, 0.3, 1e-6);
    r = compare_bits(bench().wave, bench().sent, config({{"clkb", {"e1"}}, {"clka", {"d0"}}}, 2));
    CHECK(r.clash.empty());
    CHECK_EQ(r.streams[0].errors, std::size_t{2});
    CHECK_EQ(r.streams[1].errors, std::size_t{3});
    CHECK_EQ(r.streams[0].position, 1);
    CHECK_EQ(r.streams[1].position, 0);
}

TEST(bits_positions_clash_is_reported) {
    // the same bit position twice
    auto r = compare_bits(bench().wave, bench().sent, config({{"clka", {"d0", "d0"}}}, 2));
    CHECK(r.clash.find("position 0 is carried by streams 0 (d0) 1 (d0)") != std::string::npos);
    CHECK(r.clash.find("position 1 is carried by no stream") != std::string::npos);
    // one position missing
    r = compare_bits(bench().wave, bench().sent, config({{"clka", {"d1"}}}, 2));
    CHECK(r.clash.find("position 0 is carried by no stream") != std::string::npos);
    // clock period 2 UI but 4 positions asked: a stream carries two positions
    r = compare_bits(bench().wave, bench().sent, config({{"clka", {"d0", "d1"}}}, 4));
    CHECK(r.clash.find("more than one position") != std::string::npos);
    r = compare_bits(bench().wave, bench().sent, config({{"clka", {"d0", "d1"}}}, 2));
    CHECK(r.clash.empty());
    CHECK_EQ(r.streams[0].position, 0);
    CHECK_EQ(r.streams[1].position, 1);
}

TEST(bits_latency_ties_take_the_smallest) {
    // From x = 140 on, latencies 6 and 6 + 127 both fit PRBS7 (period 127) equally.
    BitsConfig c = config({{"clka", {"d0"}}});
    c.settle = T0 + 140 * UI;
    c.max_latency = 200;
    const auto r = compare_bits(bench().wave, bench().sent, c);
    CHECK_EQ(r.streams[0].latency, 6);
    CHECK_EQ(r.streams[0].errors, std::size_t{1});  // only the flip at j = 90 is after settle
}

TEST(bits_best_latency_at_the_top_of_the_search_range) {
    // d0's latency is 6 and d1's 5: with max_latency 6, 6 is the top of the range and must
    // still be tried; with 5, d0's latency is out of reach and its count is high.
    BitsConfig c = config({{"clka", {"d0", "d1"}}});
    c.max_latency = 6;
    auto r = compare_bits(bench().wave, bench().sent, c);
    CHECK_EQ(r.streams[0].latency, 6);
    CHECK_EQ(r.streams[0].errors, std::size_t{3});
    CHECK_EQ(r.streams[1].latency, 5);
    c.max_latency = 5;
    r = compare_bits(bench().wave, bench().sent, c);
    CHECK_EQ(r.streams[1].latency, 5);
    CHECK_EQ(r.streams[1].errors, std::size_t{5});
    CHECK(r.streams[0].latency != 6);
    CHECK(r.streams[0].errors > 30);
    // compare_stream alone: latency 8 at the top of 0..8
    std::vector<std::uint8_t> sent = prbs_bits(7, 1, 60);
    std::vector<double> times;
    std::vector<std::uint8_t> dec;
    for (int s = 20; s < 50; ++s) {
        times.push_back(1e-9 + (s + 0.5) * 1e-10);
        dec.push_back(sent[static_cast<std::size_t>(s - 8)]);
    }
    auto q = compare_stream(times, dec, sent, 1e-10, 1e-9, 8);
    CHECK_EQ(q.latency, 8);
    CHECK_EQ(q.errors, std::size_t{0});
    q = compare_stream(times, dec, sent, 1e-10, 1e-9, 7);
    CHECK(q.errors > 5);
}

namespace {
// The bench with d0 moved to levels 0.9 V / 1.5 V (middle 1.2 V) as column v(d0hi); the
// clocks keep 0 / 1.2 V (middle 0.6 V).
Wave shifted_wave() {
    Wave w = bench().wave;
    w.names.push_back("v(d0hi)");
    std::vector<double> c = w.cols[3];
    for (double& v : c) v = 0.9 + v * 0.5;
    w.cols.push_back(c);
    return w;
}
}  // namespace

TEST(bits_data_threshold_apart_from_clock_threshold) {
    const Wave w = shifted_wave();
    BitsConfig c = config({{"clka", {"d0hi"}}});
    c.data_threshold = 1.25;  // data read at 1.25 V, clock at 0.6 V
    auto r = compare_bits(w, bench().sent, c);
    CHECK_EQ(r.streams[0].errors, std::size_t{3});
    CHECK_EQ(r.streams[0].latency, 6);
    CHECK_NEAR(r.streams[0].phase_ui, 0.3, 1e-6);  // the clock still crosses at 0.6 V
    // the clock threshold used for data: every sample reads 1, about half are wrong
    c.data_threshold = 0.6;
    r = compare_bits(w, bench().sent, c);
    CHECK(r.streams[0].errors > 40);
    // the data threshold used for the clock: clka (0..1.2 V) never reaches 1.25 V
    c.threshold = 1.25;
    c.data_threshold = 1.25;
    CHECK_THROWS(compare_bits(w, bench().sent, c), "no rising crossing");
    // and on the command line
    const std::string path = meas_test::tmp_path("bits_shifted.txt");
    meas_test::write_wave(path, w.names, w.cols);
    std::vector<std::string> a = cli_args({"--clock", "clka", "--data", "d0hi", "--data-threshold", "1.25"});
    a[2] = path;
    auto q = meas_test::run_cli(a);
    CHECK_EQ(q.code, 0);
    CHECK_EQ(q.fig("bit_errors"), 3.0);
    a = cli_args({"--clock", "clka", "--data", "d0hi"});
    a[2] = path;
    q = meas_test::run_cli(a);
    CHECK_EQ(q.code, 0);
    CHECK(q.fig("bit_errors") > 40);
}

TEST(bits_compare_stream_counts_against_a_known_latency) {
    // Samples at slots 10..29, phase 0.5; decision = sent[slot - 3] except two flips.
    std::vector<std::uint8_t> sent = prbs_bits(7, 1, 40);
    std::vector<double> times;
    std::vector<std::uint8_t> dec;
    for (int s = 10; s < 30; ++s) {
        times.push_back(1e-9 + (s + 0.5) * 1e-10);
        dec.push_back(sent[static_cast<std::size_t>(s - 3)] ^ (s == 12 || s == 20 ? 1 : 0));
    }
    const auto r = compare_stream(times, dec, sent, 1e-10, 1e-9, 8);
    CHECK_EQ(r.latency, 3);
    CHECK_EQ(r.errors, std::size_t{2});
    CHECK_EQ(r.samples, std::size_t{20});
    CHECK_NEAR(r.phase_ui, 0.5, 1e-9);
}

TEST(bits_errors_on_bad_input) {
    const Bench& b = bench();
    // clock with no edges: a data column that is constant before settle is not enough,
    // so use a flat clock
    Wave flat = b.wave;
    flat.names.push_back("v(flat)");
    flat.cols.push_back(std::vector<double>(flat.rows(), 0.1));
    CHECK_THROWS(compare_bits(flat, b.sent, config({{"flat", {"d0"}}})), "no rising crossing");
    // every edge before settle
    BitsConfig late = config({{"clka", {"d0"}}});
    late.settle = 1;
    CHECK_THROWS(compare_bits(b.wave, b.sent, late), "no rising crossing");
    // missing column
    CHECK_THROWS(compare_bits(b.wave, b.sent, config({{"clka", {"d7"}}})), "no column 'd7'");
    CHECK_THROWS(compare_bits(b.wave, b.sent, config({{"clkz", {"d0"}}})), "no column 'clkz'");
    // sent sequence too short for the samples
    std::vector<std::uint8_t> short_sent(b.sent.begin(), b.sent.begin() + 100);
    CHECK_THROWS(compare_bits(b.wave, short_sent, config({{"clka", {"d0"}}})), "too short");
}

TEST(bits_sent_too_short_for_the_window_is_an_error) {
    // The last sample is at x = 280.3 (j = 140), slot 280; d0 carries bit slot - 6.
    // With 270 bits sent, latency 6 no longer fits (280 - 6 = 274 >= 270), but latencies
    // 11..14 still do: the comparison must refuse, not count errors at them.
    const Bench& b = bench();
    std::vector<std::uint8_t> s270(b.sent.begin(), b.sent.begin() + 270);
    CHECK_THROWS(compare_bits(b.wave, s270, config({{"clka", {"d0"}}})), "too short");
    // 281 bits cover every sample slot (up to 280) at latency 0: accepted
    std::vector<std::uint8_t> s281(b.sent.begin(), b.sent.begin() + 281);
    const auto r = compare_bits(b.wave, s281, config({{"clka", {"d0"}}}));
    CHECK_EQ(r.streams[0].latency, 6);
    CHECK_EQ(r.streams[0].errors, std::size_t{3});
    // 280 bits: slot 280 has no sent bit even at latency 0
    std::vector<std::uint8_t> s280(b.sent.begin(), b.sent.begin() + 280);
    CHECK_THROWS(compare_bits(b.wave, s280, config({{"clka", {"d0"}}})), "too short");
}

namespace {
// Determined edges among samples j = 7..140 of ed (between bits 2j - 6 and 2j - 5), and
// how many of them are flipped by `flips`.
std::pair<std::size_t, std::size_t> determined(const std::set<long>& flips) {
    std::size_t n = 0, wrong = 0;
    for (long j = 7; j <= 140; ++j) {
        const auto& s = bench().sent;
        if (s[static_cast<std::size_t>(2 * j - 6)] != s[static_cast<std::size_t>(2 * j - 5)]) continue;
        ++n;
        if (flips.count(j)) ++wrong;
    }
    return {n, wrong};
}
}  // namespace

TEST(bits_edge_streams_count_wrong_determined_edges_only) {
    const auto [n, wrong] = determined(FED);
    CHECK(wrong >= 4 && wrong < FED.size());  // some planted flips fall on undetermined edges
    CHECK(n > 50 && n < 90);
    BitsConfig c = config({{"clka", {"d0"}}});
    c.edge_groups = {{"clke", {"ed"}}};
    auto r = compare_bits(bench().wave, bench().sent, c);
    CHECK_EQ(r.bit_errors, std::size_t{3});  // the data streams as before
    CHECK_EQ(r.edges.size(), std::size_t{1});
    CHECK_EQ(r.edge_errors, wrong);
    CHECK_EQ(r.edge_bits, n);
    CHECK_EQ(r.edges[0].latency, 6);
    CHECK_NEAR(r.edges[0].phase_ui, 0.8, 1e-6);
    // undetermined edges inverted: the same count (they are never counted)
    c.edge_groups = {{"clke", {"edn"}}};
    r = compare_bits(bench().wave, bench().sent, c);
    CHECK_EQ(r.edge_errors, wrong);
    CHECK_EQ(r.edge_bits, n);
    // two edge streams, two groups, in both orders
    const std::size_t wrong2 = determined(FED2).second;
    c.edge_groups = {{"clke", {"ed", "ed2"}}};
    r = compare_bits(bench().wave, bench().sent, c);
    CHECK_EQ(r.edges[0].errors, wrong);
    CHECK_EQ(r.edges[1].errors, wrong2);
    CHECK_EQ(r.edge_errors, wrong + wrong2);
    c.edge_groups = {{"clke", {"ed2"}}, {"v(clke)", {"ed"}}};
    r = compare_bits(bench().wave, bench().sent, c);
    CHECK_EQ(r.edges[0].errors, wrong2);
    CHECK_EQ(r.edges[1].errors, wrong);
    CHECK_EQ(r.edge_bits, 2 * n);
    // a data stream read as an edge stream: its samples (mid-bit on clka) compared with
    // the edges gives latency 6 or 7 and errors about where its bit changes
    c.edge_groups = {{"clka", {"d0"}}};
    r = compare_bits(bench().wave, bench().sent, c);
    CHECK(r.edge_errors <= 3);
}

TEST(bits_edge_streams_compare_stream_with_known_edges) {
    // Edges at slots 10..39 between bits slot - 2 and slot - 1; two wrong determined ones;
    // the undetermined ones carry bits of another PRBS (either bit, as at a crossing).
    const std::vector<std::uint8_t> sent = prbs_bits(7, 0x33, 50);
    const std::vector<std::uint8_t> coin = prbs_bits(7, 0x25, 50);
    std::vector<double> times;
    std::vector<std::uint8_t> dec;
    std::size_t det = 0, planted = 0;
    for (int s = 10; s < 40; ++s) {
        times.push_back(1e-9 + (s + 0.25) * 1e-10);
        const std::uint8_t a = sent[static_cast<std::size_t>(s - 2)], b = sent[static_cast<std::size_t>(s - 1)];
        std::uint8_t d = a == b ? a : coin[static_cast<std::size_t>(s)];
        if (a == b) {
            ++det;
            if (det == 3 || det == 7) {
                d ^= 1;
                ++planted;
            }
        }
        dec.push_back(d);
    }
    const auto r = compare_edge_stream(times, dec, sent, 1e-10, 1e-9, 8);
    CHECK_EQ(r.latency, 2);
    CHECK_EQ(r.errors, planted);
    CHECK_EQ(planted, std::size_t{2});
    CHECK_EQ(r.samples, det);
    // the sent bits must reach bit slot + 1 at latency 0: slot 39 needs 41 bits
    std::vector<std::uint8_t> s40(sent.begin(), sent.begin() + 40);
    CHECK_THROWS(compare_edge_stream(times, dec, s40, 1e-10, 1e-9, 8), "too short");
    std::vector<std::uint8_t> s41(sent.begin(), sent.begin() + 41);
    CHECK_EQ(compare_edge_stream(times, dec, s41, 1e-10, 1e-9, 8).errors, planted);
    // no determined edge at all: an error, not a zero
    const std::vector<std::uint8_t> alt{0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1};
    const std::vector<double> t2{1.05e-9 + 4e-10, 1.05e-9 + 6e-10};
    CHECK_THROWS(compare_edge_stream(t2, {0, 1}, alt, 1e-10, 1e-9, 2), "no edge sample");
}

TEST(cli_bits_prints_the_figures) {
    auto r = meas_test::run_cli(cli_args({"--clock", "clka", "--data", "d0,d1"}));
    CHECK_EQ(r.code, 0);
    CHECK_EQ(r.fig("bit_errors"), 8.0);
    CHECK_EQ(r.fig("bits"), 2.0 * SAMPLES);
    CHECK_EQ(r.fig("latency_0"), 6.0);
    CHECK_EQ(r.fig("errors_0"), 3.0);
    CHECK_EQ(r.fig("latency_1"), 5.0);
    CHECK_EQ(r.fig("errors_1"), 5.0);
    r = meas_test::run_cli(cli_args({"--clock", "v(clka)", "--data", "v(d1),v(d0)"}));
    CHECK_EQ(r.code, 0);
    CHECK_EQ(r.fig("errors_0"), 5.0);
    CHECK_EQ(r.fig("errors_1"), 3.0);
    // groups and positions
    r = meas_test::run_cli(cli_args({"--clock", "clka", "--data", "d0", "--clock", "clkb", "--data", "e1",
                                     "--positions", "2"}));
    CHECK_EQ(r.code, 0);
    CHECK_EQ(r.fig("bit_errors"), 5.0);
    CHECK_EQ(r.fig("position_0"), 0.0);
    CHECK_EQ(r.fig("position_1"), 1.0);
    // every stdout line is a figure
    std::istringstream lines(r.out);
    std::string line;
    while (std::getline(lines, line)) CHECK(line.find(" = ") != std::string::npos);
}

TEST(cli_bits_edge_figures) {
    const auto [n, wrong] = determined(FED);
    auto r = meas_test::run_cli(cli_args({"--clock", "clka", "--data", "d0,d1", "--edge-clock", "clke",
                                          "--edge-data", "ed,ed2"}));
    CHECK_EQ(r.code, 0);
    CHECK_EQ(r.fig("bit_errors"), 8.0);
    CHECK_EQ(r.fig("edge_errors"), static_cast<double>(wrong + determined(FED2).second));
    CHECK_EQ(r.fig("edge_bits"), 2.0 * static_cast<double>(n));
    CHECK_EQ(r.fig("edge_latency_0"), 6.0);
    CHECK_EQ(r.fig("edge_errors_0"), static_cast<double>(wrong));
    CHECK_EQ(r.fig("edge_bits_1"), static_cast<double>(n));
    CHECK_NEAR(r.fig("edge_phase_ui_1"), 0.8, 1e-6);
    // no edge figure without edge streams
    r = meas_test::run_cli(cli_args({"--clock", "clka", "--data", "d0"}));
    CHECK(std::isnan(r.fig("edge_errors")));
    // errors
    for (const auto& extra : std::vector<std::vector<std::string>>{
             {"--clock", "clka", "--data", "d0", "--edge-clock", "clke"},
             {"--clock", "clka", "--data", "d0", "--edge-data", "ed"},
             {"--clock", "clka", "--data", "d0", "--edge-clock", "clke", "--edge-data", "ed9"},
             {"--clock", "clka", "--data", "d0", "--edge-clock", "clke", "--edge-data", "ed",
              "--edge-data", "ed2"},
             {"--edge-clock", "clke", "--edge-data", "ed"}}) {
        r = meas_test::run_cli(cli_args(extra));
        CHECK_EQ(r.code, 2);
        CHECK_EQ(r.out, std::string());
    }
}

TEST(cli_bits_exit_codes) {
    auto r = meas_test::run_cli(cli_args({"--clock", "clka", "--data", "d0,d0", "--positions", "2"}));
    CHECK_EQ(r.code, 3);
    CHECK_EQ(r.out, std::string());
    CHECK(r.err.find("position 0 is carried by streams") != std::string::npos);
    r = meas_test::run_cli(cli_args({"--clock", "clka", "--data", "d9"}));
    CHECK_EQ(r.code, 2);
    CHECK_EQ(r.out, std::string());
    // the wrong clock edge (clkb rises when clka falls, where d0 and d1 change): about a
    // quarter of the samples fall on a changing bit and are wrong
    r = meas_test::run_cli(cli_args({"--clock", "clkb", "--data", "d0,d1"}));
    CHECK_EQ(r.code, 0);
    CHECK(r.fig("bit_errors") > 40);
    std::vector<std::string> a = cli_args({"--clock", "clka", "--data", "d0"});
    a[4] = meas_test::tmp_path("bits_sent_short.txt");
    r = meas_test::run_cli(a);
    CHECK_EQ(r.code, 2);
    CHECK(r.err.find("too short") != std::string::npos);
    a[4] = meas_test::tmp_path("no_such_sent.txt");
    CHECK_EQ(meas_test::run_cli(a).code, 2);
    a = cli_args({"--clock", "clka", "--data", "d0"});
    a[2] = meas_test::env().cases + "/nan.txt";
    CHECK_EQ(meas_test::run_cli(a).code, 2);
    CHECK_EQ(meas_test::run_cli(cli_args({"--data", "d0"})).code, 2);            // no clock
    CHECK_EQ(meas_test::run_cli(cli_args({"--clock", "clka"})).code, 2);         // no data
    CHECK_EQ(meas_test::run_cli(cli_args({"--clock", "clka", "--data", "d0,"})).code, 2);
    // every clock edge before settle (settle 1 s, in place of the 915p of cli_args)
    a = cli_args({"--clock", "clka", "--data", "d0"});
    CHECK_EQ(a[9], std::string("--settle"));
    a[10] = "1";
    r = meas_test::run_cli(a);
    CHECK_EQ(r.code, 2);
    CHECK_EQ(r.out, std::string());
    CHECK(r.err.find("no rising crossing") != std::string::npos);
    // --settle given twice is refused as such
    r = meas_test::run_cli(cli_args({"--clock", "clka", "--data", "d0", "--settle", "1"}));
    CHECK_EQ(r.code, 2);
    CHECK(r.err.find("given twice") != std::string::npos);
}
