// ----------------------------------------------------------------------------
// test_strobe_skew.cpp   Known answers of the strobe skew measurement
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "strobe_skew.hpp"

#include <algorithm>
#include <sstream>
#include <string>
#include <vector>

namespace {

// ----------------------------------------------------------------------------
// Synthetic strobe
// ----------------------------------------------------------------------------

constexpr double kVdd     = 0.7;
constexpr double kSwing   = 0.25;
constexpr double kHalf    = 125.0;
constexpr double kFirst   = 1000.0;
constexpr double kStep    = 0.5;
constexpr double kInRamp  = 30.0;
constexpr double kOutRamp = 10.0;

// Piecewise-linear level through ramps centred on each change
struct Change {
    double at, value, ramp;
};

double level_at(double initial, const std::vector<Change> &changes, double t)
{
    double level = initial;
    for (const auto &change : changes) {
        double start = change.at - change.ramp / 2, end = change.at + change.ramp / 2;
        if (t <= start)
            break;
        level = t >= end ? change.value : level + (change.value - level) * (t - start) / (end - start);
    }
    return level;
}

// Pad crossings at kFirst + k * kHalf. even[k] and odd[k] are the delays of
// gstrobe after rise k and gstrobe_b after fall k.
struct Strobe {
    std::vector<double> even{30, 20, 20, 20};
    std::vector<double> odd{26, 25, 25, 25};
    bool negate_input = false;
    bool swap_outputs = false;
    double glitch_at = -1;     // an extra gstrobe pulse
    int drop_even = -1;        // gstrobe edge that never comes
};

kg::Waveform make_wave(const Strobe &strobe)
{
    std::vector<Change> input, even, odd;
    std::size_t edges = strobe.even.size();
    for (std::size_t k = 0; k < edges; ++k) {
        double rise = kFirst + 2 * k * kHalf, fall = rise + kHalf;
        input.push_back({rise, kSwing, kInRamp});
        input.push_back({fall, -kSwing, kInRamp});
        if (int(k) != strobe.drop_even) {
            even.push_back({rise + strobe.even[k], kVdd, kOutRamp});
            even.push_back({fall + strobe.even[k], 0.0, kOutRamp});
        }
        odd.push_back({fall + strobe.odd[k], kVdd, kOutRamp});
        odd.push_back({fall + kHalf + strobe.odd[k], 0.0, kOutRamp});
    }
    if (strobe.glitch_at > 0) {
        even.push_back({strobe.glitch_at, kVdd, kOutRamp});
        even.push_back({strobe.glitch_at + 20, 0.0, kOutRamp});
        std::sort(even.begin(), even.end(), [](const Change &a, const Change &b) { return a.at < b.at; });
    }

    kg::Waveform wave;
    std::vector<double> in, ev, od;
    double stop = kFirst + 2 * edges * kHalf + 100;
    for (double t = 0; t <= stop; t += kStep) {
        wave.time_ps.push_back(t);
        double value = level_at(-kSwing, input, t);
        in.push_back(strobe.negate_input ? -value : value);
        ev.push_back(level_at(0.0, even, t));
        od.push_back(level_at(0.0, odd, t));
    }
    wave.add(kg::kStrobeInput, in);
    wave.add(kg::kStrobeEven, strobe.swap_outputs ? od : ev);
    wave.add(kg::kStrobeOdd, strobe.swap_outputs ? ev : od);
    return wave;
}

kg::StrobeSkewOptions options(int edges = 4)
{
    kg::StrobeSkewOptions out;
    out.vdd = kVdd;
    out.edges = edges;
    out.from_ps = kFirst - 250;
    return out;
}

}  // namespace

