// Tests of the data clock's phase against the model's prediction (clockphase.hpp): a
// differential clock with known rising crossings, a parameter file with a known clk_t0_s and
// pi_delay_s, both signs of the error, a wrap-around, missing and garbled inputs.
#include <cmath>
#include <sstream>

#include "clockphase.hpp"
#include "harness.hpp"
#include "margin.hpp"
#include "signals.hpp"
#include "util.hpp"

using namespace obrix::meas;

namespace {

const double UI = 62.5e-12;
const double PER = 125e-12;
const double T0 = 0.2e-9;
const double DT = 0.25e-12;

// A clock of period PER, +-0.3 V, linear 20 ps edges, rising through 0 at T0 + ph + k PER
// (k = 0, 1, ...; -0.3 V before the first), falling through 0 half a period after each
// rising crossing's nominal time, over 0 .. 6 ns; `jitter` moves the rising crossings of
// even k by +jitter and of odd k by -jitter.
struct Clock {
    std::vector<double> t, v;
};
Clock make_clock(double ph, double jitter = 0) {
    Clock c;
    const std::size_t n = static_cast<std::size_t>(std::llround(6e-9 / DT)) + 1;
    c.t = meas_test::grid(0, DT, n);
    c.v.resize(n);
    const double edge = 20e-12;
    std::vector<double> tr, lv;  // transition times and the level after each
    for (int k = 0; T0 + ph + k * PER < 6.2e-9; ++k) {
        const double r = T0 + ph + k * PER;
        tr.push_back(r + (k % 2 == 0 ? jitter : -jitter));
        lv.push_back(0.3);
        tr.push_back(r + PER / 2);
        lv.push_back(-0.3);
    }
    for (std::size_t i = 0; i < n; ++i) {
        double y = -0.3;
        for (std::size_t k = 0; k < tr.size(); ++k) {
            const double before = k == 0 ? -0.3 : lv[k - 1];
            if (c.t[i] < tr[k] - edge / 2) break;
            if (c.t[i] < tr[k] + edge / 2) {
                y = before + (lv[k] - before) * (c.t[i] - (tr[k] - edge / 2)) / edge;
                break;
            }
            y = lv[k];
        }
        c.v[i] = y;
    }
    return c;
}

ClockPhaseConfig cfg(double clk_t0, double delay) {
    ClockPhaseConfig c;
    c.ui = UI;
    c.t0 = T0;
    c.from = 1e-9;
    c.to = 5.5e-9;
    c.clk_t0 = clk_t0;
    c.delay = delay;
    return c;
}

}  // namespace

TEST(clockphase_wrap_half) {
    CHECK_NEAR(wrap_half(0.3, 2.0), 0.3, 1e-12);
    CHECK_NEAR(wrap_half(1.2, 2.0), -0.8, 1e-12);
    CHECK_NEAR(wrap_half(-1.0, 2.0), -1.0, 1e-12);  // [-1, 1): -1 stays
    CHECK_NEAR(wrap_half(1.0, 2.0), -1.0, 1e-12);   // +1 wraps to -1
    CHECK_NEAR(wrap_half(-5.3, 2.0), 0.7, 1e-12);
}

TEST(clockphase_known_answer_and_both_signs) {
    // the lane's clock rises 10 ps after a multiple of PER from T0; the model predicts
    // clk_t0 + delay = 3 ps + 4 ps = 7 ps: the lane is 3 ps late, +0.048 UI
    const Clock c = make_clock(10e-12);
    const ClockPhaseResult r = measure_clock_phase(c.t, c.v, cfg(3e-12, 4e-12));
    CHECK_NEAR(r.error_ui, 3e-12 / UI, 1e-4);
    CHECK_NEAR(r.lane_ui, 10e-12 / UI, 1e-4);
    CHECK_NEAR(r.model_ui, 7e-12 / UI, 1e-9);
    CHECK(r.spread_ui < 1e-3);
    // crossings at T0 + 10 ps + k PER inside [1, 5.5] ns: k = 7..42
    CHECK_EQ(r.crossings, std::size_t{36});
    // the model 20 ps later than the lane: -0.32 UI (not +0.32: a swapped sign)
    const ClockPhaseResult q = measure_clock_phase(c.t, c.v, cfg(25e-12, 5e-12));
    CHECK_NEAR(q.error_ui, -20e-12 / UI, 1e-4);
    // the lane's clock 49.36 ps early (5.47 against 54.83 ps: the size of the error of the
    // old time base at code 51): -0.79 UI
    const Clock d = make_clock(5.47e-12);
    const ClockPhaseResult e = measure_clock_phase(d.t, d.v, cfg(50.33e-12, 4.5e-12));
    CHECK_NEAR(e.error_ui, (5.47e-12 - 54.83e-12) / UI, 1e-4);
}

