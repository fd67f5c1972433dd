// Tests of obrix-model: the front end and the error-rate estimate on signals with a known
// answer, the worst-of-two picks in both orders, the calibration against known offsets,
// the loop latency, the two-part sum of a long pulse against the direct one, the locked
// loop's dither at the reset gains, and the parameter reader on bad files (through the
// command line).
//
//   obrix-model-tests --tool BUILD/bin/obrix-model --cases tests/cases/model --work DIR
//
// Last line: "N passed, N failed"; exit 1 on any failure.
#include <sys/stat.h>
#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "estimate.hpp"
#include "frontend.hpp"
#include "lane.hpp"
#include "params.hpp"
#include "prbs.hpp"
#include "session.hpp"

using namespace obrix::model;

namespace {

int g_pass = 0, g_fail = 0;
std::string g_tool, g_cases, g_work;

void check(bool ok, const std::string& what) {
    if (ok) ++g_pass;
    else {
        ++g_fail;
        std::cout << "FAIL: " << what << "\n";
    }
}
void near(double got, double want, double tol, const std::string& what) {
    const bool ok = std::fabs(got - want) <= tol;
    if (!ok) std::cout << "  got " << got << ", want " << want << " +- " << tol << "\n";
    check(ok, what);
}

constexpr double kUI = 62.5e-12;
constexpr double kA = 0.2;  // lossless pulse height, V

// A lossless channel: every boost's pulse response a 1-UI rectangle of height kA, sampled
// at (i - 1/2) dt so that linear interpolation gives exactly kA between equal bits and a
// straight crossing of 1 dt between unequal ones. Identity compression, ideal interpolator
// from 0, offset(c) = 1.5 mV (c - 32) (zero at code 32), no noise, no jitter.
Params lossless() {
    Params p;
    p.source = "lossless";
    p.ui_s = kUI;
    p.pulse_dt_s = kUI / 8;
    p.pulse_t0_s = -kUI / 16;
    for (int b = 0; b < kBoosts; ++b) {
        p.pulse[b].assign(32, 0.0);
        for (int i = 1; i <= 8; ++i) p.pulse[b][i] = kA;
    }
    p.sat_lin_v = {-2, 0, 2};
    p.sat_out_v = {-2, 0, 2};
    for (int c = 0; c < kCodes; ++c) p.pi_delay_s[c] = c * kUI / 32;
    p.clk_t0_s = 0;
    for (int s = 0; s < kSamplers; ++s)
        for (int c = 0; c < kCodes; ++c) p.offset_mv[s][c] = 1.5 * (c - 32);
    p.noise_mv_rms = 0;
    p.rj_clk_s_rms = 0;
    p.rj_tx_s_rms = 0;
    p.latency_ui = 50;
    return p;
}

std::string join(const std::vector<double>& v) {
    std::ostringstream os;
    os.precision(17);
    for (std::size_t i = 0; i < v.size(); ++i) os << (i ? " " : "") << v[i];
    return os.str();
}

std::string to_text(const Params& p) {
    std::ostringstream os;
    os.precision(17);
    os << "# test parameter file\nformat = 1\nui_s = " << p.ui_s << "\npulse_dt_s = " << p.pulse_dt_s
       << "\npulse_t0_s = " << p.pulse_t0_s << "\nfe_delay_s = " << p.fe_delay_s << "\n";
    for (int b = 0; b < kBoosts; ++b) os << "pulse_b" << b << " = " << join(p.pulse[b]) << "\n";
    os << "sat_lin_v = " << join(p.sat_lin_v) << "\nsat_out_v = " << join(p.sat_out_v) << "\n";
    os << "pi_delay_s = " << join(std::vector<double>(p.pi_delay_s.begin(), p.pi_delay_s.end())) << "\n";
    os << "clk_t0_s = " << p.clk_t0_s << "\n";
    for (int s = 0; s < kSamplers; ++s)
        os << "offset_mv_" << kSamplerNames[s] << " = "
           << join(std::vector<double>(p.offset_mv[s].begin(), p.offset_mv[s].end())) << "\n";
    os << "noise_mv_rms = " << p.noise_mv_rms << "\nrj_clk_s_rms = " << p.rj_clk_s_rms
       << "\nrj_tx_s_rms = " << p.rj_tx_s_rms << "\nlatency_ui = " << p.latency_ui << "\n";
    return os.str();
}

void write_file(const std::string& path, const std::string& text) {
    std::ofstream f(path);
    f << text;
}
std::string read_all(const std::string& path) {
    std::ifstream f(path);
    std::ostringstream ss;
    ss << f.rdbuf();
    return ss.str();
}

struct CliResult {
    int rc;
    std::string out, err;
};
CliResult cli(const std::string& args) {
    const std::string o = g_work + "/cli.out", e = g_work + "/cli.err";
    const std::string cmd = g_tool + " " + args + " >" + o + " 2>" + e;
    const int st = std::system(cmd.c_str());
    CliResult r;
    r.rc = WIFEXITED(st) ? WEXITSTATUS(st) : 255;
    r.out = read_all(o);
    r.err = read_all(e);
    return r;
}
std::map<std::string, double> figures(const std::string& out) {
    std::map<std::string, double> m;
    std::istringstream in(out);
    std::string line;
    while (std::getline(in, line)) {
        const auto eq = line.find(" = ");
        if (eq == std::string::npos || line.rfind("note:", 0) == 0) continue;
        m[line.substr(0, eq)] = std::atof(line.c_str() + eq + 3);
    }
    return m;
}

// ---------------------------------------------------------------- estimate and picks
void test_estimate() {
    near(q_tail(0), 0.5, 1e-15, "Q(0) = 1/2");
    near(q_tail(7.034484), 1e-12, 1e-14, "Q(7.0345) = 1e-12");
    near(q_tail(-2) + q_tail(2), 1.0, 1e-15, "Q(-x) = 1 - Q(x)");
    check(error_probability(1e-3, 0) == 0 && error_probability(-1e-3, 0) == 1 &&
              error_probability(0, 0) == 0.5,
          "error probability without noise: 0 above, 1 below, 1/2 on the threshold");
    near(error_probability(0.004, 0.001), q_tail(4), 1e-20, "error probability is Q(d/sigma)");
    check(worst_of(1, 2) == 1 && worst_of(2, 1) == 1, "worst_of picks the smaller in both orders");
    check(worst_of(-3, 2) == -3 && worst_of(2, -3) == -3, "worst_of with a negative, both orders");
    check(std::isnan(worst_of(NAN, 1)) && std::isnan(worst_of(1, NAN)), "worst_of keeps a NaN");
    BerAccumulator b;
    b.add(1e-10);
    b.add(3e-10);
    near(b.ber(), 2e-10, 1e-25, "estimate is the mean of the probabilities");
    BerAccumulator z;
    z.add(0);
    check(z.log10_ber() == -300, "estimate 0 reads as log10 -300");

    std::vector<int> off = {-3, -2, -1, 0, 1, 2, 3};
    check(passing_span_codes(off, {false, true, true, true, true, false, false}) == 3,
          "span of the passing run around 0: -2..1 is 3 codes");
    check(passing_span_codes(off, {true, true, false, true, true, true, true}) == 3,
          "span: a run cut at the end of the scan, and a passing island apart");
    check(passing_span_codes(off, {true, true, true, false, true, true, true}) == -1,
          "span: offset 0 failing gives -1");
    check(passing_span_codes({1, 2}, {true, true}) == -1, "span: 0 not scanned gives -1");

    // Bisection: a known threshold is found from below within hi / 2^steps.
    for (double thr : {0.3, 2.71}) {
        const Bisection r = bisect_largest([thr](double a) { return a <= thr; }, 8.0, 10);
        check(r.value <= thr && r.value > thr - 8.0 / 1024 && !r.hit_top,
              "bisection finds threshold " + std::to_string(thr) + " (got " +
                  std::to_string(r.value) + ")");
    }
    check(bisect_largest([](double) { return false; }, 8.0, 10).value == 0,
          "bisection: failing at 0 gives 0");
    const Bisection top = bisect_largest([](double) { return true; }, 8.0, 10);
    check(top.value == 8.0 && top.hit_top, "bisection: passing at the top gives the top, flagged");
}

// ---------------------------------------------------------------- front end
void test_front_end() {
    Params p = lossless();
    p.sat_lin_v = {-1, 0, 1};
    p.sat_out_v = {-0.5, 0, 0.25};
    FrontEnd fe(p);
    near(fe.sat(0.5), 0.125, 1e-15, "compression: linear between points");
    near(fe.sat(-0.5), -0.25, 1e-15, "compression: linear between points (negative)");
    near(fe.sat(2.0), 0.5, 1e-15, "compression: extended with the upper end slope");
    near(fe.sat(-2.0), -1.0, 1e-15, "compression: extended with the lower end slope");

    Params pu = lossless();
    pu.sat_lin_v = {-1, 0, 0.5, 2};  // uneven spacing: the search path
    pu.sat_out_v = {-0.5, 0, 0.2, 0.5};
    FrontEnd fu(pu);
    near(fu.sat(0.25), 0.1, 1e-15, "compression, uneven points: inside a short segment");
    near(fu.sat(1.25), 0.35, 1e-15, "compression, uneven points: inside a long segment");
    near(fu.sat(3.0), 0.7, 1e-15, "compression, uneven points: past the end");
    near(fu.sat(0.5), 0.2, 1e-15, "compression, uneven points: on a point");
    near(fe.sat(0.0), 0.0, 1e-15, "compression, even points: on the middle point");

    const Params q = lossless();
    FrontEnd f(q);
    near(f.cursor_s(), kUI / 2, 1e-18, "cursor of the rectangle is mid-bit");
    TxConfig c;
    c.random_jitter = false;
    Transmitter tx(q, c, 1);
    const auto ref = obrix::meas::prbs_bits(7, 1, 400);
    bool all = true, dips = true;
    for (int k = 10; k < 300; ++k) {
        const double v = f.v(tx, k * kUI + kUI / 2, false);
        all = all && std::fabs(v - (ref[k] ? kA : -kA)) < 1e-12;
        // at the boundary: 0 between unequal bits, kA between equal ones
        const double vb = f.v(tx, k * kUI, false);
        const double want = ref[k] == ref[k - 1] ? (ref[k] ? kA : -kA) : 0.0;
        dips = dips && std::fabs(vb - want) < 1e-12;
    }
    check(all, "lossless: mid-bit sample is +-A with the sign of the bit sent (tools/meas PRBS7)");
    check(dips, "lossless: at a bit boundary 0 between unequal bits, +-A between equal ones");

    // The large-signal delay moves the whole waveform later by fe_delay_s, cursor included:
    // with a quarter-UI delay the boundary (0 between unequal bits) is a quarter UI later, and
    // the sample a quarter UI before it is still the previous bit's +-A.
    Params qd = lossless();
    qd.fe_delay_s = kUI / 4;
    FrontEnd fd(qd);
    near(fd.cursor_s(), kUI / 2 + kUI / 4, 1e-18, "fe_delay_s: the cursor moves later by the delay");
    Transmitter txd(qd, c, 1);
    bool later = true, before = true;
    for (int k = 10; k < 300; ++k) {
        const double vb = fd.v(txd, k * kUI + kUI / 4, false);
        const double want = ref[k] == ref[k - 1] ? (ref[k] ? kA : -kA) : 0.0;
        later = later && std::fabs(vb - want) < 1e-12;
        const double va = fd.v(txd, k * kUI + kUI / 8, false);  // inside the previous bit still
        before = before && std::fabs(va - (ref[k - 1] ? kA : -kA)) < 1e-12;
    }
    check(later, "fe_delay_s = UI/4: the bit boundary falls a quarter UI later");
    check(before, "fe_delay_s = UI/4: an eighth UI after the undelayed boundary is the previous bit's level");

    // Transmitter: frequency offset, sinusoidal jitter, injected errors.
    TxConfig c2;
    c2.random_jitter = false;
    c2.ppm = 200;
    Transmitter t2(q, c2, 1);
    t2.ensure(2000);
    near(t2.t_det(1500) - t2.t_det(500), 1000 * kUI / (1 + 200e-6), 1e-18,
         "+200 ppm: 1000 bits take 1000 UI / 1.0002");
    TxConfig c3;
    c3.random_jitter = false;
    Transmitter t3(q, c3, 1);
    t3.set_sj(0.5, 1e6, 0.0);
    t3.inject_error(5000);
    t3.ensure(8100);  // the ring keeps the last 8192 bits
    // 1 MHz: a quarter period is 4000 UI; the peak shift is A/2 = 0.25 UI.
    near(t3.t_det(4000) - 4000 * kUI, 0.25 * kUI, 1e-16, "sinusoidal jitter peaks at A/2 a quarter period in");
    near(t3.t_det(8000) - 8000 * kUI, 0.0, 1e-16, "sinusoidal jitter crosses zero half a period in");
    const auto r3 = obrix::meas::prbs_bits(7, 1, 8101);
    check(t3.bit(5000) != r3[5000] && t3.bit(4999) == r3[4999] && t3.bit(5001) == r3[5001],
          "an injected error inverts that one bit");
}

// ---------------------------------------------------------------- margin: ideal eye and picks
void test_margin() {
    const Params p = lossless();
    double per[2];
    double m = deterministic_margin(p, 7, 16, 32, 32, 7, 1016, per);
    near(m * 1e3, 200, 1e-9, "lossless: margin mid-bit is the pulse height (mV)");
    near(per[0] * 1e3, 200, 1e-9, "lossless: de margin mid-bit");
    near(per[1] * 1e3, 200, 1e-9, "lossless: do margin mid-bit");
    m = deterministic_margin(p, 7, 1, 32, 32, 7, 1016, per);
    near(m * 1e3, 100, 1e-6, "lossless: a code 1/32 UI past the crossing leaves half the height");
    m = deterministic_margin(p, 7, 63, 32, 32, 7, 1016, per);
    near(m * 1e3, 100, 1e-6, "lossless: a code 1/32 UI before the crossing leaves half the height");
    // Worst of the two data samplers, both orders: trim 36 is +6 mV, trim 30 is -3 mV.
    m = deterministic_margin(p, 7, 16, 36, 30, 7, 1016, per);
    near(per[0] * 1e3, 194, 1e-9, "de at +6 mV: 194 mV");
    near(per[1] * 1e3, 197, 1e-9, "do at -3 mV: 197 mV");
    near(m * 1e3, 194, 1e-9, "margin is the smaller: de");
    m = deterministic_margin(p, 7, 16, 30, 36, 7, 1016, per);
    near(per[0] * 1e3, 197, 1e-9, "de at -3 mV: 197 mV");
    near(per[1] * 1e3, 194, 1e-9, "do at +6 mV: 194 mV");
    near(m * 1e3, 194, 1e-9, "margin is the smaller: do");
}

// ---------------------------------------------------------------- the lane with the logic
void test_lane() {
    // Latency: the first word reaches the logic latency_ui after the later of its data and
    // edge words' last decisions (data-even edges at 0 + 2n UI, edge-even at UI/2 + 2n UI).
    {
        const Params p = lossless();
        Lane lane(p, TxConfig(), 1);
        lane.run_ticks(1);
        near(lane.now(), kUI / 2 + 63 * kUI + 50 * kUI, 1e-18, "first tick at 63.5 + 50 UI");
        Params p2 = lossless();
        p2.latency_ui = 300;
        Lane l2(p2, TxConfig(), 1);
        l2.run_ticks(1);
        near(l2.now(), kUI / 2 + 63 * kUI + 300 * kUI, 1e-18, "latency_ui 300 moves the tick");
    }
    // Known offsets give known trims (no noise: the binary search is exact).
    {
        Params p = lossless();
        const double add[4] = {10, -7, 0.25, 20};
        const int want[4] = {25, 36, 31, 18};  // largest code with offset <= 0
        for (int s = 0; s < 4; ++s)
            for (int c = 0; c < kCodes; ++c) p.offset_mv[s][c] = 1.5 * (c - 32) + add[s];
        Lane lane(p, TxConfig(), 1);
        const TrainResult r = train(lane, TrainOptions());
        for (int s = 0; s < 4; ++s)
            check(r.trim[s] == want[s], std::string("offset ") + std::to_string(add[s]) +
                                            " mV gives trim " + std::to_string(want[s]) + " on " +
                                            kSamplerNames[s] + " (got " + std::to_string(r.trim[s]) + ")");
        check(r.locked && !r.cal_fail, "lossless lane with offsets locks");
        // The model's own reset restores everything: the same training again.
        const TrainResult r2 = train(lane, TrainOptions());
        check(r2.lock_time_s == r.lock_time_s && r2.code_data == r.code_data,
              "a second training after reset is identical");
    }
    // The estimate on a known case: lossless, 50 mV noise, no jitter. Mid-bit every data
    // decision has d = A +- offset(trim): the estimate is the mean of Q((A +- o)/sigma).
    {
        Params p = lossless();
        p.noise_mv_rms = 50;
        Lane lane(p, TxConfig(), 7);
        const TrainResult r = train(lane, TrainOptions());
        check(r.locked, "lossless lane with 50 mV noise locks");
        lane.start_measure();
        lane.run_ticks(256);
        const Measure m = lane.stop_measure();
        double want = 0;
        for (int s = 0; s < 2; ++s) {
            const double o = p.offset_mv[s][r.trim[s]];
            want += 0.25 * (q_tail((200 + o) / 50) + q_tail((200 - o) / 50));
        }
        const double got = m.ber.ber();
        check(got > 0.8 * want && got < 1.25 * want,
              "estimate at 4 sigma: " + std::to_string(got) + " against " + std::to_string(want));
        check(m.decisions > 256 * 64 - 128, "every data decision of the window is estimated");
    }
}

// ---------------------------------------------------------------- the two-part front end
// A long pulse (8192 samples at UI/16: 512 UI, the most the block bench writes): a main
// pulse of 0.2 V, a tail of 1 % of the peak decaying over 40 UI and a floor of +-3 uV of
// numerical noise on every sample, so that every sample is kept. The two-part sum must stay
// within 0.1 % of the peak of the direct sum, at 0 and +-200 ppm, with random jitter and up
// to 8 UIpp of sinusoidal jitter; the far part must matter (leaving it out is far off).
Params long_pulse() {
    Params p = lossless();
    p.source = "long pulse";
    p.pulse_dt_s = kUI / 16;
    p.pulse_t0_s = 0;
    std::uint64_t z = 12345;
    for (int b = 0; b < kBoosts; ++b) {
        p.pulse[b].assign(8192, 0.0);
        for (int i = 0; i < 8192; ++i) {
            const double t = i / 16.0;  // UI
            const double main = t < 4 ? kA * std::sin(3.14159265358979 * t / 4) * std::sin(3.14159265358979 * t / 4) : 0;
            const double tail = t > 2 ? 0.01 * kA * std::exp(-(t - 2) / 40) * (1 - std::exp(-(t - 2))) : 0;
            z = z * 6364136223846793005ull + 1442695040888963407ull;
            const double floor_uv = 3e-6 * (2.0 * static_cast<double>(z >> 11) / 9007199254740992.0 - 1.0);
            p.pulse[b][i] = main + tail + floor_uv;
        }
    }
    p.rj_tx_s_rms = 0.625e-12;
    p.rj_clk_s_rms = 0.3e-12;
    return p;
}

void test_two_part_front_end() {
    const Params p = long_pulse();
    const FrontEnd fe(p);
    check(fe.has_far_part() && !fe.exact(), "a 512-UI pulse is summed in two parts");
    Params pn = p;  // the same pulse without its far part
    for (int b = 0; b < kBoosts; ++b)
        for (int i = static_cast<int>((0.5 * 4 + FrontEnd::kNearUi + 1) * 16); i < 8192; ++i) pn.pulse[b][i] = 0;
    const FrontEnd fn(pn);
    const double tol = 1e-3 * kA;
    struct Case { double ppm, sj; };
    for (const Case c : {Case{0, 0}, Case{200, 1}, Case{-200, 8}}) {
        TxConfig tc;
        tc.ppm = c.ppm;
        Transmitter tx(p, tc, 3), tn(p, tc, 3);
        tx.set_sj(c.sj, 1e6, 0.0);
        tn.set_sj(c.sj, 1e6, 0.0);
        double worst = 0, far = 0;
        for (int i = 0; i < 20000; ++i) {
            const double t = (1100 + 0.731 * i) * kUI;
            for (bool rnd : {false, true}) {
                const double d = fe.v_lin_direct(tx, t, rnd);
                worst = std::max(worst, std::fabs(fe.v_lin(tx, t, rnd) - d));
                far = std::max(far, std::fabs(fn.v_lin_direct(tn, t, rnd) - d));
            }
        }
        const std::string what = std::to_string(c.ppm) + " ppm, " + std::to_string(c.sj) + " UIpp";
        check(worst <= tol, "two-part front end within 0.1 % of the peak of the direct sum at " + what +
                                " (largest difference " + std::to_string(worst * 1e6) + " uV)");
        check(far > 10 * tol, "the far part matters at " + what + " (" + std::to_string(far * 1e3) +
                                  " mV without it)");
    }
    // Silent bits (the transmitter off) take the direct sum: 0 V.
    {
        TxConfig tc;
        tc.off = true;
        Transmitter tx(p, tc, 3);
        check(fe.v_lin(tx, 2000 * kUI, true) == 0.0, "a silent transmitter gives 0 V through the two-part sum");
    }
    // The deterministic margin through either sum.
    double per[2];
    const double m_tab = deterministic_margin(p, 7, 16, 32, 32, 7, 1016, per);
    FrontEnd::set_default_exact(true);
    const double m_dir = deterministic_margin(p, 7, 16, 32, 32, 7, 1016, per);
    FrontEnd::set_default_exact(false);
    near(m_tab, m_dir, tol, "margin of the long pulse: two-part sum against the direct one");
    // A pulse of at most kDirectUi (the synthetic file) is summed directly: identical.
    {
        const Params q = read_params(g_cases + "/synthetic.params");
        const FrontEnd fq(q);
        TxConfig tc;
        tc.ppm = 200;
        Transmitter tx(q, tc, 3);
        tx.set_sj(1, 1e6, 0.0);
        bool same = !fq.has_far_part();
        for (int i = 0; i < 2000; ++i) {
            const double t = (300 + 0.377 * i) * kUI;
            same = same && fq.v_lin(tx, t, true) == fq.v_lin_direct(tx, t, true);
        }
        check(same, "the synthetic file's 32-UI pulse is summed directly, unchanged");
    }
}

// ---------------------------------------------------------------- the loop's dither
// ramp_removed_pp on codes with a known answer, then the locked loop at the reset gains on
// the committed synthetic file: it follows +-200 ppm with a dither of about +-2 codes (the
// loop's design gives 3 to 5 codes peak to peak; the earlier loop, whose step was the vote
// sum over 2^kp, dithered over 13), and a doubled tracking step dithers more.
void test_loop() {
    {
        // A ramp of -1 code a cycle wrapping through 0, with a triangle of +-2 codes on it.
        std::vector<int> c;
        for (int i = 0; i < 300; ++i) {
            const int tri = (i % 8) < 4 ? (i % 8) - 2 : 6 - (i % 8);  // -2 -1 0 1 2 1 0 -1
            c.push_back((((-i + tri) % 64) + 64) % 64);
        }
        near(ramp_removed_pp(c, -1.0), 4.0, 1e-12, "ramp_removed_pp: +-2 on a ramp of -1 a cycle is 4");
        check(ramp_removed_pp(c, +1.0) > 500, "ramp_removed_pp: the ramp of the wrong sign is not removed");
        check(ramp_removed_pp(c, -0.5) > 100, "ramp_removed_pp: half the ramp is not removed");
        near(ramp_removed_pp(c, ppm_code_ramp(244.140625)), 4.0, 1e-9,
             "ppm_code_ramp: 244.14 ppm is -1 code a cycle");
        bool threw = false;
        try {
            ramp_removed_pp({}, 0.0);
        } catch (const std::invalid_argument&) {
            threw = true;
        }
        check(threw, "ramp_removed_pp: no codes is an error");
        threw = false;
        try {
            ramp_removed_pp({3, 64, 5}, 0.0);
        } catch (const std::invalid_argument&) {
            threw = true;
        }
        check(threw, "ramp_removed_pp: a code of 64 is an error");
    }
    const Params p = read_params(g_cases + "/synthetic.params");
    double pp_reset = 0;
    for (double ppm : {0.0, 200.0, -200.0}) {
        TxConfig c;
        c.ppm = ppm;
        Lane lane(p, c, 1);
        const TrainResult r = train(lane, TrainOptions());
        check(r.locked, "synthetic file locks at " + std::to_string(ppm) + " ppm");
        if (!r.locked) continue;
        const CodeStats cs = code_stats(lane, 256);
        if (ppm == 0.0) pp_reset = cs.pp;
        check(cs.pp >= 1 && cs.pp <= 6, "reset gains at " + std::to_string(ppm) +
                                            " ppm: the locked code's dither about the ramp is 1 to 6 "
                                            "codes peak to peak (got " + std::to_string(cs.pp) + ")");
    }
    {
        // kp_trk 2 (step 1 code) in place of 3 (0.5 code): about twice the dither.
        Lane lane(p, TxConfig(), 1);
        TrainOptions o;
        o.write_gains = true;
        o.gains_value = 0xa272;
        const TrainResult r = train(lane, o);
        check(r.locked, "synthetic file locks with GAINS 0xa272");
        if (r.locked) {
            const CodeStats cs = code_stats(lane, 256);
            check(cs.pp >= 1.5 * pp_reset, "a tracking step twice the reset one dithers at least 1.5 "
                                           "times as much (" + std::to_string(cs.pp) + " against " +
                                           std::to_string(pp_reset) + ")");
        }
    }
}

// ---------------------------------------------------------------- the command line
void test_cli() {
    const std::string good = g_work + "/lossless.params";
    write_file(good, to_text(lossless()));
    {
        const Params r = read_params(good);
        check(r.ui_s == kUI && r.pulse[3].size() == 32 && r.offset_mv[kEO][40] == 12 &&
                  r.latency_ui == 50,
              "a good file reads back its values");
    }
    const CliResult r = cli("run --params " + good + " --jtol-steps 1");
    check(r.rc == 0, "run on the lossless file exits 0 (" + r.err + ")");
    auto f = figures(r.out);
    near(f["model_margin_mv"], 200, 1e-6, "run: lossless margin is the pulse height");
    // With 10 mV of noise the crossings themselves fail (d = 0 there) and a code beside them
    // leaves half the height, 10 sigma: the span is 32 codes less the two crossings.
    {
        Params pn = lossless();
        pn.noise_mv_rms = 10;
        const std::string noisy = g_work + "/lossless_noise.params";
        write_file(noisy, to_text(pn));
        const CliResult rn = cli("run --params " + noisy + " --jtol-steps 1 --scan " + g_work + "/scan.csv");
        auto fn = figures(rn.out);
        check(rn.rc == 0, "run on the lossless file with noise exits 0");
        near(fn["hmargin_codes"], 30, 0, "run: lossless horizontal margin is 30 codes (both crossings excluded)");
        near(fn["hmargin_ui"], 0.9375, 1e-12, "run: lossless horizontal margin 0.9375 UI");
        const std::string scan = read_all(g_work + "/scan.csv");
        int rows = 0;
        for (char ch : scan) rows += ch == '\n';
        check(scan.rfind("code_offset,log10_ber\n", 0) == 0 && rows == 65, "--scan writes 64 offsets and a header");
    }
    check(f["locked"] == 1 && f["cal_fail"] == 0 && f["trim_de"] == 32 && f["trim_eo"] == 32,
          "run: locked, calibrated to the zero-offset code");
    check(f.count("jtol_1mhz_uipp") && f["jtol_1mhz_uipp"] ==
                                            worst_of(f["jtol_plus200_uipp"], f["jtol_minus200_uipp"]),
          "run: jtol_1mhz_uipp is the worse of +200 and -200 ppm");
    check(f.count("bits_per_cpu_s") && f["model_bits"] > 1e6, "run: prints its bit count and speed");
    check(r.out.find("estimate") != std::string::npos, "run: says the error rate is an estimate");
    near(f["model_rj_ui_rms"], 0, 0, "run: model_rj_ui_rms from the file (0 here)");

    // Bad files: each must fail with file, line and field on stderr and nothing on stdout.
    const std::string text = to_text(lossless());
    auto line_of = [&text](const std::string& name) {
        std::istringstream in(text);
        std::string l;
        int n = 0;
        while (std::getline(in, l)) {
            ++n;
            if (l.rfind(name + " =", 0) == 0) return n;
        }
        return -1;
    };
    auto replace_line = [&text](const std::string& name, const std::string& with) {
        std::istringstream in(text);
        std::ostringstream out;
        std::string l;
        while (std::getline(in, l)) {
            if (l.rfind(name + " =", 0) == 0) {
                if (!with.empty()) out << with << "\n";
            } else out << l << "\n";
        }
        return out.str();
    };
    int nlines = 0;
    for (char ch : text) nlines += ch == '\n';
    std::string pi62;
    for (int c = 0; c < 63; ++c) pi62 += " " + std::to_string(c * 1e-12);
    std::string short_pulse = "pulse_b3 =";
    for (int i = 0; i < 20; ++i) short_pulse += " 0.1";
    struct Bad {
        std::string name, text, field;
        int line;
    };
    const std::vector<Bad> bad = {
        {"missing", replace_line("noise_mv_rms", ""), "noise_mv_rms", nlines - 1},
        {"garbled", replace_line("ui_s", "ui_s = 6.25e-11x"), "ui_s", line_of("ui_s")},
        {"repeated", text + "format = 1\n", "format", nlines + 1},
        {"unknown", text + "bogus_field = 1\n", "bogus_field", nlines + 1},
        {"length", replace_line("pi_delay_s", "pi_delay_s =" + pi62), "pi_delay_s", line_of("pi_delay_s")},
        {"range_noise", replace_line("noise_mv_rms", "noise_mv_rms = 60"), "noise_mv_rms", line_of("noise_mv_rms")},
        {"range_ui", replace_line("ui_s", "ui_s = 80e-12"), "ui_s", line_of("ui_s")},
        {"range_dt", replace_line("pulse_dt_s", "pulse_dt_s = 9e-12"), "pulse_dt_s", line_of("pulse_dt_s")},
        {"pulse_lengths", replace_line("pulse_b3", short_pulse), "pulse_b3", line_of("pulse_b3")},
        {"not_increasing", replace_line("sat_lin_v", "sat_lin_v = -2 1 0.5"), "sat_lin_v", line_of("sat_lin_v")},
        {"no_equals", replace_line("clk_t0_s", "clk_t0_s 0"), "clk_t0_s", line_of("clk_t0_s")},
        {"nan", replace_line("clk_t0_s", "clk_t0_s = nan"), "clk_t0_s", line_of("clk_t0_s")},
        {"empty_value", replace_line("latency_ui", "latency_ui ="), "latency_ui", line_of("latency_ui")},
    };
    for (const auto& b : bad) {
        const std::string path = g_work + "/bad_" + b.name + ".params";
        write_file(path, b.text);
        const CliResult c = cli("run --params " + path);
        const std::string want = path + ":" + std::to_string(b.line) + ": field " + b.field;
        const bool ok = c.rc != 0 && c.out.empty() && c.err.find(want) != std::string::npos;
        if (!ok) std::cout << "  stderr: " << c.err << "  stdout: " << c.out.substr(0, 200) << "\n";
        check(ok, "bad file (" + b.name + "): non-zero exit, nothing on stdout, '" + want + "'");
    }
    {
        const CliResult c = cli("run --params " + g_work + "/no_such.params");
        check(c.rc != 0 && c.out.empty() && c.err.find("no_such.params") != std::string::npos,
              "a missing file fails with its name");
        const CliResult s = cli("scenario cal_ok --params " + g_work + "/bad_garbled.params");
        check(s.rc != 0 && s.out.empty(), "scenario on a bad file fails with nothing on stdout");
        const CliResult u = cli("scenario no_such_scenario --params " + good);
        check(u.rc != 0 && u.out.empty(), "an unknown scenario fails");
        const CliResult o = cli("run --params " + good + " --bogus 1");
        check(o.rc != 0 && o.out.empty(), "an unknown option fails");
        const CliResult fe = cli("run --params " + good + " --front-end fast");
        check(fe.rc == 2 && fe.out.empty() && fe.err.find("--front-end") != std::string::npos,
              "an unknown --front-end fails, naming the option");
    }
    // The logic bench fails (non-zero exit, "could not run") on a parameter file the model
    // rejects, and on a missing one, rather than printing a figure. It runs on a copy of its
    // own tree (WORK/bench_tree): the bench script copied, its committed parameter file
    // (tests/cases/model/synthetic.params) replaced by the garbled file or left out, and the
    // rest (model/, rtl/, tools/, tests/logic/ and the build folder of --tool) linked to the
    // project's, so that the model's build finds itself up to date.
    {
        char* rp = realpath((g_cases + "/../../..").c_str(), nullptr);
        const std::string root = rp ? rp : "";
        std::free(rp);
        std::string build = g_tool.substr(0, g_tool.find_last_of('/'));  // BUILD/bin
        build = build.substr(0, build.find_last_of('/'));                  // BUILD
        char* bp = realpath(build.c_str(), nullptr);
        build = bp ? bp : "";
        std::free(bp);
        const std::string tree = g_work + "/bench_tree";
        const std::string params = tree + "/tests/cases/model/synthetic.params";
        const std::string make_tree =
            "rm -rf " + tree + " && mkdir -p " + tree + "/benches/logic " + tree + "/tests/cases/model" +
            " && cp " + root + "/benches/logic/run.sh " + tree + "/benches/logic/" + " && ln -s " + root +
            "/model " + tree + "/model" + " && ln -s " + root + "/rtl " + tree + "/rtl" + " && ln -s " +
            root + "/tools " + tree + "/tools" + " && ln -s " + root + "/tests/logic " + tree +
            "/tests/logic" + " && ln -s " + build + " " + tree + "/build";
        const bool made = !root.empty() && !build.empty() && std::system(make_tree.c_str()) == 0;
        check(made, "a copy of the logic bench's tree made in " + tree);
        for (const std::string& bad_file : {g_work + "/bad_garbled.params", std::string()}) {
            if (!made) break;
            std::remove(params.c_str());
            if (!bad_file.empty()) write_file(params, read_all(bad_file));
            const std::string cmd = "SIGNOFF_DIR=" + g_work + "/bench bash " + tree + "/benches/logic/run.sh >" +
                                    g_work + "/bench.out 2>" + g_work + "/bench.err";
            const int st = std::system(cmd.c_str());
            const std::string err = read_all(g_work + "/bench.err");
            const std::string out = read_all(g_work + "/bench.out");
            const std::string what = bad_file.empty() ? "missing" : "garbled";
            const bool said = bad_file.empty()
                                  ? err.find("missing " + params) != std::string::npos
                                  : err.find("could not run") != std::string::npos &&
                                        err.find(params + ":") != std::string::npos;
            if (!said) std::cout << "  stderr: " << err.substr(0, 400) << "\n";
            check(WIFEXITED(st) && WEXITSTATUS(st) != 0 && said &&
                      out.find("scenario_failures = 0") == std::string::npos,
                  "the logic bench fails on a " + what + " parameter file, naming it");
        }
    }
    // The committed synthetic file reads, and says it is generated.
    {
        const std::string syn = g_cases + "/synthetic.params";
        bool ok = true;
        try {
            read_params(syn);
        } catch (const std::exception& e) {
            ok = false;
            std::cout << "  " << e.what() << "\n";
        }
        check(ok, "the committed synthetic parameter file reads");
        check(read_all(syn).find("GENERATED by tests/cases/model/gen_synthetic.py") != std::string::npos,
              "the synthetic file says it is generated, and by what");
    }
}

}  // namespace

