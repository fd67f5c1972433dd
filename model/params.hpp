// obrix-model: the parameter file of one corner (format: the project's page "Obrix model:
// the parameter file that the block benches write").
//
// The reader is strict: a missing field, an unknown field, a repeated name, a number that
// does not parse, a list of the wrong length or a value out of range is a ParamError whose
// message names the file, the line and the field. The caller prints it on stderr and exits
// non-zero before anything reaches stdout.
#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

namespace obrix::model {

class ParamError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

constexpr int kCodes = 64;   // interpolator codes and trim codes
constexpr int kBoosts = 8;   // CTLE boost codes

// Sampler order everywhere in the model: data even, data odd, edge even, edge odd
// (the order of cal_fail_mask in the register STATUS).
enum SamplerId { kDE = 0, kDO = 1, kEE = 2, kEO = 3 };
constexpr int kSamplers = 4;
extern const char* const kSamplerNames[kSamplers];  // "de", "do", "ee", "eo"

struct Params {
    std::string source;                          // file the values came from
    double ui_s = 0;
    double pulse_dt_s = 0;
    double pulse_t0_s = 0;
    double fe_delay_s = 0;                       // the front end's large-signal delay
    std::array<std::vector<double>, kBoosts> pulse;  // pulse_b0..b7, V
    std::vector<double> sat_lin_v, sat_out_v;
    std::array<double, kCodes> pi_delay_s{};
    double clk_t0_s = 0;
    std::array<std::array<double, kCodes>, kSamplers> offset_mv{};
    double noise_mv_rms = 0;
    double rj_clk_s_rms = 0;
    double rj_tx_s_rms = 0;
    double latency_ui = 0;
};

// Reads and checks the whole file. Throws ParamError.
Params read_params(const std::string& path);

// Parses text as if read from a file named `source` (the tests use it too).
Params parse_params(const std::string& text, const std::string& source);

}  // namespace obrix::model
