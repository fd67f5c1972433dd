// obrix-meas: supply power and energy per bit.
//
// The current column of a supply is ngspice's current through that voltage source,
// positive when it flows into the source's + node (through the source to its - node), so
// a source that delivers power has a negative current. For a source of value V:
//     power = -V * mean(I),  mean(I) = (1/(to - from)) * integral of I over [from, to],
// integrated by the trapezoidal rule with the end points interpolated linearly.
// A supply whose power comes out negative (it absorbs power) is an Error: it signals a
// swapped sign or a wrong source. So is a supply whose current is exactly 0 at every row
// of the window and at its interpolated ends (it carries no current): its power of 0 would
// pass a lone max silently.
#pragma once

#include <string>
#include <vector>

#include "wave.hpp"

namespace obrix::meas {

// Mean of y over [from, to] (trapezoidal; from < to, both inside the waveform).
double mean_over(const std::vector<double>& t, const std::vector<double>& y, double from,
                 double to);

// True when y is not exactly 0 somewhere in [from, to] (rows inside and interpolated
// ends; the window must lie inside the waveform).
bool carries_current(const std::vector<double>& t, const std::vector<double>& y, double from,
                     double to);

struct Supply {
    std::string name;  // column or source name, looked up as NameKind::Current
    double volts = 0;
};

struct SupplyPower {
    std::string label;  // figure suffix: the name without i( ) and with non-alphanumerics as _
    std::string column;
    double power_w = 0;
};

struct EnergyResult {
    std::vector<SupplyPower> supplies;
    double power_w = 0;
    double pj_per_bit = 0;
};

// Figure suffix for a supply name: "i(xlane.vcc)" -> "xlane_vcc", "vcc" -> "vcc".
std::string supply_label(const std::string& name);

EnergyResult measure_energy(const Wave& wave, const std::vector<Supply>& supplies, double from,
                            double to, double rate);

}  // namespace obrix::meas
