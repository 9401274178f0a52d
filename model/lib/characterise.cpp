// ----------------------------------------------------------------------------
// characterise.cpp   Block runs into the model's parameter file
// ----------------------------------------------------------------------------
#include "characterise.hpp"
#include "text.hpp"

#include "strobe_skew.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iterator>
#include <limits>
#include <sstream>
#include <stdexcept>

namespace kg {

namespace {

double mean_over(const Waveform &wave, const std::string &column, double from_ps, double to_ps)
{
    if (from_ps < wave.time_ps.front() || to_ps > wave.time_ps.back())
        throw std::runtime_error(column + ": window " + std::to_string(from_ps) + " to " +
                                 std::to_string(to_ps) + " ps lies outside the data");
    return integrate(wave.time_ps, wave.column(column), from_ps, to_ps) / (to_ps - from_ps);
}

// First crossing after from_ps, or an error naming the signal
double first_crossing(const Waveform &wave, const std::string &column, double threshold, Edge edge,
                      double from_ps, const std::string &what)
{
    for (double t : crossings(wave.time_ps, wave.column(column), threshold, edge))
        if (t >= from_ps)
            return t;
    throw std::runtime_error(what + ": no crossing of " + column + " after " + std::to_string(from_ps) + " ps");
}

double slope_at(const std::vector<double> &time, const std::vector<double> &values, double at)
{
    const double half = 2.0;
    return (value_at(time, values, at + half) - value_at(time, values, at - half)) / (2.0 * half);
}

std::string format_list(const std::vector<double> &values, int decimals)
{
    std::string out;
    char text[64];
    for (double value : values) {
        std::snprintf(text, sizeof text, " %.*f", decimals, value);
        out += text;
    }
    return out;
}

}  // namespace

// ----------------------------------------------------------------------------
// Figure lines and corner header
// ----------------------------------------------------------------------------

Figures parse_figures(std::istream &input, const std::string &source)
{
    Figures figures;
    std::string line;
    while (std::getline(input, line)) {
        std::istringstream words(line);
        std::string name, equals, number, rest;
        if (!(words >> name >> equals >> number) || equals != "=" || (words >> rest))
            continue;
        double value = 0.0;
        if (!to_number(number, value))
            continue;
        auto found = figures.find(name);
        if (found != figures.end() && found->second != value)
            throw std::runtime_error(source + ": '" + name + "' given twice with different values");
        figures[name] = value;
    }
    return figures;
}

Figures read_figures(const std::string &path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open " + path);
    return parse_figures(file, path);
}

double figure(const Figures &figures, const std::string &name, const std::string &source)
{
    auto found = figures.find(name);
    if (found == figures.end())
        throw std::runtime_error(source + ": no figure '" + name + "'");
    return found->second;
}

Corner parse_corner_header(std::istream &input, const std::string &source)
{
    Corner corner;
    int temps = 0, supplies = 0;
    std::string line;
    while (std::getline(input, line)) {
        std::istringstream words(line);
        std::string first, second;
        words >> first;
        if (first == ".temp") {
            if (!(words >> second) || !to_number(second, corner.temp_c))
                throw std::runtime_error(source + ": cannot read '" + line + "'");
            ++temps;
        } else if (first == ".param" && (words >> second) && second.rfind("vdd=", 0) == 0) {
            if (!to_number(second.substr(4), corner.vdd_v))
                throw std::runtime_error(source + ": cannot read '" + line + "'");
            ++supplies;
        }
    }
    if (temps != 1 || supplies != 1)
        throw std::runtime_error(source + ": want one .temp and one .param vdd=, found " +
                                 std::to_string(temps) + " and " + std::to_string(supplies));
    return corner;
}

Corner read_corner_header(const std::string &path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open corner header " + path);
    return parse_corner_header(file, path);
}

std::vector<double> sample_uniform(const std::vector<double> &time_ps, const std::vector<double> &values,
                                   double start_ps, double dt_ps, int count, const std::string &what)
{
    if (!(dt_ps > 0) || count < 2)
        throw std::runtime_error(what + ": need a positive step and at least two samples");
    double end_ps = start_ps + dt_ps * (count - 1);
    if (time_ps.empty() || start_ps < time_ps.front() || end_ps > time_ps.back())
        throw std::runtime_error(what + ": samples from " + std::to_string(start_ps) + " to " +
                                 std::to_string(end_ps) + " ps run past the data (run cut short?)");
    std::vector<double> out;
    out.reserve(std::size_t(count));
    for (int k = 0; k < count; ++k)
        out.push_back(value_at(time_ps, values, start_ps + k * dt_ps));
    return out;
}

// ----------------------------------------------------------------------------
// Step responses
// ----------------------------------------------------------------------------

StepTimes step_times(const Figures &log, const std::string &source)
{
    StepTimes times;
    times.window_ps = 1e12 * figure(log, "kg_window", source);
    times.agga_ps = 1e12 * figure(log, "kg_agga", source);
    times.aggb_ps = 1e12 * figure(log, "kg_aggb", source);
    times.rise_ps = 1e12 * figure(log, "kg_rise", source);
    times.fall_ps = 1e12 * figure(log, "kg_fall", source);
    const double slack = 1e-3;
    if (!(times.agga_ps >= 100 && times.aggb_ps + slack >= times.agga_ps + times.window_ps &&
          times.rise_ps + slack >= times.aggb_ps + times.window_ps &&
          times.fall_ps + slack >= times.rise_ps + times.window_ps))
        throw std::runtime_error(source + ": step windows overlap or are out of order");
    return times;
}

StepResponses measure_steps(const Waveform &wave, const StepTimes &times, double dt_ps, int count,
                            double vref_v)
{
    for (const auto &column : kStepColumns)
        if (!wave.has(column))
            throw std::runtime_error("step data: no column '" + column + "'");
    double span = dt_ps * (count - 1);
    if (span > times.window_ps)
        throw std::runtime_error("step data: " + std::to_string(count) + " samples overrun the " +
                                 std::to_string(times.window_ps) + " ps window");

    const auto &t = wave.time_ps;
    auto mv = [](std::vector<double> values) {
        for (double &v : values)
            v *= 1e3;
        return values;
    };
    auto sample = [&](const std::string &column, double start, const std::string &what) {
        return mv(sample_uniform(t, wave.column(column), start, dt_ps, count, what));
    };

    StepResponses out;

    // Settled levels
    out.dq_low_mv = 1e3 * mean_over(wave, "dq_diff", times.rise_ps - 100.0, times.rise_ps);
    out.dq_rise_mv = sample("dq_diff", times.rise_ps, "victim rise");
    out.dq_fall_mv = sample("dq_diff", times.fall_ps, "victim fall");
    out.dq_high_mv = 1e3 * mean_over(wave, "dq_diff", times.rise_ps + span - 20.0, times.rise_ps + span);
    if (!(out.dq_low_mv < -20.0 && out.dq_high_mv > 20.0))
        throw std::runtime_error("step data: outp - outn reads " + std::to_string(out.dq_low_mv) + " mV for zeros and " +
                                 std::to_string(out.dq_high_mv) + " mV for ones (outputs or edges swapped?)");
    if (!(out.dq_rise_mv.back() > 20.0 && out.dq_fall_mv.back() < -20.0 && out.dq_fall_mv.front() > 20.0))
        throw std::runtime_error("step data: the victim rise or fall does not cross zero at the sampler input");

    // Pads
    out.dq_pad_rise_mv = sample("dq", times.rise_ps, "victim pad rise");
    if (!(out.dq_pad_rise_mv.front() < 20.0 && out.dq_pad_rise_mv.back() > 100.0))
        throw std::runtime_error("step data: the victim pad does not rise in the rise window");

    out.dqs_t_pad_rise_mv = sample("dqst", times.rise_ps, "DQS_T rise");
    out.dqs_c_pad_rise_mv = sample("dqsc", times.fall_ps, "DQS_C rise");
    double c_in_rise = 1e3 * mean_over(wave, "dqsc", times.rise_ps + span - 20.0, times.rise_ps + span);
    double t_in_fall = 1e3 * mean_over(wave, "dqst", times.fall_ps + span - 20.0, times.fall_ps + span);
    if (!(out.dqs_t_pad_rise_mv.front() < 20.0 && out.dqs_t_pad_rise_mv.back() > 100.0 && c_in_rise < 30.0))
        throw std::runtime_error("step data: DQS_T does not step alone in the rise window (legs swapped?)");
    if (!(out.dqs_c_pad_rise_mv.front() < 20.0 && out.dqs_c_pad_rise_mv.back() > 100.0 && t_in_fall > 100.0))
        throw std::runtime_error("step data: DQS_C does not step alone in the fall window (legs swapped?)");

    // Crosstalk at the victim pad, less its level before the step
    auto crosstalk = [&](double start, const std::string &what) {
        double base = 1e3 * mean_over(wave, "dq", start - 100.0, start);
        std::vector<double> response = sample("dq", start, what);
        double peak = 0.0;
        for (double &v : response) {
            v -= base;
            peak = std::max(peak, std::fabs(v));
        }
        if (std::fabs(base) > 20.0 || peak > 60.0 || peak < 0.05)
            throw std::runtime_error("step data: " + what + " at the victim pad reads " + std::to_string(peak) +
                                     " mV from a level of " + std::to_string(base) +
                                     " mV, not crosstalk onto a low victim");
        return response;
    };
    out.xtalk_a_pad_mv = crosstalk(times.agga_ps, "AGG_A step");
    out.xtalk_b_pad_mv = crosstalk(times.aggb_ps, "AGG_B step");

    // dq_rx delay and gain at the crossings of both steps
    double delay_sum = 0.0, gain_sum = 0.0;
    const auto &pad = wave.column("dq");
    const auto &diff = wave.column("dq_diff");
    for (double start : {times.rise_ps, times.fall_ps}) {
        Edge edge = start == times.rise_ps ? Edge::Rising : Edge::Falling;
        double pad_cross = first_crossing(wave, "dq", vref_v, edge, start, "dq_rx delay");
        double out_cross = first_crossing(wave, "dq_diff", 0.0, edge, pad_cross, "dq_rx delay");
        double pad_slope = slope_at(t, pad, pad_cross);
        double out_slope = slope_at(t, diff, out_cross);
        if (out_cross - pad_cross > 200.0 || pad_slope == 0.0)
            throw std::runtime_error("step data: no output crossing within 200 ps of the pad crossing");
        delay_sum += out_cross - pad_cross;
        gain_sum += out_slope / pad_slope;
    }
    out.dq_rx_delay_ps = delay_sum / 2.0;
    out.dq_rx_gain = gain_sum / 2.0;
    if (!(out.dq_rx_gain > 0))
        throw std::runtime_error("step data: dq_rx gain is not positive (outputs swapped?)");
    return out;
}

// ----------------------------------------------------------------------------
// Strobe burst and gate
// ----------------------------------------------------------------------------

StrobeTimes strobe_times(const Figures &log, const std::string &source)
{
    StrobeTimes times;
    times.preamble_ps = 1e12 * figure(log, "kg_preamble", source);
    times.beat0_ps = 1e12 * figure(log, "kg_beat0", source);
    times.release_ps = 1e12 * figure(log, "kg_release", source);
    times.slot_ps = 1e12 * figure(log, "kg_slot", source);
    if (!(times.preamble_ps < times.slot_ps && times.slot_ps < times.beat0_ps && times.beat0_ps < times.release_ps))
        throw std::runtime_error(source + ": preamble, slot, beat 0 and release are out of order");
    return times;
}

StrobeTiming measure_strobe(const Waveform &wave, const StrobeTimes &times)
{
    for (const auto &column : kStrobeColumns)
        if (!wave.has(column))
            throw std::runtime_error("strobe data: no column '" + column + "'");
    const auto &t = wave.time_ps;
    double vdd = wave.column("supply").back();
    if (!(vdd > 0.3))
        throw std::runtime_error("strobe data: supply reads " + std::to_string(vdd) + " V");
    double half = vdd / 2.0;
    const double ui = 125.0;
    const int edges = 16;
    StrobeTiming out;

    // Pad crossings, rising first, alternating
    auto rises = banded_crossings(t, wave.column("dqs_diff"), 0.0, 0.05, true, times.beat0_ps);
    auto falls = banded_crossings(t, wave.column("dqs_diff"), 0.0, 0.05, false, times.beat0_ps);
    if (rises.size() < edges / 2 || falls.size() < edges / 2)
        throw std::runtime_error("strobe data: fewer than 8 rising and 8 falling pad crossings after beat 0");
    for (int n = 0; n < edges; ++n) {
        double at = n % 2 == 0 ? rises[std::size_t(n / 2)] : falls[std::size_t(n / 2)];
        out.pad_ps.push_back(at - (times.beat0_ps + n * ui));
    }
    for (int n = 1; n < edges; ++n)
        if (std::fabs(out.pad_ps[std::size_t(n)] - out.pad_ps[std::size_t(n - 1)]) > 40.0)
            throw std::runtime_error("strobe data: pad edge " + std::to_string(n) + " is not 125 ps after edge " +
                                     std::to_string(n - 1) + " (legs swapped or an edge missing?)");

    // Gate opening at the slot
    double slot = 0.0;
    bool slot_found = false;
    for (double edge : crossings(t, wave.column("clock"), half, Edge::Falling))
        if (std::fabs(edge - times.slot_ps) < 40.0) {
            slot = edge;
            slot_found = true;
        }
    if (!slot_found)
        throw std::runtime_error("strobe data: no falling clk4g edge within 40 ps of the slot");
    double opened = first_crossing(wave, "gate_on", half, Edge::Rising, slot, "gate opening");
    double checked = first_crossing(wave, "check_even", half, Edge::Rising, slot, "strobe check");
    double enabled = first_crossing(wave, "gate_off", half, Edge::Falling, slot, "gate enable");
    out.gate_open_ps = opened - slot;
    out.gate_check_ps = checked - slot;
    out.gate_enable_ps = enabled - slot;
    if (!(out.gate_check_ps >= 0 && out.gate_check_ps < out.gate_open_ps && out.gate_open_ps < 250.0))
        throw std::runtime_error("strobe data: the gate did not check and then open within 250 ps of the slot");
    if (!(out.gate_enable_ps > 0 && out.gate_enable_ps <= out.gate_open_ps))
        throw std::runtime_error("strobe data: gate_closed did not fall between the slot and the opening");

    // Gated edges, even on gstrobe and odd on gstrobe_b
    auto gated = crossings(t, wave.column("gated"), half, Edge::Rising);
    auto gated_b = crossings(t, wave.column("gated_b"), half, Edge::Rising);
    auto after = [&](std::vector<double> list) {
        list.erase(std::remove_if(list.begin(), list.end(), [&](double x) { return x < opened; }), list.end());
        return list;
    };
    gated = after(gated);
    gated_b = after(gated_b);
    if (gated.size() != edges / 2 || gated_b.size() != edges / 2)
        throw std::runtime_error("strobe data: " + std::to_string(gated.size()) + " even and " +
                                 std::to_string(gated_b.size()) + " odd gated edges after the opening, not 8 and 8");
    // Edge 0 through the strobe gate. gstrobe follows the fall of strobe_b,
    // which the receiver's leg skew moves away from the rise of strobe.
    double input_edge = first_crossing(wave, "strobe_b_rx", half, Edge::Falling, opened, "strobe edge 0 at the gate");
    out.gate_pass_ps = gated[0] - input_edge;
    if (!(out.gate_pass_ps > 0 && out.gate_pass_ps < 50.0))
        throw std::runtime_error("strobe data: gated edge 0 comes " + std::to_string(out.gate_pass_ps) +
                                 " ps after the strobe_b fall at the gate, not within 0 to 50 ps");

    for (int n = 0; n < edges; ++n) {
        double at = n % 2 == 0 ? gated[std::size_t(n / 2)] : gated_b[std::size_t(n / 2)];
        out.gated_ps.push_back(at - (times.beat0_ps + n * ui));
        double through = out.gated_ps.back() - out.pad_ps[std::size_t(n)];
        if (!(through > 0 && through < 100.0))
            throw std::runtime_error("strobe data: gated edge " + std::to_string(n) + " comes " + std::to_string(through) +
                                     " ps after its pad crossing (phases swapped?)");
    }

    // Close after the eighth rise of gstrobe_b, the gate's own count. A gate
    // still open when the run ends is recorded as a close that never came,
    // because the band must see it rather than lose the run.
    const double never = std::numeric_limits<double>::infinity();
    double closed = never;
    for (double edge : crossings(t, wave.column("gate_on"), half, Edge::Falling))
        if (edge >= gated_b[7]) {
            closed = edge;
            break;
        }
    if (closed == never && !(wave.column("gate_on").back() > half))
        throw std::runtime_error("strobe data: gate_on neither falls after the eighth rise of gstrobe_b nor ends high");
    out.gate_close_ps = closed - gated_b[7];

    // Receiver output in the preamble and after the release, gate closed
    if (value_at(t, wave.column("strobe_rx"), times.preamble_ps) < half)
        throw std::runtime_error("strobe data: the released strobe does not read high before the preamble");
    // The idle offset holds strobe near 11 % of the supply at fast and 110 C
    // until the gate opens, so a settled low is read at 20 %.
    double low = first_crossing(wave, "strobe_rx", 0.2 * vdd, Edge::Falling, times.preamble_ps, "preamble");
    out.preamble_low_ps = low - times.preamble_ps;
    if (!(low < opened))
        throw std::runtime_error("strobe data: the strobe settled low only after the gate opened");
    if (closed == never) {
        // Idle offset off, so the released strobe may never read high
        out.release_high_ps = never;
        for (double edge : crossings(t, wave.column("strobe_rx"), half, Edge::Rising))
            if (edge >= times.release_ps) {
                out.release_high_ps = edge - times.release_ps;
                break;
            }
        return out;
    }
    double high = first_crossing(wave, "strobe_rx", half, Edge::Rising, times.release_ps, "release");
    if (!(closed < high) || value_at(t, wave.column("gate_on"), high) > 0.1 * vdd)
        throw std::runtime_error("strobe data: the gate was not closed when the released strobe read high");
    out.release_high_ps = high - times.release_ps;
    return out;
}

// ----------------------------------------------------------------------------
// Sampler
// ----------------------------------------------------------------------------

SamplerPlan sampler_plan(std::istream &log, const std::string &source)
{
    std::string text((std::istreambuf_iterator<char>(log)), std::istreambuf_iterator<char>());
    std::istringstream figures_stream(text);
    Figures figures = parse_figures(figures_stream, source);
    SamplerPlan plan;
    plan.segment_ps = 1e12 * figure(figures, "kg_tseg", source);
    plan.ramp_centre_ps = 1e12 * figure(figures, "kg_tc0", source);
    double trim_segments = figure(figures, "kg_ntrim", source);

    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string key, value, rest;
        if (!(words >> key) || key != "kg_trim_code")
            continue;
        double code = 0.0;
        if (!(words >> value) || (words >> rest) || !to_number(value, code) || code != std::floor(code))
            throw std::runtime_error(source + ": cannot read '" + line + "'");
        plan.codes.push_back(int(code));
    }
    if (double(plan.codes.size()) != trim_segments)
        throw std::runtime_error(source + ": " + std::to_string(plan.codes.size()) + " kg_trim_code lines for " +
                                 std::to_string(int(trim_segments)) + " trim segments");
    return plan;
}

