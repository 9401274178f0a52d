// ----------------------------------------------------------------------------
// prbs.hpp   Fibonacci LFSR pattern generators
// ----------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <vector>

namespace kg {

// Taps are the exponents of x^order + x^tap + 1, the state is the seed itself
class Prbs {
public:
    Prbs(int order, int tap, std::uint32_t seed);

    int next();
    std::vector<int> bits(std::size_t count);
    std::uint32_t state() const { return state_; }

private:
    int order_;
    int tap_;
    std::uint32_t mask_;
    std::uint32_t state_;
};

Prbs prbs7(std::uint32_t seed);
Prbs prbs15(std::uint32_t seed);

}  // namespace kg
