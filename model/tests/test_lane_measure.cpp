// ----------------------------------------------------------------------------
// test_lane_measure.cpp   Known answers of the lane measurement
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "lane_measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <string>
#include <vector>

namespace {

// ----------------------------------------------------------------------------
// Synthetic lane
// ----------------------------------------------------------------------------

constexpr double kVdd   = 0.7;
constexpr double kHigh  = 0.25;   // pad level of a one
constexpr double kNever = NAN;
constexpr double kDecision = 20.0;   // sampler decision time of the synthetic lanes

// Piecewise-linear trace built from steps with ramps centred on their times
class Trace {
public:
    explicit Trace(double initial = 0.0) : initial_(initial) {}

    void step(double at, double value, double ramp) { steps_.push_back({at, value, ramp}); }

    std::vector<double> sample(const std::vector<double> &time) const
    {
        std::vector<Step> steps = steps_;
        std::sort(steps.begin(), steps.end(), [](const Step &a, const Step &b) { return a.at < b.at; });
        std::vector<double> out(time.size());
        double level = initial_;
        std::size_t next = 0;
        double from = -INFINITY, to = -INFINITY, start = initial_, end = initial_;
        for (std::size_t i = 0; i < time.size(); ++i) {
            double t = time[i];
            while (next < steps.size() && steps[next].at - steps[next].ramp / 2 <= t) {
                start = level;
                end = steps[next].value;
                from = steps[next].at - steps[next].ramp / 2;
                to = steps[next].at + steps[next].ramp / 2;
                level = end;
                ++next;
            }
            out[i] = t >= to ? end : start + (end - start) * (t - from) / (to - from);
        }
        return out;
    }

private:
    struct Step {
        double at, value, ramp;
    };
    double initial_;
    std::vector<Step> steps_;
};

struct Lane {
    kg::LaneStimulus stimulus;
    double channel = 200.0;
    double even_path = 50.0;
    double odd_path = 65.0;
    double jitter = 10.0;
    int clock_edges = 16;
    bool odd_on_rising = false;
    std::vector<double> open_after;    // from the preamble arrival, NaN for none
    std::vector<double> close_after;   // from the last sampler clock
    std::vector<double> last_high;     // high time of the last odd clock
    std::vector<double> spurious_even, spurious_odd;
    int flip_burst = -1, flip_beat = -1;
    int extra_word_burst = -1, dropped_word_burst = -1;
    double p_term = 1.0e-3, p_dq = 0.5e-3, p_strobe = 0.8e-3;
    int lag_burst = -1;                // beat 0 of this burst clocked late
    double lag = 0.0;
};

Lane clean_lane(int bursts = 8)
{
    kg::StimulusOptions options;
    options.out_dir = "unused";
    options.bursts = bursts;
    Lane lane;
    lane.stimulus = kg::plan_lane(options);
    lane.open_after.assign(std::size_t(bursts), 150.0);
    lane.close_after.assign(std::size_t(bursts), 60.0);
    lane.last_high.assign(std::size_t(bursts), 62.5);
    return lane;
}

kg::Waveform build(const Lane &lane)
{
    const double ui = lane.stimulus.ui_ps;
    std::map<std::string, Trace> traces;
    for (const auto &name : kg::lane_columns())
        traces[name] = Trace();
    traces["dq_outn"] = Trace(0.125);
    traces["word_clk"] = Trace(kVdd);
    traces["p_term"] = Trace(lane.p_term);
    traces["p_dq"] = Trace(lane.p_dq);
    traces["p_strobe"] = Trace(lane.p_strobe);

    const double pattern[5] = {-1.0, 1.0, -0.5, 0.5, 0.0};
    int transition = 0;
    for (std::size_t b = 0; b < lane.stimulus.bursts.size(); ++b) {
        const kg::Burst &burst = lane.stimulus.bursts[b];
        std::vector<int> bits = burst.bits;
        double arrival = burst.start_ps + lane.channel;
        double preamble = arrival - lane.stimulus.preamble_ps();

        // Strobe at the pads
        traces["dqsc"].step(preamble, kHigh, 40);
        for (int k = 0; k < kg::kBurstBeats; ++k) {
            traces["dqst"].step(arrival + k * ui, k % 2 == 0 ? kHigh : 0.0, 40);
            traces["dqsc"].step(arrival + k * ui, k % 2 == 0 ? 0.0 : kHigh, 40);
        }
        traces["dqsc"].step(arrival + 2000 + 375, 0.0, 60);

        // DQ with its crossings moved by the jitter pattern
        for (int k = 0; k < kg::kBurstBeats; ++k) {
            double shift = 0.0;
            if (k > 0 && bits[std::size_t(k)] != bits[std::size_t(k - 1)])
                shift = lane.jitter * pattern[transition++ % 5];
            traces["dq_outp"].step(arrival + k * ui + shift, bits[std::size_t(k)] ? kHigh : 0.0, 40);
        }
        traces["dq_outp"].step(arrival + 2000, 0.0, 40);

        // Sampler clocks and what they capture
        std::vector<double> clock(kg::kBurstBeats, kNever);
        for (int k = 0; k < lane.clock_edges; ++k) {
            bool even = k % 2 == 0;
            clock[std::size_t(k)] = arrival + k * ui + (even ? lane.even_path : lane.odd_path);
            if (k == 0 && int(b) == lane.lag_burst)
                clock[0] += lane.lag;
            std::string name = even ? "clk_even" : "clk_odd";
            if (lane.odd_on_rising && !even)
                continue;
            double at = clock[std::size_t(k)];
            traces[name].step(at, kVdd, 10);
            traces[name].step(at + (k == kg::kBurstBeats - 1 ? lane.last_high[b] : 62.5), 0.0, 10);
            if (lane.odd_on_rising && even) {
                traces["clk_odd"].step(arrival + k * ui + lane.odd_path, kVdd, 10);
                traces["clk_odd"].step(arrival + k * ui + lane.odd_path + 62.5, 0.0, 10);
            }
        }
        if (int(b) == lane.flip_burst)
            bits[std::size_t(lane.flip_beat)] ^= 1;
        for (int k = 0; k < kg::kBurstBeats; ++k) {
            double decided = arrival + k * ui + (k % 2 == 0 ? lane.even_path : lane.odd_path) + 40;
            std::string slot = (k % 2 == 0 ? "ev" : "od") + std::to_string((k % 8) / 2);
            traces[slot].step(decided, bits[std::size_t(k)] ? kVdd : 0.0, 10);
        }
        for (int k : {3, 7, 11, 15})
            if (int(b) != lane.dropped_word_burst || k < 8)
                traces["word_clk"].step(arrival + k * ui + lane.odd_path + 90, k % 8 == 7 ? kVdd : 0.0, 10);
        if (int(b) == lane.extra_word_burst) {
            traces["word_clk"].step(arrival + 2300, 0.0, 10);
            traces["word_clk"].step(arrival + 2400, kVdd, 10);
        }

        // Gate
        if (!std::isnan(lane.open_after[b])) {
            double last = kNever;
            for (double at : clock)
                if (!std::isnan(at))
                    last = at;
            traces["gate_open"].step(preamble + lane.open_after[b], kVdd, 10);
            traces["gate_open"].step(last + lane.close_after[b], 0.0, 10);
        }
    }
    for (double at : lane.spurious_even) {
        traces["clk_even"].step(at, kVdd, 10);
        traces["clk_even"].step(at + 30, 0.0, 10);
    }
    for (double at : lane.spurious_odd) {
        traces["clk_odd"].step(at, kVdd, 10);
        traces["clk_odd"].step(at + 30, 0.0, 10);
    }

    kg::Waveform wave;
    for (double t = 0.0; t <= lane.stimulus.tstop_ps; t += 1.0)
        wave.time_ps.push_back(t);
    for (const auto &name : kg::lane_columns())
        if (name != "time")
            wave.add(name, traces[name].sample(wave.time_ps));
    return wave;
}

kg::LaneFigures measure(const Lane &lane, std::vector<kg::EyeSample> *eye = nullptr)
{
    return kg::measure_lane(lane.stimulus, build(lane), kVdd, 0.0, kDecision, eye);
}

double preamble_of(const Lane &lane, int b)
{
    return lane.stimulus.bursts[std::size_t(b)].start_ps + lane.channel - lane.stimulus.preamble_ps();
}

// ----------------------------------------------------------------------------
// Files
// ----------------------------------------------------------------------------

std::string cases_dir()
{
    std::filesystem::path source(__FILE__);
    return (source.parent_path().parent_path().parent_path() / "tests" / "cases" / "lane").string();
}

std::string wrdata_text(const kg::Waveform &wave)
{
    std::string out = "time";
    for (const auto &name : wave.names)
        out += "  " + name;
    out += "\n";
    char cell[40];
    for (std::size_t i = 0; i < wave.time_ps.size(); ++i) {
        std::snprintf(cell, sizeof cell, " %.8e", wave.time_ps[i] * 1e-12);
        out += cell;
        for (const auto &column : wave.columns) {
            std::snprintf(cell, sizeof cell, " %.8e", column[i]);
            out += cell;
        }
        out += "\n";
    }
    return out;
}

// The call must throw, and for the stated reason
void throws_with(const std::function<void()> &call, const std::string &reason, const std::string &what)
{
    std::string message;
    try {
        call();
    } catch (const std::exception &error) {
        message = error.what();
    }
    if (message.find(reason) == std::string::npos)
        std::printf("  message was '%s'\n", message.c_str());
    check::expect(message.find(reason) != std::string::npos, what);
}

// ----------------------------------------------------------------------------
// Synthetic stand-in match bench
// ----------------------------------------------------------------------------

// Triangular pulse of a given area (A ps or V ps) and base, centred on at
void add_pulse(std::vector<double> &values, const std::vector<double> &time, double at, double area, double base)
{
    double peak = 2.0 * area / base;
    for (std::size_t i = 0; i < time.size(); ++i) {
        double distance = std::fabs(time[i] - at);
        if (distance < base / 2)
            values[i] += peak * (1.0 - 2.0 * distance / base);
    }
}

struct Match {
    double charge_rise_fc = 0.2, charge_fall_fc = -0.18;
    double vref_rise_mv = 0.4, vref_fall_mv = 0.3;
    std::map<std::string, double> load_scale;   // quantity name to factor
    bool load_on_wrong_edge = false;
    bool full_reversed = false;
    double end_ps = 3200.0;
    std::vector<int> bits{1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 0};
};

double scale_of(const Match &match, const std::string &name)
{
    auto found = match.load_scale.find(name);
    return found == match.load_scale.end() ? 1.0 : found->second;
}

kg::Waveform build_match(const Match &match)
{
    kg::Waveform wave;
    for (double t = 0.0; t <= match.end_ps; t += 1.0)
        wave.time_ps.push_back(t);
    const auto &time = wave.time_ps;
    std::size_t n = time.size();
    std::map<std::string, std::vector<double>> column;
    for (const auto &name : kg::load_match_columns())
        column[name] = std::vector<double>(n, 0.0);
    column["vref_full"].assign(n, 0.125);
    column["vref_load"].assign(n, 0.125);

    // DQ bits from 400 ps, transitions half a UI before the clock edges
    Trace dq;
    int previous = 0;
    for (std::size_t k = 0; k < match.bits.size(); ++k) {
        double at = 400.0 + 4 * 125.0 - 62.5 + double(k) * 125.0;
        int bit = match.bits[k];
        if (bit != previous) {
            dq.step(at, bit ? kHigh : 0.0, 40);
            std::string name = bit ? "vref_dq_rise_mv" : "vref_dq_fall_mv";
            double height = 1e-3 * (bit ? match.vref_rise_mv : match.vref_fall_mv);
            add_pulse(column["vref_full"], time, at + 30.5, height * 20, 40);
            add_pulse(column["vref_load"], time, at + 30.5, height * 20 * scale_of(match, name), 40);
        }
        previous = bit;
    }
    column["dq"] = dq.sample(time);

    // Clocks and their pin charges, 1 fC = 1e-3 A ps
    for (const std::string phase : {"even", "odd"}) {
        Trace clock;
        double first = phase == "even" ? 400.0 : 525.0;
        for (double rise = first; rise + 125 < match.end_ps; rise += 250) {
            clock.step(rise, kVdd, 20);
            clock.step(rise + 125, 0.0, 20);
            double sign = match.full_reversed ? -1.0 : 1.0;
            add_pulse(column["i_" + phase + "_full"], time, rise + 5, sign * 1e-3 * match.charge_rise_fc, 20);
            add_pulse(column["i_" + phase + "_full"], time, rise + 130, sign * 1e-3 * match.charge_fall_fc, 20);
            double rise_scale = scale_of(match, "clk_" + phase + "_rise_fc");
            double fall_scale = scale_of(match, "clk_" + phase + "_fall_fc");
            double load_rise = match.load_on_wrong_edge ? rise + 130 : rise + 5;
            double load_fall = match.load_on_wrong_edge ? rise + 5 : rise + 130;
            add_pulse(column["i_" + phase + "_load"], time, load_rise, rise_scale * 1e-3 * match.charge_rise_fc, 20);
            add_pulse(column["i_" + phase + "_load"], time, load_fall, fall_scale * 1e-3 * match.charge_fall_fc, 20);
        }
        column["clk_" + phase] = clock.sample(time);
    }

    for (const auto &name : kg::load_match_columns())
        if (name != "time")
            wave.add(name, column[name]);
    return wave;
}

kg::LoadMatch measure_match(const Match &match)
{
    return kg::measure_load_match(build_match(match), kVdd, 125.0);
}

const kg::LoadQuantity &quantity_of(const kg::LoadMatch &result, const std::string &name)
{
    for (const auto &quantity : result.quantities)
        if (quantity.name == name)
            return quantity;
    throw std::runtime_error("no quantity " + name);
}

}  // namespace

