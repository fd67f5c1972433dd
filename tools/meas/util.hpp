// obrix-meas: shared helpers (errors, strict number parsing, figure formatting, bit files).
#pragma once

#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

namespace obrix::meas {

// Any bad input or bad option: the command line prints the message and exits with 2.
class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// A real number, whole string, finite. An optional SPICE scale suffix is accepted
// (t g meg k m u n p f, any case; m is milli, meg is mega): "62.5p" = 62.5e-12.
double parse_number(const std::string& text, const std::string& what);

// A decimal integer, whole string.
long long parse_integer(const std::string& text, const std::string& what);

// An unsigned integer, decimal or 0x-prefixed hexadecimal, whole string.
std::uint64_t parse_unsigned(const std::string& text, const std::string& what);

// Figure value as printed on stdout: %.9g, with -0 printed as 0.
std::string format_number(double value);

// Bits as one line of '0'/'1' characters (no newline).
std::string bits_to_string(const std::vector<std::uint8_t>& bits);

// Parse '0'/'1' characters; spaces, tabs and line ends are skipped, any other character
// is an error. An empty sequence is an error.
std::vector<std::uint8_t> parse_bits(const std::string& text, const std::string& source);

// Read a file of bits as parse_bits does; a missing file is an error.
std::vector<std::uint8_t> read_bits_file(const std::string& path);

// Write bits as one line of 0/1 and a newline.
void write_bits_file(const std::string& path, const std::vector<std::uint8_t>& bits);

// Whole file into a string; a missing or unreadable file is an error.
std::string read_file(const std::string& path);

std::string to_lower(std::string text);

}  // namespace obrix::meas
