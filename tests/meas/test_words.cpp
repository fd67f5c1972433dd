// Tests of the word comparison: a word clock with known falling edges, word outputs with
// planted wrong bits, a level at the threshold and a missing edge.
#include <cmath>

#include "harness.hpp"
#include "prbs.hpp"
#include "signals.hpp"
#include "util.hpp"
#include "words.hpp"

using namespace obrix::meas;
using meas_test::nrz;

namespace {

// Word period P = 4 ns, rows every 20 ps, 0 .. 50 ns; levels 0 / 1.2 V, threshold 0.6 V.
//   ck:  high on [mP, mP + P/2), low on [mP + P/2, (m+1)P), 100 ps edges: it falls through
//        0.6 V at (m + 1/2)P, m = 0..11; for word 5 (m = 5) it stays high (no falling edge).
//   Stream A (4 columns a0..a3) and B (2 columns b0, b1): at word m (valid on
//   [mP, (m+1)P), edges 200 ps) column k carries sent bit OFFSET + m*W + k of its stream.
//   Planted: A's bit (m=2, k=1) and (m=7, k=3) flipped; B's (m=3, k=0) flipped; A's a2 at
//   word 4 sits at 0.62 V (within the 0.1 V guard of 0.6 V: an error whatever the bit).
// Words compared: m = 1..10 (first = 1.3P, window 0.4P): the crossing of word m is at
// (m + 1/2)P. Errors: A 2 flips + 1 guard + 4 (word 5 missing) = 7; B 1 + 2 = 3.
const double P = 4e-9;
const long long OFFSET = 3;

struct WordsBench {
    Wave wave;
    std::vector<std::uint8_t> sa, sb;
};

WordsBench make() {
    WordsBench b;
    b.sa = prbs_bits(7, 0x11, 60);
    b.sb = prbs_bits(7, 0x5a, 40);
    const std::size_t n = 2501;
    b.wave.source = "synthetic";
    b.wave.names = {"time", "v(ck)", "v(a0)", "v(a1)", "v(a2)", "v(a3)", "v(b0)", "v(b1)"};
    b.wave.cols.assign(b.wave.names.size(), std::vector<double>(n));
    std::vector<double> ck;
    for (int h = 0; h < 26; ++h) ck.push_back((h % 2 == 0 || h == 11) ? 1.2 : 0.0);
    std::vector<std::vector<double>> lv(6);
    for (long m = 0; m < 12; ++m) {
        for (int k = 0; k < 4; ++k) {
            int v = b.sa[static_cast<std::size_t>(OFFSET + m * 4 + k)];
            if ((m == 2 && k == 1) || (m == 7 && k == 3)) v ^= 1;
            lv[static_cast<std::size_t>(k)].push_back(1.2 * v);
        }
        for (int k = 0; k < 2; ++k) {
            int v = b.sb[static_cast<std::size_t>(OFFSET + m * 2 + k)];
            if (m == 3 && k == 0) v ^= 1;
            lv[static_cast<std::size_t>(4 + k)].push_back(1.2 * v);
        }
    }
    lv[2][4] = 0.62;
    for (std::size_t i = 0; i < n; ++i) {
        const double t = static_cast<double>(i) * 20e-12;
        b.wave.cols[0][i] = t;
        b.wave.cols[1][i] = nrz(t, ck, 0, P / 2, 100e-12);
        for (std::size_t c = 0; c < 6; ++c) b.wave.cols[2 + c][i] = nrz(t, lv[c], 0, P, 200e-12);
    }
    return b;
}

const WordsBench& bench() {
    static const WordsBench b = make();
    return b;
}

WordsConfig config() {
    WordsConfig c;
    c.clock = "ck";
    c.falling = true;
    c.threshold = 0.6;
    c.guard = 0.1;
    c.first = 1.3 * P;
    c.period = P;
    c.window = 0.4 * P;
    c.count = 10;
    c.bit_offset = OFFSET;
    c.streams = {{"A", bench().sa, {"a0", "a1", "a2", "a3"}}, {"B", bench().sb, {"b0", "b1"}}};
    return c;
}

std::string words_file() {
    static std::string path;
    if (path.empty()) {
        path = meas_test::tmp_path("words.txt");
        meas_test::write_wave(path, bench().wave.names, bench().wave.cols);
        write_bits_file(meas_test::tmp_path("words_a.txt"), bench().sa);
        write_bits_file(meas_test::tmp_path("words_b.txt"), bench().sb);
    }
    return path;
}

std::vector<std::string> words_args(const std::vector<std::string>& streams) {
    std::vector<std::string> a{"words", "--wave", words_file(), "--clock", "v(ck)", "--sample-on",
                               "falling", "--threshold", "0.6", "--guard", "0.1", "--first", "5.2n",
                               "--period", "4n", "--window", "1.6n", "--count", "10", "--bit-offset",
                               "3"};
    for (const auto& s : streams) {
        a.push_back("--stream");
        a.push_back(s);
    }
    return a;
}

}  // namespace

TEST(words_counts_planted_errors_guard_and_a_missing_word) {
    const WordsResult r = compare_words(bench().wave, config());
    CHECK_EQ(r.stream_errors.size(), std::size_t{2});
    CHECK_EQ(r.stream_errors[0], std::size_t{7});
    CHECK_EQ(r.stream_errors[1], std::size_t{3});
    CHECK_EQ(r.stream_bits[0], std::size_t{40});
    CHECK_EQ(r.stream_bits[1], std::size_t{20});
    CHECK_EQ(r.bit_errors, std::size_t{10});
    CHECK_EQ(r.bits, std::size_t{60});
    CHECK_EQ(r.words_read, std::size_t{9});
    CHECK_EQ(r.missing_words.size(), std::size_t{1});
    CHECK_EQ(r.missing_words[0], 5);
    CHECK_NEAR(r.word_times[0], 1.5 * P, 1e-13);
    CHECK_NEAR(r.word_times[9], 10.5 * P, 1e-13);
}