int main()
{
    // Stand-in match: known answers
    {
        Match match;
        match.load_scale["clk_even_rise_fc"] = 1.02;
        kg::LoadMatch result = measure_match(match);
        check::expect(result.quantities.size() == 6, "match: six quantities compared");
        check::near(quantity_of(result, "clk_even_rise_fc").full, 0.2, 1e-4, "match: rising pin charge");
        check::near(quantity_of(result, "clk_odd_fall_fc").full, -0.18, 1e-4, "match: falling pin charge");
        check::near(quantity_of(result, "vref_dq_rise_mv").full, 0.4, 1e-3, "match: Vref on rising DQ");
        check::near(quantity_of(result, "vref_dq_fall_mv").full, 0.3, 1e-3, "match: Vref on falling DQ");
        check::expect(quantity_of(result, "vref_dq_rise_mv").count == 5 && quantity_of(result, "vref_dq_fall_mv").count == 5,
                      "match: five transitions each way");
        check::expect(quantity_of(result, "clk_even_rise_fc").count >= 6, "match: clock edges inside the pattern");
        check::near(result.worst_error_pct, 2.0, 0.01, "match: 2% on one charge");
        check::expect(result.worst_name == "clk_even_rise_fc", "match: worst named");
        check::expect(kg::format_load_match(result).find("load_match_error_pct = 2.00\n") != std::string::npos,
                      "match: figure line");
    }

    // Worst of unequal errors, first and last quantity
    for (bool worst_first : {true, false}) {
        Match match;
        match.load_scale["clk_even_rise_fc"] = worst_first ? 0.96 : 0.97;
        match.load_scale["vref_dq_fall_mv"] = worst_first ? 1.03 : 1.04;
        kg::LoadMatch result = measure_match(match);
        std::string order = worst_first ? " (worst first)" : " (worst last)";
        check::near(result.worst_error_pct, 4.0, 0.05, "match: worst error" + order);
        check::expect(result.worst_name == (worst_first ? "clk_even_rise_fc" : "vref_dq_fall_mv"),
                      "match: worst quantity" + order);
    }

    // Factor 2, swapped sign, swapped edge
    {
        Match match;
        match.load_scale["clk_odd_fall_fc"] = 2.0;
        check::near(measure_match(match).worst_error_pct, 100.0, 0.1, "match: doubled charge reads 100%");
        match = Match();
        match.load_scale["clk_even_rise_fc"] = -1.0;
        check::near(measure_match(match).worst_error_pct, 200.0, 0.1, "match: reversed sign reads 200%");
        match = Match();
        match.load_scale["vref_dq_rise_mv"] = 0.5;
        check::near(measure_match(match).worst_error_pct, 50.0, 0.5, "match: halved Vref step reads 50%");
        match = Match();
        match.load_on_wrong_edge = true;
        check::expect(measure_match(match).worst_error_pct > 150.0, "match: charge on the wrong edge fails");
    }

    // Refused inputs
    {
        Match match;
        match.full_reversed = true;
        throws_with([&] { measure_match(match); }, "ammeter is reversed", "match: reversed full ammeter throws");
        match = Match();
        match.bits.assign(16, 0);
        throws_with([&] { measure_match(match); }, "does not switch", "match: dead DQ throws");
        match = Match();
        match.bits = {1, 1, 1, 0, 0, 0, 0, 0};
        throws_with([&] { measure_match(match); }, "at least 2 rising", "match: one transition each way throws");
        match = Match();
        match.end_ps = 2760;
        throws_with([&] { measure_match(match); }, "ends less than a UI", "match: run cut short throws");
        match = Match();
        match.vref_rise_mv = 0.0;
        throws_with([&] { measure_match(match); }, "Vref does not move", "match: still Vref throws");
        kg::Waveform wave = build_match(Match());
        kg::Waveform partial;
        partial.time_ps = wave.time_ps;
        for (std::size_t i = 0; i < wave.names.size(); ++i)
            if (wave.names[i] != "i_odd_load")
                partial.add(wave.names[i], wave.columns[i]);
        throws_with([&] { kg::measure_load_match(partial, kVdd, 125.0); }, "no column 'i_odd_load'",
                    "match: missing column throws");
        check::throws([] { kg::parse_measure_options({"--match", "m.dat"}); }, "match options: vdd required");
        check::throws([] { kg::parse_measure_options({"--match", "m.dat", "--vdd", "0.7", "--stim", "a"}); },
                      "match options: no lane files");
        check::expect(kg::parse_measure_options({"--match", "m.dat", "--vdd", "0.7"}).match_path == "m.dat",
                      "match options: read");
    }

    // Clean lane
    {
        Lane lane = clean_lane();
        std::vector<kg::EyeSample> eye;
        kg::LaneFigures f = measure(lane, &eye);
        check::expect(f.bit_errors == 0, "clean lane: no bit errors");
        check::expect(f.bits_compared == 128, "clean lane: 128 bits compared");
        check::expect(f.words_received == 16, "clean lane: 16 words");
        check::expect(f.captures_outside_gate == 0, "clean lane: no capture outside the gate");
        check::expect(f.captures_missing == 0, "clean lane: no capture missing");
        check::near(f.channel_delay_ps, 200.0, 0.01, "clean lane: channel delay");
        check::near(f.strobe_path_even_ps, 50.0, 0.01, "clean lane: even path");
        check::near(f.strobe_path_odd_ps, 65.0, 0.01, "clean lane: odd path");
        check::near(f.gate_open_margin_ps, 150.0, 0.01, "clean lane: open margin");
        check::near(f.gate_close_margin_ps, 62.5 - kDecision, 0.01, "clean lane: close margin, last odd high time");
        check::near(f.word_setup_ps, 50.0, 0.01, "clean lane: word setup");
        check::near(f.word_hold_ps, 60.0, 0.01, "clean lane: word hold");
        check::near(f.code0_offset_even_ps, 50.0 - 62.5, 0.01, "clean lane: even clock early of the eye centre");
        check::near(f.code0_offset_odd_ps, 65.0 - 62.5, 0.01, "clean lane: odd clock late of the eye centre");
        check::expect(!eye.empty() && eye.front().time_ps >= 0 && eye.back().time_ps < 250,
                      "clean lane: eye traces within 2 UI");
    }

    // Sampling offset at code 0: worst beat, then the code's delay taken off
    {
        Lane lane = clean_lane();
        lane.lag_burst = 2;
        lane.lag = 7.0;
        kg::LaneFigures f = measure(lane);
        check::near(f.code0_offset_even_ps, 50.0 + 7.0 - 62.5, 0.01, "code 0: a late beat 0 sets the even worst");
        check::near(f.code0_offset_odd_ps, 65.0 - 62.5, 0.01, "code 0: odd phase unchanged by an even lag");
        f = kg::measure_lane(lane.stimulus, build(lane), kVdd, 0.0, kDecision, nullptr, 20.0, -10.0);
        check::near(f.code0_offset_even_ps, 50.0 + 7.0 - 62.5 - 20.0, 0.01, "code 0: even code delay subtracted");
        check::near(f.code0_offset_odd_ps, 65.0 - 62.5 + 10.0, 0.01, "code 0: odd shift with its own sign");
        check::near(f.centre_offset_even_ps, 50.0 - 62.5 + 7.0 / 64, 0.001, "centre: even mean at the lane's codes");
        check::near(f.centre_offset_odd_ps, 65.0 - 62.5, 0.01, "centre: odd mean at the lane's codes");
        lane.lag = -7.0;
        check::near(measure(lane).code0_offset_even_ps, 50.0 - 62.5, 0.01, "code 0: an early beat 0 is not the worst");
        Lane odd_late = clean_lane();
        odd_late.odd_path = 80.0;
        odd_late.even_path = 40.0;
        f = measure(odd_late);
        check::near(f.code0_offset_even_ps, 40.0 - 62.5, 0.01, "code 0: phases kept apart, even");
        check::near(f.code0_offset_odd_ps, 80.0 - 62.5, 0.01, "code 0: phases kept apart, odd");

        // Aperture: 15 ps on both phases, with the code shifts in place
        f = kg::measure_lane(odd_late.stimulus, build(odd_late), kVdd, 15.0, kDecision, nullptr, 20.0, -10.0);
        check::near(f.code0_offset_even_ps, 40.0 + 15.0 - 20.0 - 62.5, 0.01, "aperture: added to the even offset");
        check::near(f.code0_offset_odd_ps, 80.0 + 15.0 + 10.0 - 62.5, 0.01, "aperture: added to the odd offset");
        check::near(f.centre_offset_even_ps, 40.0 - 62.5, 0.01, "aperture: centre offset stays on the clock");
        check::near(f.sampling_left_ps, measure(odd_late).sampling_left_ps, 1e-9,
                    "aperture: sampling margins stay on the clock");
        throws_with([&] { kg::measure_lane(odd_late.stimulus, build(odd_late), kVdd, -15.0, kDecision); }, "outside 0 to 125",
                    "aperture: a negative aperture throws");

        Lane no_odd = clean_lane();
        no_odd.odd_on_rising = true;
        check::near(measure(no_odd).code0_offset_odd_ps, kg::kNotFoundLatePs, 0.01,
                    "code 0: no odd clock reads as late, never as early");
    }

    // Sampling margins without jitter
    {
        Lane lane = clean_lane();
        lane.jitter = 0.0;
        kg::LaneFigures f = measure(lane);
        check::near(f.eye_width_ui, 1.0, 1e-6, "no jitter: eye of 1 UI");
        check::near(f.sampling_left_ps, 50.0, 0.01, "no jitter: left margin is the even path");
        check::near(f.sampling_right_ps, 60.0, 0.01, "no jitter: right margin is UI less the odd path");
    }

    // Gate opened one slot early into the gap, two spurious clocks
    {
        Lane lane = clean_lane();
        lane.open_after[3] = -125.0;
        lane.spurious_even.push_back(preamble_of(lane, 3) - 100);
        lane.spurious_odd.push_back(preamble_of(lane, 3) - 50);
        kg::LaneFigures f = measure(lane);
        check::expect(f.captures_outside_gate == 2, "early gate: two captures outside");
        check::expect(f.captures_missing == 0, "early gate: none missing");
        check::near(f.gate_open_margin_ps, -125.0, 0.01, "early gate: open margin negative");
    }

    // Gate closed after 14 edges
    {
        Lane lane = clean_lane();
        lane.clock_edges = 14;
        kg::LaneFigures f = measure(lane);
        check::expect(f.captures_missing == 2 * 8, "short gate: two missing a burst");
        check::expect(f.captures_outside_gate == 0, "short gate: none outside");
    }

    // One flipped bit, in the second word
    {
        Lane lane = clean_lane();
        lane.flip_burst = 5;
        lane.flip_beat = 10;
        kg::LaneFigures f = measure(lane);
        check::expect(f.bit_errors == 1, "flipped bit: one error");
        check::expect(f.bits_compared == 128, "flipped bit: 128 compared");
    }

    // Word count: an extra word is 8 errors, a missing one is not compared
    {
        Lane lane = clean_lane();
        lane.extra_word_burst = 2;
        kg::LaneFigures f = measure(lane);
        check::expect(f.words_received == 17 && f.bit_errors == 8 && f.bits_compared == 128,
                      "extra word: 8 errors");
        lane = clean_lane();
        lane.dropped_word_burst = 6;
        f = measure(lane);
        check::expect(f.words_received == 15 && f.bit_errors == 0 && f.bits_compared == 120,
                      "missing word: 120 bits compared");
    }

    // Sampler clocks during rst are not counted
    {
        Lane lane = clean_lane();
        lane.spurious_even.push_back(700.0);
        lane.spurious_odd.push_back(1500.0);
        kg::LaneFigures f = measure(lane);
        check::expect(f.captures_outside_gate == 1, "clock in rst ignored, clock after rst counted");
    }

    // Odd clock on the rising strobe edges
    {
        Lane lane = clean_lane();
        lane.odd_on_rising = true;
        kg::LaneFigures f = measure(lane);
        check::expect(f.captures_missing == 8 * 8, "swapped edge: every odd edge missing");
        check::expect(f.captures_outside_gate == 8 * 8, "swapped edge: every odd clock outside");
        check::near(f.strobe_path_odd_ps, kg::kNotFoundPs, 0.01, "swapped edge: no odd path");
        check::near(f.strobe_path_even_ps, 50.0, 0.01, "swapped edge: even path unchanged");
    }

    // Eye width
    {
        Lane lane = clean_lane();
        check::near(measure(lane).eye_width_ui, 0.84, 1e-4, "eye: +-10 ps reads 0.84 UI");
        lane.jitter = 20.0;
        kg::LaneFigures wide = measure(lane);
        check::near(wide.eye_width_ui, 0.68, 1e-4, "eye: +-20 ps reads 0.68 UI");
        check::expect(std::fabs(wide.eye_width_ui - 0.84) > 0.1, "eye: doubled spread is not 0.84 UI");
    }

    // Worst gate margin, the worse burst first and last
    for (std::size_t worse : {std::size_t(0), std::size_t(7)}) {
        std::string order = worse == 0 ? " (worse first)" : " (worse last)";
        Lane lane = clean_lane();
        lane.open_after[worse] = 40.0;
        lane.last_high[worse] = 50.0;
        kg::LaneFigures f = measure(lane);
        check::near(f.gate_open_margin_ps, 40.0, 0.01, "worst open margin" + order);
        check::near(f.gate_close_margin_ps, 50.0 - kDecision, 0.01, "worst close margin" + order);

        lane = clean_lane();
        lane.open_after[worse] = 480.0;
        lane.close_after[worse] = 400.0;
        f = measure(lane);
        check::near(f.gate_open_margin_ps, 20.0, 0.01, "late open against the first edge" + order);
        check::near(f.gate_close_margin_ps, 35.0, 0.01, "late close against the release" + order);

        lane = clean_lane();
        lane.open_after[worse] = kNever;
        f = measure(lane);
        check::near(f.gate_open_margin_ps, kg::kNotFoundPs, 0.01, "no opening reads -1000" + order);
    }

    // Gate close ahead of the last sampler clock, as the gate's own count makes it
    {
        Lane lane = clean_lane();
        lane.close_after.assign(lane.close_after.size(), -20.0);
        kg::LaneFigures f = measure(lane);
        check::near(f.gate_close_margin_ps, 62.5 - kDecision, 0.01, "close before the last clock is still found");
        f = kg::measure_lane(lane.stimulus, build(lane), kVdd, 0.0, 2 * kDecision);
        check::near(f.gate_close_margin_ps, 62.5 - 2 * kDecision, 0.01, "doubled decision time halves the margin");
        throws_with([&] { kg::measure_lane(lane.stimulus, build(lane), kVdd, 0.0, -kDecision); }, "outside 0 to 125",
                    "a negative decision time throws");
    }

    // Energy: 2875 ps a burst of 1.0 + 0.5 + 0.8 / 8 mW over 16 bits
    {
        Lane lane = clean_lane();
        check::near(measure(lane).energy_pj_per_bit, 2875 * 1.6e-3 / 16, 1e-5, "energy: known answer");
        lane.p_term = 2.0e-3;
        double doubled = measure(lane).energy_pj_per_bit;
        check::near(doubled, 2875 * 2.6e-3 / 16, 1e-5, "energy: doubled termination power");
        lane = clean_lane();
        lane.p_strobe = 1.6e-3;
        check::near(measure(lane).energy_pj_per_bit, 2875 * 1.7e-3 / 16, 1e-5,
                    "energy: one eighth of the strobe power");
        lane = clean_lane();
        lane.p_dq = -0.5e-3;
        throws_with([&] { measure(lane); }, "sign is reversed", "energy: reversed power sign throws");
    }

    // Dead DQ
    {
        Lane lane = clean_lane();
        kg::Waveform wave = build(lane);
        kg::Waveform dead;
        dead.time_ps = wave.time_ps;
        for (std::size_t i = 0; i < wave.names.size(); ++i)
            dead.add(wave.names[i], wave.names[i] == "dq_outp" ? std::vector<double>(wave.time_ps.size(), 0.0)
                                                          : wave.columns[i]);
        throws_with([&] { kg::measure_lane(lane.stimulus, dead, kVdd, 0.0, kDecision); }, "at least 4", "dead DQ: too few crossings");
    }

    // Round trip through a wrdata file in seconds
    {
        Lane lane = clean_lane(3);
        kg::Waveform wave = build(lane);
        std::filesystem::path dir = std::filesystem::temp_directory_path() / "kg_test_lane_measure";
        std::filesystem::create_directories(dir);
        std::string path = (dir / "lane.dat").string();
        std::ofstream(path) << wrdata_text(wave);
        kg::Waveform read = kg::read_wrdata(path, kg::lane_columns(), lane.stimulus.tstop_ps);
        kg::LaneFigures f = kg::measure_lane(lane.stimulus, read, kVdd, 0.0, kDecision);
        check::expect(f.bits_compared == 48 && f.bit_errors == 0, "file: three bursts read back");
        check::near(f.channel_delay_ps, 200.0, 0.01, "file: times read in seconds");
        std::filesystem::remove_all(dir);
    }

    // Fixture files
    {
        std::string dir = cases_dir();
        check::expect(std::filesystem::exists(dir + "/one_burst.stim"), "fixtures present in " + dir);
        kg::LaneStimulus stim;
        bool read = false;
        try {
            stim = kg::read_lane_description(dir + "/one_burst.stim");
            read = true;
        } catch (const std::exception &error) {
            std::printf("  %s\n", error.what());
        }
        check::expect(read && stim.bursts.size() == 1 && stim.tstop_ps == 6375.0, "fixture: one-burst stimulus");

        auto load = [&](const std::string &name) {
            return kg::read_wrdata(dir + "/" + name, kg::lane_columns(), 6375.0);
        };
        bool good = false;
        try {
            good = load("good.dat").time_ps.size() == 3;
        } catch (const std::exception &error) {
            std::printf("  %s\n", error.what());
        }
        check::expect(good, "fixture: good data file reads three rows");
        throws_with([&] { load("missing_column.dat"); }, "'p_strobe' is missing", "fixture: missing column throws");
        throws_with([&] { load("garbled.dat"); }, "line 3: cannot read", "fixture: garbled line throws");
        throws_with([&] { load("short.dat"); }, "run cut short", "fixture: cut-short run throws");
        throws_with([&] { load("backwards.dat"); }, "time does not increase", "fixture: time not increasing throws");
        throws_with([&] { load("nan.dat"); }, "not finite", "fixture: NaN throws");
        throws_with([&] { load("absent.dat"); }, "cannot open", "fixture: absent file throws");
        throws_with([&] { kg::read_lane_description(dir + "/garbled.stim"); }, "exactly 16 bits", "fixture: garbled stim throws");
    }

    // Options
    const std::vector<std::string> lane_args{"--stim", "a", "--data", "b", "--vdd", "0.7",
                                             "--code-shift-even-ps", "0", "--code-shift-odd-ps", "0"};
    auto with = [&](std::vector<std::string> more) {
        std::vector<std::string> args = lane_args;
        args.insert(args.end(), more.begin(), more.end());
        return args;
    };
    throws_with([&] { kg::parse_measure_options(with({"--decision-ps", "40"})); }, "--aperture-ps PS is required",
                "options: aperture required");
    throws_with([&] { kg::parse_measure_options(with({"--aperture-ps", "19"})); }, "--decision-ps PS is required",
                "options: decision time required");
    throws_with([&] { kg::parse_measure_options(with({"--aperture-ps", "19", "--decision-ps", "40ps"})); },
                "--decision-ps: '40ps'", "options: garbled decision time");
    throws_with([&] { kg::parse_measure_options(with({"--aperture-ps", "19", "--decision-ps", "-40"})); },
                "--decision-ps: '-40'", "options: negative decision time");
    check::near(kg::parse_measure_options(with({"--aperture-ps", "19", "--decision-ps", "42.3"})).decision_ps, 42.3,
                1e-9, "options: decision time read");
    throws_with([&] { kg::parse_measure_options(with({"--aperture-ps", "19ps"})); }, "--aperture-ps: '19ps'",
                "options: garbled aperture");
    throws_with([&] { kg::parse_measure_options(with({"--aperture-ps", "-19.2"})); }, "--aperture-ps: '-19.2'",
                "options: negative aperture");
    throws_with([&] { kg::parse_measure_options(with({"--aperture-ps"})); }, "needs a value",
                "options: aperture without a value");
    check::near(kg::parse_measure_options(with({"--aperture-ps", "19.169", "--decision-ps", "40"})).aperture_ps, 19.169, 1e-9,
                "options: aperture read");
    throws_with([] { kg::parse_measure_options({"--match", "m.dat", "--vdd", "0.7", "--aperture-ps", "10"}); },
                "takes no lane files", "match options: no aperture");
    check::throws([] { kg::parse_measure_options({"--stim", "a", "--data", "b"}); }, "options: vdd required");
    check::throws([] { kg::parse_measure_options({"--stim", "a", "--data", "b", "--vdd", "0.7"}); },
                  "options: code shifts required");
    check::throws([] { kg::parse_measure_options({"--stim", "a", "--data", "b", "--vdd", "0.7",
                                                  "--code-shift-even-ps", "3"}); },
                  "options: both code shifts required");
    check::throws([] { kg::parse_measure_options({"--stim", "a", "--data", "b", "--vdd", "0.7",
                                                  "--code-shift-even-ps", "3ps", "--code-shift-odd-ps", "0"}); },
                  "options: garbled code shift");
    {
        kg::MeasureOptions options = kg::parse_measure_options(
            {"--stim", "a", "--data", "b", "--vdd", "0.7", "--code-shift-even-ps", "12.5", "--code-shift-odd-ps", "-3",
             "--aperture-ps", "19", "--decision-ps", "40"});
        check::near(options.code_shift_even_ps, 12.5, 1e-9, "options: even code shift read");
        check::near(options.code_shift_odd_ps, -3.0, 1e-9, "options: odd code shift read");
    }
    check::throws([] { kg::parse_measure_options({"--stim", "a", "--data", "b", "--vdd", "0.7V"}); },
                  "options: garbled vdd");
    check::throws([] { kg::parse_measure_options({"--stim", "a", "--data", "b", "--vdd", "0.7", "--eye"}); },
                  "options: unknown option");

    return check::finish();
}
