// obrix-model: the transmitter and the front end (pulse-response superposition, then the
// CTLE's measured compression).
//
// Transmitter. Bit k is s_k = +1 for a 1 and -1 for a 0 (0 while the transmitter is off).
// It starts at
//     T_k = k UI_tx + sj(k UI_tx) + r_k,    UI_tx = UI / (1 + ppm 1e-6),
//     sj(t) = (A/2) UI sin(2 pi f_sj (t - t_on))  for t >= t_on, else 0   (A in UI pp),
//     r_k  ~ N(0, rj_tx)                                                  (random jitter).
// The deterministic start T_k without r_k is kept too: the error-rate estimate needs the
// waveform without its random parts. The pattern is tools/meas's PRBS (Prbs::next), bit
// k = the k-th output; chosen bits can be inverted (injected errors).
//
// Front end. v_lin(t) = sum_k s_k p(t - T_k), p = pulse_bK linearly interpolated between its
// samples at pulse_t0 + i dt and zero outside them; v(t) = f(v_lin(t)), f = the curve
// sat_lin_v -> sat_out_v, linear between points and extended with its end slopes. Shifting
// each bit's whole pulse by its own T_k is the model's form of edge jitter: two equal
// neighbours with different shifts leave a small doublet where a real edge-jittered wave
// has none (of the order of the slope times the difference of the shifts).
#pragma once

#include <cstdint>
#include <random>
#include <vector>

#include "params.hpp"
#include "prbs.hpp"

namespace obrix::model {

struct TxConfig {
    int prbs_order = 7;            // 7 or 31
    std::uint64_t prbs_seed = 1;   // nonzero, below 2^order
    double ppm = 0;                // transmitter rate above the receiver's 16 Gb/s
    bool random_jitter = true;     // draw r_k (off for the deterministic margin)
    bool off = false;              // no data: s_k = 0
};

class Transmitter {
public:
    static constexpr int kRing = 1 << 13;  // bits kept (more than a pulse span of 1024 UI)

    Transmitter(const Params& p, const TxConfig& cfg, std::uint64_t rng_seed);

    // Sinusoidal jitter of amplitude a_uipp at f_hz from t_on (transmitter time axis) on.
    // Bits generated so far must all start before t_on (checked: a change can't reach back).
    void set_sj(double a_uipp, double f_hz, double t_on);
    // Invert the transmitted bit k (an injected error); k must not be generated yet.
    void inject_error(std::int64_t k);
    void set_off(bool off) { cfg_.off = off; }

    // Makes sure bits up to k exist.
    void ensure(std::int64_t k) {
        while (next_k_ <= k) generate();
    }
    double s(std::int64_t k) const { return s_[k & (kRing - 1)]; }
    double t_det(std::int64_t k) const { return td_[k & (kRing - 1)]; }
    double t_rnd(std::int64_t k) const { return tr_[k & (kRing - 1)]; }
    int bit(std::int64_t k) const { return s(k) > 0 ? 1 : 0; }
    double ui_tx() const { return ui_tx_; }
    double sj_at(double t) const;
    double sj_amplitude_uipp() const { return sj_a_; }
    std::int64_t generated() const { return next_k_; }
    const TxConfig& config() const { return cfg_; }

private:
    void generate();

    double ui_;
    double ui_tx_;
    TxConfig cfg_;
    obrix::meas::Prbs prbs_;
    std::mt19937_64 rng_;
    std::normal_distribution<double> gauss_{0.0, 1.0};
    double rj_;
    double sj_a_ = 0, sj_f_ = 0, sj_on_ = 0;
    std::vector<std::int64_t> flips_;  // sorted, pending
    std::int64_t next_k_ = 0;
    std::vector<double> s_, td_, tr_;
};

class FrontEnd {
public:
    explicit FrontEnd(const Params& p);

    void set_boost(int code);
    int boost() const { return boost_; }

    // Linear output at t from the transmitter's bits (deterministic or random starts).
    double v_lin(Transmitter& tx, double t, bool random) const;
    // The compression curve f.
    double sat(double v_lin) const;
    double v(Transmitter& tx, double t, bool random) const { return sat(v_lin(tx, t, random)); }

    // Cursor time of the current boost's pulse (from the start of its bit): the middle of
    // the span around the pulse's largest magnitude where it stays above half of it.
    double cursor_s() const { return cursor_[boost_]; }
    double cursor_s(int code) const { return cursor_[code]; }
    // Bits that a sample at t can see: starts T_k within [t - t0 - span, t - t0].
    double span_s() const { return span_; }

private:
    const Params& p_;
    int boost_ = 7;
    double inv_dt_;
    double span_;
    double cursor_[kBoosts];
    // Samples first..last of each pulse hold every sample of magnitude 1 uV or more; the
    // sum skips bits whose pulse is all below that at the instant (the leading and trailing
    // samples of a settled response). Nothing else is cut.
    std::int64_t first_[kBoosts], last_[kBoosts];
    // sat_lin_v evenly spaced (to 1e-9 of a step): the segment is found by division.
    bool sat_uniform_ = false;
    double sat_inv_step_ = 0;
};

}  // namespace obrix::model
