// Tests of the folded eye: synthetic eyes whose height, width, phase and latency are
// known by construction.
#include <cmath>
#include <functional>

#include "eye.hpp"
#include "harness.hpp"
#include "prbs.hpp"
#include "signals.hpp"
#include "util.hpp"

using namespace obrix::meas;
using meas_test::nrz;

namespace {

const double UI = 100e-12;
const double DT = 1e-12;   // every breakpoint below falls on this grid
const double T0 = 37e-12;

struct EyeBench {
    std::vector<double> t, v;
    std::vector<std::uint8_t> sent;
};

// v(u), u = (t - T0)/UI, over 0 .. T0 + 310 UI, for 300 bits of PRBS7 from seed 0x7f.
EyeBench make(const std::function<double(double, const std::vector<double>&)>& v_of_u) {
    EyeBench b;
    b.sent = prbs_bits(7, 0x7f, 300);
    std::vector<double> s;
    for (auto x : b.sent) s.push_back(x ? 1.0 : -1.0);
    const std::size_t n = static_cast<std::size_t>(std::llround((T0 + 310 * UI) / DT)) + 1;
    b.t = meas_test::grid(0, DT, n);
    b.v.resize(n);
    for (std::size_t i = 0; i < n; ++i) b.v[i] = v_of_u((b.t[i] - T0) / UI, s);
    return b;
}

// Trapezoid NRZ with one post-cursor and an offset:
//   v = A*x(u) + H*x(u - 1) + D, x = +-1 with 0.5 UI linear edges centred on the bit
//   boundaries u = n + 5.3 (latency 5, transitions at phase 0.3).
// Flat tops: ones >= A - H + D = 0.18 V, zeros <= -A + H + D = -0.12 V, so the inner eye
// is 2(A - H) = 300 mV over the flat part [0.55, 1.05] of each slot: centre phase 0.8.
// Zero crossings (r = fraction of the 0.5 UI edge, which starts 0.25 UI before the
// boundary b), for each pattern of the bit before, the bit, and the bit after:
//   0,0->1: A(2r-1) - H + D = 0 -> r = 0.55     1,0->1: (A-H)(2r-1) + D = 0 -> r = 0.40
//   1,1->0: A(1-2r) + H + D = 0 -> r = 0.70     0,1->0: (A-H)(1-2r) + D = 0 -> r = 0.60
// so the eye is closed from b - 0.05 to b + 0.10 UI: width 0.85 UI.
const double A = 0.2, H = 0.05, D = 0.03;
double trapezoid(double u, const std::vector<double>& s) {
    return A * nrz(u, s, 5.3, 1.0, 0.5) + H * nrz(u, s, 6.3, 1.0, 0.5) + D;
}

// A two-humped eye, v = s_n * g(phase) on slot n + 3 (latency 3, crossings at phase 0):
// g rises 0 -> 0.10 V at 0.3, falls to 0.05 V at 0.5, rises to 0.15 V at 0.7, back to 0 at 1.
// The inner eye is 2 g: 200 mV at phase 0.3 and 300 mV at phase 0.7. `mirror` swaps them.
double hump(double p, bool mirror) {
    if (mirror) p = 1 - p;
    const double xs[] = {0, 0.3, 0.5, 0.7, 1.0};
    const double ys[] = {0, 0.10, 0.05, 0.15, 0};
    for (int i = 0; i < 4; ++i)
        if (p <= xs[i + 1]) return ys[i] + (p - xs[i]) / (xs[i + 1] - xs[i]) * (ys[i + 1] - ys[i]);
    return 0;
}
double two_humps(double u, const std::vector<double>& s, bool mirror) {
    const double w = u - 3;
    long n = static_cast<long>(std::floor(w));
    if (n < 0) return 0;
    if (n >= static_cast<long>(s.size())) return 0;
    return s[static_cast<std::size_t>(n)] * hump(w - std::floor(w), mirror);
}

// Two open runs of unequal length: v = s_n * g(phase) on slot n + 3, g through (0, 0),
// (0.05, 0), (0.2, 0.10), (0.3, -0.05), (0.6, 0.15), (0.95, 0), (1, 0): g > 0 on
// (0.05, 0.2667) and (0.375, 0.95), so the open runs are 0.2167 and 0.575 UI long (closed
// for 0.1 UI around the bit boundary, where g = 0), the inner eye 2 g peaks at 300 mV at
// 0.6. `mirror` (phase 1 - p) puts the long run first: (0.05, 0.625) and (0.7333, 0.95).
double runs(double p, bool mirror) {
    if (mirror) p = 1 - p;
    const double xs[] = {0, 0.05, 0.2, 0.3, 0.6, 0.95, 1.0};
    const double ys[] = {0, 0, 0.10, -0.05, 0.15, 0, 0};
    for (int i = 0; i < 6; ++i)
        if (p <= xs[i + 1]) return ys[i] + (p - xs[i]) / (xs[i + 1] - xs[i]) * (ys[i + 1] - ys[i]);
    return 0;
}
double two_runs(double u, const std::vector<double>& s, bool mirror) {
    const double w = u - 3;
    long n = static_cast<long>(std::floor(w));
    if (n < 0 || n >= static_cast<long>(s.size())) return 0;
    return s[static_cast<std::size_t>(n)] * runs(w - std::floor(w), mirror);
}

// Closed eye: v = A*x(u) + 0.12*x(u-1) + 0.12*x(u-2), 0.3 UI edges, boundaries at
// u = n + 2.2 (latency 2). Flat part [0.35, 1.05]: ones >= 0.2 - 0.24 = -0.04 V,
// zeros <= +0.04 V: inner eye -80 mV, centre phase 0.7, never open.
double closed(double u, const std::vector<double>& s) {
    return 0.2 * nrz(u, s, 2.2, 1.0, 0.3) + 0.12 * nrz(u, s, 3.2, 1.0, 0.3) +
           0.12 * nrz(u, s, 4.2, 1.0, 0.3);
}

EyeConfig cfg() {
    EyeConfig c;
    c.ui = UI;
    c.t0 = T0;
    c.from = T0 + 20 * UI;
    c.to = T0 + 280 * UI;
    return c;
}

const EyeBench& trapezoid_bench() {
    static const EyeBench b = make(trapezoid);
    return b;
}

}  // namespace

