// ----------------------------------------------------------------------------
// mismatch.hpp   Seeded threshold mismatch for transistor netlists
// ----------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace kg {

// Threshold offset of one fin, falling as 1/sqrt(fins)
constexpr double kSigmaOneFinV = 0.027;

// Standard normal draws, the same on every host and library
class NormalStream {
public:
    explicit NormalStream(std::uint64_t seed);
    double next();

private:
    std::uint64_t next_word();
    double uniform_open();

    std::uint64_t state_;
    bool has_spare_ = false;
    double spare_ = 0.0;
};

struct DeviceShift {
    std::string subckt;
    std::string device;
    int fins = 0;
    double delvtrand_v = 0.0;
};

struct MismatchResult {
    std::string netlist;
    std::vector<DeviceShift> shifts;
};

// Adds delvtrand = sigma_one_fin / sqrt(nfin) * z to every device line of
// the named subcircuits, z drawn in file order from NormalStream(seed).
MismatchResult apply_mismatch(const std::string &netlist, const std::vector<std::string> &subckts,
                              std::uint64_t seed, double sigma_one_fin_v = kSigmaOneFinV);

}  // namespace kg