SamplerFigures measure_sampler(const Waveform &wave, const SamplerPlan &plan)
{
    for (const auto &column : kSamplerColumns)
        if (!wave.has(column))
            throw std::runtime_error("sampler data: no column '" + column + "'");
    const auto &codes = plan.codes;
    if (codes.empty() || codes.front() != 0 || codes.back() != 63)
        throw std::runtime_error("sampler data: trim codes must run from 0 to 63");
    auto centre = std::find(codes.begin(), codes.end(), 32);
    if (centre == codes.end())
        throw std::runtime_error("sampler data: code 32 was not measured");
    for (std::size_t k = 1; k < codes.size(); ++k)
        if (!(codes[k] > codes[k - 1] && codes[k] - codes[k - 1] <= 8))
            throw std::runtime_error("sampler data: trim codes must rise in steps of at most 8");

    const auto &t = wave.time_ps;
    const auto &search = wave.column("search");
    double vdd = wave.column("supply").back();
    double half = vdd / 2.0;
    std::size_t segments = codes.size() + 3;
    if (t.back() < segments * plan.segment_ps - 1.0)
        throw std::runtime_error("sampler data: the run ends before its last segment (run cut short)");

    // Threshold at the end of each search, which must not sit at its end
    auto threshold = [&](std::size_t segment, double limit_mv) {
        double mv = 1e3 * value_at(t, search, (double(segment) + 1.0) * plan.segment_ps - 150.0);
        if (std::fabs(mv) > limit_mv)
            throw std::runtime_error("sampler data: search of segment " + std::to_string(segment) + " ended at " +
                                     std::to_string(mv) + " mV, at the end of its range");
        return mv;
    };
    std::vector<double> level;
    for (std::size_t k = 0; k < codes.size(); ++k)
        level.push_back(threshold(k, 500.0));
    double level_32 = level[std::size_t(centre - codes.begin())];

    // decision = v + offset + trim > 0 flips at v = -(offset + trim)
    SamplerFigures out;
    out.offset_mv = -level_32;
    std::vector<double> measured;
    for (double v : level)
        measured.push_back(level_32 - v);
    if (!(measured.front() > 0 && measured.back() < 0))
        throw std::runtime_error("sampler data: code 0 must add a positive and code 63 a negative offset");
    out.trim_mv.assign(64, 0.0);
    for (std::size_t k = 0; k + 1 < codes.size(); ++k)
        for (int code = codes[k]; code <= codes[k + 1]; ++code) {
            double fraction = double(code - codes[k]) / double(codes[k + 1] - codes[k]);
            out.trim_mv[std::size_t(code)] = measured[k] + fraction * (measured[k + 1] - measured[k]);
        }

    // Ramp searches, 1 mV of search is 1 ps of ramp delay
    std::size_t rising = codes.size(), falling = codes.size() + 1;
    double rise_ps = plan.ramp_centre_ps + threshold(rising, 60.0);
    double fall_ps = plan.ramp_centre_ps + threshold(falling, 60.0);
    const double period = 250.0;
    std::vector<double> clock_in_cycle;
    for (double edge : crossings(t, wave.column("clock"), half, Edge::Rising))
        if (edge > rising * plan.segment_ps && edge < (falling + 1) * plan.segment_ps)
            clock_in_cycle.push_back(edge - period * std::floor(edge / period));
    if (clock_in_cycle.size() < 4)
        throw std::runtime_error("sampler data: no clock edges in the ramp segments");
    double clock_at = 0.0;
    for (double c : clock_in_cycle)
        clock_at += c;
    clock_at /= double(clock_in_cycle.size());
    out.aperture_ps = (rise_ps + fall_ps) / 2.0 - clock_at;
    out.ramp_offset_ps = (rise_ps - fall_ps) / 2.0;

    // Decisions, -overdrive on even cycles and +overdrive on odd ones
    std::size_t decide = codes.size() + 2;
    const auto &q = wave.column("decide_q");
    const auto &qb = wave.column("decide_b");
    int decisions = 0;
    for (double edge : crossings(t, wave.column("clock"), half, Edge::Rising)) {
        if (edge < decide * plan.segment_ps + 2 * period || edge > (decide + 1) * plan.segment_ps - period)
            continue;
        bool one = int(std::floor(edge / period)) % 2 == 1;
        double right = -1.0, wrong = -1.0;
        for (double x : crossings(t, one ? q : qb, half, Edge::Rising))
            if (x > edge && x < edge + period / 2) {
                right = x;
                break;
            }
        for (double x : crossings(t, one ? qb : q, half, Edge::Rising))
            if (x > edge && x < edge + period / 2)
                wrong = x;
        if (right < 0 || wrong >= 0)
            throw std::runtime_error("sampler data: wrong or missing decision at " + std::to_string(edge) + " ps");
        out.decision_ps = std::max(out.decision_ps, right - edge);
        ++decisions;
    }
    if (decisions < 4)
        throw std::runtime_error("sampler data: fewer than 4 decisions in the last segment");
    return out;
}

