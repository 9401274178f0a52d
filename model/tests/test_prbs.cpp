// ----------------------------------------------------------------------------
// test_prbs.cpp   Pattern generator periods and first bits
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "prbs.hpp"

#include <string>
#include <vector>

namespace {

// Steps until the state comes back to the seed, capped one past the maximal period
long period(kg::Prbs generator, long cap)
{
    std::uint32_t seed = generator.state();
    for (long n = 1; n <= cap; ++n) {
        generator.next();
        if (generator.state() == seed)
            return n;
    }
    return -1;
}

int ones(kg::Prbs generator, long count)
{
    int sum = 0;
    for (long n = 0; n < count; ++n)
        sum += generator.next();
    return sum;
}

}  // namespace

int main()
{
    // PRBS7, x^7 + x^6 + 1, worked by hand from the seed
    check::expect(kg::prbs7(127).bits(14) == std::vector<int>{0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1},
                  "prbs7 seed 127: first 14 bits");
    check::expect(kg::prbs7(1).bits(7) == std::vector<int>{0, 0, 0, 0, 0, 1, 1}, "prbs7 seed 1: first 7 bits");
    check::expect(period(kg::prbs7(127), 128) == 127, "prbs7 period 127");
    check::expect(period(kg::prbs7(5), 128) == 127, "prbs7 period 127 from another seed");
    check::expect(ones(kg::prbs7(127), 127) == 64, "prbs7 holds 64 ones a period");

    // PRBS15, x^15 + x^14 + 1
    check::expect(period(kg::prbs15(1), 32768) == 32767, "prbs15 period 32767");
    check::expect(ones(kg::prbs15(1), 32767) == 16384, "prbs15 holds 16384 ones a period");
    check::expect(kg::prbs15(1).bits(16) == std::vector<int>{0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 0},
                  "prbs15 seed 1: first 16 bits");

    // Plain seeds 1 and 2 give one stream shifted by a bit
    std::vector<int> a = kg::prbs15(1).bits(301);
    std::vector<int> b = kg::prbs15(2).bits(300);
    check::expect(std::vector<int>(a.begin() + 1, a.end()) == b, "prbs15 seeds 1 and 2 are one bit apart");

    // Seeds
    check::throws([] { kg::prbs7(0); }, "prbs7 seed 0 throws");
    check::throws([] { kg::prbs7(128); }, "prbs7 seed 128 throws");
    check::throws([] { kg::prbs15(32768); }, "prbs15 seed 32768 throws");
    check::throws([] { kg::Prbs(7, 7, 1); }, "tap at the order throws");

    return check::finish();
}
