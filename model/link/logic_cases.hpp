// ----------------------------------------------------------------------------
// logic_cases.hpp   Training read-back and the logic bench cases
// ----------------------------------------------------------------------------
#pragma once

#include "slice_harness.hpp"

#include <cstdint>
#include <string>
#include <utility>
#include <vector>

namespace kg::link {

// ----------------------------------------------------------------------------
// Training
// ----------------------------------------------------------------------------

Trained read_back(Harness &harness);

// Clk cycles a training run may poll STATUS before it counts as hung
constexpr long kTrainPollLimit = 20000;

// ----------------------------------------------------------------------------
// Logic bench
// ----------------------------------------------------------------------------

struct CaseResult {
    std::string name;
    bool pass = false;
    std::string detail;
    std::vector<std::pair<std::string, long>> figures;   // counts the bench prints on their own lines
};

struct BenchInputs {
    Params params;
    std::string params_path;
    Params slow;                // the slow corner's parameter set
    std::string slow_source;
    std::uint64_t seed = 1;
};

std::vector<CaseResult> run_logic_cases(const BenchInputs &inputs);

}  // namespace kg::link
