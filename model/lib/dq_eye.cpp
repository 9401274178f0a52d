// ----------------------------------------------------------------------------
// dq_eye.cpp   dq_rx delay, gain and eye from one run
// ----------------------------------------------------------------------------
#include "dq_eye.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace kg {

namespace {

struct Crossing {
    double time_ps;
    bool rising;
};

std::vector<Crossing> zero_crossings(const std::vector<double> &time, const std::vector<double> &values)
{
    std::vector<Crossing> found;
    for (double t : crossings(time, values, 0.0, Edge::Rising))
        found.push_back({t, true});
    for (double t : crossings(time, values, 0.0, Edge::Falling))
        found.push_back({t, false});
    std::sort(found.begin(), found.end(),
              [](const Crossing &a, const Crossing &b) { return a.time_ps < b.time_ps; });
    return found;
}

// Slope at a crossing from the samples 2 ps either side
double slope_at(const std::vector<double> &time, const std::vector<double> &values, double at)
{
    return (value_at(time, values, at + 2.0) - value_at(time, values, at - 2.0)) / 4.0;
}

}  // namespace

double folded_eye_ui(const std::vector<double> &times_ps, double ui_ps)
{
    if (!(ui_ps > 0.0))
        throw std::runtime_error("eye: UI must be positive");
    if (times_ps.empty())
        throw std::runtime_error("eye: no crossings to fold");
    std::vector<double> phase;
    for (double t : times_ps)
        phase.push_back(t - ui_ps * std::floor(t / ui_ps));
    std::sort(phase.begin(), phase.end());
    double widest = phase.front() + ui_ps - phase.back();
    for (std::size_t i = 1; i < phase.size(); ++i)
        widest = std::max(widest, phase[i] - phase[i - 1]);
    return widest / ui_ps;
}

DqEye measure_dq_eye(const Waveform &wave, const DqEyeOptions &options)
{
    if (!(options.ui_ps > 0.0) || !(options.max_delay_ps > 0.0) || options.max_delay_ps >= options.ui_ps)
        throw std::runtime_error("dq_eye: need 0 < max delay < UI");
    if (!(options.stop_ps > options.from_ps + options.max_delay_ps))
        throw std::runtime_error("dq_eye: the window must be longer than the largest delay");
    if (wave.time_ps.empty() || wave.time_ps.back() < options.stop_ps - 1.0)
        throw std::runtime_error("dq_eye: the run ends before the stop time");

    const auto &time = wave.time_ps;
    const auto &pad = wave.column(kDqPad);
    const auto &vref = wave.column(kDqVref);
    const auto &outp = wave.column(kDqOutp);
    const auto &outn = wave.column(kDqOutn);
    std::vector<double> pad_diff(time.size()), out_diff(time.size());
    for (std::size_t i = 0; i < time.size(); ++i) {
        pad_diff[i] = pad[i] - vref[i];
        out_diff[i] = outp[i] - outn[i];
    }

    std::vector<Crossing> pad_all = zero_crossings(time, pad_diff);
    std::vector<Crossing> out_all = zero_crossings(time, out_diff);
    double last_ps = options.stop_ps - options.max_delay_ps;

    std::vector<Crossing> pad_in;
    for (const auto &c : pad_all)
        if (c.time_ps >= options.from_ps && c.time_ps <= last_ps)
            pad_in.push_back(c);
    if (int(pad_in.size()) < options.min_crossings)
        throw std::runtime_error("dq_eye: " + std::to_string(pad_in.size()) +
                                 " pad crossings in the window, fewer than " +
                                 std::to_string(options.min_crossings));

    // Output crossings that belong to the window
    std::vector<Crossing> out_in;
    for (const auto &c : out_all)
        if (c.time_ps >= pad_in.front().time_ps && c.time_ps <= pad_in.back().time_ps + options.max_delay_ps)
            out_in.push_back(c);
    if (out_in.size() != pad_in.size())
        throw std::runtime_error("dq_eye: " + std::to_string(out_in.size()) + " output crossings for " +
                                 std::to_string(pad_in.size()) + " pad crossings, so the output glitches or "
                                 "misses a bit");

    DqEye eye;
    eye.crossings = int(pad_in.size());
    eye.delay_min_ps = 1e300;
    eye.delay_max_ps = -1e300;
    double sum = 0.0, rise_sum = 0.0, fall_sum = 0.0, gain_sum = 0.0;
    int rises = 0, falls = 0;
    std::vector<double> pad_times, out_times;
    for (std::size_t k = 0; k < pad_in.size(); ++k) {
        const Crossing &p = pad_in[k];
        const Crossing &o = out_in[k];
        double delay = o.time_ps - p.time_ps;
        if (o.rising != p.rising)
            throw std::runtime_error("dq_eye: the output " + std::string(o.rising ? "rises" : "falls") +
                                     " where the pad " + std::string(p.rising ? "rises" : "falls") +
                                     " near " + std::to_string(p.time_ps) + " ps");
        if (delay < 0.0 || delay > options.max_delay_ps)
            throw std::runtime_error("dq_eye: output crossing " + std::to_string(delay) +
                                     " ps from its pad crossing near " + std::to_string(p.time_ps) + " ps");
        double pad_slope = slope_at(time, pad_diff, p.time_ps);
        double out_slope = slope_at(time, out_diff, o.time_ps);
        if (pad_slope == 0.0)
            throw std::runtime_error("dq_eye: flat pad crossing near " + std::to_string(p.time_ps) + " ps");
        sum += delay;
        gain_sum += out_slope / pad_slope;
        eye.delay_min_ps = std::min(eye.delay_min_ps, delay);
        eye.delay_max_ps = std::max(eye.delay_max_ps, delay);
        if (p.rising) {
            rise_sum += delay;
            ++rises;
        } else {
            fall_sum += delay;
            ++falls;
        }
        pad_times.push_back(p.time_ps);
        out_times.push_back(o.time_ps);
    }
    if (rises == 0 || falls == 0)
        throw std::runtime_error("dq_eye: the window holds crossings of one direction only");

    eye.delay_ps = sum / double(pad_in.size());
    eye.delay_rise_ps = rise_sum / rises;
    eye.delay_fall_ps = fall_sum / falls;
    eye.gain = gain_sum / double(pad_in.size());
    eye.pad_eye_ui = folded_eye_ui(pad_times, options.ui_ps);
    eye.out_eye_ui = folded_eye_ui(out_times, options.ui_ps);
    return eye;
}

}  // namespace kg
