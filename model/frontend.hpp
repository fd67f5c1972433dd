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
// Front end. v_lin(t) = sum_k s_k p(t - T_k - fe_delay), p = pulse_bK linearly interpolated
// between its samples at pulse_t0 + i dt and zero outside them; v(t) = f(v_lin(t)), f = the
// curve sat_lin_v -> sat_out_v, linear between points and extended with its end slopes;
// fe_delay (fe_delay_s) is the large-signal delay that the small-signal pulse leaves out, so
// every time below that is written from pulse_t0 is from t0 = pulse_t0 + fe_delay. Shifting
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
    // Bits kb .. kb+63 as one word (bit i = 1 when bit kb+i is a 1); kb >= 0, every one of
    // them generated and still in the ring.
    std::uint64_t word_at(std::int64_t kb) const {
        const std::uint64_t i = static_cast<std::uint64_t>(kb) & (kRing - 1);
        const std::uint64_t w = i >> 6, o = i & 63;
        if (o == 0) return bw_[w];
        return (bw_[w] >> o) | (bw_[(w + 1) & (kRing / 64 - 1)] << (64 - o));
    }
    // The last bit generated with s_k = 0 (transmitter off), -1 if none.
    std::int64_t last_silent() const { return last_silent_; }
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
    std::int64_t last_silent_ = -1;
    std::vector<double> s_, td_, tr_;
    std::vector<std::uint64_t> bw_;  // the ring's bits packed, bit k at (k mod kRing)
};

// Evaluation cost. A pulse response may be long (the block bench writes up to 8192 samples,
// 512 UI at UI/16), and the direct sum over every bit of its span costs about 5 ns a bit at
// each of the 2 to 5 evaluations a UI: a 512-UI pulse ran at 0.17 million bits a CPU second
// against 1.9 million for the 32-UI synthetic file. A pulse whose kept samples (those of
// 1 uV or more, above) span more than kDirectUi UI is therefore summed in two parts, split
// at y_far = cursor + kNearUi UI (y = t - pulse_t0 - T_k, the time since the bit's start
// less the pulse's first sample):
//   near  the bits after k1 (y below about y_far): summed one by one as above, each with its
//         own start T_k, random jitter included;
//   far   the bits k1 - J + 1 .. k1, J a multiple of 64 covering the rest of the pulse,
//         taken on the transmitter's grid k UI_tx + c, c the sinusoidal jitter at the far
//         boundary (their random jitter and the change of the sinusoidal jitter across the
//         span are left out: there the pulse is a slow tail), and summed from per-phase tap
//         tables: for the kFarPhases + 1 phases phi_m = y_far + m UI_tx / kFarPhases, taps
//         h_m[j] = p(phi_m + j UI_tx), grouped by 4 bits into tables of the 16 sums
//         sum_i (+-1) h_m[j_i] (single precision, 8 kB a phase, so that the phases in use
//         stay in cache), at the phase nearest phi.
// Each bit is in exactly one part. Against the direct sum the two parts differ by at most
// 0.1 % of the pulse's peak at any instant (the model's tests: a 512-UI pulse with a tail
// of 1 % of its peak decaying over 40 UI and a floor of +-3 uV of numerical noise, at 0 and
// +-200 ppm and up to 8 UIpp of sinusoidal jitter at 1 MHz; 0.09 % seen); that pulse runs
// at about 1.1 million bits a CPU second. Pulses of at most kDirectUi UI (the committed
// synthetic file's 32 UI) are summed directly: their answers are unchanged. While a bit of
// the far span is silent (before the first bit, or sent with the transmitter off) the
// direct sum is used. set_exact(true) uses the direct sum always.
class FrontEnd {
public:
    static constexpr int kFarPhases = 32;
    static constexpr double kNearUi = 8.0;     // y_far = cursor + kNearUi UI
    static constexpr double kDirectUi = 64.0;  // pulses up to this span: the direct sum
    // The default of set_exact for FrontEnds made from now on (the command line's
    // --front-end direct).
    static void set_default_exact(bool exact) { default_exact_ = exact; }

    explicit FrontEnd(const Params& p);

    void set_boost(int code);
    int boost() const { return boost_; }
    void set_exact(bool exact) { exact_ = exact; }
    bool exact() const { return exact_; }

    // Linear output at t from the transmitter's bits (deterministic or random starts).
    double v_lin(Transmitter& tx, double t, bool random) const;
    // The same by the direct sum over every bit, whatever set_exact says.
    double v_lin_direct(Transmitter& tx, double t, bool random) const {
        return sum_direct(tx, t, random, 0);
    }
    // Whether the current boost's pulse is summed in two parts (longer than kDirectUi).
    bool has_far_part() const { return two_part_[boost_]; }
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
    // First sample index of the far part of each pulse (y_far / dt, rounded up).
    std::int64_t far_first_[kBoosts];
    bool two_part_[kBoosts];
    static bool default_exact_;
    bool exact_ = default_exact_;
    // The tap tables of one boost code at one transmitter UI (built on first use).
    struct FarTable {
        int boost = -1;
        double ui_tx = 0;
        double y_far = 0;      // seconds
        int taps = 0;          // far bits summed: a multiple of 64
        int groups = 0;        // of 4 bits: taps / 4
        // [(m * groups + q) * 16 + nibble]: group q holds the bits k_old + 4q .. + 3 (the
        // oldest first), nibble bit i the bit k_old + 4q + i, tap taps - 1 - 4q - i
        std::vector<float> sums;
    };
    mutable std::vector<FarTable> far_;
    const FarTable& far_table(double ui_tx) const;
    // The direct sum over the bits from k_min on (0: all; the near part: the bits after
    // the far ones).
    double sum_direct(Transmitter& tx, double t, bool random, std::int64_t k_min) const;
    // sat_lin_v evenly spaced (to 1e-9 of a step): the segment is found by division.
    bool sat_uniform_ = false;
    double sat_inv_step_ = 0;
};

}  // namespace obrix::model
