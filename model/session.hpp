// obrix-model: what the commands do with a lane: training through the logic's registers,
// the deterministic sampling margin, the jitter-tolerance search and the margin scan.
#pragma once

#include <cstdint>
#include <functional>
#include <ostream>
#include <string>
#include <vector>

#include "lane.hpp"

namespace obrix::model {

// The register map of the logic (the project's page "Obrix logic: ports, registers and the
// contract with the lane and the model", section "Register map").
namespace reg {
constexpr int kCtrl = 0, kGains = 1, kOverride = 2, kTimeout = 3, kStatus = 4, kTrims = 5,
              kCodes = 6, kErrors = 7, kBits = 8;
constexpr int kReset = 0, kCal = 1, kAcq = 2, kTrack = 3, kCheck = 4, kLocked = 5,
              kCalFail = 6, kTimeoutState = 7;
inline std::uint32_t ctrl(bool start, bool prbs31, int boost, bool hold) {
    return (start ? 1u : 0u) | (prbs31 ? 2u : 0u) | (static_cast<std::uint32_t>(boost & 7) << 2) |
           (hold ? 32u : 0u);
}
inline std::uint32_t timeout(int step_wait, int avg, int acq_x64, int timeout_x256) {
    return static_cast<std::uint32_t>(step_wait & 255) |
           (static_cast<std::uint32_t>(avg & 255) << 8) |
           (static_cast<std::uint32_t>(acq_x64 & 255) << 16) |
           (static_cast<std::uint32_t>(timeout_x256 & 255) << 24);
}
inline int status_state(std::uint32_t s) { return static_cast<int>(s & 15); }
inline bool status_lock(std::uint32_t s) { return (s >> 4) & 1; }
inline bool status_cal_done(std::uint32_t s) { return (s >> 5) & 1; }
inline bool status_cal_fail(std::uint32_t s) { return (s >> 6) & 1; }
inline int status_cal_fail_mask(std::uint32_t s) { return static_cast<int>((s >> 7) & 15); }
inline bool status_timeout(std::uint32_t s) { return (s >> 11) & 1; }
inline int status_timeout_state(std::uint32_t s) { return static_cast<int>((s >> 12) & 15); }
const char* state_name(int s);
}  // namespace reg

// Bits simulated by every lane of a command (the transmitter's bits).
struct Stats {
    std::int64_t bits = 0;
    void add(Lane& l) { bits += l.tx().generated(); }
};

struct TrainOptions {
    int boost = 7;
    bool prbs31 = false;
    std::int64_t max_ticks = 600000;  // 2.4 ms of 250 MHz ticks: past every time-out
    bool write_timeout = false;       // write TIMEOUT first (else its reset values)
    std::uint32_t timeout_value = 0;
    bool write_gains = false;         // write GAINS first (else its reset values)
    std::uint32_t gains_value = 0;
};

struct TrainResult {
    bool locked = false;
    bool ended = false;     // lock, CAL_FAIL or TIMEOUT reached within max_ticks
    double lock_time_s = 0; // reset to lock_o high (transmitter time axis)
    std::uint32_t status = 0;
    int trim[4] = {0, 0, 0, 0};
    int code_data = 0, code_edge = 0, boost = 0;
    bool cal_fail = false;
};

// Resets the lane, starts the sequence through CTRL and runs until lock_o, CAL_FAIL or
// TIMEOUT (or max_ticks). trace, when given, gets one CSV row each clk_i cycle.
TrainResult train(Lane& lane, const TrainOptions& o, std::ostream* trace = nullptr);
void write_trace_header(std::ostream& os);

// Deterministic sampling margin at fixed codes: for each data sampler the least signed
// distance s (f(v_lin) + offset(trim)) over `bits` successive data decisions (half even,
// half odd) of the PRBS of `prbs_order` at 0 ppm, no noise, no jitter. per[0] de, per[1] do;
// returns the smaller (V).
double deterministic_margin(const Params& p, int boost, int code_data, int trim_de, int trim_do,
                            int prbs_order, int bits, double per[2]);

// One jitter-tolerance trial: train at ppm, then sinusoidal jitter of a_uipp at f_hz; one
// period to settle, then the estimate over `periods` periods.
struct JtolTrial {
    bool locked = false;
    double ber = 1.0;
    double log10_ber = 0.0;
    std::int64_t decisions = 0;
    std::uint32_t errors = 0;  // ERRORS register counted during the estimate
    double code_pp = 0;        // ramp_removed_pp of the data code over the estimate
};
JtolTrial jtol_trial(const Params& p, std::uint64_t seed, const TrainOptions& o, double ppm,
                     double a_uipp, double f_hz, int periods, Stats& st);

// Bisection for the largest x in [0, hi] at which pass(x) holds, pass taken as true below
// a threshold and false above it: pass(0) first (false: 0), then pass(hi) (true: hi, the
// top reached), then `steps` halvings; the result is the last passing x, within
// hi / 2^steps below the threshold.
struct Bisection {
    double value = 0;
    bool hit_top = false;
};
Bisection bisect_largest(const std::function<bool(double)>& pass, double hi, int steps);

// The jitter-tolerance search: bisect_largest over the amplitude (UIpp) at 1 MHz, each
// trial passing when it locked and its estimate is at or below target.
struct JtolSearch {
    double uipp = 0;
    std::int64_t decisions = 0;
    bool lock_failed = false;
    bool hit_top = false;
    // The trial without sinusoidal jitter (the bisection's first): the locked loop's dither
    // at the offset (ramp_removed_pp over its estimate, 500 cycles); NaN if it did not lock.
    double code_pp_no_sj = 0;
};
JtolSearch jtol_search(const Params& p, std::uint64_t seed, const TrainOptions& o, double ppm,
                       double hi, int steps, double target, Stats& st);

// The data code of a locked lane over `cycles` clk_i cycles: its mean (unwrapped modulo 64,
// rounded, back into 0..63) and its peak-to-peak span in codes about the ramp that the
// transmitter's frequency offset asks for (ramp_pp). A bang-bang loop dithers; the mean is
// the code to hand on, not the code of one instant (at 0 ppm; at an offset it is the
// middle of a ramp).
struct CodeStats {
    int mean_code = 0;
    double mean = 0;  // unrounded, in 0..64
    double pp = 0;
};
CodeStats code_stats(Lane& lane, int cycles);

// The code ramp of a frequency offset, in codes a clk_i cycle: a transmitter faster by ppm
// makes the data arrive earlier, a smaller code: -ppm 1e-6 x 128 UI x 32 codes a UI.
inline double ppm_code_ramp(double ppm) { return -ppm * 1e-6 * 128.0 * 32.0; }

// Peak to peak of a sequence of data codes (one a clk_i cycle, 0..63) unwrapped modulo 64
// (a step of more than 32 codes either way is read as the shorter way round), less the
// straight line ramp * i: the loop's dither and wander about the ramp of a frequency
// offset. Throws std::invalid_argument for an empty sequence or a code outside 0..63.
double ramp_removed_pp(const std::vector<int>& codes, double ramp);

// Horizontal margin scan on a trained lane: CTRL.hold_codes, then each code offset in
// [lo, hi] through OVERRIDE, settle, estimate over `words` words. The offsets are then
// given relative to `centre` (the mean trained code): offset o of the held code h is
// o + h - centre, taken into -32..31, and the points are sorted by it.
struct ScanPoint {
    int offset;
    double log10_ber;
    std::int64_t decisions;
};
std::vector<ScanPoint> margin_scan(Lane& lane, const TrainOptions& o, int lo, int hi, int words,
                                   int centre);

}  // namespace obrix::model
