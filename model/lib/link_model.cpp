// ----------------------------------------------------------------------------
// link_model.cpp   Link equations of the read slice model
// ----------------------------------------------------------------------------
#include "link_model.hpp"

#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace kg {

namespace {

constexpr double kNever      = std::numeric_limits<double>::infinity();
constexpr int    kPreambleUi = 4;
constexpr int    kPostambleUi = 3;

double release_after_beat0_ps() { return (kStrobeEdges + kPostambleUi) * kUiPs; }

double toggling_gated_ps(const Params &params)
{
    double sum = 0.0;
    for (int n = kStrobeEdges / 2; n < kStrobeEdges; ++n)
        sum += params.strobe_gated_ps[std::size_t(n)];
    return sum / (kStrobeEdges / 2);
}

int trim_code(const std::vector<int> &codes, int dq)
{
    if (codes.empty())
        return kTrimZero;
    if (dq < 0 || std::size_t(dq) >= codes.size())
        throw std::runtime_error("no trim code for DQ " + std::to_string(dq));
    int code = codes[std::size_t(dq)];
    if (code < 0 || code >= kTrimCodes)
        throw std::runtime_error("trim code " + std::to_string(code) + " outside 0..63");
    return code;
}

void check_code(int code, const char *what)
{
    if (code < 0 || code >= kDelayCodes)
        throw std::runtime_error(std::string(what) + " " + std::to_string(code) + " outside 0..127");
}

}  // namespace

// ----------------------------------------------------------------------------
// Line of bursts
// ----------------------------------------------------------------------------

void check_line(const Line &line)
{
    auto fail = [](std::size_t b, const std::string &what) {
        throw std::runtime_error("line burst " + std::to_string(b) + ": " + what);
    };
    if (line.dq_count < 1)
        throw std::runtime_error("line: dq_count must be at least 1");
    for (std::size_t b = 0; b < line.bursts.size(); ++b) {
        const LineBurst &burst = line.bursts[b];
        if (!std::isfinite(burst.beat0_ps))
            fail(b, "beat 0 time is not finite");
        if (int(burst.bits.size()) != line.dq_count)
            fail(b, std::to_string(burst.bits.size()) + " DQ patterns for " + std::to_string(line.dq_count) + " DQs");
        for (const auto &bits : burst.bits) {
            if (bits.size() != std::size_t(kBurstBeats))
                fail(b, "a DQ pattern needs 16 bits");
            for (int bit : bits)
                if (bit != 0 && bit != 1)
                    fail(b, "bits must be 0 or 1");
        }
        if (burst.strobe_edges < 0 || burst.strobe_edges > kStrobeEdges || burst.strobe_edges % 2)
            fail(b, "strobe edges must be even, 0..16");
        if (burst.seamless && burst.strobe_released)
            fail(b, "a released strobe cannot follow seamlessly");
        if (b == 0) {
            if (burst.seamless)
                fail(b, "the first burst cannot be seamless");
            continue;
        }
        const LineBurst &before = line.bursts[b - 1];
        double gap = burst.beat0_ps - before.beat0_ps;
        if (burst.seamless) {
            if (std::fabs(gap - kBurstBeats * kUiPs) > 1e-6)
                fail(b, "a seamless burst starts 16 UI after the one before");
            if (before.strobe_released || before.strobe_edges != kStrobeEdges)
                fail(b, "a seamless burst needs a full strobe before it");
        } else if (gap < release_after_beat0_ps() + kPreambleUi * kUiPs - 1e-6) {
            fail(b, "its preamble overlaps the postamble before it");
        }
    }
}

void add_aggressors(Line &line, double until_ps, unsigned seed_a, unsigned seed_b)
{
    if (!(until_ps > 0.0))
        throw std::runtime_error("aggressors: the end time must be positive");
    std::size_t count = std::size_t(std::ceil(until_ps / kUiPs)) + 1;
    line.aggressor_a = aggressor_bits(seed_a, 0, count);
    line.aggressor_b = aggressor_bits(seed_b, 1, count);
}

Line line_from_lane(const LaneStimulus &lane, unsigned seed_a, unsigned seed_b)
{
    if (std::fabs(lane.ui_ps - kUiPs) > 1e-9)
        throw std::runtime_error("lane UI of " + std::to_string(lane.ui_ps) + " ps, the model runs at 125 ps");
    Line line;
    line.dq_count = 1;
    line.clk_phase_ps = lane.clk_phase_ps;
    for (const auto &burst : lane.bursts)
        line.bursts.push_back({burst.start_ps, {burst.bits}, kStrobeEdges, false, false});
    std::size_t count = std::size_t(std::ceil(lane.tstop_ps / kUiPs)) + 1;
    line.aggressor_a = aggressor_pattern(seed_a, 0, lane, count);
    line.aggressor_b = aggressor_pattern(seed_b, 1, lane, count);
    check_line(line);
    return line;
}

Line gapped_traffic(int bursts, int dq_count)
{
    if (bursts < 8)
        throw std::runtime_error("gapped traffic needs at least 8 bursts");
    if (dq_count < 1)
        throw std::runtime_error("gapped traffic needs at least one DQ");
    StimulusOptions options;
    options.bursts = bursts;
    options.clk_phase_ps = kClkPhasePs;
    Line line = line_from_lane(plan_lane(options));
    line.dq_count = dq_count;
    for (int dq = 1; dq < dq_count; ++dq) {
        options.victim_seed = unsigned(dq);
        LaneStimulus other = plan_lane(options);
        for (std::size_t b = 0; b < line.bursts.size(); ++b)
            line.bursts[b].bits.push_back(other.bursts[b].bits);
    }
    check_line(line);
    return line;
}

double release_ps(const Line &line, std::size_t b)
{
    return line.bursts.at(b).beat0_ps + release_after_beat0_ps();
}