TEST(eye_trapezoid_with_isi_and_offset) {
    const EyeBench& b = trapezoid_bench();
    const EyeResult r = measure_eye(b.t, b.v, b.sent, cfg());
    CHECK_NEAR(r.height, 0.300, 0.0005);
    CHECK_NEAR(r.width_ui, 0.85, 0.01);
    CHECK_NEAR(r.phase_ui, 0.80, 0.01);
    CHECK_EQ(r.latency, 5);
    CHECK(r.bits >= 257 && r.bits <= 260);
    CHECK_EQ(r.ones + r.zeros, r.bits);
    CHECK_EQ(r.folded.size(), std::size_t{128});
    // at the reported phase the folded eye shows the flat levels
    double best_min1 = -1, best_max0 = 1;
    for (const EyePoint& e : r.folded)
        if (std::fabs(e.phase_ui - r.phase_ui) < 0.004) {
            best_min1 = e.min_ones;
            best_max0 = e.max_zeros;
        }
    CHECK_NEAR(best_min1, 0.18, 1e-9);
    CHECK_NEAR(best_max0, -0.12, 1e-9);
}

// The same eye with its transitions at phase 0.6 of slot n + 5: the centre falls at
// 1.1, past the slot's end, and is reported as phase 0.1 of slot n + 6 (latency 6).
TEST(eye_centre_past_a_slot_boundary_is_normalised) {
    const EyeBench b = make([](double u, const std::vector<double>& s) { return trapezoid(u - 0.3, s); });
    const EyeResult r = measure_eye(b.t, b.v, b.sent, cfg());
    CHECK_NEAR(r.height, 0.300, 0.0005);
    CHECK_NEAR(r.width_ui, 0.85, 0.01);
    CHECK_NEAR(r.phase_ui, 0.10, 0.01);
    CHECK_EQ(r.latency, 6);
    CHECK(r.phase_ui >= 0 && r.phase_ui < 1);
}

