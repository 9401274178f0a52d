// ----------------------------------------------------------------------------
// link_timing.hpp   Clock grid, gate slots and word packing
// ----------------------------------------------------------------------------
#pragma once

#include <array>
#include <cstdint>
#include <vector>

namespace kg::link {

// ----------------------------------------------------------------------------
// Time base
// ----------------------------------------------------------------------------

constexpr int    kDqCount         = 8;
constexpr double kClkPeriodPs     = 1000.0;
constexpr double kClk4gPeriodPs   = 250.0;
constexpr double kSlotPs          = 125.0;
constexpr double kClkPhasePs      = 60.0;
constexpr double kDramLatencyPs   = 5190.0;
constexpr double kBurstPs         = 2000.0;
constexpr int    kBurstBeats      = 16;
constexpr int    kSlotsPerClk     = 8;

// Rising edge of clk in cycle n
inline double clk_rise_ps(long cycle, double phase_ps = kClkPhasePs)
{
    return phase_ps + kClkPeriodPs * double(cycle);
}

// The gate samples open_req on the first clk4g falling edge after the launch
inline double slot_edge_ps(double launch_ps, int ph)
{
    return launch_ps + kSlotPs + kSlotPs * double(ph);
}

inline double launch_ps(double command_ps, int rl, int gate_offset)
{
    return command_ps + kClkPeriodPs * double(rl + gate_offset / kSlotsPerClk);
}

// Gate codes as the transistor lane takes them
struct LaneGate {
    double req_lead_ps;
    int gate_ph;
};

inline LaneGate lane_gate(double dram_latency_ps, int rl, int gate_offset)
{
    return {dram_latency_ps - kClkPeriodPs * double(rl + gate_offset / kSlotsPerClk),
            gate_offset % kSlotsPerClk};
}

// ----------------------------------------------------------------------------
// Word packing
// ----------------------------------------------------------------------------

// Bit i of a word is beat i of its half burst, so even beats sit on even bits
inline std::uint8_t pack_word(const std::array<int, 4> &even, const std::array<int, 4> &odd)
{
    unsigned word = 0;
    for (int k = 0; k < 4; ++k)
        word |= unsigned(even[k] & 1) << (2 * k) | unsigned(odd[k] & 1) << (2 * k + 1);
    return std::uint8_t(word);
}

inline std::uint8_t word_of_beats(const std::vector<int> &beats, int first)
{
    std::array<int, 4> even{}, odd{};
    for (int k = 0; k < 4; ++k) {
        even[k] = beats.at(std::size_t(first + 2 * k));
        odd[k] = beats.at(std::size_t(first + 2 * k + 1));
    }
    return pack_word(even, odd);
}

}  // namespace kg::link
