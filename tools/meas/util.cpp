// obrix-meas: shared helpers.
#include "util.hpp"

#include <cctype>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

namespace obrix::meas {

std::string to_lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

double parse_number(const std::string& text, const std::string& what) {
    const char* b = text.data();
    const char* e = b + text.size();
    if (b != e && *b == '+') ++b;
    double v = 0;
    auto r = std::from_chars(b, e, v, std::chars_format::general);
    if (r.ec != std::errc() || b == e)
        throw Error(what + ": '" + text + "' is not a number");
    const std::string rest = to_lower(std::string(r.ptr, e));
    double scale = 1;
    if (rest.empty()) scale = 1;
    else if (rest == "t") scale = 1e12;
    else if (rest == "g") scale = 1e9;
    else if (rest == "meg") scale = 1e6;
    else if (rest == "k") scale = 1e3;
    else if (rest == "m") scale = 1e-3;
    else if (rest == "u") scale = 1e-6;
    else if (rest == "n") scale = 1e-9;
    else if (rest == "p") scale = 1e-12;
    else if (rest == "f") scale = 1e-15;
    else throw Error(what + ": '" + text + "' is not a number");
    v *= scale;
    if (!std::isfinite(v)) throw Error(what + ": '" + text + "' is not a finite number");
    return v;
}

long long parse_integer(const std::string& text, const std::string& what) {
    const char* b = text.data();
    const char* e = b + text.size();
    if (b != e && *b == '+') ++b;
    long long v = 0;
    auto r = std::from_chars(b, e, v, 10);
    if (r.ec != std::errc() || r.ptr != e || b == e)
        throw Error(what + ": '" + text + "' is not an integer");
    return v;
}

std::uint64_t parse_unsigned(const std::string& text, const std::string& what) {
    const char* b = text.data();
    const char* e = b + text.size();
    int base = 10;
    if (e - b > 2 && b[0] == '0' && (b[1] == 'x' || b[1] == 'X')) {
        b += 2;
        base = 16;
    }
    std::uint64_t v = 0;
    auto r = std::from_chars(b, e, v, base);
    if (r.ec != std::errc() || r.ptr != e || b == e)
        throw Error(what + ": '" + text + "' is not an unsigned integer");
    return v;
}

std::string format_number(double value) {
    if (value == 0) value = 0;  // turns -0 into 0
    char buf[64];
    std::snprintf(buf, sizeof buf, "%.9g", value);
    return buf;
}

std::string bits_to_string(const std::vector<std::uint8_t>& bits) {
    std::string s(bits.size(), '0');
    for (std::size_t i = 0; i < bits.size(); ++i)
        if (bits[i]) s[i] = '1';
    return s;
}

std::vector<std::uint8_t> parse_bits(const std::string& text, const std::string& source) {
    std::vector<std::uint8_t> bits;
    bits.reserve(text.size());
    for (std::size_t i = 0; i < text.size(); ++i) {
        const char c = text[i];
        if (c == '0' || c == '1') bits.push_back(static_cast<std::uint8_t>(c - '0'));
        else if (c == ' ' || c == '\t' || c == '\r' || c == '\n') continue;
        else
            throw Error(source + ": character " + std::to_string(i + 1) +
                        " is not 0 or 1 in a bit file");
    }
    if (bits.empty()) throw Error(source + ": no bits");
    return bits;
}

std::string read_file(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error(path + ": cannot open");
    std::string data;
    in.seekg(0, std::ios::end);
    const std::streamoff size = in.tellg();
    if (size < 0) throw Error(path + ": cannot read");
    data.resize(static_cast<std::size_t>(size));
    in.seekg(0, std::ios::beg);
    if (size > 0 && !in.read(&data[0], size)) throw Error(path + ": cannot read");
    return data;
}

std::vector<std::uint8_t> read_bits_file(const std::string& path) {
    return parse_bits(read_file(path), path);
}

void write_bits_file(const std::string& path, const std::vector<std::uint8_t>& bits) {
    std::ofstream out(path, std::ios::binary);
    if (!out) throw Error(path + ": cannot write");
    out << bits_to_string(bits) << '\n';
    if (!out) throw Error(path + ": cannot write");
}

}  // namespace obrix::meas
