// obrix-meas: PWL stimulus for ngspice from a bit sequence.
//
// For bits b[0..N-1] (sign s = +1 for a 1, -1 for a 0) the two outputs are
//     p = vcm + vdiff/2 * s,   n = vcm - vdiff/2 * s,
// so p - n swings between -vdiff and +vdiff (2 * vdiff peak to peak differential).
// Bit k lasts one UI, from delay + k*ui to delay + (k+1)*ui. Where the bit changes, the
// level moves linearly over `edge` seconds (0 to 100 %) centred on the bit boundary, so
// it crosses vcm exactly at delay + k*ui. Before `delay` (and from time 0) the first
// bit's level is held; after the last bit its level is held. The last PWL point is at
// delay + N*ui. Requires 0 < edge < ui and delay >= 0.
// With idle_lead (the command line's `--lead idle`) the transmitter is in electrical
// idle before the first bit instead: both outputs sit at vcm from time 0 and move to the
// first bit's level over `edge` seconds centred on `delay` (which must then be at least
// edge/2). An AC-coupled receiver then charges its coupling capacitors to the common
// mode alone in the operating point, not to the first bit's level.
#pragma once

#include <cstdint>
#include <string>
#include <utility>
#include <vector>

namespace obrix::meas {

struct PwlConfig {
    double ui = 0;
    double edge = 0;
    double vcm = 0;
    double vdiff = 0;
    double delay = 0;
    std::string name;    // sources are V<name>_p and V<name>_n
    std::string node_p;
    std::string node_n;
    bool idle_lead = false;  // hold vcm before the first bit (electrical idle)
};

// (time, value) points of one output: level_one for a 1, level_zero for a 0.
// With idle_lead, the output holds level_idle before the first bit.
std::vector<std::pair<double, double>> pwl_points(const std::vector<std::uint8_t>& bits,
                                                  double ui, double edge, double delay,
                                                  double level_one, double level_zero,
                                                  bool idle_lead = false, double level_idle = 0);

// The two source lines with '+' continuation lines, ending in a newline.
std::string pwl_netlist(const std::vector<std::uint8_t>& bits, const PwlConfig& cfg);

// One single-ended NRZ source `V<name> node 0 PWL(...)` (the command line's `nrz`): `high`
// for a 1 and `low` for a 0, with the timing of pwl_points (no idle lead). For a CMOS
// level stream, as the deserialiser bench drives through its own source resistor.
std::string nrz_netlist(const std::vector<std::uint8_t>& bits, double ui, double edge,
                        double delay, double low, double high, const std::string& name,
                        const std::string& node);

}  // namespace obrix::meas