int main(int argc, char** argv) {
    for (int i = 1; i + 1 < argc; i += 2) {
        const std::string a = argv[i];
        if (a == "--tool") g_tool = argv[i + 1];
        else if (a == "--cases") g_cases = argv[i + 1];
        else if (a == "--work") g_work = argv[i + 1];
    }
    if (g_tool.empty() || g_cases.empty() || g_work.empty()) {
        std::cerr << "usage: obrix-model-tests --tool TOOL --cases DIR --work DIR\n";
        std::cout << "0 passed, 1 failed\n";
        return 1;
    }
    mkdir(g_work.c_str(), 0755);
    const std::vector<std::pair<std::string, std::function<void()>>> groups = {
        {"estimate", test_estimate}, {"front end", test_front_end}, {"margin", test_margin},
        {"lane", test_lane},         {"two-part front end", test_two_part_front_end},
        {"loop", test_loop},         {"command line", test_cli}};
    for (const auto& g : groups) {
        const int f0 = g_fail;
        try {
            g.second();
        } catch (const std::exception& e) {
            check(false, g.first + ": exception " + e.what());
        }
        std::cout << g.first << ": " << (g_fail == f0 ? "ok" : "FAILED") << "\n";
    }
    std::cout << g_pass << " passed, " << g_fail << " failed\n";
    return g_fail ? 1 : 0;
}