TEST(eye_swapped_polarity_is_closed) {
    const EyeBench& b = trapezoid_bench();
    std::vector<double> neg(b.v.size());
    for (std::size_t i = 0; i < neg.size(); ++i) neg[i] = -b.v[i];
    const EyeResult r = measure_eye(b.t, neg, b.sent, cfg());
    CHECK(r.height < -0.1);
    CHECK(r.width_ui < 0.05);
}

TEST(eye_best_phase_picked_from_two_openings_in_both_orders) {
    const EyeBench a = make([](double u, const std::vector<double>& s) { return two_humps(u, s, false); });
    const EyeResult ra = measure_eye(a.t, a.v, a.sent, cfg());
    CHECK_NEAR(ra.height, 0.300, 0.001);
    CHECK_NEAR(ra.phase_ui, 0.70, 0.01);
    CHECK_EQ(ra.latency, 3);
    CHECK_NEAR(ra.width_ui, 1.0, 1e-12);
    const EyeBench b = make([](double u, const std::vector<double>& s) { return two_humps(u, s, true); });
    const EyeResult rb = measure_eye(b.t, b.v, b.sent, cfg());
    CHECK_NEAR(rb.height, 0.300, 0.001);
    CHECK_NEAR(rb.phase_ui, 0.30, 0.01);
    CHECK_EQ(rb.latency, 3);
}

TEST(eye_width_is_the_longest_open_run_in_both_orders) {
    const EyeBench a = make([](double u, const std::vector<double>& s) { return two_runs(u, s, false); });
    const EyeResult ra = measure_eye(a.t, a.v, a.sent, cfg());
    CHECK_NEAR(ra.width_ui, 0.575, 1.5 / 128);
    CHECK_NEAR(ra.height, 0.300, 0.005);
    CHECK_NEAR(ra.phase_ui, 0.60, 0.01);
    CHECK_EQ(ra.latency, 3);
    const EyeBench b = make([](double u, const std::vector<double>& s) { return two_runs(u, s, true); });
    const EyeResult rb = measure_eye(b.t, b.v, b.sent, cfg());
    CHECK_NEAR(rb.width_ui, 0.575, 1.5 / 128);
    CHECK_NEAR(rb.height, 0.300, 0.005);
    CHECK_NEAR(rb.phase_ui, 0.40, 0.01);
    // the open phases of the folded eye: the long run is where the reported width says
    std::size_t open_a = 0, open_b = 0;
    for (const EyePoint& e : ra.folded) open_a += (e.min_ones > 0 && e.max_zeros < 0);
    for (const EyePoint& e : rb.folded) open_b += (e.min_ones > 0 && e.max_zeros < 0);
    CHECK_NEAR(static_cast<double>(open_a) / 128, 0.575 + 0.2167, 2.5 / 128);  // both runs
    CHECK_NEAR(static_cast<double>(open_b) / 128, 0.575 + 0.2167, 2.5 / 128);
}

