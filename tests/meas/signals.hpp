// Tests of obrix-meas: synthetic signals with answers known by construction.
#pragma once

#include <cmath>
#include <vector>

namespace meas_test {

// NRZ waveform at x: symbol k holds levels[k] over [start + k*period, start + (k+1)*period);
// at each inner boundary the level moves linearly over `edge` centred on the boundary;
// before the first and after the last symbol the end levels are held.
inline double nrz(double x, const std::vector<double>& levels, double start, double period,
                  double edge) {
    const long n = static_cast<long>(levels.size());
    long k = static_cast<long>(std::floor((x - start) / period));
    if (k < 0) k = 0;
    if (k > n - 1) k = n - 1;
    const double b_next = start + static_cast<double>(k + 1) * period;
    const double b_prev = start + static_cast<double>(k) * period;
    if (k + 1 < n && x > b_next - edge / 2) {
        const double f = (x - (b_next - edge / 2)) / edge;
        return levels[k] + f * (levels[k + 1] - levels[k]);
    }
    if (k >= 1 && x < b_prev + edge / 2) {
        const double f = (x - (b_prev - edge / 2)) / edge;
        return levels[k - 1] + f * (levels[k] - levels[k - 1]);
    }
    return levels[k];
}

// Uniform time grid of n points from t_start with step dt.
inline std::vector<double> grid(double t_start, double dt, std::size_t n) {
    std::vector<double> t(n);
    for (std::size_t i = 0; i < n; ++i) t[i] = t_start + static_cast<double>(i) * dt;
    return t;
}

}  // namespace meas_test