int main()
{
    // Known answer: even 30 then 20, odd 26 then 25
    {
        kg::StrobeSkew skew = kg::measure_strobe_skew(make_wave(Strobe{}), options());
        check::near(skew.even_mean_ps, 20.0, 0.01, "even delay after the first edge");
        check::near(skew.odd_mean_ps, 25.0, 0.01, "odd delay after the first edge");
        check::near(skew.skew_ps, 5.0, 0.01, "skew is odd less even");
        check::near(skew.delay_ps, 22.5, 0.01, "delay is the mean of both phases");
        check::near(skew.even_lag_ps, 10.0, 0.01, "even first-edge lag");
        check::near(skew.odd_lag_ps, 1.0, 0.01, "odd first-edge lag");
        check::near(skew.lag_ps, 10.0, 0.01, "later lag is the even one");
        check::expect(skew.even_ps.size() == 4 && skew.odd_ps.size() == 4, "four edges a phase");
        check::near(skew.even_ps[0], 30.0, 0.01, "first even edge");
    }

    // Sign of the skew and the later lag in the other order
    {
        Strobe strobe;
        strobe.even = {21, 25, 25, 25};
        strobe.odd = {30, 20, 20, 20};
        kg::StrobeSkew skew = kg::measure_strobe_skew(make_wave(strobe), options());
        check::near(skew.skew_ps, -5.0, 0.01, "odd earlier gives a negative skew");
        check::near(skew.even_lag_ps, -4.0, 0.01, "even lag can be negative");
        check::near(skew.lag_ps, 10.0, 0.01, "later lag is the odd one");
    }

    // Unequal toggling delays are averaged, the first edge is left out
    {
        Strobe strobe;
        strobe.even = {50, 18, 20, 22};
        kg::StrobeSkew skew = kg::measure_strobe_skew(make_wave(strobe), options());
        check::near(skew.even_mean_ps, 20.0, 0.01, "mean of edges 2 to 4");
        check::near(skew.even_lag_ps, 30.0, 0.01, "lag of a slow first edge");
    }

    // Receiver outputs by name, timed on their falling edges
    {
        kg::Waveform gated = make_wave(Strobe{});
        kg::Waveform wave;
        wave.time_ps = gated.time_ps;
        wave.add(kg::kStrobeInput, gated.column(kg::kStrobeInput));
        std::vector<double> even_fall, odd_fall;
        for (double value : gated.column(kg::kStrobeEven))
            even_fall.push_back(kVdd - value);
        for (double value : gated.column(kg::kStrobeOdd))
            odd_fall.push_back(kVdd - value);
        wave.add("strobe_b", even_fall);
        wave.add("strobe", odd_fall);

        kg::StrobeSkewOptions falling = options();
        falling.even_column = "strobe_b";
        falling.odd_column = "strobe";
        falling.falling_outputs = true;
        kg::StrobeSkew skew = kg::measure_strobe_skew(wave, falling);
        check::near(skew.even_mean_ps, 20.0, 0.01, "even delay on a falling strobe_b");
        check::near(skew.odd_mean_ps, 25.0, 0.01, "odd delay on a falling strobe");
        check::near(skew.lag_ps, 10.0, 0.01, "lag on falling outputs");

        kg::StrobeSkewOptions rising = falling;
        rising.falling_outputs = false;
        check::throws([&] { kg::measure_strobe_skew(wave, rising); }, "rising edges of falling outputs fail");
        kg::StrobeSkewOptions swapped = falling;
        swapped.even_column = "strobe";
        swapped.odd_column = "strobe_b";
        check::throws([&] { kg::measure_strobe_skew(wave, swapped); }, "swapped receiver outputs fail");
        kg::StrobeSkewOptions unknown = falling;
        unknown.odd_column = "strobe_c";
        check::throws([&] { kg::measure_strobe_skew(wave, unknown); }, "an unknown output column fails");
    }

    // Crossings count once through ripple inside the band
    {
        std::vector<double> time{0, 1, 2, 3, 4, 5, 6};
        std::vector<double> values{-0.2, 0.01, -0.01, 0.2, 0.01, -0.01, -0.2};
        auto rises = kg::banded_crossings(time, values, 0.0, 0.05, true, 0.0);
        auto falls = kg::banded_crossings(time, values, 0.0, 0.05, false, 0.0);
        check::expect(rises.size() == 1 && falls.size() == 1, "one rise and one fall through ripple");
        check::near(rises.empty() ? -1 : rises[0], 20.0 / 21.0, 1e-9, "first crossing of the rise");
    }

    // Refusals
    check::throws([] {
        Strobe strobe;
        strobe.swap_outputs = true;
        kg::measure_strobe_skew(make_wave(strobe), options());
    }, "swapped outputs fail");
    check::throws([] {
        Strobe strobe;
        strobe.negate_input = true;
        kg::measure_strobe_skew(make_wave(strobe), options());
    }, "swapped input polarity fails");
    check::throws([] {
        Strobe strobe;
        strobe.glitch_at = kFirst + kHalf + 60;
        kg::measure_strobe_skew(make_wave(strobe), options());
    }, "an extra gstrobe pulse fails");
    check::throws([] {
        Strobe strobe;
        strobe.drop_even = 2;
        kg::measure_strobe_skew(make_wave(strobe), options());
    }, "a missing gstrobe edge fails");
    check::throws([] { kg::measure_strobe_skew(make_wave(Strobe{}), options(5)); }, "too few pad edges fail");
    check::throws([] { kg::measure_strobe_skew(make_wave(Strobe{}), options(1)); }, "one edge is too few");
    check::throws([] {
        kg::StrobeSkewOptions bad = options();
        bad.vdd = 0;
        kg::measure_strobe_skew(make_wave(Strobe{}), bad);
    }, "zero vdd fails");
    check::throws([] {
        kg::Waveform wave = make_wave(Strobe{});
        wave.names[0] = "dqs_t";
        kg::measure_strobe_skew(wave, options());
    }, "a missing input column fails");

    // Data files
    {
        std::ostringstream text;
        text << "time dqs_diff gstrobe gstrobe_b\n";
        kg::Waveform wave = make_wave(Strobe{});
        for (std::size_t i = 0; i < wave.time_ps.size(); ++i)
            text << wave.time_ps[i] * 1e-12 << ' ' << wave.columns[0][i] << ' ' << wave.columns[1][i] << ' '
                 << wave.columns[2][i] << '\n';
        std::istringstream good(text.str());
        kg::Waveform read = kg::parse_wrdata(good, {kg::kStrobeInput, kg::kStrobeEven, kg::kStrobeOdd},
                                             wave.time_ps.back(), "synthetic");
        check::near(kg::measure_strobe_skew(read, options()).skew_ps, 5.0, 0.01, "skew read back from a file");

        std::istringstream garbled("time dqs_diff gstrobe gstrobe_b\n0 0 0 0\n1e-12 0 x 0\n");
        check::throws([&] { kg::parse_wrdata(garbled, {kg::kStrobeInput}, 1.0, "garbled"); },
                      "a garbled row fails");
        std::istringstream missing("time dqs_diff gstrobe\n0 0 0\n1e-12 0 0\n");
        check::throws([&] { kg::parse_wrdata(missing, {kg::kStrobeInput, kg::kStrobeEven, kg::kStrobeOdd}, 1.0,
                                             "missing"); },
                      "a file without gstrobe_b fails");
        std::istringstream empty("");
        check::throws([&] { kg::parse_wrdata(empty, {kg::kStrobeInput}, 1.0, "empty"); }, "an empty file fails");
        check::throws([] { kg::read_wrdata("tests/cases/no_such_strobe.dat", {kg::kStrobeInput}, 1.0); },
                      "a missing file fails");
    }

    return check::finish();
}