// ----------------------------------------------------------------------------
// Delay table measured at some codes
// ----------------------------------------------------------------------------

DelayTable parse_sparse_delay_table(std::istream &input, const std::string &source, int max_gap,
                                    std::vector<int> &measured)
{
    std::vector<double> even, odd;
    measured.clear();
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        std::istringstream words(line);
        std::string first;
        if (!(words >> first) || first[0] == '#')
            continue;
        std::string second, third, rest;
        double code = 0, e = 0, o = 0;
        if (!(words >> second >> third) || (words >> rest) || !to_number(first, code) || !to_number(second, e) ||
            !to_number(third, o) || code != std::floor(code))
            throw std::runtime_error(source + ":" + std::to_string(number) + ": cannot read '" + line + "'");
        if (!measured.empty() && !(int(code) > measured.back()))
            throw std::runtime_error(source + ":" + std::to_string(number) + ": codes must rise");
        if (!measured.empty() && int(code) - measured.back() > max_gap)
            throw std::runtime_error(source + ":" + std::to_string(number) + ": more than " + std::to_string(max_gap) +
                                     " codes after the last one measured");
        measured.push_back(int(code));
        even.push_back(e);
        odd.push_back(o);
    }
    if (measured.empty() || measured.front() != 0 || measured.back() != delay_codes - 1)
        throw std::runtime_error(source + ": the table must run from code 0 to code 127");

    DelayTable table;
    table.even.assign(delay_codes, 0.0);
    table.odd.assign(delay_codes, 0.0);
    for (std::size_t k = 0; k + 1 < measured.size(); ++k)
        for (int code = measured[k]; code <= measured[k + 1]; ++code) {
            double fraction = double(code - measured[k]) / double(measured[k + 1] - measured[k]);
            table.even[std::size_t(code)] = even[k] + fraction * (even[k + 1] - even[k]);
            table.odd[std::size_t(code)] = odd[k] + fraction * (odd[k + 1] - odd[k]);
        }
    return table;
}

