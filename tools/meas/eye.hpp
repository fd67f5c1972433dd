// obrix-meas: folded eye of a differential signal against the bits sent.
//
// Definitions (u = (t - t0)/ui is time in UI from t0; v = p - n is given as one column):
// 1. Latency and rough phase. The slots [m, m+1) that lie wholly inside [from, to] are
//    sampled at B phases j/B (j = 0..B-1) by linear interpolation. For each latency L in
//    0..max_latency that keeps every bit m - L inside the sent sequence, and each phase,
//    the agreement is the sum over the slots of (v - mean v) * (+1 for a 1, -1 for a 0)
//    of sent bit m - L. The (L, phase c) with the largest agreement wins (ties: the
//    smallest L, then the smallest phase). Bit n is then centred near u = n + L + c.
// 2. Where the UI starts. Between the centres of bits n-1 and n (u from n + L + c - 1
//    to n + L + c) of every pair of sent bits that differ, the crossing of v through the
//    mid level (halfway between the mean of ones and the mean of zeros at phase c) in the
//    expected direction is found (the one nearest the middle, when there are several).
//    The median s of those crossings, as a phase relative to slot n + L, is where each
//    bit's UI starts (s = c - 1/2 when no crossing is found). So the folded eye is cut where
//    the bits change, and for an open eye the cut falls in the crossing, not the opening.
//    Folded eye: bit n is sampled at the B phases s + (k + 1/2)/B, k = 0..B-1. The bits
//    used are those whose UI lies wholly in [from, to] and inside the sent sequence; their
//    count is eye_bits. At each phase, the inner eye is min(v over bits sent as 1) -
//    max(v over bits sent as 0), and the eye is open at the 0 V threshold when min of
//    ones > 0 and max of zeros < 0.
// 3. Figures. height = the largest inner eye over the B phases (negative when closed).
//    The reported phase is the centre of the longest circular run of phases whose inner
//    eye is within 1 nV of that largest value (so a flat-topped eye reports its middle).
//    width = the longest circular run of open phases, divided by B. The reported
//    latency and phase are normalised so the phase lies in [0, 1): the best sampling
//    instant of bit n is t0 + (n + latency + phase) * ui. This normalisation may give
//    latency -1 or max_latency + 1 when the eye centre sits on a slot boundary.
#pragma once

#include <cstdint>
#include <vector>

namespace obrix::meas {

struct EyeConfig {
    double ui = 0;
    double t0 = 0;
    double from = 0;
    double to = 0;
    int max_latency = 64;
    int bins = 128;
};

struct EyePoint {
    double phase_ui;   // relative to t0 + latency*ui (may run below 0 or above 1)
    double min_ones;   // V
    double max_zeros;  // V
};

struct EyeResult {
    double height = 0;    // V
    double width_ui = 0;
    double phase_ui = 0;  // in [0, 1)
    int latency = 0;
    std::size_t bits = 0;
    std::size_t ones = 0;
    std::size_t zeros = 0;
    std::vector<EyePoint> folded;  // B points in phase order
};

// t: strictly increasing times; v: the differential signal at those times.
EyeResult measure_eye(const std::vector<double>& t, const std::vector<double>& v,
                      const std::vector<std::uint8_t>& sent, const EyeConfig& cfg);

// The crossing of v through `level` in one direction (rising: a row pair with
// v[i] < level <= v[i+1]; falling: v[i] > level >= v[i+1]), time interpolated linearly,
// over the row pairs that start in [ta, tb), nearest to tm (the first of equals). Returns
// false when there is none. Step 2 uses it with tm halfway between the two bit centres.
bool nearest_crossing(const std::vector<double>& t, const std::vector<double>& v, double level,
                      double ta, double tb, bool rising, double tm, double& tc);

// Longest circular run of true flags: (start, length); (0, 0) when there is none and
// (0, size) when all are true. Ties: the first run met going round from the first false.
std::pair<std::size_t, std::size_t> longest_circular_run(const std::vector<bool>& flags);

}  // namespace obrix::meas