TEST(clockphase_wraps_around_the_period) {
    // lane at 120 ps, model at 5 ps + 125 ps (a delay unwrapped past the period) = 130 ps:
    // the lane is 10 ps early, -0.16 UI, not +1.84 or -2.16
    const Clock c = make_clock(120e-12);
    const ClockPhaseResult r = measure_clock_phase(c.t, c.v, cfg(5e-12, 125e-12));
    CHECK_NEAR(r.error_ui, -10e-12 / UI, 1e-4);
    CHECK_NEAR(r.model_ui, 5e-12 / UI, 1e-9);
    CHECK_NEAR(r.lane_ui, 120e-12 / UI, 1e-4);
    // lane at 2 ps, model at 118 ps: the lane is 9 ps late across the period's end, +0.144 UI
    const Clock d = make_clock(2e-12);
    const ClockPhaseResult s = measure_clock_phase(d.t, d.v, cfg(-7e-12, 125e-12));
    CHECK_NEAR(s.error_ui, 9e-12 / UI, 1e-4);
    CHECK_NEAR(s.lane_ui, 2e-12 / UI, 1e-4);
    // crossings that straddle the wrap (errors of -1 + e and 1 - e UI) average to -1 UI, not 0
    const Clock j = make_clock(0, 2e-12);  // crossings 2 ps late and 2 ps early in turn
    const ClockPhaseResult w = measure_clock_phase(j.t, j.v, cfg(62.5e-12, 0));
    CHECK(std::fabs(std::fabs(w.error_ui) - 1.0) < 1e-3);
    CHECK_NEAR(w.spread_ui, 4e-12 / UI, 1e-3);
}

TEST(clockphase_errors) {
    const Clock c = make_clock(10e-12);
    std::vector<double> flat(c.t.size(), 0.3);
    CHECK_THROWS(measure_clock_phase(c.t, flat, cfg(0, 0)), "no rising crossing");
    ClockPhaseConfig w = cfg(0, 0);
    w.to = 7e-9;
    CHECK_THROWS(measure_clock_phase(c.t, c.v, w), "not inside");
    w = cfg(0, 0);
    w.from = w.to;
    CHECK_THROWS(measure_clock_phase(c.t, c.v, w), "empty");
    // a clock whose crossings spread over half a UI or more: no single phase (20 ps each
    // way, 0.64 UI); 15 ps each way (0.48 UI) still passes
    const Clock j = make_clock(10e-12, 20e-12);
    CHECK_THROWS(measure_clock_phase(j.t, j.v, cfg(0, 0)), "spread");
    const Clock k = make_clock(10e-12, 15e-12);
    CHECK_NEAR(measure_clock_phase(k.t, k.v, cfg(0, 0)).spread_ui, 30e-12 / UI, 1e-3);
}

namespace {
std::string params_text(const std::string& t0_line, int ndelays) {
    std::ostringstream os;
    os.precision(12);
    os << "# Obrix model parameters (test)\nformat = 1\nui_s = 62.5e-12\n" << t0_line << "\n";
    os << "pi_delay_s =";
    for (int c = 0; c < ndelays; ++c) os << ' ' << (20e-12 + c * 125e-12 / 64);
    os << "\noffset_mv_de = 1 2 3  # a comment\n\n";
    return os.str();
}
}  // namespace

