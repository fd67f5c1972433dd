// obrix-model: transmitter and front end (equations in frontend.hpp).
#include "frontend.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace obrix::model {

namespace {
constexpr double kPi = 3.14159265358979323846;
}

Transmitter::Transmitter(const Params& p, const TxConfig& cfg, std::uint64_t rng_seed)
    : ui_(p.ui_s),
      ui_tx_(p.ui_s / (1.0 + cfg.ppm * 1e-6)),
      cfg_(cfg),
      prbs_(cfg.prbs_order, cfg.prbs_seed),
      rng_(rng_seed),
      rj_(cfg.random_jitter ? p.rj_tx_s_rms : 0.0),
      s_(kRing, 0.0),
      td_(kRing, 0.0),
      tr_(kRing, 0.0),
      bw_(kRing / 64, 0) {}

void Transmitter::set_sj(double a_uipp, double f_hz, double t_on) {
    if (next_k_ > 0 && td_[(next_k_ - 1) & (kRing - 1)] >= t_on)
        throw std::logic_error("sinusoidal jitter switched on before bits already generated");
    sj_a_ = a_uipp;
    sj_f_ = f_hz;
    sj_on_ = t_on;
}

void Transmitter::inject_error(std::int64_t k) {
    if (k < next_k_) throw std::logic_error("error injected into a bit already generated");
    flips_.insert(std::upper_bound(flips_.begin(), flips_.end(), k), k);
}

double Transmitter::sj_at(double t) const {
    if (sj_a_ == 0 || t < sj_on_) return 0.0;
    return 0.5 * sj_a_ * ui_ * std::sin(2 * kPi * sj_f_ * (t - sj_on_));
}

void Transmitter::generate() {
    const std::int64_t k = next_k_++;
    int b = prbs_.next();
    if (!flips_.empty() && flips_.front() == k) {
        b ^= 1;
        flips_.erase(flips_.begin());
    }
    const std::size_t i = static_cast<std::size_t>(k & (kRing - 1));
    s_[i] = cfg_.off ? 0.0 : (b ? 1.0 : -1.0);
    if (cfg_.off) last_silent_ = k;
    const std::uint64_t bit = std::uint64_t{1} << (i & 63);
    if (s_[i] > 0) bw_[i >> 6] |= bit;
    else bw_[i >> 6] &= ~bit;
    const double tn = static_cast<double>(k) * ui_tx_;
    td_[i] = tn + sj_at(tn);
    tr_[i] = td_[i] + (rj_ > 0 ? rj_ * gauss_(rng_) : 0.0);
}

bool FrontEnd::default_exact_ = false;

FrontEnd::FrontEnd(const Params& p) : p_(p) {
    {
        const auto& a = p.sat_lin_v;
        const double step = (a.back() - a.front()) / static_cast<double>(a.size() - 1);
        sat_uniform_ = true;
        for (std::size_t i = 0; i < a.size(); ++i)
            if (std::fabs(a[i] - (a.front() + static_cast<double>(i) * step)) > 1e-9 * step)
                sat_uniform_ = false;
        sat_inv_step_ = 1.0 / step;
    }
    const std::size_t n = p.pulse[0].size();
    const double t0 = p.pulse_t0_s + p.fe_delay_s;  // the pulses' first sample, large-signal delay included
    inv_dt_ = 1.0 / p.pulse_dt_s;
    span_ = static_cast<double>(n - 1) * p.pulse_dt_s;
    for (int b = 0; b < kBoosts; ++b) {
        const auto& q = p.pulse[b];
        std::size_t im = 0;
        for (std::size_t i = 0; i < n; ++i)
            if (std::fabs(q[i]) > std::fabs(q[im])) im = i;
        const double half = 0.5 * std::fabs(q[im]);
        // Walk out from the peak to where |p| falls to half, interpolating the crossing.
        double lo = static_cast<double>(im), hi = static_cast<double>(im);
        for (std::size_t i = im; i > 0; --i) {
            if (std::fabs(q[i - 1]) < half) {
                const double a = std::fabs(q[i - 1]), c = std::fabs(q[i]);
                lo = static_cast<double>(i - 1) + (half - a) / (c - a);
                break;
            }
            lo = static_cast<double>(i - 1);
        }
        for (std::size_t i = im; i + 1 < n; ++i) {
            if (std::fabs(q[i + 1]) < half) {
                const double a = std::fabs(q[i]), c = std::fabs(q[i + 1]);
                hi = static_cast<double>(i) + (a - half) / (a - c);
                break;
            }
            hi = static_cast<double>(i + 1);
        }
        cursor_[b] = t0 + 0.5 * (lo + hi) * p.pulse_dt_s;
        std::int64_t f = 0, l = static_cast<std::int64_t>(n) - 1;
        while (f < l && std::fabs(q[static_cast<std::size_t>(f)]) < 1e-6) ++f;
        while (l > f && std::fabs(q[static_cast<std::size_t>(l)]) < 1e-6) --l;
        // keep the neighbours: the interpolation towards them reaches the kept span
        first_[b] = f > 0 ? f - 1 : 0;
        last_[b] = l + 1 < static_cast<std::int64_t>(n) ? l + 1 : l;
        const double y_far = (cursor_[b] - t0) + kNearUi * p.ui_s;
        far_first_[b] = static_cast<std::int64_t>(std::ceil(y_far / p.pulse_dt_s));
        two_part_[b] = static_cast<double>(last_[b] - first_[b]) * p.pulse_dt_s >
                           kDirectUi * p.ui_s &&
                       far_first_[b] <= last_[b];
    }
}

