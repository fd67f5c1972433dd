// obrix-model: the error-rate estimate and the picks of a worst case.
//
// At each data decision the decision variable without its random parts (noise, random
// jitter of transmitter and clock) is d = s * (v_det + offset), s = +1/-1 the bit the sampler
// is meant to decide: a signed distance from the threshold. The random parts enter as
// Gaussian tails: P(error) = Q(d / sigma), sigma = sqrt(noise^2 + (slope rj)^2), slope the
// time derivative of v at the instant, rj = sqrt(rj_tx^2 + rj_clk^2). The estimated error
// rate is the mean of P over the decisions. It is an estimate from the margin with Gaussian
// tails, not a count of errors.
#pragma once

#include <cmath>
#include <cstdint>
#include <limits>
#include <vector>

namespace obrix::model {

// Gaussian tail Q(x) = P(N(0,1) > x), accurate far into the tail (erfc).
inline double q_tail(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

// One decision's error probability. sigma 0: 0 above the threshold, 1 below, 1/2 on it.
inline double error_probability(double d, double sigma) {
    if (sigma > 0) return q_tail(d / sigma);
    return d > 0 ? 0.0 : (d < 0 ? 1.0 : 0.5);
}

struct BerAccumulator {
    double sum = 0;
    std::int64_t n = 0;
    void add(double p) {
        sum += p;
        ++n;
    }
    double ber() const { return n ? sum / static_cast<double>(n) : std::numeric_limits<double>::quiet_NaN(); }
    // log10 of the estimate, floored at -300 (an estimate of exactly 0).
    double log10_ber() const {
        const double b = ber();
        return b > 1e-300 ? std::log10(b) : -300.0;
    }
};

// Worst (smaller) of two margins, worst (smaller) of two tolerances: both orders give the
// same answer; a NaN (a figure that could not be made) wins, so it is never hidden.
inline double worst_of(double a, double b) {
    if (std::isnan(a) || std::isnan(b)) return std::numeric_limits<double>::quiet_NaN();
    return a < b ? a : b;
}

// Horizontal margin from a scan of code offsets: offsets[i] ascending and contiguous,
// pass[i] true where the estimate is at or below the target. The span (in codes) of the
// passing run that contains offset 0: (last - first) of that run; -1 if offset 0 fails or
// is not scanned. A run that reaches an end of the scan is cut there.
int passing_span_codes(const std::vector<int>& offsets, const std::vector<bool>& pass);

}  // namespace obrix::model