TEST(clockphase_params_file) {
    const auto p = parse_params(params_text("clk_t0_s = 3e-12", 64), "p");
    double a = 0, d = 0;
    prediction_from_params(p, 51, "p", a, d);
    CHECK_NEAR(a, 3e-12, 1e-24);
    CHECK_NEAR(d, 20e-12 + 51 * 125e-12 / 64, 1e-22);
    prediction_from_params(p, 0, "p", a, d);
    CHECK_NEAR(d, 20e-12, 1e-22);
    CHECK_THROWS(prediction_from_params(p, 64, "p", a, d), "outside 0..63");
    CHECK_THROWS(prediction_from_params(p, -1, "p", a, d), "outside 0..63");
    const auto p63 = parse_params(params_text("clk_t0_s = 3e-12", 63), "p");
    CHECK_THROWS(prediction_from_params(p63, 5, "p", a, d), "not 64");
    const auto nt0 = parse_params(params_text("", 64), "p");
    CHECK_THROWS(prediction_from_params(nt0, 5, "p", a, d), "no clk_t0_s");
    const auto two = parse_params(params_text("clk_t0_s = 3e-12 4e-12", 64), "p");
    CHECK_THROWS(prediction_from_params(two, 5, "p", a, d), "not 1");
    CHECK_THROWS(parse_params(params_text("clk_t0_s = 3e-12x", 64), "p"), "not a number");
    CHECK_THROWS(parse_params(params_text("clk_t0_s = nan", 64), "p"), "not a number");
    CHECK_THROWS(parse_params(params_text("clk_t0_s 3e-12", 64), "p"), "no ' = '");
    CHECK_THROWS(parse_params(params_text("clk_t0_s =", 64), "p"), "no value");
    CHECK_THROWS(parse_params(params_text("clk_t0_s = 1\nclk_t0_s = 2", 64), "p"), "twice");
    CHECK_THROWS(parse_params(params_text("clk-t0 = 1", 64), "p"), "not a field name");
    CHECK_THROWS(parse_params("# nothing\n", "p"), "empty");
}

namespace {
std::string clock_file() {
    static std::string path;
    if (path.empty()) {
        const Clock c = make_clock(10e-12);
        std::vector<double> p(c.v.size()), n(c.v.size());
        for (std::size_t i = 0; i < p.size(); ++i) {
            p[i] = 2.2 + c.v[i] / 2;
            n[i] = 2.2 - c.v[i] / 2;
        }
        path = meas_test::tmp_path("clockphase.txt");
        meas_test::write_wave(path, {"time", "v(xlane.ckd_p)", "v(xlane.ckd_n)", "ckd"}, {c.t, p, n, c.v});
        meas_test::write_text(meas_test::tmp_path("cp.params"), params_text("clk_t0_s = 3e-12", 64));
        meas_test::write_text(meas_test::tmp_path("cp_bad.params"), params_text("clk_t0_s = 3e-1 2", 64));
        meas_test::write_text(meas_test::tmp_path("cp_short.params"), params_text("clk_t0_s = 3e-12", 40));
    }
    return path;
}
// the model at 3 ps + pi_delay_s[code]; code 0 gives 23 ps
std::vector<std::string> cp_args(const std::string& code, const std::string& params = "cp.params") {
    return {"clockphase", "--wave", clock_file(), "--clock", "ckd", "--ui", "62.5p", "--t0", "0.2n",
            "--from", "1n", "--to", "5.5n", "--params", meas_test::tmp_path(params), "--code", code};
}
}  // namespace