void FrontEnd::set_boost(int code) {
    if (code < 0 || code >= kBoosts) throw std::logic_error("boost code out of range");
    boost_ = code;
}

double FrontEnd::sum_direct(Transmitter& tx, double t, bool random, std::int64_t k_min) const {
    const double uit = tx.ui_tx();
    const double slack = 0.5 * tx.sj_amplitude_uipp() * p_.ui_s + 10 * p_.rj_tx_s_rms + 2 * uit;
    const double x0 = t - (p_.pulse_t0_s + p_.fe_delay_s);  // T_k must lie in [x0 - span, x0]
    const double dt = p_.pulse_dt_s;
    const double a = static_cast<double>(first_[boost_]) * dt;  // kept samples: x in [a, b]
    const double b = static_cast<double>(last_[boost_]) * dt;
    std::int64_t k_lo = static_cast<std::int64_t>(std::floor((x0 - b - slack) / uit));
    std::int64_t k_hi = static_cast<std::int64_t>(std::ceil((x0 - a + slack) / uit));
    if (k_lo < k_min) k_lo = k_min;
    if (k_lo < 0) k_lo = 0;
    if (k_hi < k_lo) return 0.0;
    tx.ensure(k_hi);
    if (tx.generated() - k_lo > Transmitter::kRing)
        throw std::logic_error("front end reached back past the transmitter's ring");
    const auto& q = p_.pulse[boost_];
    const std::int64_t n = static_cast<std::int64_t>(q.size());
    double acc = 0.0;
    for (std::int64_t k = k_lo; k <= k_hi; ++k) {
        const double sk = tx.s(k);
        if (sk == 0.0) continue;
        const double y = x0 - (random ? tx.t_rnd(k) : tx.t_det(k));
        const double x = y * inv_dt_;
        if (x < 0.0) continue;
        const std::int64_t i = static_cast<std::int64_t>(x);
        if (i >= n - 1) {
            if (i == n - 1 && x == static_cast<double>(n - 1)) acc += sk * q[n - 1];
            continue;
        }
        const double fr = x - static_cast<double>(i);
        acc += sk * (q[i] + fr * (q[i + 1] - q[i]));
    }
    return acc;
}

const FrontEnd::FarTable& FrontEnd::far_table(double ui_tx) const {
    for (const auto& f : far_)
        if (f.boost == boost_ && f.ui_tx == ui_tx) return f;
    FarTable f;
    f.boost = boost_;
    f.ui_tx = ui_tx;
    const double dt = p_.pulse_dt_s;
    f.y_far = static_cast<double>(far_first_[boost_]) * dt;
    const double y_end = static_cast<double>(last_[boost_]) * dt;  // last kept sample
    const int need = static_cast<int>(std::floor((y_end - f.y_far) / ui_tx)) + 1;
    f.taps = (need + 63) / 64 * 64;
    f.groups = f.taps / 4;
    const auto& q = p_.pulse[boost_];
    const std::int64_t n = static_cast<std::int64_t>(q.size());
    auto pulse_at = [&](double y) {  // p at y (s after the first sample), zero outside
        const double x = y * inv_dt_;
        if (x < 0.0) return 0.0;
        const std::int64_t i = static_cast<std::int64_t>(x);
        if (i >= n - 1) return (i == n - 1 && x == static_cast<double>(n - 1)) ? q[n - 1] : 0.0;
        const double fr = x - static_cast<double>(i);
        return q[i] + fr * (q[i + 1] - q[i]);
    };
    f.sums.assign(static_cast<std::size_t>(kFarPhases + 1) * f.groups * 16, 0.0f);
    double h[4], row[16];
    for (int m = 0; m <= kFarPhases; ++m) {
        const double phi = f.y_far + m * ui_tx / kFarPhases;
        for (int g = 0; g < f.groups; ++g) {
            for (int i = 0; i < 4; ++i) h[i] = pulse_at(phi + (f.taps - 1 - 4 * g - i) * ui_tx);
            row[0] = -(h[0] + h[1] + h[2] + h[3]);
            for (int v = 1; v < 16; ++v) {
                const int i = __builtin_ctz(static_cast<unsigned>(v));  // lowest set bit
                row[v] = row[v & (v - 1)] + 2 * h[i];
            }
            float* out = &f.sums[(static_cast<std::size_t>(m) * f.groups + g) * 16];
            for (int v = 0; v < 16; ++v) out[v] = static_cast<float>(row[v]);
        }
    }
    far_.push_back(std::move(f));
    return far_.back();
}

