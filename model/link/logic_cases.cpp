// ----------------------------------------------------------------------------
// logic_cases.cpp   Training read-back and the logic bench cases
// ----------------------------------------------------------------------------
#include "logic_cases.hpp"

#include "prbs.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <memory>
#include <set>
#include <sstream>
#include <stdexcept>

namespace kg::link {

namespace {

constexpr double kSigmaDqRxMv   = 9.5;    // dq_rx offset at the pad, one sigma
constexpr double kSigmaSamplerMv = 18.0;  // sampler offset at its input, one sigma
constexpr double kResidualMv    = 12.0;   // sampler residual offset after trim
constexpr int    kQuietSeeds    = 8;
constexpr double kInsertionPs   = 55.0;   // extra strobe insertion of the clipped-eye case
constexpr int    kWideRunCodes  = 12;
constexpr int    kIdleCycles    = 8;
constexpr long   kWckSlack      = 4;       // TRAIN_WCK against train_busy's own length
constexpr int    kHostDataWait  = 40;
constexpr long   kSelftestPollLimit = 40000;
constexpr int    kScanRows      = 11;      // SCAN_CTRL rows, Vref code 10 x row
constexpr int    kScanNominalRow = 5;

std::string hex(std::uint32_t value)
{
    char text[16];
    std::snprintf(text, sizeof text, "0x%x", value);
    return text;
}

std::string join(const std::vector<std::string> &parts, const std::string &separator)
{
    std::string out;
    for (std::size_t i = 0; i < parts.size(); ++i)
        out += (i ? separator : "") + parts[i];
    return out;
}

}  // namespace

// ----------------------------------------------------------------------------
// Trained codes
// ----------------------------------------------------------------------------

Trained read_back(Harness &harness)
{
    Trained trained;
    trained.status = harness.status();
    std::uint32_t latency = harness.apb_read(kLatency).data;
    trained.rl = int(latency & 63u);
    trained.gate_offset = int((latency >> 8) & 63u);
    std::uint32_t delay = harness.apb_read(kDelay).data;
    trained.even_code = int(delay & 127u);
    trained.odd_code = int((delay >> 8) & 127u);
    trained.vref_code = int(harness.apb_read(kVref).data & 127u);
    for (int dq = 0; dq < kDqCount; ++dq) {
        std::uint32_t trim = harness.apb_read(std::uint8_t(kTrimBase + 4 * dq)).data;
        trained.trim_even[std::size_t(dq)] = int(trim & 63u);
        trained.trim_odd[std::size_t(dq)] = int((trim >> 8) & 63u);
    }
    trained.train_wck = harness.apb_read(kTrainWck).data;
    trained.centre = harness.apb_read(kCentre).data;
    trained.gate_scan = harness.apb_read(kGateScan).data;
    return trained;
}

// ----------------------------------------------------------------------------
// Model expectations
// ----------------------------------------------------------------------------

namespace {

Params with_insertion(Params params, double extra_ps)
{
    for (auto &delay : params.delay_even_ps)
        delay += extra_ps;
    for (auto &delay : params.delay_odd_ps)
        delay += extra_ps;
    return params;
}

// Trim code that leaves the smallest offset at a calibrating sampler, taken
// from the sampler's own input with dq_cal high, so dq_rx's offset passes
// through the model's front-end curve as it does in training
int expected_trim(const Params &params, const DqOffsets &offsets, Phase phase)
{
    int best = -1;
    double best_size = 1e30;
    for (int code = 0; code < kTrimCodes; ++code) {
        double size = std::fabs(trimmed_offset_mv(params, offsets, phase, code));
        if (size < best_size) {
            best_size = size;
            best = code;
        }
    }
    return best;
}

// Lowest run of codes whose estimated rate meets the target, on gapped traffic
struct LowestRun {
    int low = -1;
    int high = -1;
};

LowestRun lowest_run(const Params &params, Phase phase, int other_code)
{
    Line line = gapped_traffic(8, 1);
    Controls controls;
    controls.even_code = other_code;
    controls.odd_code = other_code;
    PhaseRun sweep = sweep_phase(params, line, controls, phase);
    LowestRun run;
    for (int code = 0; code < int(sweep.rates.size()); ++code) {
        bool good = sweep.rates[std::size_t(code)] <= kTargetRate;
        if (good && run.low < 0)
            run.low = code;
        if (run.low >= 0) {
            if (!good)
                break;
            run.high = code;
        }
    }
    return run;
}

// Gate offsets of one gapped burst at the trained codes. Strict offsets open
// on the preamble and pass exactly its 16 edges. Data offsets give both words
// right, which also holds when the gate opens just after edge 0 and its runt
// rise samples beat 0.
struct GateOffsets {
    std::vector<int> strict;
    std::vector<int> data;
};

GateOffsets model_gate_offsets(const Params &params, double dram_latency_ps, const Trained &trained,
                               std::uint64_t seed)
{
    GateOffsets offsets;
    double command = clk_rise_ps(8);
    Line line;
    line.dq_count = 1;
    LineBurst burst;
    burst.beat0_ps = command + dram_latency_ps;
    burst.bits = {kg::prbs7(1).bits(kBurstBeats)};
    line.bursts.push_back(burst);
    add_aggressors(line, burst.beat0_ps + 4000.0);
    std::uint8_t want[2] = {word_of_beats(burst.bits[0], 0), word_of_beats(burst.bits[0], 8)};

    Controls controls;
    controls.even_code = trained.even_code;
    controls.odd_code = trained.odd_code;
    Noise noise(seed);
    for (int offset = 0; offset < 64; ++offset) {
        double slot = slot_edge_ps(launch_ps(command, trained.rl, offset), offset % kSlotsPerClk);
        GateOutcome gate = gate_slot(params, line, slot);
        if (gate.opened && gate.how == GateClose::Count && gate.edges_passed == kBurstBeats &&
            gate.first_edge == 0 && gate.spurious_passed == 0)
            offsets.strict.push_back(offset);
        auto words = gate_words(params, line, controls, gate, noise);
        if (gate.opened && words.size() == 1 && words[0].size() == 2 && words[0][0].value == want[0] &&
            words[0][1].value == want[1])
            offsets.data.push_back(offset);
    }
    return offsets;
}

bool holds(const std::vector<int> &values, int value)
{
    return std::find(values.begin(), values.end(), value) != values.end();
}

// strict lies inside low..high, and low..high inside data
bool band_between(const GateOffsets &model, int low, int high)
{
    bool inner = !model.strict.empty() && low <= model.strict.front() && model.strict.back() <= high;
    bool outer = low <= high;
    for (int offset = low; offset <= high && outer; ++offset)
        outer = holds(model.data, offset);
    return inner && outer;
}

std::string range_text(const std::vector<int> &values)
{
    if (values.empty())
        return "none";
    return std::to_string(values.front()) + ".." + std::to_string(values.back()) +
           (int(values.size()) == values.back() - values.front() + 1 ? "" : " (gaps)");
}

// ----------------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------------

struct Run {
    std::unique_ptr<Harness> harness;
    Trained trained;
    std::size_t launches_trained = 0;   // gate launches up to the end of training
    std::string error;
};

Run train_run(const Params &params, const HarnessOptions &options)
{
    Run run;
    try {
        run.harness = std::make_unique<Harness>(params, options);
        run.harness->reset();
        run.harness->train(kTrainPollLimit);
        run.trained = read_back(*run.harness);
        run.launches_trained = run.harness->launches().size();
    } catch (const std::exception &error) {
        run.error = error.what();
    }
    return run;
}

bool centre_passed(const Status &status)
{
    return (status.done && !status.fail) || (status.fail && status.failed_stage > kStageCentre);
}

std::string protocol_text(const Harness &harness)
{
    auto errors = harness.protocol_errors();
    if (errors.empty())
        return "";
    std::string text = std::to_string(errors.size()) + " loop faults, first: " + errors.front();
    return text;
}

CaseResult finish(const std::string &name, bool pass, const std::string &detail, const Run *run = nullptr)
{
    CaseResult result{name, pass, detail, {}};
    if (run && !run->error.empty()) {
        result.pass = false;
        result.detail = "run failed: " + run->error;
    } else if (run && run->harness) {
        std::string faults = protocol_text(*run->harness);
        if (!faults.empty()) {
            result.pass = false;
            result.detail += "; " + faults;
        }
    }
    return result;
}

// ----------------------------------------------------------------------------
// Cases
// ----------------------------------------------------------------------------

CaseResult nominal_case(const BenchInputs &inputs, Run &run)
{
    if (!run.error.empty())
        return finish("nominal_training", false, "", &run);
    const Trained &t = run.trained;
    MarginResult margin = timing_margin(inputs.params, gapped_traffic(8, 1), t.even_code, t.odd_code);

    std::vector<std::string> outside;
    for (const auto &phase_run : margin.runs) {
        int code = phase_run.phase == Phase::Even ? t.even_code : t.odd_code;
        bool inside = phase_run.low >= 0 && phase_run.low <= code && code <= phase_run.high &&
                      phase_run.rates.size() == std::size_t(kDelayCodes) &&
                      phase_run.rates[std::size_t(code)] <= kTargetRate;
        if (!inside)
            outside.push_back(std::string(phase_run.phase == Phase::Even ? "even" : "odd") + " code " +
                              std::to_string(code) + " outside run " + std::to_string(phase_run.low) + ".." +
                              std::to_string(phase_run.high));
    }

    long busy = run.harness->busy_cycles();
    bool counted = std::labs(long(t.train_wck) - busy) <= kWckSlack;
    bool pass = t.status.done && !t.status.fail && outside.empty() && t.train_wck < 2000 && t.train_wck > 0 && counted;
    std::ostringstream detail;
    detail << status_text(t.status) << ", TRAIN_WCK " << t.train_wck << " (train_busy high " << busy
           << " clk cycles), codes " << t.even_code << "/"
           << t.odd_code << ", gate_offset " << t.gate_offset << ", model margin estimate " << margin.margin_ui
           << " UI at 1e-12 (1 ps rms jitter, 2 mV rms noise at the pad)";
    if (!outside.empty())
        detail << ", " << join(outside, ", ");
    return finish("nominal_training", pass, detail.str(), &run);
}

CaseResult trim_out_of_range_case(const BenchInputs &inputs)
{
    double largest = 0.0;
    for (double trim : inputs.params.trim_mv)
        largest = std::max(largest, std::fabs(trim));
    HarnessOptions options;
    options.seed = inputs.seed + 2;
    options.offsets.resize(kDqCount);
    options.offsets[3].sampler_even_mv = 1.5 * largest;
    Run run = train_run(inputs.params, options);
    if (!run.error.empty())
        return finish("trim_out_of_range", false, "", &run);

    const Status &s = run.trained.status;
    const HarnessCounts &counts = run.harness->counts();
    bool later_ran = counts.launches > 0 || counts.reads_pattern[1] > 0;
    bool pass = s.fail && !s.done && s.failed_stage == kStageOffset &&
                (s.result_class == 1 || s.result_class == 2) && !later_ran;
    std::ostringstream detail;
    detail << "DQ3 even sampler offset " << 1.5 * largest << " mV against a trim reach of " << largest
           << " mV: " << status_text(s) << ", " << counts.launches << " gate launches and "
           << counts.reads_pattern[1] << " aligned reads after it";
    return finish("trim_out_of_range", pass, detail.str(), &run);
}

CaseResult dq_rx_offset_case(const BenchInputs &inputs, const Run &zero)
{
    if (!zero.error.empty())
        return finish("dq_rx_offset_3sigma", false, "", &zero);
    HarnessOptions options;
    options.seed = inputs.seed + 3;
    options.offsets.resize(kDqCount);
    options.offsets[2].dq_rx_pad_mv = 3.0 * kSigmaDqRxMv;
    Run run = train_run(inputs.params, options);
    if (!run.error.empty())
        return finish("dq_rx_offset_3sigma", false, "", &run);

    bool pass = run.trained.status.done && zero.trained.status.done;
    std::ostringstream detail;
    detail << "DQ2 dq_rx offset " << 3.0 * kSigmaDqRxMv << " mV at the pad:";
    for (Phase phase : {Phase::Even, Phase::Odd}) {
        bool even = phase == Phase::Even;
        int logic = even ? run.trained.trim_even[2] - zero.trained.trim_even[2]
                         : run.trained.trim_odd[2] - zero.trained.trim_odd[2];
        int model = expected_trim(inputs.params, options.offsets[2], phase) -
                    expected_trim(inputs.params, DqOffsets{}, phase);
        pass = pass && model != 0 && std::abs(logic - model) <= 1;
        detail << (even ? " " : ", ") << (even ? "even" : "odd") << " trim moved " << logic << " steps (model "
               << model << ")";
    }
    detail << ", " << status_text(run.trained.status);
    return finish("dq_rx_offset_3sigma", pass, detail.str(), &run);
}

// The offset stage over seeded random offsets with decisions quieter than
// the model's 2 mV. Near-silent decisions give counts of 0 or 64 alone, and
// every trim must still end within the residual limit at its sampler input.
CaseResult quiet_offset_case(const BenchInputs &inputs)
{
    const std::string name = "offset_quiet_decisions";
    std::ostringstream detail;
    long beyond = 0;
    for (double noise : {0.0, 0.5}) {
        long misses = 0;
        double worst = 0.0;
        int done = 0;
        for (int seed = 1; seed <= kQuietSeeds; ++seed) {
            HarnessOptions options;
            options.seed = inputs.seed + 40 + std::uint64_t(seed);
            options.noise_pad_mv = noise;
            Noise draw(1000 + std::uint64_t(seed));
            for (int dq = 0; dq < kDqCount; ++dq) {
                DqOffsets offsets;
                offsets.dq_rx_pad_mv = draw.gaussian(kSigmaDqRxMv);
                offsets.sampler_even_mv = draw.gaussian(kSigmaSamplerMv);
                offsets.sampler_odd_mv = draw.gaussian(kSigmaSamplerMv);
                options.offsets.push_back(offsets);
            }
            Run run = train_run(inputs.params, options);
            const Status &status = run.trained.status;
            if (!run.error.empty() || (status.fail && status.failed_stage == kStageOffset)) {
                misses += 2 * kDqCount;
                continue;
            }
            done += status.done && !status.fail;
            for (int dq = 0; dq < kDqCount; ++dq)
                for (Phase phase : {Phase::Even, Phase::Odd}) {
                    int code = phase == Phase::Even ? run.trained.trim_even[std::size_t(dq)]
                                                    : run.trained.trim_odd[std::size_t(dq)];
                    double left = std::fabs(trimmed_offset_mv(inputs.params, options.offsets[std::size_t(dq)],
                                                              phase, code));
                    worst = std::max(worst, left);
                    misses += left > kResidualMv;
                }
        }
        detail << (noise > 0.0 ? "; " : "") << noise << " mV rms at the pad: " << misses << " of "
               << 2 * kDqCount * kQuietSeeds << " samplers beyond " << kResidualMv << " mV, worst " << worst
               << " mV at the sampler input, " << done << " of " << kQuietSeeds << " trainings done";
        beyond += misses;
    }
    CaseResult result = finish(name, beyond == 0, detail.str());
    result.figures.push_back({"offset_residual_misses", beyond});
    return result;
}

CaseResult missing_strobe_case(const BenchInputs &inputs)
{
    HarnessOptions options;
    options.seed = inputs.seed + 4;
    options.gated_strobe_missing = true;
    Run run = train_run(inputs.params, options);
    if (!run.error.empty())
        return finish("strobe_never_arrives", false, "", &run);
    const Status &s = run.trained.status;
    bool pass = s.fail && !s.done && s.failed_stage == kStageGate && (s.result_class == 6 || s.result_class == 8);
    std::ostringstream detail;
    detail << "no strobe on gated reads: " << status_text(s) << ", " << run.harness->counts().gates_opened
           << " of " << run.harness->counts().launches << " slots opened";
    return finish("strobe_never_arrives", pass, detail.str(), &run);
}

CaseResult short_burst_case(const BenchInputs &inputs)
{
    HarnessOptions options;
    options.seed = inputs.seed + 5;
    options.gated_strobe_edges = 14;
    Run run = train_run(inputs.params, options);
    if (!run.error.empty())
        return finish("short_burst_14_edges", false, "", &run);
    const Status &s = run.trained.status;
    bool pass = s.short_burst_seen && !s.done &&
                ((s.fail && s.failed_stage == kStageGate) || s.result_class == 7);
    std::ostringstream detail;
    detail << "14 strobe edges on gated reads: " << status_text(s) << ", short_burst_seen "
           << s.short_burst_seen << ", " << run.harness->counts().short_bursts << " short_burst flags raised";
    return finish("short_burst_14_edges", pass, detail.str(), &run);
}

// Whole words with short_burst raised at every close: the gate stage must
// fail on the flag alone
CaseResult short_burst_trial_case(const BenchInputs &inputs)
{
    HarnessOptions options;
    options.seed = inputs.seed + 13;
    options.short_burst_every_close = true;
    Run run = train_run(inputs.params, options);
    if (!run.error.empty())
        return finish("gate_trial_short_burst", false, "", &run);
    const Status &s = run.trained.status;
    int whole = 0, trials = 0;
    for (const auto &row : run.harness->trials())
        if (row.stage == "gate") {
            ++trials;
            whole += row.pass;
        }
    bool pass = !s.done && s.fail && s.failed_stage == kStageGate && s.result_class == 7 && whole >= 2;
    std::ostringstream detail;
    detail << "short_burst at every close, words untouched: " << status_text(s) << ", " << whole << " of " << trials
           << " gate trials had every word right";
    return finish("gate_trial_short_burst", pass, detail.str(), &run);
}

CaseResult early_read_case(const BenchInputs &inputs)
{
    Run run;
    bool refused = false, flagged = false, cleared = false;
    std::size_t reads = 0;
    try {
        HarnessOptions options;
        options.seed = inputs.seed + 6;
        run.harness = std::make_unique<Harness>(inputs.params, options);
        run.harness->reset();
        refused = run.harness->host_read();
        run.harness->run(kIdleCycles);
        flagged = run.harness->status().read_refused;
        reads = run.harness->dram().bursts().size();
        run.harness->apb_write(kStatus, 1u << 12);
        cleared = !run.harness->status().read_refused;
    } catch (const std::exception &error) {
        run.error = error.what();
    }
    bool pass = refused && flagged && cleared && reads == 0;
    std::ostringstream detail;
    detail << "host read after reset: refused " << refused << ", read_refused " << flagged << ", cleared by W1C "
           << cleared << ", DRAM reads " << reads;
    return finish("read_before_gate_trained", pass, detail.str(), &run);
}

CaseResult overlap_case(Run &run)
{
    if (!run.error.empty() || !run.trained.status.done)
        return finish("overlapping_reads", false, "needs the nominal training, " + status_text(run.trained.status),
                      &run);
    Harness &h = *run.harness;
    bool first = true, second = true, third = true, flagged = false;
    std::size_t reads_before = 0, reads_after = 0;
    std::vector<std::string> wrong;
    try {
        h.apb_write(kStatus, 7u << 12);
        h.run(kIdleCycles);
        reads_before = h.dram().bursts().size();
        std::vector<std::size_t> host_before(kDqCount);
        for (int dq = 0; dq < kDqCount; ++dq)
            host_before[std::size_t(dq)] = h.host_words()[std::size_t(dq)].size();

        // Reads at cycles c, c + 2 and c + 3
        first = h.host_read(1);
        second = h.host_read(0);
        third = h.host_read(kHostDataWait);
        flagged = h.status().read_overlap;
        reads_after = h.dram().bursts().size();

        // Words handed to the host against the two accepted bursts
        const auto &bursts = h.dram().bursts();
        for (int dq = 0; dq < kDqCount && bursts.size() >= 2; ++dq) {
            const auto &got = h.host_words()[std::size_t(dq)];
            std::vector<int> want;
            for (std::size_t b = bursts.size() - 2; b < bursts.size(); ++b)
                for (int half = 0; half < 2; ++half)
                    want.push_back(bursts[b].word(dq, half));
            std::vector<int> tail(got.begin() + long(std::min(host_before[std::size_t(dq)], got.size())), got.end());
            if (tail != want)
                wrong.push_back("DQ" + std::to_string(dq) + " got " + std::to_string(tail.size()) + " words");
        }
    } catch (const std::exception &error) {
        return finish("overlapping_reads", false, std::string("run failed: ") + error.what());
    }
    bool pass = !first && second && !third && flagged && reads_after - reads_before == 2 && wrong.empty();
    std::ostringstream detail;
    detail << "reads 2 then 1 clk after an accepted read: refused " << first << "/" << second << "/" << third
           << ", read_overlap " << flagged << ", DRAM reads " << reads_after - reads_before;
    detail << (wrong.empty() ? ", host words match the DRAM" : ", host words wrong: " + join(wrong, ", "));
    return finish("overlapping_reads", pass, detail.str(), &run);
}

CaseResult strobe_phase_case(const BenchInputs &inputs)
{
    bool pass = true;
    std::ostringstream detail;
    for (double shift : {0.0, 31.0, 62.0, 94.0}) {
        HarnessOptions options;
        options.seed = inputs.seed + 8;
        options.dram_latency_ps = kDramLatencyPs + shift;
        Run run = train_run(inputs.params, options);
        if (!run.error.empty())
            return finish("gate_strobe_phases", false, "", &run);
        const Trained &t = run.trained;
        int low = int(t.gate_scan & 63u), high = int((t.gate_scan >> 8) & 63u);
        GateOffsets model = model_gate_offsets(inputs.params, options.dram_latency_ps, t, options.seed);
        bool in_model = holds(model.data, t.gate_offset) && band_between(model, low, high);

        // Every offset tried more than once must agree, up and down
        std::map<int, std::set<bool>> verdicts;
        for (const auto &row : run.harness->trials())
            if (row.stage == "gate")
                verdicts[row.value].insert(row.pass);
        int split = 0;
        for (const auto &[offset, seen] : verdicts)
            split += seen.size() > 1;

        std::string faults = protocol_text(*run.harness);
        bool good = t.status.done && high - low >= 1 && in_model && split == 0 && faults.empty();
        pass = pass && good;
        detail << (shift > 0 ? "; " : "") << "+" << shift << " ps: " << (t.status.done ? "done" : status_text(t.status))
               << ", scan " << low << ".." << high << ", trained " << t.gate_offset << ", model strict "
               << range_text(model.strict) << " data " << range_text(model.data);
        if (split)
            detail << ", " << split << " offsets judged both ways";
        if (!faults.empty())
            detail << ", " << faults;
    }
    return finish("gate_strobe_phases", pass, detail.str());
}

// Smallest extra insertion at which code 0 passes on both phases, plus 10 ps
double code0_shift(const Params &params, std::string &why)
{
    for (double shift = 0.0; shift <= 250.0; shift += 5.0) {
        Params late = with_insertion(params, shift);
        LowestRun even = lowest_run(late, Phase::Even, 0);
        LowestRun odd = lowest_run(late, Phase::Odd, 0);
        if (even.low == 0 && odd.low == 0) {
            double chosen = shift + 10.0;
            Params check = with_insertion(params, chosen);
            LowestRun even_at = lowest_run(check, Phase::Even, 0);
            LowestRun odd_at = lowest_run(check, Phase::Odd, 0);
            if (even_at.low == 0 && odd_at.low == 0 && even_at.high + 1 >= kWideRunCodes &&
                odd_at.high + 1 >= kWideRunCodes)
                return chosen;
            why = "at " + std::to_string(chosen) + " ps the runs from code 0 are narrower than " +
                  std::to_string(kWideRunCodes) + " codes";
            return -1.0;
        }
    }
    why = "code 0 never passes within 250 ps of extra insertion";
    return -1.0;
}

CaseResult code0_case(const BenchInputs &inputs)
{
    std::string why;
    double shift = code0_shift(inputs.params, why);
    if (shift < 0)
        return finish("centre_from_code0", false, "no insertion found: " + why);
    HarnessOptions options;
    options.seed = inputs.seed + 9;
    Run run = train_run(with_insertion(inputs.params, shift), options);
    if (!run.error.empty())
        return finish("centre_from_code0", false, "", &run);
    const Trained &t = run.trained;
    int even_low = int(t.centre & 127u), odd_low = int((t.centre >> 16) & 127u);
    bool pass = centre_passed(t.status) && t.status.centre_from_code0 && (even_low == 0 || odd_low == 0);
    std::ostringstream detail;
    detail << "strobe path " << shift << " ps later (" << shift / kSlotPs << " UI): " << status_text(t.status)
           << ", centre_from_code0 " << t.status.centre_from_code0 << ", CENTRE " << hex(t.centre) << ", codes "
           << t.even_code << "/" << t.odd_code;
    return finish("centre_from_code0", pass, detail.str(), &run);
}

CaseResult apb_case(const BenchInputs &inputs)
{
    std::vector<std::string> faults;
    Run run;
    try {
        HarnessOptions options;
        options.seed = inputs.seed + 10;
        run.harness = std::make_unique<Harness>(inputs.params, options);
        Harness &h = *run.harness;
        h.reset();

        std::vector<std::uint8_t> kept{kCtrl, kStatus, kLatency, kDelay, kVref, kScanCtrl};
        for (int dq = 0; dq < kDqCount; ++dq)
            kept.push_back(std::uint8_t(kTrimBase + 4 * dq));
        auto snapshot = [&] {
            std::vector<std::uint32_t> values;
            for (auto address : kept)
                values.push_back(h.apb_read(address).data);
            return values;
        };

        struct Bad {
            const char *what;
            bool write;
            std::uint8_t address;
            std::uint32_t data;
        };
        const Bad bad[] = {
            {"write to unmapped 0x30", true, 0x30, 0x1},
            {"read of unmapped 0x2c", false, 0x2c, 0x0},
            {"write past the trims at 0x60", true, 0x60, 0x2020},
            {"train and self-test started together", true, kCtrl, 0x3},
            {"rl 1", true, kLatency, 0x0801},
            {"Vref code 101", true, kVref, 101},
        };
        for (const Bad &item : bad) {
            auto before = snapshot();
            ApbResult result = item.write ? h.apb_write(item.address, item.data) : h.apb_read(item.address);
            h.run(4);
            auto after = snapshot();
            Status status = decode_status(after[1]);
            if (!result.error)
                faults.push_back(std::string(item.what) + " gave no PSLVERR");
            if (before != after || status.busy || status.selftest_busy)
                faults.push_back(std::string(item.what) + " changed a register");
        }

        // A legal write in the same places must take, so the checks above can fail
        ApbResult good = h.apb_write(kLatency, 0x0805);
        std::uint32_t latency = h.apb_read(kLatency).data;
        if (good.error || (latency & 0x3f3f) != 0x0805)
            faults.push_back("legal LATENCY write read back " + hex(latency));
        ApbResult vref = h.apb_write(kVref, 100);
        if (vref.error || (h.apb_read(kVref).data & 127u) != 100)
            faults.push_back("legal Vref code 100 did not take");
    } catch (const std::exception &error) {
        run.error = error.what();
    }
    std::string detail = faults.empty() ? "six bad accesses answered PSLVERR and changed nothing, legal writes took"
                                        : join(faults, "; ");
    return finish("apb_errors", faults.empty(), detail, &run);
}

// Class 4 only means something when the centre stage passes without the extra insertion
CaseResult insertion_case(const BenchInputs &inputs, const Run &nominal)
{
    if (!nominal.error.empty() || !centre_passed(nominal.trained.status))
        return finish("insertion_plus_55ps", false,
                      "needs a nominal centre stage that passes, " + status_text(nominal.trained.status));
    HarnessOptions options;
    options.seed = inputs.seed + 11;
    Run run = train_run(with_insertion(inputs.params, kInsertionPs), options);
    if (!run.error.empty())
        return finish("insertion_plus_55ps", false, "", &run);
    const Status &s = run.trained.status;
    bool clipped = s.fail && s.failed_stage == kStageCentre && s.result_class == 4;
    bool from_zero = s.centre_from_code0;
    std::ostringstream detail;
    detail << "strobe path 55 ps later: " << status_text(s) << ", centre_from_code0 " << from_zero;
    detail << (clipped ? ", the logic's rule gave clipped eye"
                       : from_zero ? ", the logic's rule recorded the run from code 0" : ", neither outcome");
    return finish("insertion_plus_55ps", clipped || from_zero, detail.str(), &run);
}

CaseResult slow_table_case(const BenchInputs &inputs)
{
    HarnessOptions options;
    options.seed = inputs.seed + 12;
    Run run = train_run(inputs.slow, options);
    if (!run.error.empty())
        return finish("slow_delay_table", false, "", &run);
    const Trained &t = run.trained;
    LowestRun even = lowest_run(inputs.slow, Phase::Even, t.odd_code);
    LowestRun odd = lowest_run(inputs.slow, Phase::Odd, t.even_code);
    bool even_in = even.low >= 0 && even.low <= t.even_code && t.even_code <= even.high;
    bool odd_in = odd.low >= 0 && odd.low <= t.odd_code && t.odd_code <= odd.high;
    std::ostringstream detail;
    detail << inputs.slow_source << ": " << status_text(t.status) << ", codes " << t.even_code << "/" << t.odd_code
           << ", lowest model runs even " << even.low << ".." << even.high << ", odd " << odd.low << ".." << odd.high;
    return finish("slow_delay_table", centre_passed(t.status) && even_in && odd_in, detail.str(), &run);
}

CaseResult launch_case(Run &run)
{
    if (!run.error.empty() || !run.trained.status.done)
        return finish("gate_launch_timing", false, "needs the nominal training", &run);
    const Harness &h = *run.harness;
    int rl = run.trained.rl, offset = run.trained.gate_offset;
    double want = kClkPeriodPs * double(rl + offset / kSlotsPerClk);
    int checked = 0, wrong = 0;
    for (std::size_t i = run.launches_trained; i < h.launches().size(); ++i) {
        const LaunchRecord &launch = h.launches()[i];
        ++checked;
        if (launch.command_ps < 0.0) {
            ++wrong;
            continue;
        }
        if (std::fabs(launch.launch_ps - launch.command_ps - want) > 1e-6 || launch.ph != offset % kSlotsPerClk ||
            !launch.opened)
            ++wrong;
    }
    std::ostringstream detail;
    detail << checked << " launches after training, " << wrong << " off T_cmd + " << want << " ps with ph "
           << offset % kSlotsPerClk << " or not opened";
    return finish("gate_launch_timing", checked >= 2 && wrong == 0, detail.str(), &run);
}

// One self-test, with SCAN_CTRL first set to the row to keep unless row is
// negative
struct SelftestRead {
    long cycles = 0;
    std::uint32_t scan = 0;
    std::uint32_t short_row = 0;
    std::uint32_t errors = 0;
    std::uint32_t gate_scan = 0;
};

SelftestRead run_selftest(Harness &h, int row = -1)
{
    if (row >= 0)
        h.apb_write(kScanCtrl, std::uint32_t(row));
    h.apb_write(kCtrl, 2u);
    long start = h.cycles();
    Status status = h.status();
    while (!(status.selftest_done && !status.selftest_busy)) {
        if (h.cycles() - start > kSelftestPollLimit)
            throw std::runtime_error("self-test still busy after " + std::to_string(h.cycles() - start) +
                                     " clk cycles");
        h.run(64);
        status = h.status();
    }
    SelftestRead read;
    read.cycles = h.cycles() - start;
    read.errors = h.apb_read(kPrbsErr).data;
    read.gate_scan = h.apb_read(kGateScan).data;
    read.scan = h.apb_read(kScanData).data;
    read.short_row = h.apb_read(kScanShort).data;
    return read;
}

CaseResult selftest_case(const BenchInputs &inputs, Run &run)
{
    if (!run.error.empty() || !run.trained.status.done)
        return finish("selftest", false, "needs the nominal training", &run);
    Harness &h = *run.harness;
    std::vector<std::string> faults;
    std::ostringstream detail;
    try {
        // The scan keeps only the row that SCAN_CTRL names, so each row read
        // here takes a self-test of its own. SCAN_CTRL holds row 0 from reset.
        SelftestRead low = run_selftest(h);
        long cycles = low.cycles;
        SelftestRead nominal = run_selftest(h, kScanNominalRow);

        std::uint32_t errors = low.errors;
        std::uint32_t scan = low.gate_scan;
        bool band_valid = (scan >> 31) & 1u;
        int low_offset = int((scan >> 16) & 63u), high_offset = int((scan >> 24) & 63u);
        GateOffsets model = model_gate_offsets(inputs.params, kDramLatencyPs, run.trained, inputs.seed);

        // Vref code 0 puts the reference at 0 mV, so every decision is a one and nothing passes
        std::uint32_t row0 = low.scan, row5 = nominal.scan;
        bool nominal_passes = (row5 & 0xffffu) != 0 && (row5 >> 16) != 0;

        if (errors != 0 || nominal.errors != 0)
            faults.push_back(std::to_string(errors) + " then " + std::to_string(nominal.errors) +
                             " PRBS7 bit errors");
        if (!band_valid || !band_between(model, low_offset, high_offset))
            faults.push_back("band outside the model's strict and data offsets");
        if (row0 != 0)
            faults.push_back("Vref code 0 row passes somewhere");
        if (!nominal_passes)
            faults.push_back("Vref code 50 row has no passing code on a phase");
        detail << cycles << " clk cycles, PRBS_ERR " << errors << ", band " << (band_valid ? "" : "(invalid) ")
               << low_offset << ".." << high_offset << ", model strict " << range_text(model.strict) << " data "
               << range_text(model.data) << ", scan row 0 " << hex(row0) << ", row " << kScanNominalRow << " "
               << hex(row5) << " (second self-test)";
    } catch (const std::exception &error) {
        return finish("selftest", false, std::string("run failed: ") + error.what());
    }
    if (!faults.empty())
        detail << ", " << join(faults, ", ");
    return finish("selftest", faults.empty(), detail.str(), &run);
}

// Two identical slices trained and self-tested alike, one of them with
// short_burst raised at every close during its self-tests. The loop repeats
// exactly, so the margin scans must match bit for bit, row by row, the flag
// must show at every point of its own map, and the gate sweep must find no
// band.
CaseResult scan_short_burst_case(const BenchInputs &inputs)
{
    HarnessOptions options;
    options.seed = inputs.seed + 14;
    std::vector<std::string> faults;
    std::ostringstream detail;
    Run plain_run, flagged_run;
    try {
        std::vector<SelftestRead> plain, flagged;
        for (int row = 0; row < kScanRows; ++row) {
            plain_run = train_run(inputs.params, options);
            flagged_run = train_run(inputs.params, options);
            for (const Run *run : {&plain_run, &flagged_run})
                if (!run->error.empty() || !run->trained.status.done)
                    return finish("scan_short_burst_alone", false,
                                  "training failed, " + status_text(run->trained.status), run);
            flagged_run.harness->set_short_burst_every_close(true);
            plain.push_back(run_selftest(*plain_run.harness, row));
            flagged.push_back(run_selftest(*flagged_run.harness, row));
        }

        int changed = 0, plain_passes = 0, errors_moved = 0;
        bool every_point = true, none_plain = true, band_plain = true, band_flagged = false;
        for (int row = 0; row < kScanRows; ++row) {
            const SelftestRead &p = plain[std::size_t(row)], &f = flagged[std::size_t(row)];
            for (std::uint32_t diff = p.scan ^ f.scan; diff; diff &= diff - 1)
                ++changed;
            for (std::uint32_t bits = p.scan; bits; bits &= bits - 1)
                ++plain_passes;
            every_point = every_point && f.short_row == 0xffffu;
            none_plain = none_plain && p.short_row == 0u;
            band_plain = band_plain && ((p.gate_scan >> 31) & 1u);
            band_flagged = band_flagged || ((f.gate_scan >> 31) & 1u);
            errors_moved += f.errors != p.errors;
        }

        if (plain_passes == 0)
            faults.push_back("the plain scan passes nowhere");
        if (changed != 0)
            faults.push_back(std::to_string(changed) + " scan points changed with short_burst");
        if (!every_point)
            faults.push_back("short_burst missing from its map");
        if (!none_plain)
            faults.push_back("short_burst in the plain scan's map");
        if (errors_moved != 0)
            faults.push_back("PRBS_ERR moved in " + std::to_string(errors_moved) + " self-tests");
        if (!band_plain || band_flagged)
            faults.push_back("gate sweep band valid " + std::to_string(band_plain) + " plain, " +
                             std::to_string(band_flagged) + " with short_burst");
        detail << plain_passes << " passing scan points plain over " << kScanRows << " self-tests, " << changed
               << " changed with short_burst at every close, short_burst map row 5 "
               << hex(flagged[std::size_t(kScanNominalRow)].short_row) << ", PRBS_ERR " << plain[0].errors
               << " then " << flagged[0].errors << ", gate sweep band valid " << band_plain << " then "
               << band_flagged;
    } catch (const std::exception &error) {
        return finish("scan_short_burst_alone", false, std::string("run failed: ") + error.what());
    }
    if (!faults.empty())
        detail << ", " << join(faults, ", ");
    CaseResult result = finish("scan_short_burst_alone", faults.empty(), detail.str(), &plain_run);
    return result.pass ? finish("scan_short_burst_alone", true, detail.str(), &flagged_run) : result;
}

// ----------------------------------------------------------------------------
// Host read accounting
// ----------------------------------------------------------------------------

constexpr int kAccountWait    = 60;     // clk cycles for a read at rl 31 to be decided
constexpr int kLongRunReads   = 64;
constexpr int kPhaseRunReads  = 12;
constexpr int kFlaggedRead    = 5;
constexpr int kCutRead        = 8;
constexpr int kCutEdges       = 14;
constexpr int kLargestRl      = 31;
constexpr std::uint32_t kClearAll = 7u << 12 | 1u << 23;

struct HostMark {
    std::size_t bursts = 0;
    std::size_t words = 0;
    std::size_t outcomes = 0;
};

HostMark mark(const Harness &h)
{
    return {h.dram().bursts().size(), h.host_words()[0].size(), h.host_outcomes().size()};
}

std::size_t host_words_since(const Harness &h, const HostMark &from) { return h.host_words()[0].size() - from.words; }

std::uint32_t reads_lost(Harness &h) { return h.apb_read(kReadLost).data; }

std::uint32_t latency_word(int rl, int gate_offset) { return std::uint32_t(rl) | std::uint32_t(gate_offset) << 8; }

// Host words since `from` against the bursts since `from`, less the reads
// in `lost` (counted from `from`), and the order of words and lost reads;
// empty when they match
std::string host_words_check(const Harness &h, const HostMark &from, const std::set<std::size_t> &lost)
{
    const auto &bursts = h.dram().bursts();
    std::string order;
    for (std::size_t b = from.bursts; b < bursts.size(); ++b)
        order += lost.count(b - from.bursts) ? "L" : "DD";
    std::string seen = h.host_outcomes().substr(std::min(from.outcomes, h.host_outcomes().size()));
    if (seen != order)
        return "host order " + seen + " against " + order;
    for (int dq = 0; dq < kDqCount; ++dq) {
        std::vector<int> want;
        for (std::size_t b = from.bursts; b < bursts.size(); ++b)
            if (!lost.count(b - from.bursts))
                for (int half = 0; half < 2; ++half)
                    want.push_back(bursts[b].word(dq, half));
        const auto &all = h.host_words()[std::size_t(dq)];
        std::vector<int> got(all.begin() + long(std::min(from.words, all.size())), all.end());
        if (got != want)
            return "DQ" + std::to_string(dq) + " got " + std::to_string(got.size()) + " words against " +
                   std::to_string(want.size()) + (got.size() == want.size() ? " with other values" : "");
    }
    return "";
}

// Reset, LATENCY written when `latency` is not zero, then trained
Run host_run(const BenchInputs &inputs, std::uint64_t seed_offset, double dram_latency_ps, std::uint32_t latency)
{
    Run run;
    try {
        HarnessOptions options;
        options.seed = inputs.seed + seed_offset;
        options.dram_latency_ps = dram_latency_ps;
        run.harness = std::make_unique<Harness>(inputs.params, options);
        run.harness->reset();
        if (latency != 0 && run.harness->apb_write(kLatency, latency).error)
            throw std::runtime_error("LATENCY " + hex(latency) + " refused");
        run.harness->train(kTrainPollLimit);
        run.trained = read_back(*run.harness);
        run.launches_trained = run.harness->launches().size();
    } catch (const std::exception &error) {
        run.error = error.what();
    }
    return run;
}

std::string gate_text(const HarnessCounts &before, const HarnessCounts &after)
{
    std::ostringstream text;
    text << after.gates_opened - before.gates_opened << " opened, " << after.gates_cancelled - before.gates_cancelled
         << " cancelled, " << after.short_bursts - before.short_bursts << " short_burst, "
         << (after.words_driven - before.words_driven) / kDqCount << " words a DQ";
    return text.str();
}

// One host read with the window moved, then one at the trained offset. The
// late moves count from the trained offset and the early one from the
// trained band's early edge, because the trained offset sits inside the band.
CaseResult window_moved_case(const BenchInputs &inputs, const std::string &name, int shift, bool from_band_edge,
                             std::uint64_t seed_offset)
{
    Run run = host_run(inputs, seed_offset, kDramLatencyPs, 0);
    if (!run.error.empty() || !run.trained.status.done)
        return finish(name, false, "training failed, " + status_text(run.trained.status), &run);
    Harness &h = *run.harness;
    int rl = run.trained.rl, trained = run.trained.gate_offset;
    int band_low = int(run.trained.gate_scan & 63u);
    int moved = (from_band_edge ? band_low : trained) + shift;
    std::ostringstream detail;
    bool pass = false;
    try {
        bool quiet = !h.status().read_lost && reads_lost(h) == 0;
        h.apb_write(kStatus, kClearAll);
        h.apb_write(kLatency, latency_word(rl, moved));
        HarnessCounts before = h.counts();
        HostMark bad = mark(h);
        h.host_read(kAccountWait);
        HarnessCounts after = h.counts();
        Status flagged = h.status();
        std::uint32_t lost_bad = reads_lost(h);
        std::size_t words_bad = host_words_since(h, bad);
        std::string bad_order = h.host_outcomes().substr(bad.outcomes);

        h.apb_write(kLatency, latency_word(rl, trained));
        HostMark good = mark(h);
        h.host_read(kAccountWait);
        std::string check = host_words_check(h, good, {});
        std::uint32_t lost_after = reads_lost(h);

        pass = quiet && flagged.read_lost && lost_bad == 1 && words_bad == 0 && bad_order == "L" && check.empty() &&
               lost_after == 1 && h.dram().bursts().size() - good.bursts == 1;
        detail << "gate_offset " << trained << " moved to " << moved << " (band " << band_low << ".."
               << int((run.trained.gate_scan >> 8) & 63u) << "): " << gate_text(before, after) << ", read_lost "
               << flagged.read_lost << ", READ_LOST " << lost_bad << ", " << words_bad
               << " host words, host order " << bad_order << "; next read at " << trained << " "
               << (check.empty() ? "whole" : check) << ", READ_LOST " << lost_after;
        if (!quiet)
            detail << ", training raised read_lost";
    } catch (const std::exception &error) {
        return finish(name, false, std::string("run failed: ") + error.what());
    }
    return finish(name, pass, detail.str(), &run);
}

CaseResult legal_run_case(const BenchInputs &inputs)
{
    const std::string name = "reads_3_apart_long_run";
    Run run = host_run(inputs, 21, kDramLatencyPs, 0);
    if (!run.error.empty() || !run.trained.status.done)
        return finish(name, false, "training failed, " + status_text(run.trained.status), &run);
    Harness &h = *run.harness;
    std::ostringstream detail;
    bool pass = false;
    try {
        bool trained_quiet = !h.status().read_lost && reads_lost(h) == 0;
        h.apb_write(kStatus, kClearAll);
        HostMark start = mark(h);
        bool refused = false;
        for (int read = 0; read < kLongRunReads; ++read)
            refused = h.host_read(2) || refused;
        h.run(kAccountWait);
        Status after_reads = h.status();
        std::uint32_t lost = reads_lost(h);
        std::string check = host_words_check(h, start, {});
        std::size_t bursts = h.dram().bursts().size() - start.bursts;

        SelftestRead selftest = run_selftest(h);
        Status after_selftest = h.status();
        std::uint32_t lost_selftest = reads_lost(h);

        pass = trained_quiet && !refused && bursts == std::size_t(kLongRunReads) && check.empty() && lost == 0 &&
               !after_reads.read_lost && !after_reads.short_burst_seen && !after_reads.read_overlap &&
               !after_selftest.read_lost && lost_selftest == 0 && selftest.errors == 0;
        detail << kLongRunReads << " host reads 3 clk apart: " << bursts << " bursts, refused " << refused << ", "
               << (check.empty() ? "host words match the DRAM" : check) << ", read_lost " << after_reads.read_lost
               << ", READ_LOST " << lost << ", short_burst_seen " << after_reads.short_burst_seen
               << "; training raised read_lost " << !trained_quiet << ", self-test after it raised read_lost "
               << after_selftest.read_lost << " (PRBS_ERR " << selftest.errors << ")";
    } catch (const std::exception &error) {
        return finish(name, false, std::string("run failed: ") + error.what());
    }
    return finish(name, pass, detail.str(), &run);
}

CaseResult short_clear_case(const BenchInputs &inputs)
{
    const std::string name = "short_burst_clear";
    Run run = host_run(inputs, 22, kDramLatencyPs, 0);
    if (!run.error.empty() || !run.trained.status.done)
        return finish(name, false, "training failed, " + status_text(run.trained.status), &run);
    Harness &h = *run.harness;
    std::ostringstream detail;
    bool pass = false;
    try {
        h.apb_write(kStatus, kClearAll);
        HostMark bad = mark(h);
        h.set_short_opening(h.counts().gates_opened + 1);
        h.host_read(kAccountWait);
        Status flagged = h.status();
        std::uint32_t lost_bad = reads_lost(h);
        std::size_t words_bad = host_words_since(h, bad);
        std::string bad_order = h.host_outcomes().substr(bad.outcomes);

        h.apb_write(kStatus, 1u << 14 | 1u << 23);
        Status cleared = h.status();
        std::uint32_t lost_cleared = reads_lost(h);

        HostMark good = mark(h);
        h.host_read(kAccountWait);
        Status after = h.status();
        std::string check = host_words_check(h, good, {});

        pass = flagged.short_burst_seen && flagged.read_lost && lost_bad == 1 && words_bad == 0 && bad_order == "L" &&
               !cleared.short_burst_seen && !cleared.read_lost && lost_cleared == 0 && !after.short_burst_seen &&
               !after.read_lost && check.empty();
        detail << "short_burst at the close of one host read, words untouched: short_burst_seen "
               << flagged.short_burst_seen << ", read_lost " << flagged.read_lost << ", READ_LOST " << lost_bad << ", "
               << words_bad << " host words, host order " << bad_order << "; after the clear " << cleared.short_burst_seen << "/" << cleared.read_lost
               << "/" << lost_cleared << "; next read " << (check.empty() ? "whole" : check) << " with "
               << after.short_burst_seen << "/" << after.read_lost;
    } catch (const std::exception &error) {
        return finish(name, false, std::string("run failed: ") + error.what());
    }
    return finish(name, pass, detail.str(), &run);
}

// The DRAM latency moves the strobe by whole slots, so the trained phase
// and the window's place against clk take all eight values
CaseResult phases_case(const BenchInputs &inputs)
{
    const std::string name = "reads_3_apart_eight_phases";
    bool pass = true;
    std::ostringstream detail;
    for (int step = 0; step < kSlotsPerClk; ++step) {
        Run run = host_run(inputs, 23, kDramLatencyPs + kSlotPs * step, latency_word(4, 8 + step));
        if (!run.error.empty() || !run.trained.status.done)
            return finish(name, false, "step " + std::to_string(step) + ": training failed, " +
                                           status_text(run.trained.status), &run);
        Harness &h = *run.harness;
        try {
            h.apb_write(kStatus, kClearAll);
            HostMark flagged_from = mark(h);
            h.set_short_opening(h.counts().gates_opened + 1 + kFlaggedRead);
            bool refused = false;
            for (int read = 0; read < kPhaseRunReads; ++read)
                refused = h.host_read(2) || refused;
            h.run(kAccountWait);
            std::uint32_t lost_flagged = reads_lost(h);
            std::string check_flagged = host_words_check(h, flagged_from, {std::size_t(kFlaggedRead)});

            h.apb_write(kStatus, kClearAll);
            HostMark cut_from = mark(h);
            HarnessCounts before = h.counts();
            for (int read = 0; read < kPhaseRunReads; ++read) {
                if (read == kCutRead)
                    h.set_next_read_edges(kCutEdges);
                refused = h.host_read(2) || refused;
            }
            h.run(kAccountWait);
            Status cut = h.status();
            std::uint32_t lost_cut = reads_lost(h);
            std::string check_cut = host_words_check(h, cut_from, {std::size_t(kCutRead)});

            std::string faults = protocol_text(h);
            bool good = !refused && lost_flagged == 1 && check_flagged.empty() && lost_cut == 1 &&
                        check_cut.empty() && cut.short_burst_seen && faults.empty();
            pass = pass && good;
            detail << (step ? "; " : "") << "ph " << run.trained.gate_offset % kSlotsPerClk << " (offset "
                   << run.trained.gate_offset << "): flagged read " << lost_flagged << " lost, "
                   << (check_flagged.empty() ? "rest whole" : check_flagged) << ", 14-edge read " << lost_cut
                   << " lost, " << (check_cut.empty() ? "rest whole" : check_cut);
            if (!good)
                detail << " (" << gate_text(before, h.counts()) << ", refused " << refused << ")";
            if (!faults.empty())
                detail << ", " << faults;
        } catch (const std::exception &error) {
            return finish(name, false, "step " + std::to_string(step) + ": run failed: " + error.what());
        }
    }
    return finish(name, pass, detail.str());
}

// A read whose strobe never comes, among reads 3 clk apart: its window is
// cancelled, and the next read's window must not be taken for it
CaseResult missing_window_run_case(const BenchInputs &inputs)
{
    const std::string name = "reads_3_apart_one_strobe_missing";
    Run run = host_run(inputs, 29, kDramLatencyPs, 0);
    if (!run.error.empty() || !run.trained.status.done)
        return finish(name, false, "training failed, " + status_text(run.trained.status), &run);
    Harness &h = *run.harness;
    std::ostringstream detail;
    bool pass = false;
    try {
        h.apb_write(kStatus, kClearAll);
        HostMark start = mark(h);
        HarnessCounts before = h.counts();
        bool refused = false;
        for (int read = 0; read < kPhaseRunReads; ++read) {
            if (read == kFlaggedRead)
                h.set_next_read_released();
            refused = h.host_read(2) || refused;
        }
        h.run(kAccountWait);
        std::uint32_t lost = reads_lost(h);
        std::string check = host_words_check(h, start, {std::size_t(kFlaggedRead)});
        HarnessCounts after = h.counts();
        pass = !refused && lost == 1 && check.empty() && after.gates_cancelled - before.gates_cancelled == 1;
        detail << kPhaseRunReads << " host reads 3 clk apart, read " << kFlaggedRead << " with no strobe: "
               << gate_text(before, after) << ", READ_LOST " << lost << ", "
               << (check.empty() ? "every other read whole" : check);
    } catch (const std::exception &error) {
        return finish(name, false, std::string("run failed: ") + error.what());
    }
    return finish(name, pass, detail.str(), &run);
}

// Leaving force_open pulses gate_rst, which returns the window toggle to 0,
// and the logic ignores the toggle for three cycles after it. At rl 2 the
// window of a read issued at once comes just after that.
CaseResult read_after_force_open_case(const BenchInputs &inputs)
{
    const std::string name = "host_read_after_force_open_rl2";
    Run run = host_run(inputs, 30, kDramLatencyPs - 2 * kClkPeriodPs, latency_word(2, 8));
    if (!run.error.empty() || !run.trained.status.done)
        return finish(name, false, "training failed, " + status_text(run.trained.status), &run);
    Harness &h = *run.harness;
    std::ostringstream detail;
    bool pass = false;
    try {
        h.apb_write(kStatus, kClearAll);
        h.apb_write(kCtrl, 1u << 2);
        bool refused_open = h.host_read(2);
        h.apb_write(kCtrl, 0u);
        HostMark start = mark(h);
        bool refused_at_once = h.host_read(kAccountWait);
        Status status = h.status();
        std::string check = host_words_check(h, start, {});
        std::uint32_t lost = reads_lost(h);
        pass = run.trained.rl == 2 && refused_open && !refused_at_once && status.read_refused && check.empty() &&
               lost == 0 && h.dram().bursts().size() - start.bursts == 1;
        detail << "rl " << run.trained.rl << ", gate_offset " << run.trained.gate_offset
               << ": read with force_open set refused " << refused_open << ", read in the cycle after it falls refused "
               << refused_at_once << " and " << (check.empty() ? "whole" : check) << ", READ_LOST " << lost;
    } catch (const std::exception &error) {
        return finish(name, false, std::string("run failed: ") + error.what());
    }
    return finish(name, pass, detail.str(), &run);
}

CaseResult rl_range_case(const BenchInputs &inputs)
{
    const std::string name = "rl_largest_and_beyond";
    double dram_latency = kDramLatencyPs + kClkPeriodPs * (kLargestRl - 4);
    Run run = host_run(inputs, 24, dram_latency, latency_word(kLargestRl, 8));
    if (!run.error.empty() || !run.trained.status.done)
        return finish(name, false, "rl 31: " + (run.error.empty() ? status_text(run.trained.status) : run.error),
                      &run);
    Harness &h = *run.harness;
    std::ostringstream detail;
    bool pass = false;
    try {
        h.apb_write(kStatus, kClearAll);
        HostMark start = mark(h);
        for (int read = 0; read < 4; ++read)
            h.host_read(2);
        h.run(kAccountWait);
        std::string check = host_words_check(h, start, {});
        std::uint32_t lost = reads_lost(h);

        std::uint32_t before = h.apb_read(kLatency).data;
        ApbResult beyond = h.apb_write(kLatency, latency_word(kLargestRl + 1, run.trained.gate_offset));
        std::uint32_t after = h.apb_read(kLatency).data;

        pass = run.trained.rl == kLargestRl && check.empty() && lost == 0 && beyond.error && before == after;
        detail << "rl " << run.trained.rl << " at a DRAM latency of " << dram_latency << " ps: "
               << status_text(run.trained.status) << ", gate_offset " << run.trained.gate_offset << ", TRAIN_WCK "
               << run.trained.train_wck << ", 4 host reads " << (check.empty() ? "whole" : check) << ", READ_LOST "
               << lost << "; rl 32 PSLVERR " << beyond.error << ", LATENCY " << hex(before) << " then " << hex(after);
    } catch (const std::exception &error) {
        return finish(name, false, std::string("run failed: ") + error.what());
    }
    return finish(name, pass, detail.str(), &run);
}

CaseResult offset_write_case(const BenchInputs &inputs)
{
    const std::string name = "gate_offset_written_while_read_waits";
    Run run = host_run(inputs, 25, kDramLatencyPs, 0);
    if (!run.error.empty() || !run.trained.status.done)
        return finish(name, false, "training failed, " + status_text(run.trained.status), &run);
    Harness &h = *run.harness;
    int rl = run.trained.rl, trained = run.trained.gate_offset, moved = trained + 3;
    std::ostringstream detail;
    bool pass = false;
    try {
        h.apb_write(kStatus, kClearAll);
        HostMark start = mark(h);
        std::size_t launches = h.launches().size();
        long command = h.cycles();
        h.host_read(0);
        ApbResult write = h.apb_write(kLatency, latency_word(rl, moved));
        long written = h.cycles() - command;
        h.run(kAccountWait);
        std::string check = host_words_check(h, start, {});
        std::uint32_t lost = reads_lost(h);
        bool recorded = h.launches().size() == launches + 1;
        LaunchRecord first = recorded ? h.launches()[launches] : LaunchRecord{};
        double lead = first.launch_ps - first.command_ps;
        double want = kClkPeriodPs * double(rl + trained / kSlotsPerClk);

        h.host_read(kAccountWait);
        std::uint32_t lost_next = reads_lost(h);
        bool next_recorded = h.launches().size() == launches + 2;
        int next_ph = next_recorded ? h.launches().back().ph : -1;
        h.apb_write(kLatency, latency_word(rl, trained));

        pass = !write.error && recorded && first.command_ps >= 0.0 && std::fabs(lead - want) < 1e-6 &&
               first.ph == trained % kSlotsPerClk && first.opened && check.empty() && lost == 0 && lost_next == 1 &&
               next_ph == moved % kSlotsPerClk;
        detail << "gate_offset " << trained << " rewritten to " << moved << " " << written
               << " clk after the read command: launch " << lead << " ps after it (want " << want << "), ph "
               << first.ph << ", " << (check.empty() ? "read whole" : check) << ", READ_LOST " << lost
               << "; next read at ph " << next_ph << ", READ_LOST " << lost_next;
    } catch (const std::exception &error) {
        return finish(name, false, std::string("run failed: ") + error.what());
    }
    return finish(name, pass, detail.str(), &run);
}

}  // namespace

// ----------------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------------

std::vector<CaseResult> run_logic_cases(const BenchInputs &inputs)
{
    std::vector<CaseResult> results;
    HarnessOptions nominal_options;
    nominal_options.seed = inputs.seed;
    Run nominal = train_run(inputs.params, nominal_options);

    results.push_back(nominal_case(inputs, nominal));
    results.push_back(trim_out_of_range_case(inputs));
    results.push_back(dq_rx_offset_case(inputs, nominal));
    results.push_back(quiet_offset_case(inputs));
    results.push_back(missing_strobe_case(inputs));
    results.push_back(short_burst_case(inputs));
    results.push_back(short_burst_trial_case(inputs));
    results.push_back(early_read_case(inputs));
    results.push_back(overlap_case(nominal));
    results.push_back(strobe_phase_case(inputs));
    results.push_back(code0_case(inputs));
    results.push_back(apb_case(inputs));
    results.push_back(insertion_case(inputs, nominal));
    results.push_back(slow_table_case(inputs));
    results.push_back(launch_case(nominal));
    results.push_back(selftest_case(inputs, nominal));
    results.push_back(scan_short_burst_case(inputs));
    results.push_back(window_moved_case(inputs, "host_window_2_late", 2, false, 26));
    results.push_back(window_moved_case(inputs, "host_window_3_late", 3, false, 27));
    results.push_back(window_moved_case(inputs, "host_window_2_early", -2, true, 28));
    results.push_back(legal_run_case(inputs));
    results.push_back(short_clear_case(inputs));
    results.push_back(phases_case(inputs));
    results.push_back(missing_window_run_case(inputs));
    results.push_back(read_after_force_open_case(inputs));
    results.push_back(rl_range_case(inputs));
    results.push_back(offset_write_case(inputs));
    return results;
}

}  // namespace kg::link
