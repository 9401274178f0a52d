// ----------------------------------------------------------------------------
// prbs.cpp   Fibonacci LFSR pattern generators
// ----------------------------------------------------------------------------
#include "prbs.hpp"

#include <stdexcept>
#include <string>

namespace kg {

Prbs::Prbs(int order, int tap, std::uint32_t seed)
    : order_(order), tap_(tap), mask_(0), state_(seed)
{
    if (order < 2 || order > 31 || tap < 1 || tap >= order)
        throw std::runtime_error("prbs: bad polynomial x^" + std::to_string(order) + " + x^" +
                                 std::to_string(tap) + " + 1");
    mask_ = (std::uint32_t(1) << order) - 1;
    if (seed == 0 || seed > mask_)
        throw std::runtime_error("prbs: seed " + std::to_string(seed) + " outside 1.." +
                                 std::to_string(mask_) + " for PRBS" + std::to_string(order));
}

int Prbs::next()
{
    int bit = int(((state_ >> (order_ - 1)) ^ (state_ >> (tap_ - 1))) & 1u);
    state_ = ((state_ << 1) | std::uint32_t(bit)) & mask_;
    return bit;
}

std::vector<int> Prbs::bits(std::size_t count)
{
    std::vector<int> out(count);
    for (auto &bit : out)
        bit = next();
    return out;
}

Prbs prbs7(std::uint32_t seed) { return Prbs(7, 6, seed); }

Prbs prbs15(std::uint32_t seed) { return Prbs(15, 14, seed); }

}  // namespace kg