double FrontEnd::v_lin(Transmitter& tx, double t, bool random) const {
    if (exact_ || !has_far_part()) return sum_direct(tx, t, random, 0);
    const double uit = tx.ui_tx();
    const FarTable& f = far_table(uit);
    const double x0 = t - (p_.pulse_t0_s + p_.fe_delay_s);
    // The far bits k_old .. k1 on the grid k UI_tx + c: phi = x0 - c - k1 UI_tx lies in
    // [y_far, y_far + UI_tx).
    const double c = tx.sj_at(x0 - f.y_far);
    const std::int64_t k1 = static_cast<std::int64_t>(std::floor((x0 - c - f.y_far) / uit));
    const std::int64_t k_old = k1 - f.taps + 1;
    if (k_old < 0) return sum_direct(tx, t, random, 0);
    tx.ensure(k1 + 1);
    if (k_old <= tx.last_silent()) return sum_direct(tx, t, random, 0);
    if (tx.generated() - k_old > Transmitter::kRing)
        throw std::logic_error("front end reached back past the transmitter's ring");
    // The nearest of the kFarPhases + 1 phases (the far part is smooth: its change over
    // UI_tx / (2 kFarPhases) is within the tolerance).
    int m = static_cast<int>(std::lround((x0 - c - static_cast<double>(k1) * uit - f.y_far) / uit *
                                         kFarPhases));
    if (m < 0) m = 0;
    if (m > kFarPhases) m = kFarPhases;
    const float* r = &f.sums[static_cast<std::size_t>(m) * f.groups * 16];
    float s0 = 0, s1 = 0, s2 = 0, s3 = 0;
    for (int wd = 0; wd < f.taps / 64; ++wd) {
        std::uint64_t bits = tx.word_at(k_old + 64 * wd);
        const float* a = r + wd * 256;
        for (int g = 0; g < 16; g += 4) {
            s0 += a[g * 16 + static_cast<unsigned>(bits & 15)];
            s1 += a[(g + 1) * 16 + static_cast<unsigned>((bits >> 4) & 15)];
            s2 += a[(g + 2) * 16 + static_cast<unsigned>((bits >> 8) & 15)];
            s3 += a[(g + 3) * 16 + static_cast<unsigned>((bits >> 12) & 15)];
            bits >>= 16;
        }
    }
    const double far = static_cast<double>(s0) + s1 + s2 + s3;
    return far + sum_direct(tx, t, random, k1 + 1);
}

double FrontEnd::sat(double x) const {
    const auto& a = p_.sat_lin_v;
    const auto& b = p_.sat_out_v;
    const std::size_t m = a.size();
    std::size_t j;  // segment j .. j+1
    if (x <= a[0]) j = 0;
    else if (x >= a[m - 1]) j = m - 2;
    else if (sat_uniform_) {
        j = static_cast<std::size_t>((x - a[0]) * sat_inv_step_);
        // rounding at a point: step to the segment that holds x
        while (j > 0 && x < a[j]) --j;
        while (j + 2 < m && x >= a[j + 1]) ++j;
    } else j = static_cast<std::size_t>(std::upper_bound(a.begin(), a.end(), x) - a.begin()) - 1;
    if (j > m - 2) j = m - 2;
    return b[j] + (x - a[j]) * (b[j + 1] - b[j]) / (a[j + 1] - a[j]);
}

}  // namespace obrix::model