TEST(eye_crossing_nearest_the_middle) {
    // v crosses 0 upward at t = 1, 4.2 and 8 and downward at 4.9 (rows every 0.1):
    // nearest to tm = 5 among the upward ones is 4.2 (not the first or the last), and
    // the downward one is 4.9; with tm = 6.5 the upward one nearest is 8.
    std::vector<double> t, v;
    auto f = [](double x) {
        if (x < 1) return -1.0;
        if (x < 4) return 1.0;
        if (x < 4.2) return -1.0 + (x - 4) * 5;  // up through 0 at 4.2
        if (x < 4.9) return 0.4;
        if (x < 6) return -0.5;  // down at 4.9
        if (x < 8) return -0.2;  // no crossing at 6: still below 0
        return 1.0;
    };
    for (int i = 0; i <= 100; ++i) {
        t.push_back(i * 0.1);
        v.push_back(f(i * 0.1 + 1e-9));
    }
    double tc = 0;
    CHECK(nearest_crossing(t, v, 0, 0, 10, true, 5, tc));
    CHECK_NEAR(tc, 4.2, 0.051);
    CHECK(nearest_crossing(t, v, 0, 0, 10, false, 5, tc));
    CHECK_NEAR(tc, 4.9, 0.1);
    CHECK(nearest_crossing(t, v, 0, 0, 10, true, 6.5, tc));
    CHECK_NEAR(tc, 8.0, 0.1);
    CHECK(nearest_crossing(t, v, 0, 0, 10, true, 1.5, tc));
    CHECK_NEAR(tc, 1.0, 0.1);
    // only the rows that start in [ta, tb) count
    CHECK(nearest_crossing(t, v, 0, 4.5, 10, true, 5, tc));
    CHECK_NEAR(tc, 8.0, 0.1);
    CHECK(!nearest_crossing(t, v, 0, 8.5, 10, true, 9, tc));
    // through the eye: the trapezoid eye's transitions sit at phase 0.3 of the slot, so
    // the folded eye is cut there (its first phase is 0.3 plus half a bin)
    const EyeBench& b = trapezoid_bench();
    const EyeResult r0 = measure_eye(b.t, b.v, b.sent, cfg());
    CHECK_NEAR(r0.folded.front().phase_ui, 0.30 + 0.5 / 128, 0.02);
}

TEST(eye_closed_by_isi_reports_negative_height) {
    const EyeBench b = make(closed);
    const EyeResult r = measure_eye(b.t, b.v, b.sent, cfg());
    CHECK_NEAR(r.height, -0.080, 0.0005);
    CHECK_NEAR(r.width_ui, 0.0, 1e-12);
    CHECK_EQ(r.latency, 2);
    CHECK_NEAR(r.phase_ui, 0.70, 0.01);
}

TEST(eye_circular_runs) {
    CHECK((longest_circular_run({true, true, false, true, true, true, false}) ==
           std::pair<std::size_t, std::size_t>{3, 3}));
    // wraps: indices 5, 6, 0, 1
    CHECK((longest_circular_run({true, true, false, false, true, true, true}) ==
           std::pair<std::size_t, std::size_t>{4, 5}));
    // the same runs in the other order: the run of 3 comes first
    CHECK((longest_circular_run({true, true, true, false, true, true, false}) ==
           std::pair<std::size_t, std::size_t>{0, 3}));
    CHECK((longest_circular_run({false, true, true, true, false, true, true, false, false}) ==
           std::pair<std::size_t, std::size_t>{1, 3}));
    CHECK((longest_circular_run({false, true, true, false, true, true, true, false, false}) ==
           std::pair<std::size_t, std::size_t>{4, 3}));
    CHECK((longest_circular_run({false, false}) == std::pair<std::size_t, std::size_t>{0, 0}));
    CHECK((longest_circular_run({true, true, true}) == std::pair<std::size_t, std::size_t>{0, 3}));
}

TEST(eye_errors_on_bad_input) {
    const EyeBench& b = trapezoid_bench();
    EyeConfig c = cfg();
    c.to = b.t.back() + UI;
    CHECK_THROWS(measure_eye(b.t, b.v, b.sent, c), "not inside the waveform");
    c = cfg();
    c.to = c.from + 0.5 * UI;
    CHECK_THROWS(measure_eye(b.t, b.v, b.sent, c), "no whole UI");
    std::vector<std::uint8_t> short_sent(b.sent.begin(), b.sent.begin() + 100);
    CHECK_THROWS(measure_eye(b.t, b.v, short_sent, cfg()), "too short");
    // too short for the window (slots up to 279) although latencies 10..20 still fit:
    // the true latency 5 would go untried, so it must be an error, not a closed eye
    std::vector<std::uint8_t> s270(b.sent.begin(), b.sent.begin() + 270);
    CHECK_THROWS(measure_eye(b.t, b.v, s270, cfg()), "too short");
    std::vector<std::uint8_t> s280(b.sent.begin(), b.sent.begin() + 280);
    CHECK_NEAR(measure_eye(b.t, b.v, s280, cfg()).height, 0.300, 0.0005);
    std::vector<std::uint8_t> s279(b.sent.begin(), b.sent.begin() + 279);
    CHECK_THROWS(measure_eye(b.t, b.v, s279, cfg()), "too short");
    std::vector<std::uint8_t> ones(300, 1);
    CHECK_THROWS(measure_eye(b.t, b.v, ones, cfg()), "no bit sent as 0");
    c = cfg();
    c.from = c.to;
    CHECK_THROWS(measure_eye(b.t, b.v, b.sent, c), "after --from");
}

