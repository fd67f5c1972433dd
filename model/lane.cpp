// obrix-model: the lane's main loop (equations in lane.hpp).
#include "lane.hpp"

#include <cmath>
#include <limits>
#include <stdexcept>

namespace obrix::model {

namespace {
// Independent streams for the transmitter's jitter and the receiver's draws.
std::uint64_t mix(std::uint64_t seed, std::uint64_t salt) {
    std::uint64_t z = seed + 0x9e3779b97f4a7c15ull * (salt + 1);
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ull;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebull;
    return z ^ (z >> 31);
}
}  // namespace

Lane::Lane(const Params& p, const TxConfig& tx, std::uint64_t seed)
    : p_(p), txcfg_(tx), seed_(seed), fe_(p_) {
    reset();
}

void Lane::reset() {
    tx_.reset(new Transmitter(p_, txcfg_, mix(seed_, 1)));
    rng_.seed(mix(seed_, 2));
    gauss_.reset();
    des_ = Deser();
    ctl_ = Controls();
    meas_ = Measure();
    measuring_ = false;
    now_ = 0;
    logic_.reset();
    apply_outputs();
    const double ui = p_.ui_s;
    // First data-even edge at or after time 0.
    const double d0 = p_.clk_t0_s + p_.pi_delay_s[ctl_.code[0]];
    const double td = d0 + std::ceil(-d0 / (2 * ui)) * 2 * ui;
    const double e0 = p_.clk_t0_s + p_.pi_delay_s[ctl_.code[1]];
    // Edge bit n is taken half a UI after data bit n: the edge-even edge in
    // (td - UI/2, td + 3 UI/2].
    const double te = e0 + std::floor((td + 1.5 * ui - e0) / (2 * ui)) * 2 * ui;
    for (int c = 0; c < 2; ++c) {
        clk_[c].code = ctl_.code[c];
        clk_[c].parity = 1;
        clk_[c].last_edge = (c == 0 ? td : te) - ui;
    }
    for (int s = 0; s < kSamplers; ++s) sam_[s].trim = logic_.out().trim[s];
}

void Lane::apply_outputs() {
    const LogicOutputs& o = logic_.out();
    ctl_.afe_en = o.afe_en;
    ctl_.cal = o.cal;
    ctl_.div_rst = o.div_rst;
    ctl_.code[0] = o.code_data;
    ctl_.code[1] = o.code_edge;
    for (int s = 0; s < kSamplers; ++s) sam_[s].trim = o.trim[s];
    fe_.set_boost(o.boost);
}

double Lane::next_edge(int c) const {
    const double ui = p_.ui_s;
    double dl = p_.pi_delay_s[ctl_.code[c]] - p_.pi_delay_s[clk_[c].code];
    // into (-UI, UI]
    dl -= 2 * ui * std::ceil((dl - ui) / (2 * ui));
    return clk_[c].last_edge + ui + dl;
}

void Lane::decide(int c) {
    Clock& k = clk_[c];
    const double t = next_edge(c);
    k.last_edge = t;
    k.code = ctl_.code[c];
    k.parity ^= 1;
    now_ = t;
    const int s = c * 2 + k.parity;  // de do ee eo
    const double off = p_.offset_mv[s][sam_[s].trim] * 1e-3;
    double v;
    if (!ctl_.afe_en) v = 0.0;
    else if (ctl_.cal) v = fe_.sat(0.0);
    else {
        const double j = p_.rj_clk_s_rms > 0 ? p_.rj_clk_s_rms * gauss_(rng_) : 0.0;
        v = fe_.v(*tx_, t + j, true);
    }
    const double n = p_.noise_mv_rms > 0 ? p_.noise_mv_rms * 1e-3 * gauss_(rng_) : 0.0;
    const int bit = (v + off + n) > 0 ? 1 : 0;

    if (c == 0 && measuring_ && ctl_.afe_en && !ctl_.cal) {
        // The bit this decision is meant for: cursor of the nearest bit start.
        Transmitter& tx = *tx_;
        const double cur = fe_.cursor_s();
        const double u = tx.ui_tx();
        std::int64_t k0 = static_cast<std::int64_t>(std::llround((t - cur - tx.sj_at(t - cur)) / u));
        if (k0 < 1) k0 = 1;
        tx.ensure(k0 + 1);
        std::int64_t kb = k0;
        double best = std::fabs(tx.t_det(k0) + cur - t);
        for (std::int64_t kk : {k0 - 1, k0 + 1}) {
            const double dd = std::fabs(tx.t_det(kk) + cur - t);
            if (dd < best) {
                best = dd;
                kb = kk;
            }
        }
        const double sgn = tx.s(kb);
        if (sgn != 0.0) {
            const double vd = fe_.v(tx, t, false);
            const double d = sgn * (vd + off);
            const double h = 0.5 * p_.pulse_dt_s;
            const double slope = (fe_.v(tx, t + h, false) - fe_.v(tx, t - h, false)) / (2 * h);
            const double rj2 = p_.rj_tx_s_rms * p_.rj_tx_s_rms + p_.rj_clk_s_rms * p_.rj_clk_s_rms;
            const double sn = p_.noise_mv_rms * 1e-3;
            const double sigma = std::sqrt(sn * sn + slope * slope * rj2);
            meas_.ber.add(error_probability(d, sigma));
            if (d < meas_.min_margin_v[k.parity]) meas_.min_margin_v[k.parity] = d;
            ++meas_.decisions;
            if (bit != tx.bit(kb)) ++meas_.wrong;
        }
    }

    Deser& D = des_;
    if (bit) D.word[c] |= std::uint64_t{1} << D.count[c];
    ++D.count_total[c];
    if (++D.count[c] == 64) {
        D.done_t[c].push_back(t);
        D.done_w[c].push_back(D.word[c]);
        D.word[c] = 0;
        D.count[c] = 0;
        if (!D.done_t[0].empty() && !D.done_t[1].empty()) {
            const double tt = std::max(D.done_t[0].front(), D.done_t[1].front()) + p_.latency_ui * p_.ui_s;
            D.pending.push_back({tt, D.done_w[0].front(), D.done_w[1].front()});
            for (int q = 0; q < 2; ++q) {
                D.done_t[q].pop_front();
                D.done_w[q].pop_front();
            }
        }
    }
}

void Lane::do_tick() {
    PendingTick pt = des_.pending.front();
    des_.pending.pop_front();
    now_ = pt.t;
    if (ctl_.div_rst) pt.data = pt.edge = 0;
    if (word_hook_) word_hook_(pt.data, pt.edge);
    logic_.tick(pt.data, pt.edge);
    apply_outputs();
    if (cycle_hook_ && (logic_.ticks() % 2) == 1) cycle_hook_();
}

void Lane::run_ticks(std::int64_t n) {
    const std::int64_t target = logic_.ticks() + n;
    while (logic_.ticks() < target) {
        const double td = next_edge(0);
        const double te = next_edge(1);
        const double tt = des_.pending.empty() ? std::numeric_limits<double>::infinity()
                                               : des_.pending.front().t;
        if (tt <= td && tt <= te) do_tick();
        else if (td <= te) decide(0);
        else decide(1);
    }
}

bool Lane::run_until(const std::function<bool()>& pred, std::int64_t max_ticks) {
    for (std::int64_t i = 0; i < max_ticks; ++i) {
        run_ticks(1);
        if (pred()) return true;
    }
    return false;
}

}  // namespace obrix::model
