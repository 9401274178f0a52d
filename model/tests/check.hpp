// ----------------------------------------------------------------------------
// check.hpp   Minimal assertion counter for the unit tests
// ----------------------------------------------------------------------------
#pragma once

#include <cmath>
#include <cstdio>
#include <functional>
#include <stdexcept>
#include <string>

namespace check {

inline int passed = 0;
inline int failed = 0;

inline void expect(bool condition, const std::string &what)
{
    if (condition) {
        ++passed;
    } else {
        ++failed;
        std::printf("FAIL %s\n", what.c_str());
    }
}

inline void near(double value, double want, double tolerance, const std::string &what)
{
    bool good = std::isfinite(value) && std::fabs(value - want) <= tolerance;
    if (!good)
        std::printf("  got %.6g, want %.6g +- %.3g\n", value, want, tolerance);
    expect(good, what);
}

// The call must throw, which is how a measurement refuses bad input
inline void throws(const std::function<void()> &call, const std::string &what)
{
    bool threw = false;
    try {
        call();
    } catch (const std::exception &) {
        threw = true;
    }
    expect(threw, what);
}

inline int finish()
{
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}

}  // namespace check