// ----------------------------------------------------------------------------
// Line waveform
// ----------------------------------------------------------------------------

double response_at(const std::vector<double> &response, double dt_ps, double t_ps)
{
    if (response.empty())
        throw std::runtime_error("empty step response");
    if (t_ps <= 0.0)
        return response.front();
    double position = t_ps / dt_ps;
    std::size_t i = std::size_t(position);
    if (i + 1 >= response.size())
        return response.back();
    double fraction = position - double(i);
    return response[i] + fraction * (response[i + 1] - response[i]);
}

DqWave::DqWave(const Params &params, const Line &line, int dq) : params_(&params)
{
    if (dq < 0 || dq >= line.dq_count)
        throw std::runtime_error("DQ " + std::to_string(dq) + " is not on the line");
    if (params.dq_pad_rise_mv.empty() || params.xtalk_a_pad_mv.empty() ||
        params.xtalk_b_pad_mv.empty() || !(params.dt_ps > 0.0))
        throw std::runtime_error("the line waveform needs the step responses and dt_ps");

    double rise = params.dq_pad_rise_mv.back() - params.dq_pad_rise_mv.front();
    if (!(rise > 0.0))
        throw std::runtime_error("dq_pad_rise_mv does not rise");

    // Victim, released to low after a burst unless the next one is seamless
    int level = 0;
    for (std::size_t b = 0; b < line.bursts.size(); ++b) {
        const LineBurst &burst = line.bursts[b];
        const auto &bits = burst.bits.at(std::size_t(dq));
        for (int k = 0; k < kBurstBeats; ++k) {
            int bit = bits[std::size_t(k)];
            if (bit != level)
                events_.push_back({burst.beat0_ps + k * kUiPs, bit ? 0 : 1});
            level = bit;
        }
        bool joined = b + 1 < line.bursts.size() && line.bursts[b + 1].seamless;
        if (!joined && level) {
            events_.push_back({burst.beat0_ps + kBurstBeats * kUiPs, 1});
            level = 0;
        }
    }

    // Aggressors from t = 0
    for (int a = 0; a < 2; ++a) {
        const auto &bits = a == 0 ? line.aggressor_a : line.aggressor_b;
        for (std::size_t n = 1; n < bits.size(); ++n)
            if (bits[n] != bits[n - 1])
                events_.push_back({double(n) * kUiPs, 2 + 2 * a + (bits[n] ? 0 : 1)});
    }
    std::stable_sort(events_.begin(), events_.end(),
                     [](const Event &x, const Event &y) { return x.time_ps < y.time_ps; });

    std::size_t longest = std::max({params.dq_pad_rise_mv.size(), params.xtalk_a_pad_mv.size(),
                                    params.xtalk_b_pad_mv.size()});
    reach_ps_ = double(longest) * params.dt_ps + 1.0;

    settled_.assign(events_.size() + 1, 0.0);
    for (std::size_t i = 0; i < events_.size(); ++i)
        settled_[i + 1] = settled_[i] + contribution(events_[i], events_[i].time_ps + reach_ps_);
}

double DqWave::contribution(const Event &event, double t_ps) const
{
    const Params &p = *params_;
    double age = t_ps - event.time_ps;
    switch (event.kind) {
    case 0:
        return response_at(p.dq_pad_rise_mv, p.dt_ps, age) - p.dq_pad_rise_mv.front();
    case 1:
        return p.dq_pad_rise_mv.front() - response_at(p.dq_pad_rise_mv, p.dt_ps, age);
    default: {
        const auto &xtalk = event.kind < 4 ? p.xtalk_a_pad_mv : p.xtalk_b_pad_mv;
        double sign = event.kind % 2 == 0 ? 1.0 : -1.0;
        return sign * response_at(xtalk, p.dt_ps, age);
    }
    }
}

double DqWave::pad_mv(double t_ps) const
{
    auto by_time = [](const Event &event, double t) { return event.time_ps < t; };
    std::size_t old = std::size_t(std::lower_bound(events_.begin(), events_.end(), t_ps - reach_ps_, by_time) -
                                  events_.begin());
    double v = params_->dq_pad_rise_mv.front() + settled_[old];
    for (std::size_t i = old; i < events_.size() && events_[i].time_ps <= t_ps + 1e-9; ++i)
        v += contribution(events_[i], t_ps);
    return v;
}

double DqWave::voltage(double t_ps) const
{
    double x = pad_mv(t_ps - params_->dq_rx_delay_ps) - kVrefStepMv * kVrefNominalCode;
    return front_end_mv(*params_, x);
}

double DqWave::slope(double t_ps) const
{
    double h = std::max(0.5 * params_->dt_ps, 0.25);
    return (voltage(t_ps + h) - voltage(t_ps - h)) / (2.0 * h);
}

namespace {

// Asymptote A of A tanh(g knee / A) = level, or 0 where the measured level
// is not below the small-signal line and the curve stays linear
double limit_of(double gain, double knee, double level)
{
    static double last_gain = 0.0, last_knee = 0.0, last_level = 0.0, last_limit = 0.0;
    if (gain == last_gain && knee == last_knee && level == last_level)
        return last_limit;
    double line = gain * knee;
    double limit = 0.0;
    if (level < line) {
        double low = level, high = level;
        while (high * std::tanh(line / high) < level)
            high *= 2.0;
        for (int i = 0; i < 100; ++i) {
            double mid = 0.5 * (low + high);
            (mid * std::tanh(line / mid) < level ? low : high) = mid;
        }
        limit = 0.5 * (low + high);
    }
    last_gain = gain, last_knee = knee, last_level = level, last_limit = limit;
    return limit;
}

}  // namespace

