// obrix-meas: sampling data streams on a clock and comparing them with the bits sent.
//
// Definitions (x = (t - t0)/ui is time in UI from t0):
// - A rising crossing of the clock is a row pair i, i+1 with clk[i] < threshold <=
//   clk[i+1]; its time is found by linear interpolation. Crossings before `settle` are
//   dropped. Each data column is sampled at the crossing time by linear interpolation
//   and read as 1 when above the data threshold.
// - phase: the median of the fractional parts of x_k over the stream's samples, taken on
//   the circle (values are unwrapped around their circular mean first, so samples that
//   straddle a UI boundary do not split).
// - The sample is given the UI slot r_k = round(x_k - phase), so the rounding boundary
//   sits half a UI from where the clock edges fall: a sample at the median phase gets
//   slot floor(x_k), the slot [t0 + r*ui, t0 + (r+1)*ui) it falls in.
// - It is compared with sent bit n_k = r_k - L. The latency L (in UI) is searched over
//   0..max_latency for the fewest mismatches (ties: the smallest L). A latency that puts
//   any sample's n_k outside the sent sequence is not a candidate; if none is left the
//   call is an Error.
// - positions P > 0: every stream must carry one position (n_k mod P the same for all
//   its samples) and the streams' positions must be distinct and cover 0..P-1; when they
//   are not, BitsResult::clash describes the clash (the command line then exits with 3).
// - The sent bits must reach every sample's slot (latency 0 is a candidate); a shorter
//   sequence is an Error, since it would leave the right latency untried.
// - Edge streams (edge_groups): the edge sampler's outputs, each sample taken half a UI
//   after a data sample, between two sent bits. Edge sample k gets its slot r_k as above
//   (from its own median phase) and lies between sent bits n_k = r_k - L and n_k + 1.
//   Where those two bits are equal, the edge is determined and must equal them; where
//   they differ, the edge is not determined and is never counted. L is searched over
//   0..max_latency for the fewest wrong determined edges (ties: the smallest L); the sent
//   bits must reach bit r_k + 1 for every sample. Positions are not checked for edges.
#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "wave.hpp"

namespace obrix::meas {

struct Crossing {
    double time;      // interpolated crossing time
    std::size_t row;  // crossing lies between rows row and row+1
    double frac;      // (time - t[row]) / (t[row+1] - t[row])
};

// Rising crossings of clk through threshold at or after `settle`.
std::vector<Crossing> rising_crossings(const std::vector<double>& t, const std::vector<double>& clk,
                                       double threshold, double settle);

struct BitsGroup {
    std::string clock;
    std::vector<std::string> data;
};

struct BitsConfig {
    double ui = 0;
    double t0 = 0;
    double settle = 0;
    double threshold = 0;       // clock threshold
    double data_threshold = 0;  // data decision threshold
    int max_latency = 64;
    int positions = 0;          // 0: no position check
    std::vector<BitsGroup> groups;
    std::vector<BitsGroup> edge_groups;  // edge streams (see above)
};

struct StreamResult {
    std::string clock;
    std::string data;
    std::size_t samples = 0;
    double phase_ui = 0;   // median fractional phase of the samples, in [0, 1)
    int latency = 0;
    std::size_t errors = 0;
    int position = -1;     // n mod positions, when checked
    std::vector<int> skipped_latencies;  // latencies in 0..max that left the sent sequence
};

struct BitsResult {
    std::vector<StreamResult> streams;
    std::size_t bit_errors = 0;
    std::size_t bits = 0;
    std::vector<StreamResult> edges;  // samples = determined edges compared
    std::size_t edge_errors = 0;
    std::size_t edge_bits = 0;
    std::string clash;  // empty unless the position check failed
};

// One stream from its sample times and decisions (the core of compare_bits).
StreamResult compare_stream(const std::vector<double>& sample_times,
                            const std::vector<std::uint8_t>& decisions,
                            const std::vector<std::uint8_t>& sent, double ui, double t0,
                            int max_latency);

// One edge stream (the core of the edge comparison): `samples` of the result counts the
// determined edges compared, `errors` the wrong ones.
StreamResult compare_edge_stream(const std::vector<double>& sample_times,
                                 const std::vector<std::uint8_t>& decisions,
                                 const std::vector<std::uint8_t>& sent, double ui, double t0,
                                 int max_latency);

// Circular median of the fractional parts of x, in [0, 1).
double median_phase(const std::vector<double>& x);

BitsResult compare_bits(const Wave& wave, const std::vector<std::uint8_t>& sent,
                        const BitsConfig& cfg);

}  // namespace obrix::meas
