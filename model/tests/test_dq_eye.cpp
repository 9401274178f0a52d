// ----------------------------------------------------------------------------
// test_dq_eye.cpp   Known answers of the dq_rx eye measurement
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "dq_eye.hpp"

#include <cmath>
#include <algorithm>
#include <sstream>
#include <string>
#include <vector>

namespace {

const std::vector<int> kBits = {0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 1, 0, 0, 0, 0};

// Trapezoid of the bit pattern, edges centred on the bit boundaries with
// 60 ps ramps, each boundary moved by shift(k) ps
template <typename Shift>
double pattern(double t, Shift shift)
{
    double level = kBits[0];
    for (std::size_t k = 1; k < kBits.size(); ++k) {
        if (kBits[k] == kBits[k - 1])
            continue;
        double centre = 125.0 * double(k) + shift(k);
        double step = std::min(std::max((t - centre) / 60.0 + 0.5, 0.0), 1.0);
        level += (kBits[k] - kBits[k - 1]) * step;
    }
    return level;
}

struct Case {
    double delay = 20.0;
    double gain = 2.0;
    double pad_jitter = 0.0;     // every third boundary moves by this
    bool swap_outputs = false;
    double glitch_at = -1.0;     // a 10 ps output pulse here
};

kg::Waveform make(const Case &c)
{
    kg::Waveform wave;
    std::vector<double> pad, vref, outp, outn;
    auto shift = [&](std::size_t k) { return (k % 3 == 0) ? c.pad_jitter : 0.0; };
    for (double t = 0.0; t <= 3200.0; t += 1.0) {
        wave.time_ps.push_back(t);
        double swing = pattern(t, shift) - 0.5;
        pad.push_back(0.125 + 0.25 * swing);
        vref.push_back(0.125);
        double diff = c.gain * 0.25 * (pattern(t - c.delay, shift) - 0.5);
        if (c.glitch_at > 0.0 && t >= c.glitch_at && t < c.glitch_at + 10.0)
            diff = -diff;
        outp.push_back(0.15 + diff / 2.0);
        outn.push_back(0.15 - diff / 2.0);
    }
    wave.add("dq", pad);
    wave.add("vref", vref);
    wave.add(c.swap_outputs ? "outn" : "outp", outp);
    wave.add(c.swap_outputs ? "outp" : "outn", outn);
    return wave;
}

kg::DqEyeOptions window()
{
    kg::DqEyeOptions options;
    options.from_ps = 100.0;
    options.stop_ps = 3100.0;
    options.min_crossings = 8;
    return options;
}

}  // namespace

