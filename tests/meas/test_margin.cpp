// Tests of the sampling margin: a data signal whose level at each sampling instant is
// known, a differential clock with known crossings, known sampler offsets.
#include <cmath>

#include "harness.hpp"
#include "margin.hpp"
#include "prbs.hpp"
#include "signals.hpp"
#include "util.hpp"

using namespace obrix::meas;
using meas_test::nrz;

namespace {

const double UI = 100e-12;
const double DT = 1e-12;
const double T0 = 37e-12;

// u = (t - T0)/UI, 0 .. 310 UI, 300 bits of PRBS7 from seed 0x7f.
//   v = s_n * a_n on slot n + 3 (latency 3), 0.1 UI edges at the slot boundaries; a_n =
//       0.2 V except two planted bits (small_rise on bit RB, small_fall on bit FB).
//   clk = +-0.3 V, 0.2 UI edges, rising through 0 at u = 2j + 0.5 (the middle of slot 2j,
//       bit 2j - 3: odd bits) and falling at u = 2j + 1.5 (bit 2j - 2: even bits).
// So the even sampler (rising crossings) decides the odd bits, the odd sampler the even
// ones, each at the flat middle of its bit: its margin there is a_n + s_n * offset.
const long RB = 101;  // decided at a rising crossing (u = 104.5)
const long FB = 150;  // decided at a falling crossing (u = 153.5)

struct MarginBench {
    std::vector<double> t, v, clk;
    std::vector<std::uint8_t> sent;
};

MarginBench make(double small_rise, double small_fall, double clock_shift_ui = 0) {
    MarginBench b;
    b.sent = prbs_bits(7, 0x7f, 300);
    std::vector<double> lv, ck;
    for (long n = 0; n < 300; ++n) {
        double a = 0.2;
        if (n == RB) a = small_rise;
        if (n == FB) a = small_fall;
        lv.push_back(b.sent[static_cast<std::size_t>(n)] ? a : -a);
    }
    for (long h = 0; h < 320; ++h) ck.push_back(h % 2 == 0 ? 0.3 : -0.3);
    const std::size_t n = static_cast<std::size_t>(std::llround((T0 + 310 * UI) / DT)) + 1;
    b.t = meas_test::grid(0, DT, n);
    b.v.resize(n);
    b.clk.resize(n);
    for (std::size_t i = 0; i < n; ++i) {
        const double u = (b.t[i] - T0) / UI;
        b.v[i] = nrz(u, lv, 3.0, 1.0, 0.1);
        b.clk[i] = nrz(u, ck, 0.5 + clock_shift_ui, 1.0, 0.2);
    }
    return b;
}

MarginConfig cfg(double even_mv, double odd_mv) {
    MarginConfig c;
    c.ui = UI;
    c.t0 = T0;
    c.from = T0 + 20 * UI;
    c.to = T0 + 280 * UI;
    c.even_offset = even_mv * 1e-3;
    c.odd_offset = odd_mv * 1e-3;
    return c;
}

double sgn(std::uint8_t b) { return b ? 1.0 : -1.0; }

}  // namespace

TEST(margin_known_levels_and_offsets) {
    const MarginBench b = make(0.05, 0.08);
    const MarginResult r = measure_margin(b.t, b.v, b.clk, b.sent, cfg(5, -3));
    CHECK_EQ(r.latency, 3);
    const double even = 0.05 + sgn(b.sent[RB]) * 0.005;
    const double odd = 0.08 + sgn(b.sent[FB]) * -0.003;
    CHECK_NEAR(r.even.margin, even, 1e-9);
    CHECK_NEAR(r.odd.margin, odd, 1e-9);
    CHECK_NEAR(r.margin, std::min(even, odd), 1e-9);
    CHECK_EQ(r.even.worst_bit, static_cast<long long>(RB));
    CHECK_EQ(r.odd.worst_bit, static_cast<long long>(FB));
    CHECK_NEAR(r.even.worst_time, T0 + (RB + 3 + 0.5) * UI, 1e-15);
    // decisions: rising crossings at u = 2j + 0.5 in [20, 280]: j = 10..139; falling
    // at 2j + 1.5: j = 10..139
    CHECK_EQ(r.even.decisions, std::size_t{130});
    CHECK_EQ(r.odd.decisions, std::size_t{130});
    // without offsets: the planted levels themselves
    const MarginResult z = measure_margin(b.t, b.v, b.clk, b.sent, cfg(0, 0));
    CHECK_NEAR(z.even.margin, 0.05, 1e-9);
    CHECK_NEAR(z.odd.margin, 0.08, 1e-9);
    CHECK_NEAR(z.margin, 0.05, 1e-9);
}

