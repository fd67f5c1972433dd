// obrix-meas words: parallel outputs read once a word at a word clock, against the bits
// sent on each serial stream (the deserialiser bench's comparison).
//
// Definitions:
// - Word instants. The crossings of the clock column through `threshold` in one direction
//   (falling: a row pair with clk[i] >= threshold > clk[i+1]; rising: clk[i] < threshold
//   <= clk[i+1]), times interpolated linearly. Word m (m = 1..count) is read at the first
//   crossing in [first + (m-1)*period, first + (m-1)*period + window]. A word with no
//   crossing there is not read: all its bits count as errors (and the word is named on
//   stderr by the command line), so a missing clock can never pass.
// - Streams. Stream s has W_s output columns and the bits sent on it (a sent-bit file).
//   At word m, column k (k = 0..W_s-1) must carry sent bit bit_offset + m*W_s + k. Each
//   column is interpolated linearly at the word's instant and read as 1 above the
//   threshold; a level within `guard` of the threshold (|v - threshold| < guard) counts as
//   an error whatever the bit.
// - Errors (Error): a sent-bit index outside the sent sequence for any word (the sent
//   bits are too short for the compared words), a missing column, a clock with no
//   crossing at all, count < 1, period, window or guard not positive, a further column
//   named `time` whose times differ from the first (files pasted side by side must share
//   their rows), or no stream.
#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "wave.hpp"

namespace obrix::meas {

struct WordStream {
    std::string name;                  // for messages (the sent-bit file's name)
    std::vector<std::uint8_t> sent;
    std::vector<std::string> columns;  // output column of word bit 0, 1, ...
};

struct WordsConfig {
    std::string clock;
    bool falling = true;
    double threshold = 0;
    double guard = 0;
    double first = 0;
    double period = 0;
    double window = 0;
    int count = 0;
    long long bit_offset = 0;
    std::vector<WordStream> streams;
};

struct WordsResult {
    std::size_t bit_errors = 0;
    std::size_t bits = 0;
    std::size_t words_read = 0;
    std::vector<std::size_t> stream_errors;
    std::vector<std::size_t> stream_bits;
    std::vector<int> missing_words;   // words with no clock crossing in their window
    std::vector<double> word_times;   // instant of each word read (NaN when missing)
};

WordsResult compare_words(const Wave& wave, const WordsConfig& cfg);

}  // namespace obrix::meas
