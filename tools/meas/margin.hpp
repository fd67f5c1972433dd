// obrix-meas margin: the sampling margin of the two data samplers on the lane's waveform.
//
// Definitions (u = (t - t0)/ui; v = p - n, the CTLE output, given as one column):
// 1. Bit alignment: as `eye` finds it over [from, to] (measure_eye: latency L and the
//    best phase c), so the best sampling instant of bit n is u = n + L + c.
// 2. Sampling instants: the crossings of the data clock (a differential column, e.g.
//    v(xlane.ckd_p)-v(xlane.ckd_n)) through `threshold` (0 V by default) inside
//    [from, to]: the even sampler decides at the rising crossings (clk[i] < threshold <=
//    clk[i+1]), the odd one at the falling crossings (clk[i] > threshold >= clk[i+1]),
//    times interpolated linearly.
// 3. The decision at instant u carries bit n = round(u - L - c) (the bit whose best
//    instant is nearest). Its margin is s_n * (v(u) + offset), with s_n = +1 for a sent 1
//    and -1 for a sent 0, and offset the sampler's residual input-referred offset (the
//    sampler decides 1 when v + offset > 0). A wrong decision has a negative margin.
// 4. Figures: each sampler's least margin over its decisions, and the smaller of the two.
// 5. Sampling offset: each decision's distance from its bit's best instant, in UI,
//    u - L - c - n (in [-1/2, 1/2); positive when the sampler decides after the eye's best
//    phase), averaged over each sampler's decisions and over all of them.
// Errors: a sampler with no decision in the window, a decision whose bit lies outside the
// sent bits, and everything `eye` refuses (window, sent bits too short, ...).
//
// margin_error_pct (the lane bench's agreement of the model with the lane):
// 100 |model - lane| / lane, both margins in the same unit; an Error when the lane's margin
// is at or below 0 (a wrong or undecided decision in the lane: there is no share to take).
#pragma once

#include <cstdint>
#include <vector>

namespace obrix::meas {

struct MarginConfig {
    double ui = 0;
    double t0 = 0;
    double from = 0;
    double to = 0;
    int max_latency = 64;
    double threshold = 0;    // clock threshold, V
    double even_offset = 0;  // V
    double odd_offset = 0;   // V
};

struct SamplerMargin {
    double margin = 0;       // V, least over the decisions
    std::size_t decisions = 0;
    double worst_time = 0;   // s, instant of the least margin
    long long worst_bit = 0;
    double offset_ui = 0;    // mean sampling offset (definition 5)
};

struct MarginResult {
    SamplerMargin even, odd;
    double margin = 0;  // V, the smaller of the two
    int latency = 0;    // alignment used (eye_latency_ui)
    double phase_ui = 0;
    double offset_ui = 0;  // mean sampling offset over both samplers' decisions
};

double margin_error_pct(double model, double lane);

// t: strictly increasing; v the differential data signal, clk the differential clock.
MarginResult measure_margin(const std::vector<double>& t, const std::vector<double>& v,
                            const std::vector<double>& clk, const std::vector<std::uint8_t>& sent,
                            const MarginConfig& cfg);

}  // namespace obrix::meas
