// ----------------------------------------------------------------------------
// dq_eye.hpp   dq_rx delay, gain and eye from one run
// ----------------------------------------------------------------------------
#pragma once

#include "waveform.hpp"

#include <string>
#include <vector>

namespace kg {

// Columns of the wrdata file: the pad, Vref and the two outputs
inline const std::string kDqPad  = "dq";
inline const std::string kDqVref = "vref";
inline const std::string kDqOutp = "outp";
inline const std::string kDqOutn = "outn";

struct DqEyeOptions {
    double ui_ps = 125.0;
    double from_ps = 0.0;          // pad crossings before this are skipped
    double stop_ps = 0.0;          // pad crossings after this less max_delay_ps are skipped
    double max_delay_ps = 100.0;   // an output crossing later than this has no pad crossing
    int min_crossings = 8;
};

struct DqEye {
    int crossings = 0;
    double delay_ps = 0.0;         // mean over every pad crossing
    double delay_min_ps = 0.0;
    double delay_max_ps = 0.0;
    double delay_rise_ps = 0.0;
    double delay_fall_ps = 0.0;
    double gain = 0.0;             // mean slope ratio at the matched crossings
    double pad_eye_ui = 0.0;       // pad less Vref, zero crossings folded on the UI
    double out_eye_ui = 0.0;       // outp less outn, the same
};

// Largest circular gap between crossing times folded on the UI, in UI
double folded_eye_ui(const std::vector<double> &times_ps, double ui_ps);

// Every pad crossing of Vref inside the window must be followed, within
// max_delay_ps, by exactly one zero crossing of outp - outn in the same
// direction, or the measurement fails.
DqEye measure_dq_eye(const Waveform &wave, const DqEyeOptions &options);

}  // namespace kg
