// ----------------------------------------------------------------------------
// lane_measure.cpp   Figures of the transistor lane
// ----------------------------------------------------------------------------
#include "lane_measure.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <stdexcept>

namespace kg {

namespace {

constexpr double kNan            = std::numeric_limits<double>::quiet_NaN();
constexpr double kMinPreambleV   = 0.05;    // a fifth of the nominal 250 mV
constexpr double kWordWindowPs   = 1000.0;
constexpr int    kMinEyeCrossing = 4;
constexpr int    kStrobeShare    = 8;       // one strobe path serves eight DQs

// ----------------------------------------------------------------------------
// Helpers
// ----------------------------------------------------------------------------

double median(std::vector<double> values)
{
    if (values.empty())
        return kNan;
    std::sort(values.begin(), values.end());
    std::size_t half = values.size() / 2;
    return values.size() % 2 ? values[half] : 0.5 * (values[half - 1] + values[half]);
}

// First entry of a sorted list strictly after a time, or NaN
double first_after(const std::vector<double> &sorted, double after, double before = INFINITY)
{
    auto found = std::upper_bound(sorted.begin(), sorted.end(), after);
    if (found == sorted.end() || *found >= before)
        return kNan;
    return *found;
}

double last_at_or_before(const std::vector<double> &sorted, double at)
{
    auto found = std::upper_bound(sorted.begin(), sorted.end(), at);
    if (found == sorted.begin())
        return kNan;
    return *(found - 1);
}

double nearest(const std::vector<double> &sorted, double target, double tolerance)
{
    double best = kNan;
    auto found = std::lower_bound(sorted.begin(), sorted.end(), target - tolerance);
    for (; found != sorted.end() && *found <= target + tolerance; ++found)
        if (std::isnan(best) || std::fabs(*found - target) < std::fabs(best - target))
            best = *found;
    return best;
}

std::vector<double> difference(const std::vector<double> &a, const std::vector<double> &b)
{
    std::vector<double> out(a.size());
    for (std::size_t i = 0; i < a.size(); ++i)
        out[i] = a[i] - b[i];
    return out;
}

double average(const std::vector<double> &time, const std::vector<double> &values, double from, double to)
{
    return integrate(time, values, from, to) / (to - from);
}

// ----------------------------------------------------------------------------
// Strobe of one burst
// ----------------------------------------------------------------------------

struct BurstStrobe {
    bool present = false;
    double preamble_ps = kNan;      // dqsc - dqst through half its plateau
    double first_edge_ps = kNan;
    double level_c_v = kNan;        // dqsc on the plateau
    double release_ps = kNan;
    std::vector<double> arrival_ps; // per beat, NaN when not seen
    std::vector<double> clock_ps;   // matched sampler clock per beat
};

BurstStrobe find_preamble(const Waveform &wave, const std::vector<double> &preamble_diff,
                          const std::vector<double> &strobe_diff, double sent_ps, double limit_ps,
                          double ui)
{
    const auto &time = wave.time_ps;
    BurstStrobe strobe;

    // Plateau guess, then the edge that ends it
    double coarse = -INFINITY;
    for (std::size_t i = 0; i < time.size(); ++i)
        if (time[i] >= sent_ps && time[i] <= limit_ps)
            coarse = std::max(coarse, preamble_diff[i]);
    if (coarse < kMinPreambleV)
        return strobe;
    double rough = first_after(crossings(time, preamble_diff, coarse / 2, Edge::Rising), sent_ps, limit_ps);
    if (std::isnan(rough))
        return strobe;
    double first = first_after(crossings(time, strobe_diff, 0.0, Edge::Rising), rough, limit_ps);
    if (std::isnan(first))
        return strobe;

    // Settled plateau, between half the preamble and one UI before edge 0
    double from = first - 2.0 * ui;
    double to = first - ui;
    double level = average(time, preamble_diff, from, to);
    if (level < kMinPreambleV)
        return strobe;

    strobe.present = true;
    strobe.first_edge_ps = first;
    strobe.level_c_v = average(time, wave.column("dqsc"), from, to);
    strobe.preamble_ps = first_after(crossings(time, preamble_diff, level / 2, Edge::Rising), sent_ps, first);
    if (std::isnan(strobe.preamble_ps))
        strobe.present = false;
    return strobe;
}

// ----------------------------------------------------------------------------
// Sampler clocks
// ----------------------------------------------------------------------------

struct Phase {
    std::vector<double> clocks;
    std::vector<bool> taken;
    double path_ps = kNan;
};

double path_delay(const std::vector<double> &clocks, const std::vector<double> &arrivals, double ui)
{
    // A clock edge belongs to the strobe edge at most one UI before it. A longer
    // path would sample the next beat, which training never accepts.
    std::vector<double> delays;
    for (double arrival : arrivals) {
        double clock = first_after(clocks, arrival, arrival + ui + 1e-9);
        if (!std::isnan(clock))
            delays.push_back(clock - arrival);
    }
    return median(delays);
}

double take_clock(Phase &phase, double arrival, double ui)
{
    if (std::isnan(arrival) || std::isnan(phase.path_ps))
        return kNan;
    double target = arrival + phase.path_ps;
    auto it = std::lower_bound(phase.clocks.begin(), phase.clocks.end(), target - ui / 2);
    std::size_t best = phase.clocks.size();
    for (; it != phase.clocks.end() && *it <= target + ui / 2; ++it) {
        std::size_t i = std::size_t(it - phase.clocks.begin());
        if (phase.taken[i])
            continue;
        if (best == phase.clocks.size() || std::fabs(*it - target) < std::fabs(phase.clocks[best] - target))
            best = i;
    }
    if (best == phase.clocks.size())
        return kNan;
    phase.taken[best] = true;
    return phase.clocks[best];
}

}  // namespace

// ----------------------------------------------------------------------------
// Columns and options
// ----------------------------------------------------------------------------

const std::vector<std::string> &lane_columns()
{
    static const std::vector<std::string> names{
        "time", "dq_outp", "dq_outn", "dqst", "dqsc", "gate_open", "clk_even", "clk_odd", "word_clk",
        "ev0", "ev1", "ev2", "ev3", "od0", "od1", "od2", "od3", "p_term", "p_dq", "p_strobe"};
    return names;
}

MeasureOptions parse_measure_options(const std::vector<std::string> &args)
{
    MeasureOptions options;
    bool have_vdd = false;
    bool have_aperture = false;
    bool have_decision = false;
    int shifts_given = 0;
    for (std::size_t i = 0; i < args.size(); ++i) {
        const std::string &key = args[i];
        if (i + 1 >= args.size())
            throw std::runtime_error("option " + key + " needs a value");
        const std::string &value = args[++i];
        if (key == "--stim") {
            options.stim_path = value;
        } else if (key == "--data") {
            options.data_path = value;
        } else if (key == "--eye-csv") {
            options.eye_csv = value;
        } else if (key == "--match") {
            options.match_path = value;
        } else if (key == "--code-shift-even-ps" || key == "--code-shift-odd-ps") {
            char *end = nullptr;
            errno = 0;
            double shift = std::strtod(value.c_str(), &end);
            if (value.empty() || end != value.c_str() + value.size() || errno == ERANGE ||
                !(std::fabs(shift) < 1000.0))
                throw std::runtime_error(key + ": '" + value + "' is not a delay in ps");
            (key == "--code-shift-even-ps" ? options.code_shift_even_ps : options.code_shift_odd_ps) = shift;
            shifts_given |= key == "--code-shift-even-ps" ? 1 : 2;
        } else if (key == "--aperture-ps") {
            char *end = nullptr;
            errno = 0;
            options.aperture_ps = std::strtod(value.c_str(), &end);
            if (value.empty() || end != value.c_str() + value.size() || errno == ERANGE ||
                !(options.aperture_ps >= 0.0 && options.aperture_ps < kUiPs))
                throw std::runtime_error("--aperture-ps: '" + value + "' is not a sampler aperture in ps (0 to 125)");
            have_aperture = true;
        } else if (key == "--decision-ps") {
            char *end = nullptr;
            errno = 0;
            options.decision_ps = std::strtod(value.c_str(), &end);
            if (value.empty() || end != value.c_str() + value.size() || errno == ERANGE ||
                !(options.decision_ps > 0.0 && options.decision_ps < kUiPs))
                throw std::runtime_error("--decision-ps: '" + value + "' is not a sampler decision time in ps (0 to 125)");
            have_decision = true;
        } else if (key == "--vdd") {
            char *end = nullptr;
            errno = 0;
            options.vdd = std::strtod(value.c_str(), &end);
            if (value.empty() || end != value.c_str() + value.size() || errno == ERANGE ||
                !(options.vdd > 0.0 && options.vdd < 2.0))
                throw std::runtime_error("--vdd: '" + value + "' is not a supply in volts");
            have_vdd = true;
        } else {
            throw std::runtime_error("unknown option " + key);
        }
    }
    if (!have_vdd)
        throw std::runtime_error("--vdd V is required");
    if (!options.match_path.empty()) {
        if (!options.stim_path.empty() || !options.data_path.empty() || !options.eye_csv.empty() ||
            shifts_given != 0 || have_aperture || have_decision)
            throw std::runtime_error("--match FILE takes no lane files");
        return options;
    }
    if (options.stim_path.empty() || options.data_path.empty())
        throw std::runtime_error("--stim FILE and --data FILE are required");
    if (shifts_given != 3)
        throw std::runtime_error("--code-shift-even-ps PS and --code-shift-odd-ps PS are required");
    if (!have_aperture)
        throw std::runtime_error("--aperture-ps PS is required (sampler_aperture_ps of the corner's model "
                                 "parameter file)");
    if (!have_decision)
        throw std::runtime_error("--decision-ps PS is required (sampler_decision_ps of the corner's model "
                                 "parameter file)");
    options.have_code_shift = true;
    return options;
}

// ----------------------------------------------------------------------------
// Measurement
// ----------------------------------------------------------------------------

LaneFigures measure_lane(const LaneStimulus &lane, const Waveform &wave, double vdd, double aperture_ps,
                         double decision_ps, std::vector<EyeSample> *eye, double code_shift_even_ps,
                         double code_shift_odd_ps)
{
    if (!(aperture_ps >= 0.0 && aperture_ps < kUiPs))
        throw std::runtime_error("sampler aperture of " + std::to_string(aperture_ps) + " ps is outside 0 to 125 ps");
    if (!(decision_ps > 0.0 && decision_ps < kUiPs))
        throw std::runtime_error("sampler decision time of " + std::to_string(decision_ps) +
                                 " ps is outside 0 to 125 ps");
    if (!(vdd > 0.0))
        throw std::runtime_error("vdd must be positive");
    for (const auto &name : lane_columns())
        if (name != "time" && !wave.has(name))
            throw std::runtime_error("lane data has no column '" + name + "'");
    if (lane.bursts.empty())
        throw std::runtime_error("lane stimulus holds no bursts");

    const auto &time = wave.time_ps;
    const double ui = lane.ui_ps;
    const double threshold = vdd / 2;
    const std::size_t count = lane.bursts.size();
    LaneFigures figures;

    std::vector<double> strobe_diff = difference(wave.column("dqst"), wave.column("dqsc"));
    std::vector<double> preamble_diff = difference(wave.column("dqsc"), wave.column("dqst"));

    // Preamble and first edge of each burst
    std::vector<BurstStrobe> strobes(count);
    std::vector<double> first_delays;
    for (std::size_t b = 0; b < count; ++b) {
        const Burst &burst = lane.bursts[b];
        double sent = burst.start_ps - lane.preamble_ps();
        double limit = b + 1 < count ? lane.bursts[b + 1].start_ps - lane.preamble_ps() : time.back();
        limit = std::min(limit, sent + 2.0 * lane.preamble_ps());
        strobes[b] = find_preamble(wave, preamble_diff, strobe_diff, sent, limit, ui);
        if (strobes[b].present)
            first_delays.push_back(strobes[b].first_edge_ps - burst.start_ps);
    }
    if (first_delays.empty())
        throw std::runtime_error("no burst shows a strobe preamble at the receiver");
    const double channel = median(first_delays);
    figures.channel_delay_ps = channel;

    // Driven edge arrivals
    std::vector<double> strobe_rise = crossings(time, strobe_diff, 0.0, Edge::Rising);
    std::vector<double> strobe_fall = crossings(time, strobe_diff, 0.0, Edge::Falling);
    std::vector<double> even_arrivals, odd_arrivals;
    for (std::size_t b = 0; b < count; ++b) {
        BurstStrobe &strobe = strobes[b];
        strobe.arrival_ps.assign(kBurstBeats, kNan);
        strobe.clock_ps.assign(kBurstBeats, kNan);
        if (!strobe.present)
            continue;
        for (int k = 0; k < kBurstBeats; ++k) {
            double expected = lane.bursts[b].start_ps + k * ui + channel;
            double arrival = nearest(k % 2 == 0 ? strobe_rise : strobe_fall, expected, ui / 2);
            strobe.arrival_ps[k] = arrival;
            if (!std::isnan(arrival))
                (k % 2 == 0 ? even_arrivals : odd_arrivals).push_back(arrival);
        }
    }

    // Sampler clocks: path delay per phase, then one clock per driven edge
    Phase even, odd;
    for (auto [phase, name] : {std::pair<Phase *, const char *>{&even, "clk_even"}, {&odd, "clk_odd"}}) {
        for (double edge : crossings(time, wave.column(name), threshold, Edge::Rising))
            if (edge > lane.rst_fall_ps)
                phase->clocks.push_back(edge);
        phase->taken.assign(phase->clocks.size(), false);
    }
    even.path_ps = path_delay(even.clocks, even_arrivals, ui);
    odd.path_ps = path_delay(odd.clocks, odd_arrivals, ui);
    if (!std::isnan(even.path_ps))
        figures.strobe_path_even_ps = even.path_ps;
    if (!std::isnan(odd.path_ps))
        figures.strobe_path_odd_ps = odd.path_ps;

    for (std::size_t b = 0; b < count; ++b)
        for (int k = 0; k < kBurstBeats; ++k) {
            double clock = take_clock(k % 2 == 0 ? even : odd, strobes[b].arrival_ps[k], ui);
            strobes[b].clock_ps[k] = clock;
            if (std::isnan(clock))
                ++figures.captures_missing;
        }
    for (const Phase *phase : {&even, &odd})
        figures.captures_outside_gate += int(std::count(phase->taken.begin(), phase->taken.end(), false));

    // Burst spans start at the preamble arrival
    std::vector<double> span_start(count);
    for (std::size_t b = 0; b < count; ++b)
        span_start[b] = strobes[b].present ? strobes[b].preamble_ps
                                           : lane.bursts[b].start_ps - lane.preamble_ps() + channel;

    // Words
    static const char *word_columns[8] = {"ev0", "od0", "ev1", "od1", "ev2", "od2", "ev3", "od3"};
    std::vector<double> word_clocks;
    for (double edge : crossings(time, wave.column("word_clk"), threshold, Edge::Rising))
        if (edge > lane.bursts.front().start_ps - lane.preamble_ps())
            word_clocks.push_back(edge);
    figures.words_received = int(word_clocks.size());

    std::vector<int> words_in_burst(count, 0);
    for (double edge : word_clocks) {
        auto after = std::upper_bound(span_start.begin(), span_start.end(), edge);
        if (after == span_start.begin()) {
            figures.bit_errors += 8;
            continue;
        }
        std::size_t b = std::size_t(after - span_start.begin()) - 1;
        int word = words_in_burst[b]++;
        if (word >= 2) {
            figures.bit_errors += 8;
            continue;
        }
        for (int j = 0; j < 8; ++j) {
            int bit = value_at(time, wave.column(word_columns[j]), edge) >= threshold ? 1 : 0;
            if (bit != lane.bursts[b].bits[std::size_t(word * 8 + j)])
                ++figures.bit_errors;
        }
        figures.bits_compared += 8;
    }

    // Word setup and hold against the last and next change of any word bit
    std::vector<double> word_changes;
    for (const char *name : word_columns) {
        auto edges = crossings(time, wave.column(name), threshold, Edge::Either);
        word_changes.insert(word_changes.end(), edges.begin(), edges.end());
    }
    std::sort(word_changes.begin(), word_changes.end());
    double setup_worst = INFINITY, hold_worst = INFINITY;
    for (double edge : word_clocks) {
        double before = last_at_or_before(word_changes, edge);
        double after = first_after(word_changes, edge);
        setup_worst = std::min(setup_worst, !std::isnan(before) && edge - before <= kWordWindowPs
                                                ? edge - before : kWordWindowPs);
        hold_worst = std::min(hold_worst, !std::isnan(after) && after - edge <= kWordWindowPs
                                              ? after - edge : kWordWindowPs);
    }
    if (!word_clocks.empty()) {
        figures.word_setup_ps = setup_worst;
        figures.word_hold_ps = hold_worst;
    }

    // Gate containment, worst burst
    std::vector<double> gate_rise = crossings(time, wave.column("gate_open"), threshold, Edge::Rising);
    std::vector<double> gate_fall = crossings(time, wave.column("gate_open"), threshold, Edge::Falling);
    std::vector<double> odd_fall = crossings(time, wave.column("clk_odd"), threshold, Edge::Falling);
    double open_worst = INFINITY, close_worst = INFINITY;
    for (std::size_t b = 0; b < count; ++b) {
        BurstStrobe &strobe = strobes[b];
        double open_margin = kNotFoundPs, close_margin = kNotFoundPs;
        double span_end = b + 1 < count ? span_start[b + 1] : time.back();

        if (strobe.present) {
            double opening = nearest(gate_rise, strobe.preamble_ps, kWordWindowPs);
            if (!std::isnan(opening))
                open_margin = std::min(opening - strobe.preamble_ps, strobe.first_edge_ps - opening);

            double last_edge = strobe.arrival_ps[kBurstBeats - 1];
            if (std::isnan(last_edge))
                last_edge = lane.bursts[b].start_ps + (kBurstBeats - 1) * ui + channel;
            auto release_edges = crossings(time, wave.column("dqsc"), strobe.level_c_v / 2, Edge::Falling);
            strobe.release_ps = first_after(release_edges, last_edge, span_end);

            // The gate closes after its own eighth count, ahead of the delay line, so the
            // close is looked for after the last strobe edge and the last odd clock is
            // judged by its own high time
            double last_clock = strobe.clock_ps[kBurstBeats - 1];
            if (!std::isnan(last_clock) && !std::isnan(strobe.release_ps)) {
                double closing = first_after(gate_fall, last_edge, span_end);
                double clock_fall = first_after(odd_fall, last_clock, span_end);
                if (!std::isnan(closing) && !std::isnan(clock_fall))
                    close_margin = std::min(clock_fall - last_clock - decision_ps, strobe.release_ps - closing);
            }
        }
        open_worst = std::min(open_worst, open_margin);
        close_worst = std::min(close_worst, close_margin);
    }
    figures.gate_open_margin_ps = open_worst;
    figures.gate_close_margin_ps = close_worst;

    // Eye at the sampler input, zero crossings of outp - outn on the sent bit grid
    std::vector<double> dq_diff = difference(wave.column("dq_outp"), wave.column("dq_outn"));
    std::vector<double> dq_cross = crossings(time, dq_diff, 0.0, Edge::Either);
    std::vector<double> offsets;
    bool closed = false;
    for (const Burst &burst : lane.bursts)
        for (int k = 1; k < kBurstBeats; ++k) {
            if (burst.bits[std::size_t(k - 1)] == burst.bits[std::size_t(k)])
                continue;
            double grid = burst.start_ps + k * ui + channel;
            auto it = std::lower_bound(dq_cross.begin(), dq_cross.end(), grid - ui / 2);
            bool seen = false;
            for (; it != dq_cross.end() && *it < grid + ui / 2; ++it) {
                offsets.push_back(*it - grid);
                seen = true;
            }
            closed = closed || !seen;
        }
    figures.eye_crossings = int(offsets.size());
    if (figures.eye_crossings < kMinEyeCrossing)
        throw std::runtime_error("only " + std::to_string(offsets.size()) +
                                 " zero crossings of outp - outn in the bursts, at least 4 are needed");
    double early = *std::min_element(offsets.begin(), offsets.end());
    double late = *std::max_element(offsets.begin(), offsets.end());
    figures.eye_width_ui = closed ? 0.0 : (ui - (late - early)) / ui;
    double centre = (early + late + ui) / 2;

    // Sampling point against the eye centre of its own beat, referred to code 0
    double code0_worst[2] = {-INFINITY, -INFINITY};
    double centre_sum[2] = {0.0, 0.0};
    int centre_count[2] = {0, 0};
    const double code_shift[2] = {code_shift_even_ps, code_shift_odd_ps};
    double left_worst = INFINITY, right_worst = INFINITY;
    for (std::size_t b = 0; b < count; ++b)
        for (int k = 0; k < kBurstBeats; ++k) {
            double clock = strobes[b].clock_ps[k];
            if (std::isnan(clock))
                continue;
            double offset = clock - (lane.bursts[b].start_ps + k * ui + channel + centre) - code_shift[k % 2];
            code0_worst[k % 2] = std::max(code0_worst[k % 2], offset + aperture_ps);
            centre_sum[k % 2] += offset + code_shift[k % 2];
            ++centre_count[k % 2];
            double before = last_at_or_before(dq_cross, clock);
            double after = first_after(dq_cross, clock);
            if (!std::isnan(before))
                left_worst = std::min(left_worst, clock - before);
            if (!std::isnan(after))
                right_worst = std::min(right_worst, after - clock);
        }
    if (std::isfinite(left_worst))
        figures.sampling_left_ps = left_worst;
    if (std::isfinite(right_worst))
        figures.sampling_right_ps = right_worst;
    if (std::isfinite(code0_worst[0]))
        figures.code0_offset_even_ps = code0_worst[0];
    if (std::isfinite(code0_worst[1]))
        figures.code0_offset_odd_ps = code0_worst[1];
    if (centre_count[0] > 0)
        figures.centre_offset_even_ps = centre_sum[0] / centre_count[0];
    if (centre_count[1] > 0)
        figures.centre_offset_odd_ps = centre_sum[1] / centre_count[1];

    // Eye traces, 2 UI each with the crossings at 0.5 and 1.5 UI
    if (eye) {
        eye->clear();
        int trace = 0;
        for (const Burst &burst : lane.bursts)
            for (int pair = 0; pair < kBurstBeats / 2; ++pair, ++trace) {
                double from = burst.start_ps + channel + (2 * pair - 0.5) * ui;
                auto it = std::lower_bound(time.begin(), time.end(), from);
                for (; it != time.end() && *it < from + 2 * ui; ++it) {
                    std::size_t i = std::size_t(it - time.begin());
                    eye->push_back({trace, *it - from, dq_diff[i]});
                }
            }
    }

    // Energy over each burst window
    double term = 0.0, data = 0.0, strobe_power = 0.0;
    for (std::size_t b = 0; b < count; ++b) {
        const Burst &burst = lane.bursts[b];
        double from = strobes[b].present ? strobes[b].preamble_ps : span_start[b];
        double to = strobes[b].present && !std::isnan(strobes[b].release_ps)
                        ? strobes[b].release_ps
                        : lane.release_ps(burst) + channel;
        term += integrate(time, wave.column("p_term"), from, to);
        data += integrate(time, wave.column("p_dq"), from, to);
        strobe_power += integrate(time, wave.column("p_strobe"), from, to);
    }
    if (term < 0 || data < 0 || strobe_power < 0)
        throw std::runtime_error("a power column integrates to a negative energy; its sign is reversed");
    figures.energy_pj_per_bit = (term + data + strobe_power / kStrobeShare) / double(count * kBurstBeats);

    return figures;
}

// ----------------------------------------------------------------------------
// Output
// ----------------------------------------------------------------------------

std::string format_figures(const LaneFigures &figures)
{
    std::string out;
    char line[128];
    auto integer = [&](const char *name, int value) {
        std::snprintf(line, sizeof line, "%-22s = %d\n", name, value);
        out += line;
    };
    auto real = [&](const char *name, double value, int digits) {
        std::snprintf(line, sizeof line, "%-22s = %.*f\n", name, digits, value);
        out += line;
    };

    integer("bit_errors", figures.bit_errors);
    integer("bits_compared", figures.bits_compared);
    integer("words_received", figures.words_received);
    integer("captures_outside_gate", figures.captures_outside_gate);
    integer("captures_missing", figures.captures_missing);
    real("strobe_path_even_ps", figures.strobe_path_even_ps, 2);
    real("strobe_path_odd_ps", figures.strobe_path_odd_ps, 2);
    real("channel_delay_ps", figures.channel_delay_ps, 2);
    real("gate_open_margin_ps", figures.gate_open_margin_ps, 2);
    real("gate_close_margin_ps", figures.gate_close_margin_ps, 2);
    real("eye_width_ui", figures.eye_width_ui, 4);
    integer("eye_crossings", figures.eye_crossings);
    real("energy_pj_per_bit", figures.energy_pj_per_bit, 5);
    real("word_setup_ps", figures.word_setup_ps, 2);
    real("word_hold_ps", figures.word_hold_ps, 2);
    real("code0_offset_even_ps", figures.code0_offset_even_ps, 2);
    real("code0_offset_odd_ps", figures.code0_offset_odd_ps, 2);
    real("centre_offset_even_ps", figures.centre_offset_even_ps, 2);
    real("centre_offset_odd_ps", figures.centre_offset_odd_ps, 2);
    real("sampling_left_ps", figures.sampling_left_ps, 2);
    real("sampling_right_ps", figures.sampling_right_ps, 2);
    return out;
}

// ----------------------------------------------------------------------------
// Stand-in load against the full cells
// ----------------------------------------------------------------------------

double LoadQuantity::error_pct() const
{
    return 100.0 * std::fabs(load - full) / std::fabs(full);
}

const std::vector<std::string> &load_match_columns()
{
    static const std::vector<std::string> names{
        "time", "dq", "clk_even", "clk_odd", "vref_full", "vref_load",
        "i_even_full", "i_even_load", "i_odd_full", "i_odd_load"};
    return names;
}

namespace {

constexpr double kMinDqSwingV = 0.05;
constexpr int    kMinEvents   = 2;

double peak_to_peak(const std::vector<double> &time, const std::vector<double> &values, double from, double to)
{
    double low = value_at(time, values, from), high = low;
    double last = value_at(time, values, to);
    low = std::min(low, last);
    high = std::max(high, last);
    auto it = std::upper_bound(time.begin(), time.end(), from);
    for (; it != time.end() && *it < to; ++it) {
        double value = values[std::size_t(it - time.begin())];
        low = std::min(low, value);
        high = std::max(high, value);
    }
    return high - low;
}

}  // namespace

LoadMatch measure_load_match(const Waveform &wave, double vdd, double ui_ps)
{
    if (!(vdd > 0.0) || !(ui_ps > 0.0))
        throw std::runtime_error("vdd and the UI must be positive");
    for (const auto &name : load_match_columns())
        if (name != "time" && !wave.has(name))
            throw std::runtime_error("match data has no column '" + name + "'");
    const auto &time = wave.time_ps;

    // DQ transitions set the span
    const auto &dq = wave.column("dq");
    auto [dq_low, dq_high] = std::minmax_element(dq.begin(), dq.end());
    if (*dq_high - *dq_low < kMinDqSwingV)
        throw std::runtime_error("the DQ input does not switch");
    double mid = 0.5 * (*dq_low + *dq_high);
    std::vector<double> rising = crossings(time, dq, mid, Edge::Rising);
    std::vector<double> falling = crossings(time, dq, mid, Edge::Falling);
    if (int(rising.size()) < kMinEvents || int(falling.size()) < kMinEvents)
        throw std::runtime_error("the DQ input needs at least 2 rising and 2 falling transitions");
    double span_from = std::min(rising.front(), falling.front());
    double span_to = std::max(rising.back(), falling.back()) + ui_ps;
    if (span_to > time.back())
        throw std::runtime_error("the run ends less than a UI after the last DQ transition");

    LoadMatch match;

    // Clock charge per edge, over half a UI either side of the pin crossing
    for (const char *phase : {"even", "odd"}) {
        const auto &clock = wave.column(std::string("clk_") + phase);
        const auto &full = wave.column(std::string("i_") + phase + "_full");
        const auto &load = wave.column(std::string("i_") + phase + "_load");
        for (Edge edge : {Edge::Rising, Edge::Falling}) {
            LoadQuantity quantity;
            quantity.name = std::string("clk_") + phase + (edge == Edge::Rising ? "_rise_fc" : "_fall_fc");
            for (double at : crossings(time, clock, vdd / 2, edge)) {
                double from = at - ui_ps / 2, to = at + ui_ps / 2;
                if (from < span_from || to > span_to)
                    continue;
                quantity.full += 1e3 * integrate(time, full, from, to);
                quantity.load += 1e3 * integrate(time, load, from, to);
                ++quantity.count;
            }
            if (quantity.count < kMinEvents)
                throw std::runtime_error(quantity.name + ": fewer than 2 clock edges inside the DQ pattern");
            quantity.full /= quantity.count;
            quantity.load /= quantity.count;
            bool charging = edge == Edge::Rising;
            if (charging ? !(quantity.full > 0.0) : !(quantity.full < 0.0))
                throw std::runtime_error(quantity.name + ": the full side's pin charge has the wrong sign, "
                                         "so its ammeter is reversed");
            match.quantities.push_back(quantity);
        }
    }

    // Vref excursion over the UI after each DQ transition
    for (const auto *list : {&rising, &falling}) {
        LoadQuantity quantity;
        quantity.name = list == &rising ? "vref_dq_rise_mv" : "vref_dq_fall_mv";
        for (double at : *list) {
            quantity.full += 1e3 * peak_to_peak(time, wave.column("vref_full"), at, at + ui_ps);
            quantity.load += 1e3 * peak_to_peak(time, wave.column("vref_load"), at, at + ui_ps);
            ++quantity.count;
        }
        quantity.full /= quantity.count;
        quantity.load /= quantity.count;
        if (!(quantity.full > 0.0))
            throw std::runtime_error(quantity.name + ": the full side's Vref does not move");
        match.quantities.push_back(quantity);
    }

    match.worst_error_pct = -1.0;
    for (const auto &quantity : match.quantities)
        if (quantity.error_pct() > match.worst_error_pct) {
            match.worst_error_pct = quantity.error_pct();
            match.worst_name = quantity.name;
        }
    return match;
}

std::string format_load_match(const LoadMatch &match)
{
    std::string out;
    char line[160];
    for (const auto &quantity : match.quantities) {
        std::snprintf(line, sizeof line, "# %-16s  full %10.5f  load %10.5f  error %6.2f %%  (%d)\n",
                      quantity.name.c_str(), quantity.full, quantity.load, quantity.error_pct(), quantity.count);
        out += line;
    }
    std::snprintf(line, sizeof line, "load_match_error_pct = %.2f\n", match.worst_error_pct);
    out += line;
    return out;
}

void write_eye_csv(const std::string &path, const std::vector<EyeSample> &eye)
{
    std::ofstream file(path);
    if (!file)
        throw std::runtime_error("cannot write eye traces to " + path);
    file << "trace,time_ps,dq_v\n";
    char line[96];
    for (const auto &sample : eye) {
        std::snprintf(line, sizeof line, "%d,%.3f,%.6f\n", sample.trace, sample.time_ps, sample.value_v);
        file << line;
    }
    if (!file.good())
        throw std::runtime_error("cannot write eye traces to " + path);
}

}  // namespace kg
