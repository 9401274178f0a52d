// ----------------------------------------------------------------------------
// dram_model.cpp   DRAM read commands, bursts and patterns
// ----------------------------------------------------------------------------
#include "dram_model.hpp"

#include <cmath>
#include <stdexcept>

namespace kg::link {

Dram::Dram(double latency_ps) : latency_ps_(latency_ps)
{
    for (int dq = 0; dq < kDqCount; ++dq)
        generators_.push_back(prbs7(prbs_seed(dq)));
}

void Dram::set_strobe_edges(int edges)
{
    if (edges < 0 || edges > kBurstBeats)
        throw std::runtime_error("dram: " + std::to_string(edges) + " strobe edges outside 0.." +
                                 std::to_string(kBurstBeats));
    strobe_edges_ = edges;
}

std::optional<DramBurst> Dram::command(double command_ps, int pattern)
{
    if (pattern < 0 || pattern > 2)
        throw std::runtime_error("dram: pattern " + std::to_string(pattern) + " is not 0, 1 or 2");

    DramBurst burst;
    burst.index = int(bursts_.size());
    burst.command_ps = command_ps;
    burst.beat0_ps = command_ps + latency_ps_;
    burst.pattern = Pattern(pattern);
    burst.strobe_edges = strobe_edges_;

    // Spacing against the burst before
    if (!bursts_.empty()) {
        double end = bursts_.back().beat0_ps + kBurstPs;
        if (burst.beat0_ps < end - 1e-6) {
            ++conflicts_;
            last_conflict_ = "read at " + std::to_string(command_ps) + " ps overlaps burst " +
                             std::to_string(bursts_.back().index);
            return std::nullopt;
        }
        burst.preamble = std::fabs(burst.beat0_ps - end) > 1e-6;
    }

    // Data of every DQ
    for (int dq = 0; dq < kDqCount; ++dq) {
        auto &bits = burst.bits[std::size_t(dq)];
        auto &generator = generators_[std::size_t(dq)];
        switch (burst.pattern) {
        case Pattern::Aligned:
            for (int beat = 0; beat < kBurstBeats; ++beat)
                bits.push_back(beat % 2 == 0 ? 1 : 0);
            break;
        case Pattern::Restart:
            generator = prbs7(prbs_seed(dq));
            bits = generator.bits(kBurstBeats);
            break;
        case Pattern::User:
            bits = generator.bits(kBurstBeats);
            break;
        }
    }

    bursts_.push_back(burst);
    return burst;
}

}  // namespace kg::link
