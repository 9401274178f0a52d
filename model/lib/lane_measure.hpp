// ----------------------------------------------------------------------------
// lane_measure.hpp   Figures of the transistor lane
// ----------------------------------------------------------------------------
#pragma once

#include "stimulus.hpp"
#include "waveform.hpp"

#include <string>
#include <vector>

namespace kg {

// Printed in place of a time that could not be found, so it never passes a min of 0
constexpr double kNotFoundPs = -1000.0;

// Printed in place of a sampling offset that could not be found, so it never passes a max
constexpr double kNotFoundLatePs = 1000.0;

struct LaneFigures {
    int bit_errors = 0;
    int bits_compared = 0;
    int words_received = 0;
    int captures_outside_gate = 0;
    int captures_missing = 0;
    double strobe_path_even_ps = kNotFoundPs;
    double strobe_path_odd_ps = kNotFoundPs;
    double channel_delay_ps = 0.0;
    double gate_open_margin_ps = kNotFoundPs;
    double gate_close_margin_ps = kNotFoundPs;
    double eye_width_ui = 0.0;
    int eye_crossings = 0;
    double energy_pj_per_bit = 0.0;
    double word_setup_ps = kNotFoundPs;
    double word_hold_ps = kNotFoundPs;
    double code0_offset_even_ps = kNotFoundLatePs;
    double code0_offset_odd_ps = kNotFoundLatePs;
    double centre_offset_even_ps = kNotFoundLatePs;   // mean over beats, at the lane's codes
    double centre_offset_odd_ps = kNotFoundLatePs;
    double sampling_left_ps = kNotFoundPs;
    double sampling_right_ps = kNotFoundPs;
};

struct EyeSample {
    int trace;
    double time_ps;   // 0..2 UI, crossings at 0.5 and 1.5 UI
    double value_v;
};

struct MeasureOptions {
    std::string stim_path;
    std::string data_path;
    std::string eye_csv;
    std::string match_path;   // stand-in match bench data, in place of a lane
    double vdd = 0.0;
    double code_shift_even_ps = 0.0;   // delay of the lane's code less that of code 0
    double code_shift_odd_ps = 0.0;
    bool have_code_shift = false;
    double aperture_ps = 0.0;          // sampler clock crossing to its effective sampling instant
    double decision_ps = 0.0;          // sampler clock crossing to its decision
};

const std::vector<std::string> &lane_columns();

MeasureOptions parse_measure_options(const std::vector<std::string> &args);
// The code-0 offsets take the sampling instant (clock crossing plus
// aperture_ps); every other figure takes the clock crossing itself
LaneFigures measure_lane(const LaneStimulus &lane, const Waveform &wave, double vdd, double aperture_ps,
                         double decision_ps, std::vector<EyeSample> *eye = nullptr,
                         double code_shift_even_ps = 0.0, double code_shift_odd_ps = 0.0);
std::string format_figures(const LaneFigures &figures);
void write_eye_csv(const std::string &path, const std::vector<EyeSample> &eye);

// ----------------------------------------------------------------------------
// Stand-in load against the full cells
// ----------------------------------------------------------------------------

// Charges in fC, Vref excursions in mV, both sides of the match bench
struct LoadQuantity {
    std::string name;
    double full = 0.0;
    double load = 0.0;
    int count = 0;

    double error_pct() const;
};

struct LoadMatch {
    std::vector<LoadQuantity> quantities;
    double worst_error_pct = 0.0;
    std::string worst_name;
};

const std::vector<std::string> &load_match_columns();
LoadMatch measure_load_match(const Waveform &wave, double vdd, double ui_ps);
std::string format_load_match(const LoadMatch &match);

}  // namespace kg
