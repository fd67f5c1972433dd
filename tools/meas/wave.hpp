// obrix-meas: reading ngspice `wrdata` tables.
//
// Expected form (ngspice with `set wr_singlescale`, `set wr_vecnames`, after `linearize`):
// a header line of whitespace-separated vector names whose first name is `time`, then
// one row of numbers per time point, as many fields as names. Blank lines are skipped.
// Every one of these is an Error: missing or empty file, no header, first name not
// `time`, a repeated name, no data rows (at least two are needed), a row with fewer or
// more fields than the header, a field that is not a number, a NaN or infinity, a time
// that does not increase strictly from row to row, and a last row without a line end
// (ngspice ends every row with one: a file cut inside its last field can still read as
// numbers; blanks after the last line end are accepted). The time step need not be uniform.
#pragma once

#include <string>
#include <string_view>
#include <vector>

namespace obrix::meas {

// How a name given on the command line is looked up among the header names, always
// ignoring case (ngspice writes names in lower case). An exact match wins; otherwise
//   Voltage: NAME, then v(NAME)
//   Current: NAME, then i(NAME), then NAME#branch
enum class NameKind { Exact, Voltage, Current };

struct Wave {
    std::string source;                     // file name, for messages
    std::vector<std::string> names;         // header names; names[0] is "time"
    std::vector<std::vector<double>> cols;  // cols[c][row]; cols[0] is time

    std::size_t rows() const { return cols.empty() ? 0 : cols[0].size(); }
    const std::vector<double>& time() const { return cols.at(0); }

    // Column index of a name (see NameKind); an Error naming the file if missing.
    std::size_t index(const std::string& name, NameKind kind = NameKind::Voltage) const;
    const std::vector<double>& column(const std::string& name,
                                      NameKind kind = NameKind::Voltage) const {
        return cols[index(name, kind)];
    }
};

// Parse a table held in memory; `source` names it in messages.
Wave parse_wave(std::string_view text, const std::string& source);

// Read and parse a file.
Wave read_wave(const std::string& path);

// Linear interpolation of y(t) at time `at`, which must lie within [t.front(), t.back()]
// (an Error otherwise). t must increase strictly.
double interpolate(const std::vector<double>& t, const std::vector<double>& y, double at);

}  // namespace obrix::meas
