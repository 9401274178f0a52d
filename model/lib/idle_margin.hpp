// ----------------------------------------------------------------------------
// idle_margin.hpp   Released-strobe offset margin over mismatch seeds
// ----------------------------------------------------------------------------
#pragma once

#include "seed_summary.hpp"

#include <vector>

namespace kg {

// Sigmas of spread and the largest crosstalk on a released leg (mV) that the
// idle offset must clear
constexpr double kIdleSigmas = 4.5;
constexpr double kReleasedCrosstalkMv = 6.4;

struct IdleMargin {
    int seeds = 0;
    double mean_mv = 0.0;
    double sigma_mv = 0.0;     // sample standard deviation
    double margin_mv = 0.0;    // mean less the sigmas less the crosstalk
    long worst_seed = 0;       // smallest offset towards high
    double worst_mv = 0.0;
};

// Offsets are positive towards high. A negative one reads a released strobe
// low and is the worst of any set that holds it.
IdleMargin idle_margin(const std::vector<SeedValue> &offsets_mv, double sigmas = kIdleSigmas,
                       double crosstalk_mv = kReleasedCrosstalkMv);

}  // namespace kg