// Each side is A tanh(g x / A), with A set so that the curve reaches the
// settled output where the pad reaches its own settled level; a side whose
// settled output lies above the small-signal line stays linear.
double front_end_mv(const Params &params, double x_mv)
{
    double vref = kVrefStepMv * kVrefNominalCode;
    bool high = x_mv >= 0.0;
    double knee = std::fabs((high ? params.dq_pad_rise_mv.back() : params.dq_pad_rise_mv.front()) - vref);
    double level = std::fabs(high ? params.dq_high_mv : params.dq_low_mv);
    double gain = params.dq_rx_gain;
    if (!(gain > 0.0) || !(knee > 0.0) || !(level > 0.0) || (high ? params.dq_high_mv : -params.dq_low_mv) <= 0.0)
        throw std::runtime_error("dq_rx curve needs a positive gain, pad levels either side of Vref and "
                                 "dq_high_mv above zero, dq_low_mv below it");
    double limit = limit_of(gain, knee, level);
    return limit > 0.0 ? limit * std::tanh(gain * x_mv / limit) : gain * x_mv;
}

double line_voltage(const Params &params, const Line &line, int dq, double t_ps)
{
    return DqWave(params, line, dq).voltage(t_ps);
}

double line_slope(const Params &params, const Line &line, int dq, double t_ps)
{
    return DqWave(params, line, dq).slope(t_ps);
}

double phase_offset_mv(const Params &params, const Controls &controls, int dq, Phase phase)
{
    double offset = 0.0;
    if (!controls.offsets.empty()) {
        if (dq < 0 || std::size_t(dq) >= controls.offsets.size())
            throw std::runtime_error("no offsets for DQ " + std::to_string(dq));
        const DqOffsets &own = controls.offsets[std::size_t(dq)];
        offset = params.dq_rx_gain * own.dq_rx_pad_mv +
                 (phase == Phase::Even ? own.sampler_even_mv : own.sampler_odd_mv);
    }
    int code = trim_code(phase == Phase::Even ? controls.trim_even : controls.trim_odd, dq);
    offset += params.trim_mv.at(std::size_t(code));
    if (!controls.dq_cal)
        offset -= params.dq_rx_gain * kVrefStepMv * (controls.vref_code - kVrefNominalCode);
    return offset;
}

namespace {

// dq_rx's offset and the Vref shift act at its input, the sampler's offset
// and trim at its own
double sampler_input(const Params &params, const DqWave &wave, const Controls &controls, int dq, Phase phase,
                     double t_ps)
{
    double input = 0.0, output = 0.0;
    if (!controls.offsets.empty()) {
        if (dq < 0 || std::size_t(dq) >= controls.offsets.size())
            throw std::runtime_error("no offsets for DQ " + std::to_string(dq));
        const DqOffsets &own = controls.offsets[std::size_t(dq)];
        input += own.dq_rx_pad_mv;
        output += phase == Phase::Even ? own.sampler_even_mv : own.sampler_odd_mv;
    }
    int code = trim_code(phase == Phase::Even ? controls.trim_even : controls.trim_odd, dq);
    output += params.trim_mv.at(std::size_t(code));
    if (!controls.dq_cal)
        input += wave.pad_mv(t_ps - params.dq_rx_delay_ps) - kVrefStepMv * controls.vref_code;
    return front_end_mv(params, input) + output;
}

double sampler_slope(const Params &params, const DqWave &wave, const Controls &controls, int dq, Phase phase,
                     double t_ps)
{
    double h = std::max(0.5 * params.dt_ps, 0.25);
    return (sampler_input(params, wave, controls, dq, phase, t_ps + h) -
            sampler_input(params, wave, controls, dq, phase, t_ps - h)) / (2.0 * h);
}

}  // namespace

double sampler_input_mv(const Params &params, const Line &line, const Controls &controls, int dq, Phase phase,
                        double t_ps)
{
    return sampler_input(params, DqWave(params, line, dq), controls, dq, phase, t_ps);
}

double trimmed_offset_mv(const Params &params, const DqOffsets &offsets, Phase phase, int trim_code)
{
    if (trim_code < 0 || std::size_t(trim_code) >= params.trim_mv.size())
        throw std::runtime_error("trim code " + std::to_string(trim_code) + " lies outside the " +
                                 std::to_string(params.trim_mv.size()) + "-code trim table");
    Controls controls;
    controls.dq_cal = true;
    controls.offsets = {offsets};
    controls.trim_even = {phase == Phase::Even ? trim_code : kTrimZero};
    controls.trim_odd = {phase == Phase::Odd ? trim_code : kTrimZero};
    Line quiet;
    quiet.dq_count = 1;
    return sampler_input_mv(params, quiet, controls, 0, phase, 0.0);
}

std::vector<double> line_trace(const Params &params, const Line &line, int dq, double from_ps, double to_ps,
                               double step_ps)
{
    if (!(step_ps > 0.0) || !(to_ps > from_ps))
        throw std::runtime_error("line trace needs a positive step and span");
    DqWave wave(params, line, dq);
    std::vector<double> out;
    for (double t = from_ps; t <= to_ps + 1e-9; t += step_ps)
        out.push_back(wave.voltage(t));
    return out;
}

// ----------------------------------------------------------------------------
// Strobe timing
// ----------------------------------------------------------------------------

double dram_edge_ps(const Line &line, std::size_t b, int n)
{
    return line.bursts.at(b).beat0_ps + n * kUiPs;
}

double gated_delay_ps(const Params &params, const LineBurst &burst, int n)
{
    if (n < 0 || n >= kStrobeEdges)
        throw std::runtime_error("strobe edge " + std::to_string(n) + " outside 0..15");
    if (params.strobe_gated_ps.size() != std::size_t(kStrobeEdges))
        throw std::runtime_error("strobe_gated_ps needs 16 values");
    return burst.seamless ? toggling_gated_ps(params) : params.strobe_gated_ps[std::size_t(n)];
}

double gated_edge_ps(const Params &params, const Line &line, std::size_t b, int n)
{
    return dram_edge_ps(line, b, n) + gated_delay_ps(params, line.bursts.at(b), n);
}

