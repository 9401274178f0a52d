// ----------------------------------------------------------------------------
// characterise.hpp   Block runs into the model's parameter file
// ----------------------------------------------------------------------------
#pragma once

#include "delay_table.hpp"
#include "waveform.hpp"

#include <istream>
#include <map>
#include <string>
#include <vector>

namespace kg {

// ----------------------------------------------------------------------------
// Figure lines and corner header
// ----------------------------------------------------------------------------

// Lines "name = number" of a log or figure file; any other line is skipped,
// and a name given twice with different values is an error
using Figures = std::map<std::string, double>;
Figures parse_figures(std::istream &input, const std::string &source);
Figures read_figures(const std::string &path);
double figure(const Figures &figures, const std::string &name, const std::string &source);

struct Corner {
    double temp_c = 0.0;
    double vdd_v = 0.0;
};

// .temp and .param vdd= of an ngspice corner header, each exactly once
Corner parse_corner_header(std::istream &input, const std::string &source);
Corner read_corner_header(const std::string &path);

// Values at start + k dt for k = 0 .. count - 1, which must lie inside the data
std::vector<double> sample_uniform(const std::vector<double> &time_ps, const std::vector<double> &values,
                                   double start_ps, double dt_ps, int count, const std::string &what);

// ----------------------------------------------------------------------------
// Step responses (model_step.sp)
// ----------------------------------------------------------------------------

inline const std::vector<std::string> kStepColumns{"dq", "dq_diff", "dqst", "dqsc"};

// Driver 50 % points of each step, ps
struct StepTimes {
    double window_ps = 0.0;
    double agga_ps = 0.0;
    double aggb_ps = 0.0;
    double rise_ps = 0.0;
    double fall_ps = 0.0;
};

StepTimes step_times(const Figures &log, const std::string &source);

struct StepResponses {
    double dq_low_mv = 0.0;
    double dq_high_mv = 0.0;
    std::vector<double> dq_rise_mv;
    std::vector<double> dq_fall_mv;
    std::vector<double> dq_pad_rise_mv;
    std::vector<double> xtalk_a_pad_mv;
    std::vector<double> xtalk_b_pad_mv;
    std::vector<double> dqs_t_pad_rise_mv;
    std::vector<double> dqs_c_pad_rise_mv;
    double dq_rx_gain = 0.0;       // slope ratio at the crossings, rise and fall averaged
    double dq_rx_delay_ps = 0.0;   // pad Vref crossing to the output zero crossing, the same
};

StepResponses measure_steps(const Waveform &wave, const StepTimes &times, double dt_ps, int count,
                            double vref_v);

// ----------------------------------------------------------------------------
// Strobe burst and gate (model_strobe.sp)
// ----------------------------------------------------------------------------

inline const std::vector<std::string> kStrobeColumns{"dqs_diff", "strobe_rx", "strobe_b_rx", "gated",
                                                     "gated_b", "gate_on", "gate_off", "check_even",
                                                     "clock", "supply"};

// DRAM preamble start, beat 0 and release, and the nominal slot edge, ps
struct StrobeTimes {
    double preamble_ps = 0.0;
    double beat0_ps = 0.0;
    double release_ps = 0.0;
    double slot_ps = 0.0;
};

StrobeTimes strobe_times(const Figures &log, const std::string &source);

struct StrobeTiming {
    std::vector<double> pad_ps;     // DRAM edge n to the pad crossing of dqs_t - dqs_c
    std::vector<double> gated_ps;   // DRAM edge n to the gated strobe crossing
    double preamble_low_ps = 0.0;
    double release_high_ps = 0.0;
    double gate_check_ps = 0.0;
    double gate_enable_ps = 0.0;    // gate_closed falling at half supply
    double gate_open_ps = 0.0;
    double gate_pass_ps = 0.0;      // strobe_b_rx fall to gstrobe rise, edge 0
    double gate_close_ps = 0.0;
};

StrobeTiming measure_strobe(const Waveform &wave, const StrobeTimes &times);

// ----------------------------------------------------------------------------
// Sampler trim, aperture and decision (model_sampler.sp)
// ----------------------------------------------------------------------------

inline const std::vector<std::string> kSamplerColumns{"search", "clock", "decide_q", "decide_b", "supply"};

struct SamplerPlan {
    double segment_ps = 0.0;
    double ramp_centre_ps = 0.0;
    double overdrive_mv = 20.0;
    std::vector<int> codes;         // one trim segment each, then two ramps and the decisions
};

// Segment length, ramp centre and the kg_trim_code lines of the log
SamplerPlan sampler_plan(std::istream &log, const std::string &source);

struct SamplerFigures {
    std::vector<double> trim_mv;    // 64 codes, measured codes linearly interpolated
    double offset_mv = 0.0;         // offset at code 32
    double aperture_ps = 0.0;
    double decision_ps = 0.0;
    double ramp_offset_ps = 0.0;    // half the rise-fall difference of the ramp searches
};

SamplerFigures measure_sampler(const Waveform &wave, const SamplerPlan &plan);

// ----------------------------------------------------------------------------
// Delay table measured at some codes
// ----------------------------------------------------------------------------

// Rows "code even_ps odd_ps" in rising code order from 0 to 127, at most
// max_gap codes apart; the codes between are interpolated
DelayTable parse_sparse_delay_table(std::istream &input, const std::string &source, int max_gap,
                                    std::vector<int> &measured);
DelayTable read_sparse_delay_table(const std::string &path, int max_gap, std::vector<int> &measured);

// ----------------------------------------------------------------------------
// Parameter file
// ----------------------------------------------------------------------------

struct ParamSet {
    std::vector<std::string> notes;   // header comment lines
    std::string corner;
    Corner conditions;
    double dt_ps = 1.0;
    StepResponses steps;
    StrobeTiming strobe;
    double gate_setup_ps = 0.0;       // from the setup sweep (model_setup.sp)
    double dqs_rx_dcd_ps = 0.0;
    DelayTable delay;
    SamplerFigures sampler;
    double word_clk_ps = 0.0;
    double word_setup_ps = 0.0;
    double word_hold_ps = 0.0;
};

// Every key of the parameter file, or with gate_only the corner keys and
// the strobe and gate keys that the gate band needs
std::string format_params(const ParamSet &set, bool gate_only);

// ----------------------------------------------------------------------------
// Model against lane
// ----------------------------------------------------------------------------

struct Agreement {
    double eye_mismatch_pct = 0.0;
    double sampling_point_error_ps = 0.0;
};

// Lane figures eye_width_ui, sampling_left_ps, sampling_right_ps against
// kg_model eye's model_eye_width_ui, model_sampling_left_ps and
// model_sampling_right_ps
Agreement compare_figures(const Figures &lane, const Figures &model);

}  // namespace kg