TEST(margin_sampling_offset_from_the_eyes_best_phase) {
    // the clock on the bits' centres: no offset; moved 0.2 UI later and 0.3 UI earlier (the
    // data stay flat there, so the margins do not move): +0.2 and -0.3 UI
    const MarginBench a = make(0.05, 0.08);
    const MarginResult ra = measure_margin(a.t, a.v, a.clk, a.sent, cfg(0, 0));
    CHECK_NEAR(ra.phase_ui, 0.5, 0.01);
    CHECK_NEAR(ra.offset_ui, 0, 0.01);
    const MarginBench b = make(0.05, 0.08, 0.2);
    const MarginResult rb = measure_margin(b.t, b.v, b.clk, b.sent, cfg(0, 0));
    CHECK_NEAR(rb.offset_ui, 0.2, 0.01);
    CHECK_NEAR(rb.even.offset_ui, 0.2, 0.01);
    CHECK_NEAR(rb.odd.offset_ui, 0.2, 0.01);
    CHECK_NEAR(rb.margin, 0.05, 1e-9);
    const MarginBench c = make(0.05, 0.08, -0.3);
    const MarginResult rc = measure_margin(c.t, c.v, c.clk, c.sent, cfg(0, 0));
    CHECK_NEAR(rc.offset_ui, -0.3, 0.01);
    CHECK_NEAR(rc.margin, 0.05, 1e-9);
    // both samplers' mean, each sampler its own: the rising crossings alone moved 0.2 UI
    // later (the lower of the two clocks: a duty-cycle error) give the even sampler +0.2,
    // the odd one 0
    MarginBench d = make(0.05, 0.08);
    const MarginBench e = make(0.05, 0.08, 0.2);
    for (std::size_t i = 0; i < d.clk.size(); ++i) d.clk[i] = std::min(d.clk[i], e.clk[i]);
    const MarginResult rd = measure_margin(d.t, d.v, d.clk, d.sent, cfg(0, 0));
    CHECK_NEAR(rd.even.offset_ui, 0.2, 0.01);
    CHECK_NEAR(rd.odd.offset_ui, 0, 0.01);
    CHECK_NEAR(rd.offset_ui, 0.1, 0.01);
}

TEST(margin_picks_the_smaller_sampler_in_both_orders) {
    const MarginBench a = make(0.05, 0.12);
    const MarginResult ra = measure_margin(a.t, a.v, a.clk, a.sent, cfg(0, 0));
    CHECK_NEAR(ra.margin, 0.05, 1e-9);
    CHECK_NEAR(ra.odd.margin, 0.12, 1e-9);
    const MarginBench b = make(0.12, 0.05);
    const MarginResult rb = measure_margin(b.t, b.v, b.clk, b.sent, cfg(0, 0));
    CHECK_NEAR(rb.margin, 0.05, 1e-9);
    CHECK_NEAR(rb.even.margin, 0.12, 1e-9);
    CHECK_NEAR(rb.odd.margin, 0.05, 1e-9);
    // an offset larger than the level turns that decision wrong: a negative margin
    const double off = -sgn(b.sent[FB]) * 70;  // mV against the sent bit's sign
    const MarginResult rc = measure_margin(b.t, b.v, b.clk, b.sent, cfg(0, off));
    CHECK_NEAR(rc.odd.margin, 0.05 - 0.07, 1e-9);
    CHECK(rc.margin < 0);
}

TEST(margin_swapped_sign_is_negative) {
    MarginBench b = make(0.05, 0.08);
    for (double& x : b.v) x = -x;
    const MarginResult r = measure_margin(b.t, b.v, b.clk, b.sent, cfg(0, 0));
    CHECK(r.margin < -0.04);
    CHECK(r.even.margin < 0);
    CHECK(r.odd.margin < 0);
    // the clock inverted swaps the samplers: the even one now decides the even bits
    MarginBench c = make(0.05, 0.08);
    for (double& x : c.clk) x = -x;
    const MarginResult q = measure_margin(c.t, c.v, c.clk, c.sent, cfg(0, 0));
    CHECK_NEAR(q.even.margin, 0.08, 1e-9);
    CHECK_NEAR(q.odd.margin, 0.05, 1e-9);
}

TEST(margin_errors_on_bad_input) {
    const MarginBench b = make(0.05, 0.08);
    MarginConfig c = cfg(0, 0);
    c.to = b.t.back() + UI;
    CHECK_THROWS(measure_margin(b.t, b.v, b.clk, b.sent, c), "not inside");
    std::vector<std::uint8_t> s200(b.sent.begin(), b.sent.begin() + 200);
    CHECK_THROWS(measure_margin(b.t, b.v, b.clk, s200, cfg(0, 0)), "too short");
    std::vector<double> flat(b.t.size(), 0.3);
    CHECK_THROWS(measure_margin(b.t, b.v, flat, b.sent, cfg(0, 0)), "no rising crossing");
    // a clock that rises once and never falls in the window
    std::vector<double> step(b.t.size());
    for (std::size_t i = 0; i < step.size(); ++i) step[i] = b.t[i] < T0 + 100 * UI ? -0.3 : 0.3;
    CHECK_THROWS(measure_margin(b.t, b.v, step, b.sent, cfg(0, 0)), "no falling crossing");
}