int main()
{
    // Known delay and gain
    {
        Case c;
        kg::DqEye eye = kg::measure_dq_eye(make(c), window());
        check::near(eye.delay_ps, 20.0, 0.3, "delay of a 20 ps copy");
        check::near(eye.gain, 2.0, 0.05, "gain of a copy at twice the swing");
        check::near(eye.out_eye_ui, 1.0, 0.01, "clean copy has a full eye");
        check::near(eye.pad_eye_ui, 1.0, 0.01, "clean pad has a full eye");
        check::expect(eye.crossings == 12, "every pad crossing counted");
    }
    {
        Case c;
        c.delay = 40.0;
        c.gain = 1.0;
        kg::DqEye eye = kg::measure_dq_eye(make(c), window());
        check::near(eye.delay_ps, 40.0, 0.3, "delay doubled reads doubled");
        check::near(eye.gain, 1.0, 0.03, "gain halved reads halved");
    }

    // Unequal rise and fall delays, both ways round
    for (bool rise_first : {true, false}) {
        double rise_delay = rise_first ? 16.0 : 24.0;
        double fall_delay = rise_first ? 24.0 : 16.0;
        kg::Waveform wave;
        // output built edge by edge, each direction with its own delay
        std::vector<double> pad, vref, outp, outn;
        for (double t = 0.0; t <= 3200.0; t += 1.0) {
            wave.time_ps.push_back(t);
            double p = pattern(t, [](std::size_t) { return 0.0; }) - 0.5;
            double level = kBits[0] - 0.5;
            for (std::size_t k = 1; k < kBits.size(); ++k) {
                if (kBits[k] == kBits[k - 1])
                    continue;
                double d = kBits[k] > kBits[k - 1] ? rise_delay : fall_delay;
                double centre = 125.0 * double(k) + d;
                level += (kBits[k] - kBits[k - 1]) * std::min(std::max((t - centre) / 60.0 + 0.5, 0.0), 1.0);
            }
            pad.push_back(0.125 + 0.25 * p);
            vref.push_back(0.125);
            outp.push_back(0.15 + 0.25 * level);
            outn.push_back(0.15 - 0.25 * level);
        }
        wave.add("dq", pad);
        wave.add("vref", vref);
        wave.add("outp", outp);
        wave.add("outn", outn);
        kg::DqEye eye = kg::measure_dq_eye(wave, window());
        check::near(eye.delay_rise_ps, rise_delay, 0.3, "rising delay apart from falling");
        check::near(eye.delay_fall_ps, fall_delay, 0.3, "falling delay apart from rising");
        check::near(eye.delay_min_ps, 16.0, 0.3, "smallest delay of either direction");
        check::near(eye.delay_max_ps, 24.0, 0.3, "largest delay of either direction");
        check::near(eye.delay_ps, 20.0, 0.3, "mean of both directions");
        check::near(eye.out_eye_ui, (125.0 - 8.0) / 125.0, 0.01, "8 ps of rise-fall spread closes the eye by 8 ps");
    }

    // Jittered pad, eye closes by the jitter, early and late
    for (double jitter : {15.0, -15.0}) {
        Case c;
        c.pad_jitter = jitter;
        kg::DqEye eye = kg::measure_dq_eye(make(c), window());
        check::near(eye.pad_eye_ui, (125.0 - 15.0) / 125.0, 0.01, "pad eye less 15 ps of jitter");
        check::near(eye.out_eye_ui, (125.0 - 15.0) / 125.0, 0.01, "output eye less 15 ps of jitter");
    }

    // Folding, crossings in either order
    check::near(kg::folded_eye_ui({10.0, 135.0, 280.0, 395.0}, 125.0), (125.0 - 20.0) / 125.0, 1e-9,
                "fold spread of 20 ps");
    check::near(kg::folded_eye_ui({395.0, 280.0, 135.0, 10.0}, 125.0), (125.0 - 20.0) / 125.0, 1e-9,
                "fold in reverse order");
    check::near(kg::folded_eye_ui({120.0, 255.0}, 125.0), (125.0 - 10.0) / 125.0, 1e-9,
                "fold across the UI boundary");
    check::throws([] { kg::folded_eye_ui({}, 125.0); }, "no crossings to fold");

    // Swapped sign, glitch and bad windows fail
    {
        Case c;
        c.swap_outputs = true;
        check::throws([&] { kg::measure_dq_eye(make(c), window()); }, "inverted output fails");
    }
    {
        Case c;
        c.glitch_at = 1400.0;
        check::throws([&] { kg::measure_dq_eye(make(c), window()); }, "glitching output fails");
    }
    {
        Case c;
        c.delay = 110.0;
        check::throws([&] { kg::measure_dq_eye(make(c), window()); }, "delay beyond the limit fails");
    }
    {
        kg::DqEyeOptions options = window();
        options.stop_ps = 5000.0;
        check::throws([&] { kg::measure_dq_eye(make(Case{}), options); }, "run shorter than the window fails");
        options = window();
        options.from_ps = 2900.0;
        check::throws([&] { kg::measure_dq_eye(make(Case{}), options); }, "too few crossings fail");
    }

    // Missing and garbled input
    {
        std::istringstream missing("time dq vref outp\n0 0 0.125 0.1\n1 0 0.125 0.1\n");
        check::throws([&] { kg::parse_wrdata(missing, {"dq", "vref", "outp", "outn"}, 1.0, "missing"); },
                      "missing outn column fails");
        const std::vector<std::string> columns = {"dq", "vref", "outp", "outn"};
        check::throws([&] { kg::read_wrdata("tests/cases/dq_rx/garbled.dat", columns, 2.0); },
                      "garbled number fails");
        check::throws([&] { kg::read_wrdata("tests/cases/dq_rx/short_run.dat", columns, 100.0); },
                      "run cut short fails");
        check::throws([&] { kg::read_wrdata("tests/cases/dq_rx/no_such_file.dat", columns, 1.0); },
                      "missing file fails");
    }
    return check::finish();
}
