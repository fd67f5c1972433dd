// obrix-meas: supply power and energy per bit (definitions in energy.hpp).
#include "energy.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>

#include "util.hpp"

namespace obrix::meas {

double mean_over(const std::vector<double>& t, const std::vector<double>& y, double from,
                 double to) {
    if (!(to > from)) throw Error("energy: --to must be after --from");
    if (t.size() < 2 || y.size() != t.size()) throw Error("energy: bad waveform");
    if (from < t.front() || to > t.back())
        throw Error("energy: window " + format_number(from) + " to " + format_number(to) +
                    " s is not inside the waveform (" + format_number(t.front()) + " to " +
                    format_number(t.back()) + " s)");
    // First row strictly after `from`, first row at or after `to`.
    const std::size_t a =
        static_cast<std::size_t>(std::upper_bound(t.begin(), t.end(), from) - t.begin());
    const std::size_t b =
        static_cast<std::size_t>(std::lower_bound(t.begin(), t.end(), to) - t.begin());
    const double y_from = interpolate(t, y, from);
    const double y_to = interpolate(t, y, to);
    double area = 0;
    double tp = from, yp = y_from;
    for (std::size_t i = a; i < b; ++i) {
        area += 0.5 * (y[i] + yp) * (t[i] - tp);
        tp = t[i];
        yp = y[i];
    }
    area += 0.5 * (y_to + yp) * (to - tp);
    return area / (to - from);
}

bool carries_current(const std::vector<double>& t, const std::vector<double>& y, double from,
                     double to) {
    if (t.size() < 2 || y.size() != t.size()) throw Error("energy: bad waveform");
    if (interpolate(t, y, from) != 0 || interpolate(t, y, to) != 0) return true;
    const std::size_t a =
        static_cast<std::size_t>(std::upper_bound(t.begin(), t.end(), from) - t.begin());
    const std::size_t b =
        static_cast<std::size_t>(std::lower_bound(t.begin(), t.end(), to) - t.begin());
    for (std::size_t i = a; i < b; ++i)
        if (y[i] != 0) return true;
    return false;
}

std::string supply_label(const std::string& name) {
    std::string s = to_lower(name);
    if (s.size() > 3 && s.compare(0, 2, "i(") == 0 && s.back() == ')') s = s.substr(2, s.size() - 3);
    const std::string br = "#branch";
    if (s.size() > br.size() && s.compare(s.size() - br.size(), br.size(), br) == 0)
        s.resize(s.size() - br.size());
    for (char& c : s)
        if (!std::isalnum(static_cast<unsigned char>(c))) c = '_';
    return s;
}

EnergyResult measure_energy(const Wave& wave, const std::vector<Supply>& supplies, double from,
                            double to, double rate) {
    if (supplies.empty()) throw Error("energy: no --supply given");
    if (!(rate > 0)) throw Error("energy: --rate must be positive");
    EnergyResult r;
    for (const Supply& s : supplies) {
        const std::size_t c = wave.index(s.name, NameKind::Current);
        SupplyPower p;
        p.label = supply_label(s.name);
        p.column = wave.names[c];
        for (const SupplyPower& q : r.supplies)
            if (q.label == p.label) throw Error("energy: supply '" + s.name + "' given twice");
        const double mean = mean_over(wave.time(), wave.cols[c], from, to);  // checks the window
        if (!carries_current(wave.time(), wave.cols[c], from, to))
            throw Error("energy: supply '" + s.name + "' (column " + p.column +
                        ") carries no current over " + format_number(from) + " to " +
                        format_number(to) +
                        " s (every value is 0): the wrong source, or a block left unsupplied");
        p.power_w = -s.volts * mean;
        if (p.power_w < 0)
            throw Error("energy: supply '" + s.name + "' (column " + p.column + ", " +
                        format_number(s.volts) + " V) absorbs " +
                        format_number(-p.power_w * 1e3) +
                        " mW: a swapped sign or the wrong source");
        r.power_w += p.power_w;
        r.supplies.push_back(p);
    }
    r.pj_per_bit = r.power_w / rate * 1e12;
    return r;
}

}  // namespace obrix::meas
