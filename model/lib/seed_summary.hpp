// ----------------------------------------------------------------------------
// seed_summary.hpp   Worst case and spread over mismatch seeds
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace kg {

struct SeedValue {
    long seed = 0;
    double value = 0.0;
};

struct SeedSummary {
    int seeds = 0;
    double worst_abs = 0.0;   // largest |value|
    long worst_seed = 0;
    double worst_signed = 0.0;
    double mean = 0.0;
    double sigma = 0.0;       // sample standard deviation
    double min = 0.0;
    double max = 0.0;
};

// Lines "seed value"; blank lines and lines starting with '#' are skipped
std::vector<SeedValue> parse_seed_values(const std::string &text);
std::vector<SeedValue> read_seed_values(const std::string &path);

SeedSummary summarise_seeds(const std::vector<SeedValue> &values);

}  // namespace kg