DelayTable read_sparse_delay_table(const std::string &path, int max_gap, std::vector<int> &measured)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open delay table " + path);
    return parse_sparse_delay_table(file, path, max_gap, measured);
}

// ----------------------------------------------------------------------------
// Parameter file
// ----------------------------------------------------------------------------

std::string format_params(const ParamSet &set, bool gate_only)
{
    auto need = [](bool good, const std::string &what) {
        if (!good)
            throw std::runtime_error("parameter set: " + what);
    };
    need(set.corner == "tt" || set.corner == "slow" || set.corner == "fast", "corner '" + set.corner + "' is not tt, slow or fast");
    need(set.strobe.pad_ps.size() == 16 && set.strobe.gated_ps.size() == 16, "strobe edges must number 16");
    if (!gate_only) {
        std::size_t count = set.steps.dq_rise_mv.size();
        need(count >= 2, "no step response");
        for (const auto *list : {&set.steps.dq_fall_mv, &set.steps.dq_pad_rise_mv, &set.steps.xtalk_a_pad_mv,
                                 &set.steps.xtalk_b_pad_mv, &set.steps.dqs_t_pad_rise_mv, &set.steps.dqs_c_pad_rise_mv})
            need(list->size() == count, "step responses differ in length");
        need(set.delay.even.size() == delay_codes && set.delay.odd.size() == delay_codes, "delay table must hold 128 codes");
        need(set.sampler.trim_mv.size() == 64, "trim table must hold 64 codes");
    }

    std::string out;
    for (const auto &note : set.notes)
        out += "# " + note + "\n";
    char text[128];
    auto scalar = [&](const char *key, double value, int decimals) {
        std::snprintf(text, sizeof text, "%-22s %.*f\n", key, decimals, value);
        out += text;
    };
    auto time_or_never = [&](const char *key, double value) {
        if (std::isinf(value) && value > 0) {
            std::snprintf(text, sizeof text, "%-22s never\n", key);
            out += text;
        } else {
            scalar(key, value, 3);
        }
    };
    auto list = [&](const char *key, const std::vector<double> &values, int decimals) {
        std::snprintf(text, sizeof text, "%-22s", key);
        out += text + format_list(values, decimals) + "\n";
    };

    std::snprintf(text, sizeof text, "%-22s %s\n", "corner", set.corner.c_str());
    out += text;
    scalar("temp_c", set.conditions.temp_c, 1);
    scalar("vdd_v", set.conditions.vdd_v, 4);
    scalar("dt_ps", set.dt_ps, 3);
    if (!gate_only) {
        scalar("dq_low_mv", set.steps.dq_low_mv, 3);
        scalar("dq_high_mv", set.steps.dq_high_mv, 3);
        list("dq_rise_mv", set.steps.dq_rise_mv, 3);
        list("dq_fall_mv", set.steps.dq_fall_mv, 3);
        list("dq_pad_rise_mv", set.steps.dq_pad_rise_mv, 3);
        list("xtalk_a_pad_mv", set.steps.xtalk_a_pad_mv, 3);
        list("xtalk_b_pad_mv", set.steps.xtalk_b_pad_mv, 3);
        list("dqs_t_pad_rise_mv", set.steps.dqs_t_pad_rise_mv, 3);
        list("dqs_c_pad_rise_mv", set.steps.dqs_c_pad_rise_mv, 3);
        scalar("dq_rx_gain", set.steps.dq_rx_gain, 4);
        scalar("dq_rx_delay_ps", set.steps.dq_rx_delay_ps, 3);
    }
    list("strobe_pad_ps", set.strobe.pad_ps, 3);
    list("strobe_gated_ps", set.strobe.gated_ps, 3);
    if (!gate_only)
        scalar("dqs_rx_dcd_ps", set.dqs_rx_dcd_ps, 3);
    scalar("preamble_low_ps", set.strobe.preamble_low_ps, 3);
    time_or_never("release_high_ps", set.strobe.release_high_ps);
    scalar("gate_check_ps", set.strobe.gate_check_ps, 3);
    scalar("gate_enable_ps", set.strobe.gate_enable_ps, 3);
    scalar("gate_open_ps", set.strobe.gate_open_ps, 3);
    scalar("gate_setup_ps", set.gate_setup_ps, 3);
    scalar("gate_pass_ps", set.strobe.gate_pass_ps, 3);
    time_or_never("gate_close_ps", set.strobe.gate_close_ps);
    if (!gate_only) {
        list("delay_even_ps", set.delay.even, 3);
        list("delay_odd_ps", set.delay.odd, 3);
        scalar("sampler_aperture_ps", set.sampler.aperture_ps, 3);
        scalar("sampler_decision_ps", set.sampler.decision_ps, 3);
        list("trim_mv", set.sampler.trim_mv, 3);
        scalar("word_clk_ps", set.word_clk_ps, 3);
        scalar("word_setup_ps", set.word_setup_ps, 3);
        scalar("word_hold_ps", set.word_hold_ps, 3);
    }
    return out;
}

// ----------------------------------------------------------------------------
// Model against lane
// ----------------------------------------------------------------------------

Agreement compare_figures(const Figures &lane, const Figures &model)
{
    double lane_eye = figure(lane, "eye_width_ui", "lane figures");
    double lane_left = figure(lane, "sampling_left_ps", "lane figures");
    double lane_right = figure(lane, "sampling_right_ps", "lane figures");
    double model_eye = figure(model, "model_eye_width_ui", "model figures");
    double model_left = figure(model, "model_sampling_left_ps", "model figures");
    double model_right = figure(model, "model_sampling_right_ps", "model figures");
    if (!(lane_eye > 0))
        throw std::runtime_error("lane figures: eye width " + std::to_string(lane_eye) + " UI leaves nothing to compare");

    Agreement out;
    out.eye_mismatch_pct = std::fabs(model_eye - lane_eye) / lane_eye * 100.0;
    out.sampling_point_error_ps = std::max(std::fabs(model_left - lane_left), std::fabs(model_right - lane_right));
    return out;
}

}  // namespace kg