double path_delay_ps(const Params &params, const Controls &controls, Phase phase)
{
    int code = phase == Phase::Even ? controls.even_code : controls.odd_code;
    check_code(code, phase == Phase::Even ? "even code" : "odd code");
    const auto &table = phase == Phase::Even ? params.delay_even_ps : params.delay_odd_ps;
    if (table.size() != std::size_t(kDelayCodes))
        throw std::runtime_error("delay table needs 128 values");
    double delay = table[std::size_t(code)];
    if (controls.apply_dcd && controls.late_phase == phase)
        delay += params.dqs_rx_dcd_ps;
    return delay;
}

double sampler_clock_ps(const Params &params, const Line &line, const Controls &controls, std::size_t b, int n)
{
    Phase phase = n % 2 == 0 ? Phase::Even : Phase::Odd;
    return gated_edge_ps(params, line, b, n) + path_delay_ps(params, controls, phase);
}

double sampling_instant_ps(const Params &params, const Line &line, const Controls &controls, std::size_t b, int n)
{
    return sampler_clock_ps(params, line, controls, b, n) + params.sampler_aperture_ps;
}

// ----------------------------------------------------------------------------
// Strobe at the gate
// ----------------------------------------------------------------------------

std::vector<StrobeChange> strobe_at_gate(const Params &params, const Line &line)
{
    check_line(line);
    std::vector<StrobeChange> out;
    bool high = true;
    double pending_high = kNever;
    int pending_burst = -1;

    for (std::size_t b = 0; b < line.bursts.size(); ++b) {
        const LineBurst &burst = line.bursts[b];
        if (burst.strobe_released)
            continue;

        // Preamble pulls the strobe low unless it never went high after the last burst
        if (!burst.seamless) {
            double low = burst.beat0_ps - kPreambleUi * kUiPs + params.preamble_low_ps;
            if (pending_high < low) {
                out.push_back({pending_high, true, pending_burst, -1});
                high = true;
            }
            pending_high = kNever;
            if (high)
                out.push_back({low, false, int(b), -1});
            high = false;
        }

        for (int n = 0; n < burst.strobe_edges; ++n) {
            high = n % 2 == 0;
            out.push_back({gated_edge_ps(params, line, b, n), high, int(b), n});
        }

        bool joined = b + 1 < line.bursts.size() && line.bursts[b + 1].seamless;
        if (!joined) {
            pending_high = release_ps(line, b) + params.release_high_ps;
            pending_burst = int(b);
        }
    }
    if (pending_high < kNever)
        out.push_back({pending_high, true, pending_burst, -1});

    for (std::size_t i = 1; i < out.size(); ++i)
        if (!(out[i].time_ps > out[i - 1].time_ps))
            throw std::runtime_error("strobe at the gate: changes out of order near " +
                                     std::to_string(out[i].time_ps) + " ps");
    return out;
}

bool strobe_high_at(const std::vector<StrobeChange> &strobe, double t_ps)
{
    auto after = std::upper_bound(strobe.begin(), strobe.end(), t_ps,
                                  [](double t, const StrobeChange &change) { return t < change.time_ps; });
    return after == strobe.begin() ? true : (after - 1)->high;
}

double slot_edge_ps(double launch_ps, int ph)
{
    if (ph < 0 || ph > 7)
        throw std::runtime_error("gate phase " + std::to_string(ph) + " outside 0..7");
    return launch_ps + kHalfCyclePs + ph * kHalfCyclePs;
}

double gate_launch_ps(double command_ps, int rl, int gate_offset)
{
    if (rl < 0 || gate_offset < 0)
        throw std::runtime_error("read latency and gate offset must not be negative");
    return command_ps + kLogicPeriodPs * (rl + gate_offset / 8);
}

// ----------------------------------------------------------------------------
// Gate outcome
// ----------------------------------------------------------------------------

namespace {

double next_half_cycle(double t_ps, double clk_phase_ps)
{
    return clk_phase_ps + kHalfCyclePs * (std::floor((t_ps - clk_phase_ps) / kHalfCyclePs + 1e-9) + 1.0);
}

void tally(GateOutcome &gate)
{
    gate.edges_passed = 0;
    gate.spurious_passed = 0;
    gate.first_edge = -1;
    for (const auto &edge : gate.edges) {
        if (edge.edge < 0) {
            ++gate.spurious_passed;
        } else {
            if (gate.edges_passed == 0)
                gate.first_edge = edge.edge;
            ++gate.edges_passed;
        }
    }
}

std::size_t first_change_after(const std::vector<StrobeChange> &strobe, double t_ps)
{
    return std::size_t(std::upper_bound(strobe.begin(), strobe.end(), t_ps,
                                        [](double t, const StrobeChange &change) { return t < change.time_ps; }) -
                       strobe.begin());
}

}  // namespace

GateOutcome gate_slot(const Params &params, const Line &line, double slot_ps)
{
    return gate_slot(params, line, slot_ps, strobe_at_gate(params, line));
}

