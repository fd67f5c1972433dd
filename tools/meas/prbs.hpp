// obrix-meas: PRBS generators.
//
// Form: a Fibonacci LFSR over the last `order` output bits. With polynomial
// x^order + x^tap + 1 the output sequence obeys
//     b[k] = b[k - order] XOR b[k - tap]
// (PRBS7: order 7, tap 6; PRBS15: order 15, tap 14; PRBS31: order 31, tap 28).
// The state is an integer of `order` bits; bit 0 holds the most recent bit b[k-1] and
// bit (order-1) the oldest, b[k-order]. One step computes
//     new = ((state >> (order-1)) ^ (state >> (tap-1))) & 1
//     state = ((state << 1) | new) & (2^order - 1)
// and outputs `new`. The seed is the initial state (nonzero, below 2^order), so the seed
// bits themselves are not the first output: the first output bit is the first new bit.
// Example: PRBS7 from seed 0x7f starts 0000001000001100...
// No claim is made that this matches a particular standard's bit order or inversion.
#pragma once

#include <cstdint>
#include <vector>

namespace obrix::meas {

class Prbs {
public:
    // order 7, 15 or 31; seed nonzero and below 2^order. Anything else is an Error.
    Prbs(int order, std::uint64_t seed);

    // Next output bit (0 or 1).
    int next() {
        const std::uint64_t nb = ((state_ >> (order_ - 1)) ^ (state_ >> (tap_ - 1))) & 1u;
        state_ = ((state_ << 1) | nb) & mask_;
        return static_cast<int>(nb);
    }

    std::uint64_t state() const { return state_; }
    int order() const { return order_; }
    int tap() const { return tap_; }

private:
    int order_;
    int tap_;
    std::uint64_t mask_;
    std::uint64_t state_;
};

// The first n output bits.
std::vector<std::uint8_t> prbs_bits(int order, std::uint64_t seed, std::size_t n);

}  // namespace obrix::meas
