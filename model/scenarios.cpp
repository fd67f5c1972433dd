// obrix-model: the logic bench's scenarios (see scenarios.hpp).
#include "scenarios.hpp"

#include <cmath>
#include <functional>
#include <limits>
#include <map>
#include <sstream>
#include <stdexcept>

#include "session.hpp"

namespace obrix::model {

namespace {

struct Checker {
    std::ostream& log;
    bool ok = true;
    void expect(bool cond, const std::string& what, const std::string& expected,
                const std::string& seen) {
        log << "check: " << what << ": expected " << expected << ", seen " << seen << " -> "
            << (cond ? "ok" : "FAIL") << "\n";
        ok = ok && cond;
    }
    void eq(long long seen, long long want, const std::string& what) {
        expect(seen == want, what, std::to_string(want), std::to_string(seen));
    }
};

const std::int64_t kBig = std::numeric_limits<std::int64_t>::max();

// The trim code whose offset (plus what the shorted front end gives) is nearest zero.
int ideal_trim(const Params& p, int s) {
    const FrontEnd fe(p);
    const double v0 = fe.sat(0.0) * 1e3;
    int best = 0;
    for (int c = 1; c < kCodes; ++c)
        if (std::fabs(p.offset_mv[s][c] + v0) < std::fabs(p.offset_mv[s][best] + v0)) best = c;
    return best;
}

void check_locked_clean(Checker& ck, Lane& lane, int words, const std::string& what) {
    Logic& L = lane.logic();
    const std::uint32_t e0 = L.read(reg::kErrors), b0 = L.read(reg::kBits);
    bool stayed = true;
    for (int i = 0; i < 2 * words; ++i) {
        lane.run_ticks(1);
        stayed = stayed && L.out().lock;
    }
    const std::uint32_t e1 = L.read(reg::kErrors), b1 = L.read(reg::kBits);
    ck.expect(stayed, what + ": lock_o stays high over " + std::to_string(words) + " words", "1",
              stayed ? "1" : "0");
    ck.eq(static_cast<long long>(e1 - e0), 0, what + ": ERRORS counted in LOCKED");
    const long long db = static_cast<long long>(b1 - b0);
    ck.expect(db >= words - 2 && db <= words + 2, what + ": BITS advances one a word",
              std::to_string(words) + " +-2", std::to_string(db));
}

bool sc_cal_ok(const Params& p, std::uint64_t seed, Checker& ck) {
    Lane lane(p, TxConfig(), seed);
    TrainOptions o;
    lane.reset();
    Logic& L = lane.logic();
    lane.run_ticks(Logic::kResetTicks);
    L.write(reg::kCtrl, reg::ctrl(true, false, 7, false));
    bool saw_cal = false;
    const bool ended = lane.run_until(
        [&]() {
            const int s = reg::status_state(L.read(reg::kStatus));
            saw_cal = saw_cal || (s == reg::kCal && L.out().cal);
            return s != reg::kReset && s != reg::kCal;
        },
        200000);
    const std::uint32_t st = L.read(reg::kStatus);
    ck.expect(ended, "calibration ends", "a state after CAL", reg::state_name(reg::status_state(st)));
    ck.expect(saw_cal, "cal_o high during CAL", "1", saw_cal ? "1" : "0");
    ck.eq(reg::status_state(st), reg::kAcq, "state after calibration");
    ck.eq(reg::status_cal_done(st), 1, "STATUS.cal_done");
    ck.eq(reg::status_cal_fail(st), 0, "STATUS.cal_fail");
    ck.eq(L.out().cal ? 1 : 0, 0, "cal_o low after CAL");
    const std::uint32_t tr = L.read(reg::kTrims);
    for (int s = 0; s < kSamplers; ++s) {
        const int got = static_cast<int>((tr >> (6 * s)) & 63), want = ideal_trim(p, s);
        ck.expect(std::abs(got - want) <= 1,
                  std::string("trim ") + kSamplerNames[s] + " within one code of the ideal",
                  std::to_string(want) + " +-1", std::to_string(got));
        ck.eq(L.out().trim[s], got, std::string("trim_") + kSamplerNames[s] + "_o equals TRIMS");
    }
    return ck.ok;
}

bool sc_cal_fail(const Params& p0, std::uint64_t seed, Checker& ck, int sampler, double mv) {
    Params p = p0;
    for (int c = 0; c < kCodes; ++c) p.offset_mv[sampler][c] = mv + 0.5 * (c - 32);
    ck.log << "note: sampler " << kSamplerNames[sampler] << " offset set to " << mv
           << " mV + 0.5 mV a code from code 32: beyond the trim range\n";
    Lane lane(p, TxConfig(), seed);
    TrainOptions o;
    const TrainResult r = train(lane, o);
    ck.eq(reg::status_state(r.status), reg::kCalFail, "state");
    ck.eq(reg::status_cal_fail(r.status), 1, "STATUS.cal_fail");
    ck.eq(lane.logic().out().cal_fail ? 1 : 0, 1, "cal_fail_o");
    ck.eq(reg::status_cal_fail_mask(r.status), 1 << sampler, "STATUS.cal_fail_mask");
    ck.eq(r.locked ? 1 : 0, 0, "lock_o");
    ck.eq(r.trim[sampler], mv > 0 ? 0 : 63, std::string("trim of ") + kSamplerNames[sampler]);
    // It stays there.
    lane.run_ticks(2000);
    const std::uint32_t st = lane.logic().read(reg::kStatus);
    ck.eq(reg::status_state(st), reg::kCalFail, "state 1000 cycles later");
    ck.eq(lane.logic().out().lock ? 1 : 0, 0, "lock_o 1000 cycles later");
    return ck.ok;
}

bool sc_lock(const Params& p, std::uint64_t seed, Checker& ck, int order, double ppm) {
    TxConfig c;
    c.prbs_order = order;
    c.ppm = ppm;
    Lane lane(p, c, seed);
    TrainOptions o;
    o.prbs31 = order == 31;
    const TrainResult r = train(lane, o);
    ck.eq(r.locked ? 1 : 0, 1, "lock_o");
    ck.eq(reg::status_state(r.status), reg::kLocked, "state");
    ck.eq(reg::status_lock(r.status), 1, "STATUS.lock");
    ck.log << "note: PRBS" << order << " at " << ppm << " ppm locked in " << r.lock_time_s * 1e6
           << " us, code_data " << r.code_data << "\n";
    if (!r.locked) return ck.ok;
    ck.eq((r.code_edge - r.code_data + 64) % 64, 16, "code_edge - code_data (mod 64)");
    check_locked_clean(ck, lane, 1000, "after lock");
    if (ppm != 0) {
        // The code must follow the offset: 200 ppm is 0.82 codes a cycle. Count the net
        // motion over 1000 cycles by unwrapping (the loop's own wander is a few codes).
        int moved = 0, last = lane.logic().out().code_data;
        for (int i = 0; i < 1000; ++i) {
            lane.run_ticks(2);
            int d = lane.logic().out().code_data - last;
            if (d > 32) d -= 64;
            if (d < -32) d += 64;
            moved += d;
            last = lane.logic().out().code_data;
        }
        // A faster transmitter makes the data arrive earlier: smaller codes.
        const int want = static_cast<int>(std::lround(-ppm * 1e-6 * 1000 * 128 * 32));
        ck.expect(std::abs(moved - want) <= 16, "net code motion over 1000 cycles",
                  std::to_string(want) + " +-16", std::to_string(moved));
    }
    return ck.ok;
}

bool sc_sj(const Params& p, std::uint64_t seed, Checker& ck) {
    Lane lane(p, TxConfig(), seed);
    TrainOptions o;
    const TrainResult r = train(lane, o);
    ck.eq(r.locked ? 1 : 0, 1, "lock_o before jitter");
    if (!r.locked) return ck.ok;
    Transmitter& tx = lane.tx();
    const double t_on = tx.t_det(tx.generated() - 1) + 16 * p.ui_s;
    tx.set_sj(0.3, 1e6, t_on);
    ck.log << "note: sinusoidal jitter 0.3 UIpp at 1 MHz: one period to settle, three measured\n";
    Logic& L = lane.logic();
    const std::uint32_t e0 = L.read(reg::kErrors);
    bool stayed = true;
    // Lock-in of the unwrapped data code against the jitter: over whole periods, the code's
    // components in phase and in quadrature with sj(t) (same sine, same start).
    int acc = 0, last = L.out().code_data;
    double si = 0, sq = 0;
    long n = 0;
    const double w = 2 * 3.14159265358979323846 * 1e6;
    lane.run_until(
        [&]() {
            stayed = stayed && L.out().lock;
            int d = L.out().code_data - last;
            if (d > 32) d -= 64;
            if (d < -32) d += 64;
            acc += d;
            last = L.out().code_data;
            if (lane.now() >= t_on + 1e-6) {  // after one period of settling
                const double ph = w * (lane.now() - t_on);
                si += acc * std::sin(ph);
                sq += acc * std::cos(ph);
                ++n;
            }
            return lane.now() >= t_on + 4e-6;
        },
        kBig);
    const std::uint32_t e1 = L.read(reg::kErrors);
    ck.eq(stayed ? 1 : 0, 1, "lock_o stays high");
    ck.eq(static_cast<long long>(e1 - e0), 0, "ERRORS under jitter");
    // 0.3 UIpp is 9.6 codes peak to peak, delaying the data where the sine is positive: the
    // loop (far wider than 1 MHz) must follow it with larger codes there.
    // Whole periods: the code's mean (sm) does not leak into either component.
    const double ci = 2 * si / static_cast<double>(n), cq = 2 * sq / static_cast<double>(n);
    const double pp = 2 * std::sqrt(ci * ci + cq * cq);
    ck.expect(pp > 0.75 * 9.6 && pp < 1.25 * 9.6, "code swing at 1 MHz (peak to peak, codes)",
              "9.6 +-25%", std::to_string(pp));
    ck.expect(ci > 0 && ci > 2 * std::fabs(cq), "code in phase with the jitter (in phase, quadrature)",
              "in phase > 0 and > twice |quadrature|", std::to_string(ci) + ", " + std::to_string(cq));
    return ck.ok;
}

bool sc_boost(const Params& p, std::uint64_t seed, Checker& ck) {
    Lane lane(p, TxConfig(), seed);
    TrainOptions o;
    const TrainResult r = train(lane, o);
    ck.eq(r.boost, 7, "boost_o at the reset value of CTRL");
    ck.eq(lane.front_end().boost(), 7, "front end's pulse response before the write");
    Logic& L = lane.logic();
    L.write(reg::kCtrl, reg::ctrl(true, false, 3, false));
    lane.run_ticks(8);
    ck.eq(L.out().boost, 3, "boost_o after CTRL.boost = 3");
    ck.eq(static_cast<long long>((L.read(reg::kCtrl) >> 2) & 7), 3, "CTRL.boost read back");
    ck.eq(lane.front_end().boost(), 3, "front end's pulse response code after the write");
    // The lane's front end gives pulse_b3's waveform, not pulse_b7's.
    TxConfig c;
    c.random_jitter = false;
    Transmitter t1(p, c, 1), t2(p, c, 1), t3(p, c, 1);
    FrontEnd f3(p), f7(p);
    f3.set_boost(3);
    f7.set_boost(7);
    double dmax3 = 0, dmax7 = 0;
    for (int i = 0; i < 256; ++i) {
        const double t = (200 + i) * p.ui_s + 0.5 * p.ui_s;
        const double v = lane.front_end().v(t1, t, false);
        dmax3 = std::max(dmax3, std::fabs(v - f3.v(t2, t, false)));
        dmax7 = std::max(dmax7, std::fabs(v - f7.v(t3, t, false)));
    }
    ck.expect(dmax3 < 1e-12, "lane's waveform against pulse_b3's (largest difference, V)", "0",
              std::to_string(dmax3));
    ck.expect(dmax7 > 1e-4, "lane's waveform against pulse_b7's (largest difference, V)",
              "above 1e-4", std::to_string(dmax7));
    // The sequence is not restarted by the write (start stays 1: no rising edge).
    ck.eq(reg::status_state(L.read(reg::kStatus)), reg::kLocked, "state after the write");
    return ck.ok;
}

bool sc_errors(const Params& p, std::uint64_t seed, Checker& ck) {
    Lane lane(p, TxConfig(), seed);
    TrainOptions o;
    const TrainResult r = train(lane, o);
    ck.eq(r.locked ? 1 : 0, 1, "lock_o");
    if (!r.locked) return ck.ok;
    Logic& L = lane.logic();
    const int kErr = 7;
    const std::int64_t k0 = lane.tx().generated() + 3000;
    for (int i = 0; i < kErr; ++i) lane.tx().inject_error(k0 + 1000LL * i + 37 * i);
    const std::uint32_t e0 = L.read(reg::kErrors);
    const double t_end = (k0 + 1000.0 * kErr + 300 * kErr) * p.ui_s + (p.latency_ui + 2000) * p.ui_s;
    lane.run_until([&]() { return lane.now() >= t_end; }, kBig);
    lane.run_ticks(32);
    const std::uint32_t e1 = L.read(reg::kErrors);
    ck.log << "note: " << kErr << " single-bit errors injected into the transmitted PRBS7, 1037 bits apart\n";
    ck.eq(static_cast<long long>(e1 - e0), kErr, "ERRORS counted");
    ck.eq(L.out().lock ? 1 : 0, 1, "lock_o after the errors");
    return ck.ok;
}

bool sc_timeout(const Params& p, std::uint64_t seed, Checker& ck) {
    TxConfig c;
    c.off = true;
    Lane lane(p, c, seed);
    TrainOptions o;
    o.write_timeout = true;
    o.timeout_value = reg::timeout(16, 16, 8, 8);  // ACQ 512 cycles, every state 2048
    ck.log << "note: no data (transmitter off); TIMEOUT: acq_cycles_x64 8, timeout_x256 8\n";
    const TrainResult r = train(lane, o);
    ck.expect(r.ended, "the sequence ends", "TIMEOUT", reg::state_name(reg::status_state(r.status)));
    ck.eq(reg::status_state(r.status), reg::kTimeoutState, "state");
    ck.eq(reg::status_timeout(r.status), 1, "STATUS.timeout");
    ck.eq(reg::status_timeout_state(r.status), reg::kCheck, "STATUS state that timed out");
    ck.eq(r.locked ? 1 : 0, 0, "lock_o");
    // CAL, ACQ and TRACK last about 256 + 224 + 512 + 1024 cycles, then CHECK 2048.
    const double t_us = r.lock_time_s * 1e6;
    ck.expect(t_us > 25 && t_us < 40, "time of the time-out (us)", "about 32.5 (25 to 40)",
              std::to_string(t_us));
    return ck.ok;
}

bool sc_reset(const Params& p, std::uint64_t seed, Checker& ck) {
    // A lane reset in the middle of training must give what a fresh lane gives.
    TrainOptions o;
    Lane a(p, TxConfig(), seed);
    const TrainResult ra = train(a, o);
    Lane b(p, TxConfig(), seed);
    b.reset();
    b.run_ticks(3000);
    b.logic().write(reg::kCtrl, reg::ctrl(true, false, 7, false));
    b.run_ticks(3000);
    const TrainResult rb = train(b, o);
    ck.eq(rb.locked ? 1 : 0, ra.locked ? 1 : 0, "lock after a reset mid-run, as fresh");
    ck.expect(rb.lock_time_s == ra.lock_time_s, "lock time after a reset, as fresh (us)",
              std::to_string(ra.lock_time_s * 1e6), std::to_string(rb.lock_time_s * 1e6));
    ck.eq(rb.code_data, ra.code_data, "code_data as fresh");
    for (int s = 0; s < 4; ++s) ck.eq(rb.trim[s], ra.trim[s], std::string("trim ") + kSamplerNames[s] + " as fresh");
    ck.eq(static_cast<long long>(b.logic().read(reg::kErrors)),
          static_cast<long long>(a.logic().read(reg::kErrors)), "ERRORS as fresh");
    return ck.ok;
}

using Fn = std::function<bool(const Params&, std::uint64_t, Checker&)>;

const std::vector<std::pair<std::string, Fn>>& table() {
    static const std::vector<std::pair<std::string, Fn>> t = {
        {"cal_ok", sc_cal_ok},
        {"cal_fail_eo_high",
         [](const Params& p, std::uint64_t s, Checker& c) { return sc_cal_fail(p, s, c, kEO, 120); }},
        {"cal_fail_de_low",
         [](const Params& p, std::uint64_t s, Checker& c) { return sc_cal_fail(p, s, c, kDE, -120); }},
        {"prbs7_lock", [](const Params& p, std::uint64_t s, Checker& c) { return sc_lock(p, s, c, 7, 0); }},
        {"prbs31_lock", [](const Params& p, std::uint64_t s, Checker& c) { return sc_lock(p, s, c, 31, 0); }},
        {"ppm_plus200", [](const Params& p, std::uint64_t s, Checker& c) { return sc_lock(p, s, c, 7, 200); }},
        {"ppm_minus200", [](const Params& p, std::uint64_t s, Checker& c) { return sc_lock(p, s, c, 7, -200); }},
        {"sj_1mhz", sc_sj},
        {"boost_register", sc_boost},
        {"error_count", sc_errors},
        {"timeout_no_data", sc_timeout},
        {"reset_restores", sc_reset},
    };
    return t;
}

}  // namespace

std::vector<std::string> scenario_names() {
    std::vector<std::string> n;
    for (const auto& e : table()) n.push_back(e.first);
    return n;
}

bool run_scenario(const std::string& name, const Params& p, std::uint64_t seed, std::ostream& log) {
    for (const auto& e : table())
        if (e.first == name) {
            Checker ck{log};
            return e.second(p, seed, ck);
        }
    throw std::invalid_argument("unknown scenario " + name);
}

}  // namespace obrix::model