GateOutcome gate_slot(const Params &params, const Line &line, double slot_ps,
                      const std::vector<StrobeChange> &strobe)
{
    GateOutcome gate;
    gate.slot_ps = slot_ps;
    gate.check_ps = slot_ps + params.gate_check_ps;
    gate.open_ps = slot_ps + params.gate_open_ps;
    gate.close_ps = gate.open_ps;

    // Strobe-low check
    if (strobe_high_at(strobe, gate.check_ps)) {
        gate.how = GateClose::Cancelled;
        return gate;
    }
    gate.opened = true;

    // The strobe is low at the check, so any change up to the setup limit is
    // a rise that the strobe gates cannot pass whole. The limit is taken on
    // the gated edge times that the strobe list holds.
    double limit = slot_ps + params.gate_enable_ps + params.gate_setup_ps + params.gate_pass_ps;
    std::size_t first = first_change_after(strobe, gate.check_ps);
    bool late = first < strobe.size() && strobe[first].time_ps <= limit;
    double start = late ? limit : gate.check_ps;

    double timeout = gate.open_ps + kTimeoutHalfCycles * kHalfCyclePs;
    double count_close = kNever;
    double last_edge = start;
    double last_fall = kNever;
    bool armed = false;
    int counted = 0;

    auto candidate = [&](GateClose &how) {
        double close = timeout;
        how = GateClose::Timeout;
        if (armed) {
            double quiet = next_half_cycle(last_edge, line.clk_phase_ps) + kNoEdgeHalfCycles * kHalfCyclePs;
            if (quiet < close) {
                close = quiet;
                how = GateClose::NoEdge;
            }
        }
        if (count_close <= close) {
            close = count_close;
            how = GateClose::Count;
        }
        return close;
    };

    // Rising gstrobe_b (a strobe fall) is the counted edge. The first arms
    // the no-edge close and the eighth disarms it and starts the close.
    GateClose how = GateClose::Timeout;
    for (std::size_t i = first_change_after(strobe, start); i < strobe.size(); ++i) {
        const StrobeChange &change = strobe[i];
        if (change.time_ps >= candidate(how))
            break;
        gate.edges.push_back({change.time_ps, change.high, change.burst, change.edge});
        last_edge = change.time_ps;
        if (change.high)
            continue;
        last_fall = change.time_ps;
        if (counted >= kStrobeEdges / 2)
            continue;
        armed = ++counted < kStrobeEdges / 2;
        if (counted == kStrobeEdges / 2)
            count_close = change.time_ps + params.gate_close_ps;
    }
    gate.close_ps = candidate(how);
    gate.how = how;
    gate.short_burst = how == GateClose::NoEdge || how == GateClose::Timeout;
    if (late) {
        gate.how = GateClose::Late;
        gate.short_burst = true;
    }

    // gate_open falls only while the strobe is low, so a high strobe holds it to the next fall
    if (strobe_high_at(strobe, gate.close_ps)) {
        std::size_t next = first_change_after(strobe, gate.close_ps);
        if (next < strobe.size()) {
            const StrobeChange &change = strobe[next];
            gate.edges.push_back({change.time_ps, change.high, change.burst, change.edge});
            gate.close_ps = change.time_ps;
            last_fall = change.time_ps;
        } else {
            gate.close_ps = kNever;
        }
    }

    // The close ends the last odd clock at the gate, and both of its edges
    // take the same odd path to the samplers
    if (std::isfinite(last_fall))
        gate.last_odd_high_ps = gate.close_ps - last_fall;
    if (late) {
        gate.edges.clear();
        gate.last_odd_high_ps = std::numeric_limits<double>::infinity();
    }
    tally(gate);
    return gate;
}

GateOutcome gate_forced(const Params &params, const Line &line, const Controls &controls, double from_ps,
                        double to_ps)
{
    return gate_forced(params, controls, from_ps, to_ps, strobe_at_gate(params, line));
}

GateOutcome gate_forced(const Params &, const Controls &, double from_ps, double to_ps,
                        const std::vector<StrobeChange> &strobe)
{
    if (!(to_ps > from_ps))
        throw std::runtime_error("force_open needs a time range that ends after it starts");
    GateOutcome gate;
    gate.opened = true;
    gate.slot_ps = from_ps;
    gate.check_ps = from_ps;
    gate.open_ps = from_ps;
    gate.close_ps = to_ps;
    gate.how = GateClose::None;
    if (strobe_high_at(strobe, from_ps))
        gate.edges.push_back({from_ps, true, -1, -1});
    for (std::size_t i = first_change_after(strobe, from_ps); i < strobe.size() && strobe[i].time_ps < to_ps; ++i)
        gate.edges.push_back({strobe[i].time_ps, strobe[i].high, strobe[i].burst, strobe[i].edge});
    tally(gate);
    return gate;
}

// ----------------------------------------------------------------------------
// Decisions and words
// ----------------------------------------------------------------------------

Noise::Noise(std::uint64_t seed, double pad_mv) : engine_(seed), pad_mv_(pad_mv)
{
    if (!(pad_mv >= 0.0) || !std::isfinite(pad_mv))
        throw std::runtime_error("decision noise must be a finite rms of 0 mV or more");
}

double Noise::gaussian(double sigma)
{
    return sigma * normal_(engine_);
}

int decide(const Params &params, const Line &line, const Controls &controls, int dq, Phase phase,
           double instant_ps, Noise &noise)
{
    return decide(params, DqWave(params, line, dq), controls, dq, phase, instant_ps, noise);
}

int decide(const Params &params, const DqWave &wave, const Controls &controls, int dq, Phase phase,
           double instant_ps, Noise &noise)
{
    double when = instant_ps + noise.gaussian(kJitterPs);
    double v = sampler_input(params, wave, controls, dq, phase, when) +
               noise.gaussian(noise.pad_mv() * params.dq_rx_gain);
    return v > 0.0 ? 1 : 0;
}

CaptureState::CaptureState(int dq_count) : slots(std::size_t(std::max(dq_count, 0)))
{
    for (auto &dq : slots)
        for (auto &phase : dq)
            phase.fill(0);
}

void word_clock_clear(CaptureState &state)
{
    state.odd_count = 0;
}

void word_clock_tick(CaptureState &state)
{
    state.word_clk = state.odd_count == 3;
    state.odd_count = (state.odd_count + 1) % 4;
}

std::vector<std::vector<Word>> gate_words(const Params &params, const Line &line, const Controls &controls,
                                          const GateOutcome &gate, Noise &noise)
{
    std::vector<DqWave> waves;
    for (int dq = 0; dq < line.dq_count; ++dq)
        waves.emplace_back(params, line, dq);
    return gate_words(params, waves, controls, gate, noise);
}

