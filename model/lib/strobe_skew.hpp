// ----------------------------------------------------------------------------
// strobe_skew.hpp   Even and odd strobe delays through the receiver
// ----------------------------------------------------------------------------
#pragma once

#include "waveform.hpp"

#include <string>
#include <vector>

namespace kg {

// Column names the bench writes
constexpr const char *kStrobeInput = "dqs_diff";
constexpr const char *kStrobeEven  = "gstrobe";
constexpr const char *kStrobeOdd   = "gstrobe_b";

struct StrobeSkewOptions {
    double vdd = 0.0;              // output 50 % point is vdd / 2
    int edges = 0;                 // rising (and falling) pad crossings expected
    double from_ps = 0.0;          // search starts here, inside the static preamble
    double input_band_v = 0.05;    // pad crossing counts after leaving this band
    double output_band = 0.1;      // share of vdd, the same for the outputs
    std::string even_column = kStrobeEven;
    std::string odd_column = kStrobeOdd;
    bool falling_outputs = false;  // time each phase on its output's fall
};

struct StrobeSkew {
    std::vector<double> even_ps;   // pad rising crossing to the even output edge, per edge
    std::vector<double> odd_ps;    // pad falling crossing to the odd output edge
    double even_mean_ps = 0.0;     // edges after the first
    double odd_mean_ps = 0.0;
    double skew_ps = 0.0;          // odd less even
    double delay_ps = 0.0;         // mean of both phases
    double even_lag_ps = 0.0;      // first edge less the mean of the rest
    double odd_lag_ps = 0.0;
    double lag_ps = 0.0;           // the larger of the two lags
};

// Crossings of threshold that follow an excursion beyond threshold -+ band,
// so ripple near the threshold counts once
std::vector<double> banded_crossings(const std::vector<double> &time, const std::vector<double> &values,
                                     double threshold, double band, bool rising, double from);

StrobeSkew measure_strobe_skew(const Waveform &wave, const StrobeSkewOptions &options);

}  // namespace kg