namespace {
std::string margin_file() {
    static std::string path;
    if (path.empty()) {
        const MarginBench b = make(0.05, 0.08);
        std::vector<double> p(b.v.size()), n(b.v.size());
        for (std::size_t i = 0; i < p.size(); ++i) {
            p[i] = 0.9 + b.v[i] / 2;
            n[i] = 0.9 - b.v[i] / 2;
        }
        path = meas_test::tmp_path("margin.txt");
        meas_test::write_wave(path, {"time", "v(xlane.ctl_p)", "v(xlane.ctl_n)", "v(xlane.ckd_p)-v(xlane.ckd_n)"},
                              {b.t, p, n, b.clk});
        write_bits_file(meas_test::tmp_path("margin_sent.txt"), b.sent);
    }
    return path;
}
std::vector<std::string> margin_args(const std::string& p, const std::string& n, const std::string& ck) {
    return {"margin", "--wave", margin_file(), "--p", p, "--n", n, "--sent",
            meas_test::tmp_path("margin_sent.txt"), "--ui", "100p", "--t0", "37p", "--from", "2.037n",
            "--to", "28.037n", "--clock", ck, "--even-offset-mv", "5", "--odd-offset-mv", "-3"};
}
}  // namespace

TEST(cli_margin_prints_the_figures) {
    const MarginBench b = make(0.05, 0.08);
    auto r = meas_test::run_cli(margin_args("xlane.ctl_p", "xlane.ctl_n", "v(xlane.ckd_p)-v(xlane.ckd_n)"));
    CHECK_EQ(r.code, 0);
    const double even = 50 + sgn(b.sent[RB]) * 5, odd = 80 - sgn(b.sent[FB]) * 3;
    CHECK_NEAR(r.fig("margin_even_mv"), even, 1e-5);
    CHECK_NEAR(r.fig("margin_odd_mv"), odd, 1e-5);
    CHECK_NEAR(r.fig("margin_mv"), std::min(even, odd), 1e-5);
    CHECK_EQ(r.fig("margin_decisions_even"), 130.0);
    CHECK_EQ(r.fig("margin_latency_ui"), 3.0);
    CHECK_NEAR(r.fig("margin_sample_offset_ui"), 0, 0.01);
    CHECK(!std::isnan(r.fig("margin_sample_offset_even_ui")));
    CHECK(!std::isnan(r.fig("margin_sample_offset_odd_ui")));
    // p and n swapped: negative
    r = meas_test::run_cli(margin_args("xlane.ctl_n", "xlane.ctl_p", "v(xlane.ckd_p)-v(xlane.ckd_n)"));
    CHECK_EQ(r.code, 0);
    CHECK(r.fig("margin_mv") < -40);
    // the offsets are in mV: 5 mV shifts the even figure by 5, not by 5000 or 0.005
    std::vector<std::string> a = margin_args("xlane.ctl_p", "xlane.ctl_n", "v(xlane.ckd_p)-v(xlane.ckd_n)");
    a[20] = "0";
    r = meas_test::run_cli(a);
    CHECK_NEAR(r.fig("margin_even_mv"), 50, 1e-5);
}

TEST(cli_margin_exit_codes) {
    auto check2 = [](const std::vector<std::string>& args) {
        const auto r = meas_test::run_cli(args);
        CHECK_EQ(r.code, 2);
        CHECK_EQ(r.out, std::string());
        CHECK(!r.err.empty());
    };
    const std::string ck = "v(xlane.ckd_p)-v(xlane.ckd_n)";
    check2(margin_args("xlane.ctl_p", "xlane.ctl_n", "xlane.ckd"));     // missing clock column
    check2(margin_args("xlane.ctl_p", "xlane.ctl_p", ck));              // p = n
    check2(margin_args("xlane.ctl_p", "xlane.ctl_n", "xlane.ctl_p"));   // clock = p
    std::vector<std::string> a = margin_args("xlane.ctl_p", "xlane.ctl_n", ck);
    a[2] = meas_test::env().cases + "/truncated_field.txt";
    check2(a);
    a = margin_args("xlane.ctl_p", "xlane.ctl_n", ck);
    a[8] = meas_test::env().cases + "/sent_bad.txt";
    check2(a);
    a = margin_args("xlane.ctl_p", "xlane.ctl_n", ck);
    a[20] = "5mv";  // not a number (mV is implied)
    check2(a);
    a = margin_args("xlane.ctl_p", "xlane.ctl_n", ck);
    a.resize(a.size() - 2);  // no --odd-offset-mv
    check2(a);
}
