// obrix-meas joined: the even and odd demultiplexers' words joined into the full-rate
// stream, as the deserialiser joins them, and checked against the bits sent with one
// latency for the whole joined stream.
//
// Each demultiplexer presents an N-bit word q0..q(N-1) (q0 the earliest) with a word
// clock whose rising edge falls mid-word. Joined bit 2j of a word is the even
// demultiplexer's q(j) and joined bit 2j + 1 the odd one's q(j), j = 0..N-1. That order
// holds only when the odd word clock runs one UI after the even one; the check below
// counts errors when it does not.
//
// Definitions (ui the full-rate unit interval, x = (t - t0)/ui):
// - Even word instants: the rising crossings of the even clock through `threshold` at or
//   after `settle`, times interpolated linearly (rising_crossings of bits.hpp). Word m is
//   read at even instant t_e(m). An even instant whose window t_e(m) + 2N*ui runs past
//   the last row of the waveform is not a word (these are the last instants).
// - Odd instant of word m: the first rising crossing of the odd clock through
//   `threshold` strictly after t_e(m) and no later than t_e(m) + 2N*ui (one word
//   period). A word with no such crossing has a missing odd clock: all 2N of its bits
//   count as errors (N among the even bits, N among the odd), so a missing clock cannot
//   pass.
// - Decisions: each data column is interpolated linearly at its instant (even columns at
//   t_e(m), odd columns at t_o(m)) and read as 1 above `data_threshold`.
// - Joined bits of word m: b(m, 2j) = even column j at t_e(m), b(m, 2j+1) = odd column j
//   at t_o(m), i = 0..2N-1.
// - Slot of word m: S_m = floor(x_e(m) - phase + 1/2), with x_e(m) = (t_e(m) - t0)/ui and
//   phase the circular median (median_phase of bits.hpp) of x_e over the words.
// - Data: joined bit (m, i) is compared with sent bit S_m + i - L. The latency L is
//   searched over 0..max_latency for the fewest mismatches (ties: the smallest L). The
//   sent bits must reach S_m + 2N - 1 for every word at L = 0, else Error (a shorter
//   sequence would leave the right latency untried). A latency that puts any word's
//   S_m - L below 0 is not a candidate; if none is left, Error.
// - Edge: the columns are the edge samplers' demultiplexer outputs. Joined edge bit
//   (m, i) lies between sent bits a = S_m + i - L and a + 1; where those two are equal the
//   edge is determined and must equal them, where they differ it is never counted. L is
//   searched over 0..max_latency for the fewest wrong determined edges (ties: the
//   smallest L). The sent bits must reach a + 1 for every bit at L = 0, else Error; no
//   candidate latency is an Error; no determined edge at the best latency is an Error.
//   The bits of a word with a missing odd clock count as compared bits and as errors.
// - odd_lag_ui: the median of (t_o(m) - t_e(m))/ui over the words with an odd instant
//   (the mean of the middle two for an even count); near 1 for the lane in order.
// - Errors (Error): N = 0 or unequal even and odd column counts, a missing column, ui not
//   positive, max_latency negative, no even crossing at or after settle, no word left,
//   no word with an odd instant (the odd clock never crosses in any word's window), and
//   the sent-bit and latency faults above.
#pragma once

#include <cstddef>
#include <cstdint>
#include <string>
#include <vector>

#include "wave.hpp"

namespace obrix::meas {

enum class JoinedKind { Data, Edge };

// "data" or "edge"; anything else is an Error.
JoinedKind parse_joined_kind(const std::string& text);

struct JoinedConfig {
    double ui = 0;
    double t0 = 0;
    double settle = 0;
    double threshold = 0;       // both word clocks
    double data_threshold = 0;  // every data column
    int max_latency = 128;
    JoinedKind kind = JoinedKind::Data;
    std::string even_clock;
    std::vector<std::string> even_data;  // q0..q(N-1) of the even demultiplexer
    std::string odd_clock;
    std::vector<std::string> odd_data;   // q0..q(N-1) of the odd demultiplexer
};

struct JoinedResult {
    std::size_t errors = 0;       // at the best latency, missing-odd-clock words included
    std::size_t bits = 0;         // data: 2N per word; edge: determined edges + missing words' bits
    int latency = 0;
    std::size_t words = 0;
    std::size_t missing_odd = 0;  // words with no odd crossing in their window
    std::size_t errors_even = 0;  // errors among the bits at even i
    std::size_t errors_odd = 0;   // errors among the bits at odd i
    double odd_lag_ui = 0;        // median (t_o - t_e)/ui over words with an odd instant
    double phase_ui = 0;          // phase of the slots, in [0, 1)
    std::vector<double> missing_times;  // t_e of each word with a missing odd clock
    int latencies_tried = 0;      // candidates searched, 0..min(max_latency, min S_m)
};

JoinedResult measure_joined(const Wave& wave, const std::vector<std::uint8_t>& sent,
                            const JoinedConfig& cfg);

}  // namespace obrix::meas
