// obrix-meas clockphase: the data clock's phase in the transistor lane against the phase
// that the model's parameter file predicts for it.
//
// Definitions (times in s on the simulation's axis; t0 = the transmitter's first bit on that
// axis, so the transmitter's axis is t - t0; P = 2 ui, the clock's period):
// 1. Measured crossings: the rising crossings of the data clock (a differential column, e.g.
//    ckd = v(xlane.ckd_p) - v(xlane.ckd_n)) through `threshold` (0 V by default): row pairs
//    with clk[i] < threshold <= clk[i+1], the time interpolated linearly, kept when it lies
//    in [from, to].
// 2. The prediction: the model places the data-even sampler's decisions, the rising
//    crossings of the data clock, at clk_t0_s + pi_delay_s[code] + n P on the transmitter's
//    axis (the model's parameter page, "What the fields mean to the model"), with clk_t0_s
//    and pi_delay_s read from the parameter file.
// 3. Each crossing's error e = wrap(tc - t0 - (clk_t0_s + pi_delay_s[code])), with
//    wrap(x) = x - P floor((x + P/2) / P), in [-ui, ui). The errors are unwrapped about the
//    first one (each taken within half a period of it), averaged, and the mean wrapped
//    again into [-ui, ui). Figures, in UI: clock_phase_error_ui (that mean, positive when
//    the lane's clock is later than the model's), clock_phase_lane_ui and
//    clock_phase_model_ui (the two phases on the transmitter's axis reduced to [0, 2) UI),
//    clock_phase_spread_ui (the largest less the smallest unwrapped error), and the count
//    of crossings.
// Errors: no rising crossing in the window, a window outside the waveform or empty, a
// spread of half a UI or more (a quarter of the period: no single phase), a code outside the parameter file's
// pi_delay_s, and the parameter file's own faults (parse_params).
#pragma once

#include <map>
#include <string>
#include <vector>

namespace obrix::meas {

// The model's parameter file (its format as the model's parameter page states it): each
// line is blank, a comment from '#', or "name = v1 v2 ..." with a name of letters, digits
// and underscores and one or more numbers. An Error (naming the file and the line) on any
// other line, a repeated name or a field that is not a finite number. The values by name.
std::map<std::string, std::vector<double>> parse_params(const std::string& text,
                                                        const std::string& source);

struct ClockPhaseConfig {
    double ui = 0;
    double t0 = 0;
    double from = 0;
    double to = 0;
    double threshold = 0;  // V
    double clk_t0 = 0;     // s, the parameter file's clk_t0_s
    double delay = 0;      // s, its pi_delay_s at the code
};

struct ClockPhaseResult {
    double error_ui = 0;   // in [-1, 1)
    double lane_ui = 0;    // in [0, 2)
    double model_ui = 0;   // in [0, 2)
    double spread_ui = 0;
    std::size_t crossings = 0;
};

// wrap(x) of definition 3, for a period `period`: x - period floor((x + period/2) / period).
double wrap_half(double x, double period);

ClockPhaseResult measure_clock_phase(const std::vector<double>& t, const std::vector<double>& clk,
                                     const ClockPhaseConfig& cfg);

// clk_t0_s and pi_delay_s[code] from a parameter file's values: an Error when either is
// missing, clk_t0_s does not hold one value, pi_delay_s does not hold 64, or the code is
// outside 0..63.
void prediction_from_params(const std::map<std::string, std::vector<double>>& params, long long code,
                            const std::string& source, double& clk_t0, double& delay);

}  // namespace obrix::meas