std::vector<std::vector<Word>> gate_words(const Params &params, const std::vector<DqWave> &waves,
                                          const Controls &controls, const GateOutcome &gate, Noise &noise)
{
    CaptureState state(int(waves.size()));
    return capture_window(params, waves, controls, gate, noise, state, true).words;
}

WindowCapture capture_window(const Params &params, const std::vector<DqWave> &waves, const Controls &controls,
                             const GateOutcome &gate, Noise &noise, CaptureState &state, bool clear)
{
    struct Write {
        double time_ps;
        int phase;
        int slot;
        int edge;      // index into gate.edges
    };
    struct Rise {
        double time_ps;
        int edge;      // odd edge that raised it
    };
    const int dq_count = int(waves.size());
    if (int(state.slots.size()) != dq_count)
        throw std::runtime_error("capture state holds " + std::to_string(state.slots.size()) + " DQs, the window " +
                                 std::to_string(dq_count));
    WindowCapture out;
    out.words.resize(std::size_t(dq_count));
    if (!gate.opened)
        return out;

    double path[2] = {path_delay_ps(params, controls, Phase::Even), path_delay_ps(params, controls, Phase::Odd)};
    std::vector<Rise> rises;

    if (clear) {
        state.pointer[0] = state.pointer[1] = 0;
        word_clock_clear(state);
    }

    // Slot writes and word_clock steps in edge order
    std::vector<Write> writes;
    std::size_t cut = gate.edges.size();
    if (gate.last_odd_high_ps < params.sampler_decision_ps)
        for (std::size_t e = gate.edges.size(); e-- > 0;)
            if (!gate.edges[e].rising) {
                cut = e;
                break;
            }
    for (std::size_t e = 0; e < gate.edges.size(); ++e) {
        int phase = gate.edges[e].rising ? 0 : 1;
        double clock = gate.edges[e].time_ps + path[phase];
        int slot = state.pointer[phase];
        state.pointer[phase] = (slot + 1) % 4;
        if (e == cut)
            continue;
        writes.push_back({clock + params.sampler_decision_ps, phase, slot, int(e)});
        if (phase == 1) {
            out.ticks_ps.push_back(gate.edges[e].time_ps);
            bool was = state.word_clk;
            word_clock_tick(state);
            if (state.word_clk != was) {
                out.word_clk.push_back({clock + params.word_clk_ps, state.word_clk});
                if (state.word_clk)
                    rises.push_back({clock + params.word_clk_ps, int(e)});
            }
        }
    }

    // Decisions, DQs inner so the noise order is fixed
    std::vector<std::vector<int>> decision(writes.size(), std::vector<int>(std::size_t(dq_count)));
    for (std::size_t w = 0; w < writes.size(); ++w) {
        const PassedEdge &edge = gate.edges[std::size_t(writes[w].edge)];
        Phase phase = writes[w].phase == 0 ? Phase::Even : Phase::Odd;
        double instant = edge.time_ps + path[writes[w].phase] + params.sampler_aperture_ps;
        for (int dq = 0; dq < dq_count; ++dq)
            decision[w][std::size_t(dq)] = decide(params, waves[std::size_t(dq)], controls, dq, phase, instant, noise);
    }

    std::vector<std::size_t> order(writes.size());
    for (std::size_t i = 0; i < order.size(); ++i)
        order[i] = i;
    std::stable_sort(order.begin(), order.end(),
                     [&](std::size_t a, std::size_t b) { return writes[a].time_ps < writes[b].time_ps; });

    // Slots as seen at each word_clk rise less the setup time. A slot that
    // this window has not written holds what the last window left in it.
    for (int dq = 0; dq < dq_count; ++dq) {
        auto &value = state.slots[std::size_t(dq)];
        int source[2][4] = {{-1, -1, -1, -1}, {-1, -1, -1, -1}};
        std::size_t applied = 0;
        auto apply_until = [&](double time_ps) {
            while (applied < order.size() && writes[order[applied]].time_ps <= time_ps) {
                const Write &w = writes[order[applied]];
                value[std::size_t(w.phase)][std::size_t(w.slot)] = decision[order[applied]][std::size_t(dq)];
                source[w.phase][w.slot] = w.edge;
                ++applied;
            }
        };
        for (const Rise &rise : rises) {
            apply_until(rise.time_ps - params.word_setup_ps);

            Word word;
            word.word_clk_ps = rise.time_ps;
            for (int j = 0; j < 4; ++j)
                word.value |= (value[0][std::size_t(j)] << (2 * j)) | (value[1][std::size_t(j)] << (2 * j + 1));
            word.burst = gate.edges[std::size_t(rise.edge)].burst;

            // Beat of even0 when all eight bits come from consecutive driven beats of one burst
            bool aligned = source[0][0] >= 0;
            int first = aligned ? gate.edges[std::size_t(source[0][0])].edge : -1;
            for (int j = 0; j < 8 && aligned; ++j) {
                int s = source[j % 2][j / 2];
                aligned = s >= 0 && gate.edges[std::size_t(s)].edge == first + j &&
                          gate.edges[std::size_t(s)].burst == word.burst;
            }
            word.first_beat = aligned && first >= 0 ? first : -1;
            out.words[std::size_t(dq)].push_back(word);
        }
        apply_until(kNeverPs);
    }
    return out;
}

// ----------------------------------------------------------------------------
// Error estimate
// ----------------------------------------------------------------------------

double q_function(double x)
{
    return 0.5 * std::erfc(x / std::sqrt(2.0));
}

double q_inverse(double probability)
{
    if (!(probability > 0.0 && probability < 1.0))
        throw std::runtime_error("Q inverse needs a probability between 0 and 1");
    double low = -40.0, high = 40.0;
    for (int i = 0; i < 200; ++i) {
        double mid = 0.5 * (low + high);
        (q_function(mid) > probability ? low : high) = mid;
    }
    return 0.5 * (low + high);
}