namespace {
std::string eye_file() {
    static std::string path;
    if (path.empty()) {
        const EyeBench& b = trapezoid_bench();
        std::vector<double> p(b.v.size()), n(b.v.size());
        for (std::size_t i = 0; i < p.size(); ++i) {
            p[i] = 0.9 + b.v[i] / 2;
            n[i] = 0.9 - b.v[i] / 2;
        }
        path = meas_test::tmp_path("eye_bench.txt");
        meas_test::write_wave(path, {"time", "v(xlane.ctle_p)", "v(xlane.ctle_n)"}, {b.t, p, n});
        write_bits_file(meas_test::tmp_path("eye_sent.txt"), b.sent);
    }
    return path;
}
std::vector<std::string> eye_args(const std::string& p, const std::string& n) {
    return {"eye", "--wave", eye_file(), "--p", p, "--n", n, "--sent", meas_test::tmp_path("eye_sent.txt"),
            "--ui", "100p", "--t0", "37p", "--from", "2.037n", "--to", "28.037n"};
}
}  // namespace

TEST(cli_eye_prints_the_figures_and_csv) {
    std::vector<std::string> a = eye_args("xlane.ctle_p", "xlane.ctle_n");
    a.push_back("--csv");
    a.push_back(meas_test::tmp_path("eye.csv"));
    auto r = meas_test::run_cli(a);
    CHECK_EQ(r.code, 0);
    CHECK_EQ(r.lines(), std::size_t{5});
    CHECK_NEAR(r.fig("eye_height_mv"), 300, 0.5);
    CHECK_NEAR(r.fig("eye_width_ui"), 0.85, 0.01);
    CHECK_NEAR(r.fig("eye_phase_ui"), 0.80, 0.01);
    CHECK_EQ(r.fig("eye_latency_ui"), 5.0);
    CHECK(r.fig("eye_bits") >= 257 && r.fig("eye_bits") <= 260);
    const std::string csv = meas_test::read_text(meas_test::tmp_path("eye.csv"));
    std::size_t rows = 0;
    for (char ch : csv) rows += ch == '\n';
    CHECK_EQ(rows, std::size_t{129});
    CHECK(csv.rfind("phase_ui,min_ones_v,max_zeros_v\n", 0) == 0);
    // p and n swapped: the eye is closed
    r = meas_test::run_cli(eye_args("v(xlane.ctle_n)", "v(xlane.ctle_p)"));
    CHECK_EQ(r.code, 0);
    CHECK(r.fig("eye_height_mv") < -100);
}

TEST(cli_eye_exit_codes) {
    CHECK_EQ(meas_test::run_cli(eye_args("xlane.ctle_p", "xlane.nothing")).code, 2);
    CHECK_EQ(meas_test::run_cli(eye_args("xlane.ctle_p", "xlane.ctle_p")).code, 2);
    std::vector<std::string> a = eye_args("xlane.ctle_p", "xlane.ctle_n");
    a[2] = meas_test::env().cases + "/short_row.txt";
    auto r = meas_test::run_cli(a);
    CHECK_EQ(r.code, 2);
    CHECK_EQ(r.out, std::string());
    a = eye_args("xlane.ctle_p", "xlane.ctle_n");
    a[16] = "40n";  // --to beyond the waveform
    CHECK_EQ(meas_test::run_cli(a).code, 2);
    a = eye_args("xlane.ctle_p", "xlane.ctle_n");
    a[8] = meas_test::env().cases + "/sent_bad.txt";
    CHECK_EQ(meas_test::run_cli(a).code, 2);
}
