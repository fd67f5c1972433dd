// obrix-meas: reading ngspice `wrdata` tables (format in wave.hpp).
//
// The reader makes one pass over the file held in memory: fields are cut in place and
// converted with std::from_chars, straight into column vectors reserved from an
// estimate of the row count, so there is no allocation per field.
#include "wave.hpp"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <cstring>

#include "util.hpp"

namespace obrix::meas {

namespace {

inline bool is_blank(char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v'; }

inline const char* find_eol(const char* p, const char* end) {
    const void* nl = std::memchr(p, '\n', static_cast<std::size_t>(end - p));
    return nl ? static_cast<const char*>(nl) : end;
}

std::string where(const std::string& source, std::size_t line) {
    return source + ":" + std::to_string(line) + ": ";
}

}  // namespace

std::size_t Wave::index(const std::string& name, NameKind kind) const {
    std::vector<std::string> tries{to_lower(name)};
    if (kind == NameKind::Voltage) tries.push_back("v(" + tries[0] + ")");
    if (kind == NameKind::Current) {
        tries.push_back("i(" + tries[0] + ")");
        tries.push_back(tries[0] + "#branch");
    }
    for (const std::string& want : tries) {
        std::size_t found = names.size();
        for (std::size_t c = 0; c < names.size(); ++c) {
            if (to_lower(names[c]) == want) {
                if (found != names.size())
                    throw Error(source + ": column '" + want + "' appears more than once");
                found = c;
            }
        }
        if (found != names.size()) return found;
    }
    std::string list;
    for (std::size_t c = 0; c < names.size() && c < 12; ++c) list += (c ? " " : "") + names[c];
    if (names.size() > 12) list += " ...";
    throw Error(source + ": no column '" + name + "' (header: " + list + ")");
}

Wave parse_wave(std::string_view text, const std::string& source) {
    Wave w;
    w.source = source;
    const char* p = text.data();
    const char* const end = p + text.size();
    std::size_t line = 0;

    // Header: the first line that is not blank.
    while (p < end && w.names.empty()) {
        ++line;
        const char* eol = std::find(p, end, '\n');
        const char* q = p;
        while (q < eol) {
            while (q < eol && is_blank(*q)) ++q;
            if (q >= eol) break;
            const char* s = q;
            while (q < eol && !is_blank(*q)) ++q;
            w.names.emplace_back(s, q);
        }
        p = eol < end ? eol + 1 : end;
    }
    if (w.names.empty()) throw Error(source + ": empty file (no header line)");
    for (std::size_t a = 0; a < w.names.size(); ++a) {
        const char c0 = w.names[a][0];
        if ((c0 >= '0' && c0 <= '9') || c0 == '-' || c0 == '+' || c0 == '.')
            throw Error(where(source, line) + "header name '" + w.names[a] +
                        "' looks like a number (write the table with set wr_vecnames)");
    }
    if (to_lower(w.names[0]) != "time")
        throw Error(where(source, line) + "first column is '" + w.names[0] +
                    "', not 'time' (write the table with set wr_singlescale, set wr_vecnames)");
    const std::size_t ncols = w.names.size();
    w.cols.resize(ncols);

    // Reserve from the length of the first data row.
    {
        const char* q = p;
        while (q < end && (*q == '\n' || is_blank(*q))) ++q;
        const char* eol = std::find(q, end, '\n');
        const std::size_t row_len = static_cast<std::size_t>(eol - q) + 1;
        const std::size_t est = static_cast<std::size_t>(end - p) / row_len + 2;
        for (auto& col : w.cols) col.reserve(est);
    }

    while (p < end) {
        ++line;
        const char* eol = find_eol(p, end);
        std::size_t field = 0;
        const char* q = p;
        while (true) {
            while (q < eol && is_blank(*q)) ++q;
            if (q >= eol) break;
            if (field >= ncols)
                throw Error(where(source, line) + "row has more fields than the " +
                            std::to_string(ncols) + " header names");
            // from_chars finds the end of the number; the field must end there.
            const char* b = q;
            if (*b == '+') ++b;
            double v = 0;
            auto r = std::from_chars(b, eol, v, std::chars_format::general);
            if (r.ec != std::errc() || r.ptr == b || (r.ptr < eol && !is_blank(*r.ptr))) {
                const char* e = q;
                while (e < eol && !is_blank(*e)) ++e;
                throw Error(where(source, line) + "field " + std::to_string(field + 1) + " ('" +
                            std::string(q, e) + "') is not a number");
            }
            if (!std::isfinite(v))
                throw Error(where(source, line) + "field " + std::to_string(field + 1) + " ('" +
                            std::string(q, r.ptr) + "') is not finite");
            w.cols[field].push_back(v);
            ++field;
            q = r.ptr;
        }
        // ngspice ends every row with a line end. A last row without one was cut off,
        // perhaps inside its last field, where what is left can still read as a number.
        if (field != 0 && eol == end)
            throw Error(where(source, line) +
                        "the last row has no line end: the file was cut off (a cut last "
                        "field can still read as a number)");
        if (field != 0 && field != ncols)
            throw Error(where(source, line) + "short row: " + std::to_string(field) +
                        " fields, the header has " + std::to_string(ncols));
        if (field == ncols) {
            const auto& t = w.cols[0];
            const std::size_t n = t.size();
            if (n >= 2 && !(t[n - 1] > t[n - 2]))
                throw Error(where(source, line) + "time " + format_number(t[n - 1]) +
                            " does not increase (previous row " + format_number(t[n - 2]) + ")");
        }
        p = eol < end ? eol + 1 : end;
    }
    if (w.rows() < 2)
        throw Error(source + ": " + std::to_string(w.rows()) +
                    " data row(s); at least 2 are needed");
    return w;
}

Wave read_wave(const std::string& path) {
    const std::string data = read_file(path);
    return parse_wave(data, path);
}

double interpolate(const std::vector<double>& t, const std::vector<double>& y, double at) {
    const std::size_t n = t.size();
    if (n == 0 || y.size() != n) throw Error("interpolate: bad table");
    if (!(at >= t.front() && at <= t.back()))
        throw Error("time " + format_number(at) + " is outside the waveform (" +
                    format_number(t.front()) + " to " + format_number(t.back()) + ")");
    if (n == 1) return y[0];
    // First guess assuming a uniform step, then a local search; binary search otherwise.
    const double step = (t.back() - t.front()) / static_cast<double>(n - 1);
    std::size_t i = static_cast<std::size_t>((at - t.front()) / step);
    if (i > n - 2) i = n - 2;
    if (!(t[i] <= at && at <= t[i + 1])) {
        if (i + 2 < n && t[i + 1] <= at && at <= t[i + 2]) ++i;
        else if (i > 0 && t[i - 1] <= at && at <= t[i]) --i;
        else {
            auto it = std::upper_bound(t.begin(), t.end(), at);
            std::size_t hi = static_cast<std::size_t>(it - t.begin());
            if (hi >= n) hi = n - 1;
            if (hi == 0) hi = 1;
            i = hi - 1;
        }
    }
    const double span = t[i + 1] - t[i];
    const double f = (at - t[i]) / span;
    return y[i] + f * (y[i + 1] - y[i]);
}

}  // namespace obrix::meas