double noise_sigma_mv(double gain, double slope_mv_per_ps)
{
    double voltage = kNoisePadMv * gain;
    double timing = slope_mv_per_ps * kJitterPs;
    return std::sqrt(voltage * voltage + timing * timing);
}

double bit_error_probability(double v_mv, int sent, double slope_mv_per_ps, double gain)
{
    double margin = sent ? v_mv : -v_mv;
    return q_function(margin / noise_sigma_mv(gain, slope_mv_per_ps));
}

namespace {

RateEstimate rate_of(const Params &params, const Line &line, const std::vector<DqWave> &waves,
                     const Controls &controls, Phase phase)
{
    RateEstimate estimate;
    double sum = 0.0;
    int first = phase == Phase::Even ? 0 : 1;
    for (std::size_t b = 0; b < line.bursts.size(); ++b) {
        const LineBurst &burst = line.bursts[b];
        if (burst.strobe_released)
            continue;
        for (int n = first; n < burst.strobe_edges; n += 2) {
            double instant = sampling_instant_ps(params, line, controls, b, n);
            for (int dq = 0; dq < line.dq_count; ++dq) {
                const DqWave &wave = waves[std::size_t(dq)];
                double v = sampler_input(params, wave, controls, dq, phase, instant);
                double slope = controls.dq_cal ? 0.0 : sampler_slope(params, wave, controls, dq, phase, instant);
                sum += bit_error_probability(v, burst.bits[std::size_t(dq)][std::size_t(n)], slope,
                                             params.dq_rx_gain);
                ++estimate.bits;
            }
        }
    }
    if (estimate.bits == 0)
        throw std::runtime_error("no bits to estimate a rate on");
    estimate.rate = sum / estimate.bits;
    return estimate;
}

std::vector<DqWave> waves_of(const Params &params, const Line &line)
{
    check_line(line);
    std::vector<DqWave> waves;
    for (int dq = 0; dq < line.dq_count; ++dq)
        waves.emplace_back(params, line, dq);
    return waves;
}

}  // namespace

RateEstimate estimate_rate(const Params &params, const Line &line, const Controls &controls, Phase phase)
{
    return rate_of(params, line, waves_of(params, line), controls, phase);
}

// ----------------------------------------------------------------------------
// Timing margin
// ----------------------------------------------------------------------------

PhaseRun passing_run(const std::vector<double> &rates, const std::vector<double> &delay_ps, int trained)
{
    if (rates.size() != std::size_t(kDelayCodes) || delay_ps.size() != std::size_t(kDelayCodes))
        throw std::runtime_error("a passing run needs 128 rates and 128 delays");
    check_code(trained, "trained code");
    PhaseRun run;
    run.trained_code = trained;
    run.rates = rates;
    auto passes = [&](int code) { return rates[std::size_t(code)] <= kTargetRate; };

    if (!passes(trained)) {
        run.why = "trained code " + std::to_string(trained) + " fails";
        return run;
    }
    run.low = trained;
    run.high = trained;
    while (run.low > 0 && passes(run.low - 1))
        --run.low;
    while (run.high < kDelayCodes - 1 && passes(run.high + 1))
        ++run.high;
    if (run.high == kDelayCodes - 1) {
        run.why = "run reaches code 127";
        return run;
    }
    run.valid = true;
    run.width_ps = delay_ps[std::size_t(run.high)] - delay_ps[std::size_t(run.low)];
    run.width_ui = run.width_ps / kUiPs;
    return run;
}

namespace {

PhaseRun sweep(const Params &params, const Line &line, const std::vector<DqWave> &waves, const Controls &trained,
               Phase phase)
{
    Controls controls = trained;
    int &code = phase == Phase::Even ? controls.even_code : controls.odd_code;
    int trained_code = code;
    std::vector<double> rates;
    for (code = 0; code < kDelayCodes; ++code)
        rates.push_back(rate_of(params, line, waves, controls, phase).rate);
    PhaseRun run = passing_run(rates, phase == Phase::Even ? params.delay_even_ps : params.delay_odd_ps,
                               trained_code);
    run.phase = phase;
    run.late_phase = trained.late_phase;
    return run;
}

}  // namespace

PhaseRun sweep_phase(const Params &params, const Line &line, const Controls &trained, Phase phase)
{
    return sweep(params, line, waves_of(params, line), trained, phase);
}

int margin_low_code(const std::vector<PhaseRun> &runs)
{
    if (runs.empty())
        throw std::runtime_error("margin low code: no runs");
    int lowest = kDelayCodes;
    for (const auto &run : runs) {
        if (run.low < 0)
            return -1;
        lowest = std::min(lowest, run.low);
    }
    return lowest;
}

MarginResult timing_margin(const Params &params, const Line &line, int even_code, int odd_code)
{
    check_code(even_code, "even code");
    check_code(odd_code, "odd code");
    std::vector<DqWave> waves = waves_of(params, line);
    MarginResult result;
    double worst = kNever;
    for (Phase late : {Phase::Even, Phase::Odd})
        for (Phase phase : {Phase::Even, Phase::Odd}) {
            Controls controls;
            controls.even_code = even_code;
            controls.odd_code = odd_code;
            controls.apply_dcd = true;
            controls.late_phase = late;
            PhaseRun run = sweep(params, line, waves, controls, phase);
            double width = run.valid ? run.width_ui : 0.0;
            if (width < worst) {
                worst = width;
                result.worst = int(result.runs.size());
            }
            result.runs.push_back(run);
        }
    result.margin_ui = worst;
    result.low_code = margin_low_code(result.runs);
    return result;
}

// ----------------------------------------------------------------------------
// Gate band
// ----------------------------------------------------------------------------

