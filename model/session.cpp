// obrix-model: training, margin, jitter tolerance and margin scan (see session.hpp).
#include "session.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

namespace obrix::model {

const char* reg::state_name(int s) {
    static const char* const names[] = {"RESET", "CAL",    "ACQ",      "TRACK",
                                        "CHECK", "LOCKED", "CAL_FAIL", "TIMEOUT"};
    return (s >= 0 && s < 8) ? names[s] : "?";
}

void write_trace_header(std::ostream& os) {
    os << "time_us,state,trim_de,trim_do,trim_ee,trim_eo,code_data,code_edge,lock\n";
}

TrainResult train(Lane& lane, const TrainOptions& o, std::ostream* trace) {
    lane.reset();
    Logic& L = lane.logic();
    if (trace) {
        lane.set_cycle_hook([&lane, trace]() {
            Logic& g = lane.logic();
            const LogicOutputs& x = g.out();
            const std::uint32_t st = g.read(reg::kStatus);
            *trace << lane.now() * 1e6 << "," << reg::status_state(st) << "," << x.trim[0] << ","
                   << x.trim[1] << "," << x.trim[2] << "," << x.trim[3] << "," << x.code_data
                   << "," << x.code_edge << "," << (x.lock ? 1 : 0) << "\n";
        });
    }
    lane.run_ticks(Logic::kResetTicks);  // reset released
    if (o.write_timeout) L.write(reg::kTimeout, o.timeout_value);
    if (o.write_gains) L.write(reg::kGains, o.gains_value);
    L.write(reg::kCtrl, reg::ctrl(true, o.prbs31, o.boost, false));
    TrainResult r;
    r.ended = lane.run_until(
        [&L]() {
            if (L.out().lock) return true;
            const int s = reg::status_state(L.read(reg::kStatus));
            return s == reg::kCalFail || s == reg::kTimeoutState;
        },
        o.max_ticks);
    lane.set_cycle_hook(nullptr);
    r.locked = L.out().lock;
    r.lock_time_s = lane.now();
    r.status = L.read(reg::kStatus);
    const std::uint32_t tr = L.read(reg::kTrims);
    for (int s = 0; s < 4; ++s) r.trim[s] = static_cast<int>((tr >> (6 * s)) & 63);
    const std::uint32_t cd = L.read(reg::kCodes);
    r.code_data = static_cast<int>(cd & 63);
    r.code_edge = static_cast<int>((cd >> 6) & 63);
    r.boost = L.out().boost;
    r.cal_fail = reg::status_cal_fail(r.status) || L.out().cal_fail;
    return r;
}

double deterministic_margin(const Params& p, int boost, int code_data, int trim_de, int trim_do,
                            int prbs_order, int bits, double per[2]) {
    TxConfig c;
    c.prbs_order = prbs_order;
    c.random_jitter = false;
    Transmitter tx(p, c, 1);
    FrontEnd fe(p);
    fe.set_boost(boost);
    const double ui = p.ui_s;
    const double off[2] = {p.offset_mv[kDE][trim_de] * 1e-3, p.offset_mv[kDO][trim_do] * 1e-3};
    const double t_first = p.clk_t0_s + p.pi_delay_s[code_data];  // a data-even instant
    // Start once every bit that a sample sees has been sent (a full history).
    const double t_need = fe.span_s() + std::fabs(p.pulse_t0_s + p.fe_delay_s) + 8 * ui;
    const std::int64_t m0 = static_cast<std::int64_t>(std::ceil((t_need - t_first) / (2 * ui)));
    per[0] = per[1] = std::numeric_limits<double>::infinity();
    const double cur = fe.cursor_s();
    for (int i = 0; i < bits; ++i) {
        const std::int64_t n = 2 * m0 + i;
        const int s = static_cast<int>(n & 1);
        const double t = t_first + static_cast<double>(n) * ui;
        std::int64_t k = static_cast<std::int64_t>(std::llround((t - cur) / ui));
        tx.ensure(k + 1);
        const double d = tx.s(k) * (fe.v(tx, t, false) + off[s]);
        if (d < per[s]) per[s] = d;
    }
    return worst_of(per[0], per[1]);
}

JtolTrial jtol_trial(const Params& p, std::uint64_t seed, const TrainOptions& o, double ppm,
                     double a_uipp, double f_hz, int periods, Stats& st) {
    TxConfig c;
    c.prbs_order = o.prbs31 ? 31 : 7;
    c.ppm = ppm;
    Lane lane(p, c, seed);
    JtolTrial r;
    const TrainResult tr = train(lane, o);
    r.locked = tr.locked;
    if (!tr.locked) {
        st.add(lane);
        return r;
    }
    Transmitter& tx = lane.tx();
    const double t_on = tx.t_det(tx.generated() - 1) + 16 * p.ui_s;
    tx.set_sj(a_uipp, f_hz, t_on);
    const double period = 1.0 / f_hz;
    const std::int64_t big = std::numeric_limits<std::int64_t>::max();
    lane.run_until([&]() { return lane.now() >= t_on + period; }, big);
    const std::uint32_t e0 = lane.logic().read(reg::kErrors);
    std::vector<int> codes;
    lane.set_cycle_hook([&]() { codes.push_back(lane.logic().out().code_data); });
    lane.start_measure();
    lane.run_until([&]() { return lane.now() >= t_on + (1 + periods) * period; }, big);
    const Measure m = lane.stop_measure();
    lane.set_cycle_hook(nullptr);
    r.code_pp = ramp_removed_pp(codes, ppm_code_ramp(ppm));
    r.errors = lane.logic().read(reg::kErrors) - e0;
    r.ber = m.ber.ber();
    r.log10_ber = m.ber.log10_ber();
    r.decisions = m.decisions;
    st.add(lane);
    return r;
}

Bisection bisect_largest(const std::function<bool(double)>& pass, double hi, int steps) {
    Bisection b;
    if (!pass(0.0)) return b;  // 0
    if (pass(hi)) {
        b.value = hi;
        b.hit_top = true;
        return b;
    }
    double lo = 0.0, up = hi;
    for (int i = 0; i < steps; ++i) {
        const double mid = 0.5 * (lo + up);
        if (pass(mid)) lo = mid;
        else up = mid;
    }
    b.value = lo;
    return b;
}

JtolSearch jtol_search(const Params& p, std::uint64_t seed, const TrainOptions& o, double ppm,
                       double hi, int steps, double target, Stats& st) {
    constexpr double kF = 1e6;
    constexpr int kPeriods = 4;
    JtolSearch s;
    const Bisection b = bisect_largest(
        [&](double a) {
            const JtolTrial t = jtol_trial(p, seed, o, ppm, a, kF, kPeriods, st);
            s.decisions += t.decisions;
            if (!t.locked) s.lock_failed = true;
            if (a == 0.0)
                s.code_pp_no_sj = t.locked ? t.code_pp : std::numeric_limits<double>::quiet_NaN();
            return t.locked && t.ber <= target;
        },
        hi, steps);
    s.uipp = b.value;
    s.hit_top = b.hit_top;
    return s;
}

double ramp_removed_pp(const std::vector<int>& codes, double ramp) {
    if (codes.empty()) throw std::invalid_argument("ramp_removed_pp: no codes");
    double mn = std::numeric_limits<double>::infinity(), mx = -mn;
    int acc = 0;
    for (std::size_t i = 0; i < codes.size(); ++i) {
        if (codes[i] < 0 || codes[i] >= kCodes)
            throw std::invalid_argument("ramp_removed_pp: code " + std::to_string(codes[i]) +
                                        " outside 0..63");
        if (i == 0) acc = codes[0];
        else {
            int d = codes[i] - codes[i - 1];
            if (d > 32) d -= 64;
            if (d < -32) d += 64;
            acc += d;
        }
        const double r = acc - ramp * static_cast<double>(i);
        mn = std::min(mn, r);
        mx = std::max(mx, r);
    }
    return mx - mn;
}

CodeStats code_stats(Lane& lane, int cycles) {
    Logic& L = lane.logic();
    int last = L.out().code_data, acc = last;
    double sum = 0;
    std::vector<int> codes;
    for (int i = 0; i < cycles; ++i) {
        lane.run_ticks(2);
        int d = L.out().code_data - last;
        if (d > 32) d -= 64;
        if (d < -32) d += 64;
        acc += d;
        last = L.out().code_data;
        sum += acc;
        codes.push_back(last);
    }
    CodeStats c;
    c.mean = std::fmod(sum / cycles, 64.0);
    if (c.mean < 0) c.mean += 64;
    c.mean_code = static_cast<int>(std::lround(c.mean)) & 63;
    c.pp = ramp_removed_pp(codes, ppm_code_ramp(lane.tx().config().ppm));
    return c;
}

std::vector<ScanPoint> margin_scan(Lane& lane, const TrainOptions& o, int lo, int hi, int words,
                                   int centre) {
    Logic& L = lane.logic();
    L.write(reg::kCtrl, reg::ctrl(true, o.prbs31, o.boost, true));
    lane.run_ticks(8);
    const int held = L.out().code_data;
    std::vector<ScanPoint> out;
    for (int off = lo; off <= hi; ++off) {
        L.write(reg::kOverride, static_cast<std::uint32_t>(off) & 63u);
        lane.run_ticks(32);  // the write, then at most 4 codes a cycle
        lane.start_measure();
        lane.run_ticks(words);
        const Measure m = lane.stop_measure();
        int rel = off + held - centre;
        rel = ((rel + 32) % 64 + 64) % 64 - 32;
        out.push_back({rel, m.ber.log10_ber(), m.decisions});
    }
    std::sort(out.begin(), out.end(),
              [](const ScanPoint& a, const ScanPoint& b) { return a.offset < b.offset; });
    L.write(reg::kOverride, 0);
    lane.run_ticks(32);
    L.write(reg::kCtrl, reg::ctrl(true, o.prbs31, o.boost, false));
    lane.run_ticks(4);
    return out;
}

int passing_span_codes(const std::vector<int>& offsets, const std::vector<bool>& pass) {
    if (offsets.size() != pass.size()) throw std::logic_error("scan: offsets and results differ");
    int i0 = -1;
    for (std::size_t i = 0; i < offsets.size(); ++i)
        if (offsets[i] == 0) i0 = static_cast<int>(i);
    if (i0 < 0 || !pass[static_cast<std::size_t>(i0)]) return -1;
    int a = i0, b = i0;
    while (a > 0 && pass[static_cast<std::size_t>(a - 1)]) --a;
    while (b + 1 < static_cast<int>(pass.size()) && pass[static_cast<std::size_t>(b + 1)]) ++b;
    return offsets[static_cast<std::size_t>(b)] - offsets[static_cast<std::size_t>(a)];
}

}  // namespace obrix::model
