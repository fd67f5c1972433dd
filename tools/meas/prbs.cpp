// obrix-meas: PRBS generators (the form is described in prbs.hpp).
#include "prbs.hpp"

#include <string>

#include "util.hpp"

namespace obrix::meas {

Prbs::Prbs(int order, std::uint64_t seed) : order_(order), tap_(0), mask_(0), state_(seed) {
    if (order == 7) tap_ = 6;
    else if (order == 15) tap_ = 14;
    else if (order == 31) tap_ = 28;
    else throw Error("PRBS order must be 7, 15 or 31, not " + std::to_string(order));
    mask_ = (std::uint64_t{1} << order) - 1;
    if (seed == 0 || seed > mask_)
        throw Error("PRBS" + std::to_string(order) + " seed must be in 1.." +
                    std::to_string(mask_) + ", not " + std::to_string(seed));
}

std::vector<std::uint8_t> prbs_bits(int order, std::uint64_t seed, std::size_t n) {
    Prbs g(order, seed);
    std::vector<std::uint8_t> bits(n);
    for (std::size_t i = 0; i < n; ++i) bits[i] = static_cast<std::uint8_t>(g.next());
    return bits;
}

}  // namespace obrix::meas