BandResult gate_band(const Params &params, const Line &line)
{
    check_line(line);
    if (line.bursts.empty())
        throw std::runtime_error("gate band: the traffic holds no bursts");
    if (params.strobe_gated_ps.size() != std::size_t(kStrobeEdges))
        throw std::runtime_error("gate band: strobe_gated_ps needs 16 values");

    // Settled preamble of each burst, relative to its beat 0
    BandResult band;
    double from = -kNever, to = kNever, enable_to = kNever;
    for (std::size_t b = 0; b < line.bursts.size(); ++b) {
        const LineBurst &burst = line.bursts[b];
        if (burst.seamless || burst.strobe_released || burst.strobe_edges != kStrobeEdges)
            throw std::runtime_error("gate band: burst " + std::to_string(b) +
                                     " is not a gapped burst with a full strobe");
        double low = -kPreambleUi * kUiPs + params.preamble_low_ps;
        double first_rise = gated_delay_ps(params, burst, 0) - params.gate_pass_ps;
        from = std::max(from, low);
        to = std::min(to, first_rise);
        enable_to = std::min(enable_to, first_rise - params.gate_setup_ps);

        // Close by count, gate_close_ps after edge 15 (the eighth rise of gstrobe_b)
        double close = gated_edge_ps(params, line, b, kStrobeEdges - 1) + params.gate_close_ps;
        band.close_margin_ps = std::min(band.close_margin_ps, release_ps(line, b) - close);
    }
    double retime = params.gate_open_ps - params.gate_check_ps;
    double enable_lead = params.gate_open_ps - params.gate_enable_ps;

    // Any open time inside the preamble counts all eight rises, so the close
    // does not depend on it. A close after the release drops every open time.
    bool closes = band.close_margin_ps >= 0.0;

    // Open times on a 5 ps grid tied to clk4g
    double beat0 = line.bursts.front().beat0_ps;
    double origin = line.clk_phase_ps + kBandStepPs * std::ceil((beat0 - kBandSpanPs - line.clk_phase_ps) / kBandStepPs);
    int best = 0, run = 0;
    double run_start = 0.0;
    for (double open = origin; open <= beat0 + kBandSpanPs + 1e-9; open += kBandStepPs) {
        ++band.points;
        double x = open - beat0;
        double check = x - retime;
        double enable = x - enable_lead;
        bool inside = closes && x >= from && x <= to && check >= from && check <= to && enable <= enable_to;
        if (!inside) {
            run = 0;
            continue;
        }
        if (run == 0)
            run_start = x;
        ++run;
        if (run > best) {
            best = run;
            band.low_ps = run_start;
            band.high_ps = x;
        }
    }
    band.band_ps = best > 0 ? band.high_ps - band.low_ps : 0.0;
    return band;
}

// ----------------------------------------------------------------------------
// Eye and sampling margins
// ----------------------------------------------------------------------------

std::vector<double> line_crossings(const Params &params, const Line &line, int dq, double from_ps, double to_ps)
{
    DqWave wave(params, line, dq);
    std::vector<double> time, values;
    for (double t = from_ps; t <= to_ps + 1e-9; t += params.dt_ps) {
        time.push_back(t);
        values.push_back(wave.voltage(t));
    }
    return crossings(time, values, 0.0, Edge::Either);
}

EyeResult eye_and_margins(const Params &params, const Line &line, int even_code, int odd_code)
{
    check_line(line);
    if (line.bursts.empty())
        throw std::runtime_error("eye: the line holds no bursts");
    const double ui = kUiPs;
    EyeResult eye;
    eye.channel_ps = params.strobe_pad_ps.at(0);

    double from = line.bursts.front().beat0_ps - kPreambleUi * ui;
    double to = release_ps(line, line.bursts.size() - 1) + kBandSpanPs;
    std::vector<double> zero = line_crossings(params, line, 0, from, to);

    // Crossings folded on the sent bit grid, bursts only
    std::vector<double> offsets;
    bool closed = false;
    for (const auto &burst : line.bursts) {
        const auto &bits = burst.bits[0];
        for (int k = 1; k < kBurstBeats; ++k) {
            if (bits[std::size_t(k - 1)] == bits[std::size_t(k)])
                continue;
            double grid = burst.beat0_ps + k * ui + eye.channel_ps;
            auto it = std::lower_bound(zero.begin(), zero.end(), grid - ui / 2);
            bool seen = false;
            for (; it != zero.end() && *it < grid + ui / 2; ++it) {
                offsets.push_back(*it - grid);
                seen = true;
            }
            closed = closed || !seen;
        }
    }
    eye.crossings = int(offsets.size());
    if (eye.crossings < 4)
        throw std::runtime_error("eye: only " + std::to_string(offsets.size()) +
                                 " zero crossings in the bursts, at least 4 are needed");
    double early = *std::min_element(offsets.begin(), offsets.end());
    double late = *std::max_element(offsets.begin(), offsets.end());
    eye.eye_width_ui = closed ? 0.0 : (ui - (late - early)) / ui;

    // Sampler clock crossings against the nearest crossings either side
    Controls controls;
    controls.even_code = even_code;
    controls.odd_code = odd_code;
    double left = kNever, right = kNever;
    for (std::size_t b = 0; b < line.bursts.size(); ++b)
        for (int n = 0; n < line.bursts[b].strobe_edges; ++n) {
            double clock = sampler_clock_ps(params, line, controls, b, n);
            auto after = std::upper_bound(zero.begin(), zero.end(), clock);
            if (after != zero.begin())
                left = std::min(left, clock - *(after - 1));
            if (after != zero.end())
                right = std::min(right, *after - clock);
        }
    if (!std::isfinite(left) || !std::isfinite(right))
        throw std::runtime_error("eye: no zero crossing on one side of the sampler clocks");
    eye.sampling_left_ps = left;
    eye.sampling_right_ps = right;
    return eye;
}

}  // namespace kg
