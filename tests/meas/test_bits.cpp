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
// Data change halfway between their clock's rising edges, with 0.4 UI edges.
// The table runs to x = 282; the sent bits are 300 bits of PRBS7 from seed 0x7f.
const std::set<long> F0{20, 50, 90};
const std::set<long> F1{15, 33, 60, 61, 120};
const std::set<long> FE{40, 41};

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
    std::vector<double> clk_levels, d0, d1, e1;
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
    }
    b.wave.source = "synthetic";
    b.wave.names = {"time", "v(clka)", "v(clkb)", "v(d0)", "v(d1)", "v(e1)"};
    b.wave.cols.assign(6, std::vector<double>(n));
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
    CHECK_THROWS(compare_bits(b.wave, short_sent, config({{"clka", {"d0"}}})), "outside the sent");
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
    CHECK(r.err.find("outside the sent") != std::string::npos);
    a[4] = meas_test::tmp_path("no_such_sent.txt");
    CHECK_EQ(meas_test::run_cli(a).code, 2);
    a = cli_args({"--clock", "clka", "--data", "d0"});
    a[2] = meas_test::env().cases + "/nan.txt";
    CHECK_EQ(meas_test::run_cli(a).code, 2);
    CHECK_EQ(meas_test::run_cli(cli_args({"--data", "d0"})).code, 2);            // no clock
    CHECK_EQ(meas_test::run_cli(cli_args({"--clock", "clka"})).code, 2);         // no data
    CHECK_EQ(meas_test::run_cli(cli_args({"--clock", "clka", "--data", "d0,"})).code, 2);
    CHECK_EQ(meas_test::run_cli(cli_args({"--clock", "clka", "--data", "d0", "--settle", "1"})).code, 2);
}
