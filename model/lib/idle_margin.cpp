// ----------------------------------------------------------------------------
// idle_margin.cpp   Released-strobe offset margin over mismatch seeds
// ----------------------------------------------------------------------------
#include "idle_margin.hpp"

#include <stdexcept>

namespace kg {

IdleMargin idle_margin(const std::vector<SeedValue> &offsets_mv, double sigmas, double crosstalk_mv)
{
    if (offsets_mv.size() < 2)
        throw std::runtime_error("an idle margin needs at least two seeds, got " +
                                 std::to_string(offsets_mv.size()));
    if (!(sigmas > 0.0) || !(crosstalk_mv >= 0.0))
        throw std::runtime_error("sigmas must be positive and crosstalk not negative");

    SeedSummary summary = summarise_seeds(offsets_mv);
    IdleMargin margin;
    margin.seeds = summary.seeds;
    margin.mean_mv = summary.mean;
    margin.sigma_mv = summary.sigma;
    margin.margin_mv = summary.mean - sigmas * summary.sigma - crosstalk_mv;

    margin.worst_seed = offsets_mv.front().seed;
    margin.worst_mv = offsets_mv.front().value;
    for (const auto &entry : offsets_mv) {
        if (entry.value < margin.worst_mv) {
            margin.worst_mv = entry.value;
            margin.worst_seed = entry.seed;
        }
    }
    return margin;
}

}  // namespace kg
