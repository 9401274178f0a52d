// ----------------------------------------------------------------------------
// stimulus.hpp   PRBS lane stimulus and its description file
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace kg {

// ----------------------------------------------------------------------------
// Lane timing
// ----------------------------------------------------------------------------

constexpr double kUiPs           = 125.0;
constexpr int    kBurstBeats     = 16;
constexpr double kPreamblePs     = 500.0;   // 2 tCK static
constexpr double kPostamblePs    = 375.0;   // 1.5 tCK static
constexpr double kClockPeriodPs  = 250.0;   // clk4g
constexpr double kDriverRampPs   = 30.0;
constexpr double kLogicRampPs    = 20.0;
constexpr double kClockToOutPs   = 30.0;
constexpr double kOpenReqWidthPs = 1000.0;
constexpr double kRstRisePs      = 200.0;
constexpr double kRstFallPs      = 1200.0;
constexpr double kTailPs         = 500.0;
constexpr double kMinPeriodPs    = 3000.0;  // 3 word clocks between reads
constexpr double kLongPeriodPs   = 4000.0;  // reads after a released strobe
constexpr double kSlotLeadPs     = 625.0;   // aggressor slot starts 5 UI before beat 0
constexpr int    kSlotBits       = 64;      // aggressor bits set aside for each slot

// ----------------------------------------------------------------------------
// Options and plan
// ----------------------------------------------------------------------------

// Spacing b - 1 lies between beat 0 of bursts b - 1 and b; the last value
// repeats for later bursts, and a longer list is cut at the burst count.
struct StimulusOptions {
    std::string out_dir;
    int bursts = 8;
    std::vector<double> spacing_ps{3000.0, 3000.0, 3000.0, 4000.0, 3000.0};
    double first_beat_ps = 2250.0;
    double tail_ps = kTailPs;
    double clk_phase_ps = 0.0;
    double req_lead_ps = 690.0;
    unsigned victim_seed = 127;
    std::vector<unsigned> aggressor_seeds{1, 2};

    double spacing(int burst) const;
};

struct Burst {
    int index = 0;
    double start_ps = 0.0;      // beat 0 at the DRAM
    double open_req_ps = 0.0;   // 50 % point of the open_req rise
    std::vector<int> bits;      // beat 0 first
};

struct LaneStimulus {
    double ui_ps = kUiPs;
    double tstop_ps = 0.0;
    double clk_phase_ps = 0.0;
    double rst_fall_ps = kRstFallPs;
    std::vector<Burst> bursts;

    double preamble_ps() const { return 4.0 * ui_ps; }
    double burst_ps() const { return kBurstBeats * ui_ps; }
    double postamble_ps() const { return 3.0 * ui_ps; }
    double release_ps(const Burst &burst) const
    {
        return burst.start_ps + burst_ps() + postamble_ps();
    }
};

// Aggressor index 0 is AGG_A, 1 is AGG_B. aggressor_bits is the plain
// stream, aggressor_pattern its layout in slots, one bit a UI from t = 0.
std::vector<int> aggressor_bits(unsigned seed, int index, std::size_t count);
std::vector<int> aggressor_pattern(unsigned seed, int index, const LaneStimulus &lane, std::size_t count);

StimulusOptions parse_stimulus_options(const std::vector<std::string> &args);
LaneStimulus plan_lane(const StimulusOptions &options);

// ----------------------------------------------------------------------------
// Output files
// ----------------------------------------------------------------------------

std::string stimulus_include(const StimulusOptions &options);
std::string lane_description(const LaneStimulus &lane);
LaneStimulus parse_lane_description(const std::string &text);
LaneStimulus read_lane_description(const std::string &path);
void write_stimulus(const StimulusOptions &options);

// ----------------------------------------------------------------------------
// PWL read-back
// ----------------------------------------------------------------------------

struct PwlPoint {
    double time_ps;
    double value;
};

// Points of the PWL source NAME in an ngspice include, continuation lines joined
std::vector<PwlPoint> find_pwl(const std::string &include_text, const std::string &name);

}  // namespace kg
