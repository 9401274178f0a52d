// ----------------------------------------------------------------------------
// dram_model.hpp   DRAM read commands, bursts and patterns
// ----------------------------------------------------------------------------
#pragma once

#include "link_timing.hpp"
#include "prbs.hpp"

#include <array>
#include <cstdint>
#include <optional>
#include <string>
#include <vector>

namespace kg::link {

enum class Pattern { User = 0, Aligned = 1, Restart = 2 };

struct DramBurst {
    int index = 0;
    double command_ps = 0.0;   // clk edge that launched dram_rd
    double beat0_ps = 0.0;     // beat 0 at the DRAM pins
    Pattern pattern = Pattern::User;
    bool preamble = true;      // false when it follows the previous burst at once
    int strobe_edges = kBurstBeats;
    std::array<std::vector<int>, kDqCount> bits;   // beat 0 first

    std::uint8_t word(int dq, int half) const { return word_of_beats(bits[std::size_t(dq)], 8 * half); }
};

// A command that would overlap the burst before it is refused and counted.
class Dram {
public:
    explicit Dram(double latency_ps = kDramLatencyPs);

    // Empty when the command was refused
    std::optional<DramBurst> command(double command_ps, int pattern);

    void set_strobe_edges(int edges);
    void set_latency_ps(double latency_ps) { latency_ps_ = latency_ps; }
    double latency_ps() const { return latency_ps_; }

    const std::vector<DramBurst> &bursts() const { return bursts_; }
    int conflicts() const { return conflicts_; }
    const std::string &last_conflict() const { return last_conflict_; }

private:
    double latency_ps_;
    int strobe_edges_ = kBurstBeats;
    int conflicts_ = 0;
    std::string last_conflict_;
    std::vector<Prbs> generators_;
    std::vector<DramBurst> bursts_;
};

// Seed of DQ dq's PRBS7 after reset and at every restart
inline std::uint32_t prbs_seed(int dq) { return std::uint32_t(dq + 1); }

}  // namespace kg::link