TEST(cli_clockphase_prints_the_figures) {
    auto r = meas_test::run_cli(cp_args("0"));
    CHECK_EQ(r.code, 0);
    CHECK_NEAR(r.fig("clock_phase_error_ui"), (10e-12 - 23e-12) / UI, 1e-4);
    CHECK_NEAR(r.fig("clock_phase_lane_ui"), 10e-12 / UI, 1e-4);
    CHECK_NEAR(r.fig("clock_phase_model_ui"), 23e-12 / UI, 1e-6);
    CHECK_EQ(r.fig("clock_phase_crossings"), 36.0);
    CHECK_EQ(r.lines(), std::size_t{5});
    // code 60: 3 + 20 + 60 x 1.953125 = 140.1875 ps, 15.1875 ps into the next period: the
    // lane's 10 ps is 5.1875 ps early
    r = meas_test::run_cli(cp_args("60"));
    CHECK_EQ(r.code, 0);
    CHECK_NEAR(r.fig("clock_phase_error_ui"), -5.1875e-12 / UI, 1e-4);
    // a differential pair given as its p side alone is another clock (2.2 V +- 0.15, never
    // crossing 0): an error, not a figure
    std::vector<std::string> a = cp_args("0");
    a[4] = "xlane.ckd_p";
    r = meas_test::run_cli(a);
    CHECK_EQ(r.code, 2);
    a.push_back("--threshold");
    a.push_back("2.2");
    r = meas_test::run_cli(a);
    CHECK_EQ(r.code, 0);
    CHECK_NEAR(r.fig("clock_phase_error_ui"), (10e-12 - 23e-12) / UI, 1e-4);
}

TEST(cli_clockphase_exit_codes) {
    auto check2 = [](const std::vector<std::string>& args) {
        const auto r = meas_test::run_cli(args);
        CHECK_EQ(r.code, 2);
        CHECK_EQ(r.out, std::string());
        CHECK(!r.err.empty());
    };
    check2(cp_args("64"));                           // code outside 0..63
    check2(cp_args("x"));                            // garbled code
    check2(cp_args("3", "cp_bad.params"));           // garbled parameter file
    check2(cp_args("3", "cp_short.params"));         // 40 delays, not 64
    check2(cp_args("3", "none.params"));             // missing parameter file
    std::vector<std::string> a = cp_args("3");
    a[4] = "ckx";                                    // missing column
    check2(a);
    a = cp_args("3");
    a[2] = meas_test::env().cases + "/truncated_field.txt";
    check2(a);
    a = cp_args("3");
    a[2] = meas_test::tmp_path("no_such_wave.txt");
    check2(a);
    a = cp_args("3");
    a.resize(a.size() - 2);                          // no --code
    check2(a);
}

TEST(cli_margin_error) {
    auto r = meas_test::run_cli({"margin-error", "--model-mv", "197.4", "--lane-mv", "114.0"});
    CHECK_EQ(r.code, 0);
    CHECK_NEAR(r.fig("margin_error_pct"), 100 * 83.4 / 114.0, 1e-5);
    CHECK_EQ(r.lines(), std::size_t{1});
    // the model below the lane: the same share, not negative
    r = meas_test::run_cli({"margin-error", "--model-mv", "100", "--lane-mv", "125"});
    CHECK_NEAR(r.fig("margin_error_pct"), 20, 1e-6);
    // swapped: the share of the lane's margin, not the model's (25 %, not 20 %)
    r = meas_test::run_cli({"margin-error", "--model-mv", "125", "--lane-mv", "100"});
    CHECK_NEAR(r.fig("margin_error_pct"), 25, 1e-6);
    auto check2 = [](const std::vector<std::string>& args) {
        const auto q = meas_test::run_cli(args);
        CHECK_EQ(q.code, 2);
        CHECK_EQ(q.out, std::string());
        CHECK(!q.err.empty());
    };
    check2({"margin-error", "--model-mv", "197.4", "--lane-mv", "0"});      // at 0: no figure
    check2({"margin-error", "--model-mv", "197.4", "--lane-mv", "-12.5"});  // below 0
    check2({"margin-error", "--model-mv", "197.4"});                         // missing lane
    check2({"margin-error", "--lane-mv", "114"});                            // missing model
    check2({"margin-error", "--model-mv", "1..2", "--lane-mv", "114"});      // garbled
    check2({"margin-error", "--model-mv", "nan", "--lane-mv", "114"});
    CHECK_THROWS(margin_error_pct(10, 0), "at or below 0");
    CHECK_NEAR(margin_error_pct(90, 100), 10, 1e-12);
    CHECK_NEAR(margin_error_pct(110, 100), 10, 1e-12);
}