TEST(words_streams_in_the_other_order) {
    WordsConfig c = config();
    std::swap(c.streams[0], c.streams[1]);
    const WordsResult r = compare_words(bench().wave, c);
    CHECK_EQ(r.stream_errors[0], std::size_t{3});
    CHECK_EQ(r.stream_errors[1], std::size_t{7});
    CHECK_EQ(r.bit_errors, std::size_t{10});
}

TEST(words_a_wrong_offset_or_edge_or_order_gives_errors) {
    // bit offset one off: about half the bits wrong
    WordsConfig c = config();
    c.bit_offset = OFFSET + 1;
    CHECK(compare_words(bench().wave, c).bit_errors > 20);
    // rising edges (the outputs change there): read at the wrong instants
    c = config();
    c.falling = false;
    c.first = 0.9 * P;
    CHECK(compare_words(bench().wave, c).bit_errors > 15);
    // columns in reverse order
    c = config();
    c.streams[0].columns = {"a3", "a2", "a1", "a0"};
    CHECK(compare_words(bench().wave, c).stream_errors[0] > 10);
    // a smaller guard: the 0.62 V level reads as 1; the bit it carries decides
    c = config();
    c.guard = 0.01;
    const std::size_t e = compare_words(bench().wave, c).stream_errors[0];
    CHECK(e == 6 || e == 7);
    CHECK_EQ(e, std::size_t{6} + (bench().sa[static_cast<std::size_t>(OFFSET + 4 * 4 + 2)] ? 0u : 1u));
}

TEST(words_errors_on_bad_input) {
    WordsConfig c = config();
    c.streams[1].sent.resize(24);  // word 10 needs bits up to 3 + 20 + 1 = 24
    CHECK_THROWS(compare_words(bench().wave, c), "too short");
    c = config();
    c.streams[1].sent.resize(25);
    CHECK_EQ(compare_words(bench().wave, c).stream_errors[1], std::size_t{3});
    c = config();
    c.bit_offset = -5;
    CHECK_THROWS(compare_words(bench().wave, c), "too short");
    c = config();
    c.streams[0].columns[2] = "a9";
    CHECK_THROWS(compare_words(bench().wave, c), "no column 'a9'");
    c = config();
    c.clock = "b1";
    c.threshold = 2.0;
    CHECK_THROWS(compare_words(bench().wave, c), "no falling crossing");
    c = config();
    c.count = 0;
    CHECK_THROWS(compare_words(bench().wave, c), "--count");
    c = config();
    c.streams.clear();
    CHECK_THROWS(compare_words(bench().wave, c), "no --stream");
    // a second time column that differs from the first (a misaligned paste)
    Wave w = bench().wave;
    w.names.push_back("time");
    w.cols.push_back(w.cols[0]);
    w.cols.back()[100] += 20e-12;
    CHECK_THROWS(compare_words(w, config()), "differs from the first time column");
    w.cols.back()[100] -= 20e-12;
    CHECK_EQ(compare_words(w, config()).bit_errors, std::size_t{10});
}

TEST(cli_words_prints_the_figures) {
    const std::string a = meas_test::tmp_path("words_a.txt") + "=a0,a1,a2,a3";
    const std::string b = meas_test::tmp_path("words_b.txt") + "=v(b0),v(b1)";
    auto r = meas_test::run_cli(words_args({a, b}));
    CHECK_EQ(r.code, 0);
    CHECK_EQ(r.fig("bit_errors"), 10.0);
    CHECK_EQ(r.fig("bits"), 60.0);
    CHECK_EQ(r.fig("words"), 9.0);
    CHECK_EQ(r.fig("errors_0"), 7.0);
    CHECK_EQ(r.fig("errors_1"), 3.0);
    CHECK_EQ(r.fig("bits_1"), 20.0);
    CHECK(r.err.find("word 5") != std::string::npos);
    r = meas_test::run_cli(words_args({b, a}));
    CHECK_EQ(r.code, 0);
    CHECK_EQ(r.fig("errors_0"), 3.0);
    CHECK_EQ(r.fig("errors_1"), 7.0);
}

TEST(cli_words_exit_codes) {
    const std::string a = meas_test::tmp_path("words_a.txt") + "=a0,a1,a2,a3";
    auto check2 = [](const std::vector<std::string>& args) {
        const auto r = meas_test::run_cli(args);
        CHECK_EQ(r.code, 2);
        CHECK_EQ(r.out, std::string());
        CHECK(!r.err.empty());
    };
    check2(words_args({}));                                         // no stream
    check2(words_args({"a0,a1"}));                                  // no '='
    check2(words_args({meas_test::tmp_path("none.txt") + "=a0"}));  // missing sent file
    check2(words_args({meas_test::env().cases + "/sent_bad.txt=a0"}));
    check2(words_args({a + ","}));                                  // empty name
    std::vector<std::string> x = words_args({a});
    x[6] = "both";
    check2(x);
    x = words_args({a});
    x[2] = meas_test::env().cases + "/truncated_field.txt";
    check2(x);
    x = words_args({a});
    x[18] = "0";
    check2(x);
}
