// ----------------------------------------------------------------------------
// slice_harness.cpp   Verilated logic closed around the link model
// ----------------------------------------------------------------------------
#include "slice_harness.hpp"

#include "Vkg_read_slice.h"
#include "stimulus.hpp"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace kg::link {

namespace {

constexpr double kClockToOutPs  = 30.0;
constexpr double kForcedLeadPs  = 1500.0;   // forced strobe handled this far ahead of clk
constexpr int    kApbWaitCycles = 16;
constexpr int    kPollStep      = 16;
constexpr std::size_t kAggressorChunk = 16384;
constexpr int    kNoBurst       = -2;       // a gated window that passed no driven edge
constexpr int    kForcedBurst   = -1;

}  // namespace

// ----------------------------------------------------------------------------
// Set-up
// ----------------------------------------------------------------------------

Harness::Harness(const Params &params, const HarnessOptions &options)
    : params_(params), options_(options), context_(std::make_unique<VerilatedContext>()),
      dram_(options.dram_latency_ps), noise_(options.seed, options.noise_pad_mv)
{
    check_params(params_);
    top_ = std::make_unique<Vkg_read_slice>(context_.get(), "slice");

    line_.dq_count = kDqCount;
    line_.clk_phase_ps = kClkPhasePs;
    reach_ps_ = view_reach_ps(params_);

    controls_.trim_even.assign(kDqCount, kTrimZero);
    controls_.trim_odd.assign(kDqCount, kTrimZero);
    controls_.offsets = options_.offsets;
    controls_.offsets.resize(kDqCount);
    last_word_clk_ps_.assign(kDqCount, -1e30);
    host_words_.resize(kDqCount);

    top_->clk = 0;
    top_->rst_n = 0;
    top_->psel = 0;
    top_->penable = 0;
    top_->pwrite = 0;
    top_->paddr = 0;
    top_->pwdata = 0;
    top_->host_rd = 0;
    top_->short_burst = 0;
    top_->window = 0;
    top_->word_clk = 0;
    top_->word = 0;
    top_->eval();
}

Harness::~Harness()
{
    if (top_)
        top_->final();
}

void Harness::reset(int cycles)
{
    top_->rst_n = 0;
    top_->eval();
    run(cycles);

    // Release between edges, away from clk
    double fall = clk_rise_ps(cycle_) - kClkPeriodPs / 2;
    run_events(fall);
    top_->clk = 0;
    top_->eval();
    top_->rst_n = 1;
    top_->eval();
    cycle();
    read_controls();
    rl_ = int(apb_read(kLatency).data & 63u);
}

// ----------------------------------------------------------------------------
// Clock and events
// ----------------------------------------------------------------------------

void Harness::run(long count)
{
    for (long n = 0; n < count; ++n)
        cycle();
}

void Harness::cycle()
{
    double rise = clk_rise_ps(cycle_);
    double fall = rise - kClkPeriodPs / 2;

    // APB and host inputs change on the falling edge
    run_events(fall);
    top_->clk = 0;
    top_->psel = psel_;
    top_->penable = penable_;
    top_->pwrite = pwrite_;
    top_->paddr = paddr_;
    top_->pwdata = pwdata_;
    top_->host_rd = host_rd_;
    top_->eval();
    run_events(rise);

    // What an APB master samples at the edge
    sampled_ready_ = top_->pready;
    sampled_error_ = top_->pslverr;
    sampled_data_ = top_->prdata;

    top_->clk = 1;
    top_->eval();
    now_ps_ = rise;
    ++cycle_;
    observe(rise);
}

void Harness::schedule(double time_ps, EventKind kind, int dq, int value, long window, int judged,
                       int even_wrong, int odd_wrong)
{
    events_.push(Event{time_ps, order_++, kind, dq, value, window, judged, even_wrong, odd_wrong});
}

void Harness::run_events(double until_ps)
{
    while (!events_.empty() && events_.top().time_ps < until_ps) {
        Event event = events_.top();
        events_.pop();
        auto cut = cut_ps_.find(event.window);
        bool dropped = cancelled_.count(event.window) > 0 || (cut != cut_ps_.end() && event.time_ps > cut->second);
        std::uint8_t bit = std::uint8_t(1u << event.dq);
        switch (event.kind) {
        case EventKind::Word:
            if (dropped)
                continue;
            word_ &= ~(std::uint64_t(0xff) << (8 * event.dq));
            word_ |= std::uint64_t(event.value & 0xff) << (8 * event.dq);
            top_->word = word_;
            break;
        case EventKind::WordClkRise:
            if (dropped)
                continue;
            if (word_clk_ & bit)
                ++counts_.words_late;
            word_clk_ |= bit;
            top_->word_clk = word_clk_;
            ++counts_.words_driven;
            ++trial_.words;
            if (event.judged == 0)
                ++trial_.word_errors;
            trial_.even_bits_wrong += event.even_wrong;
            trial_.odd_bits_wrong += event.odd_wrong;
            break;
        case EventKind::WordClkFall:
            if (dropped)
                continue;
            word_clk_ &= std::uint8_t(~bit);
            top_->word_clk = word_clk_;
            break;
        case EventKind::ShortBurst:
            if (dropped)
                continue;
            short_burst_ = event.value != 0;
            top_->short_burst = short_burst_;
            if (short_burst_)
                ++counts_.short_bursts;
            break;
        case EventKind::Window:
            if (dropped)
                continue;
            window_toggle_ = event.value < 0 ? !window_toggle_ : event.value != 0;
            top_->window = window_toggle_;
            break;
        }
        top_->eval();
    }
}

// ----------------------------------------------------------------------------
// Logic outputs after each rising edge
// ----------------------------------------------------------------------------

void Harness::read_controls()
{
    controls_.even_code = top_->even_code;
    controls_.odd_code = top_->odd_code;
    controls_.vref_code = top_->vref_code;
    controls_.dq_cal = top_->dq_cal;
    controls_.force_open = top_->force_open;
    std::uint64_t even = top_->trim_even;
    std::uint64_t odd = top_->trim_odd;
    for (int dq = 0; dq < kDqCount; ++dq) {
        controls_.trim_even[std::size_t(dq)] = int((even >> (6 * dq)) & 63u);
        controls_.trim_odd[std::size_t(dq)] = int((odd >> (6 * dq)) & 63u);
    }
}

void Harness::observe(double rise_ps)
{
    read_controls();
    bool force_open = top_->force_open;
    bool open_req = top_->open_req;
    bool gate_rst = top_->gate_rst;

    // Gate reset clears short_burst and the window toggle and ends any
    // window still open
    if (gate_rst) {
        schedule(rise_ps + kClockToOutPs, EventKind::ShortBurst, 0, 0, -1);
        schedule(rise_ps + kClockToOutPs, EventKind::Window, 0, 0, -1);
        if (gate_busy_until_ps_ > rise_ps) {
            cancelled_.insert(gate_reset_window_);
            capture_ = capture_before_gated_;
        }
        gate_busy_until_ps_ = -1e30;
    }
    if (gate_rst && !gate_rst_was_) {
        note_trial(true);
        unlaunched_.clear();
    }
    gate_rst_was_ = gate_rst;

    // Forced windows
    if (force_open && !force_open_was_) {
        forced_.open(rise_ps + kClockToOutPs, capture_.odd_count);
        forced_window_ = ++window_;
        forced_start_ = capture_;
        forced_edges_.clear();
    }
    if (forced_.active())
        advance_forced(rise_ps, !force_open);
    force_open_was_ = force_open;

    // Read commands
    if (top_->dram_rd)
        start_burst(rise_ps, top_->dram_pattern);

    // Gate requests
    if (open_req && !open_req_was_)
        open_slot(rise_ps, top_->ph);
    else if (open_req && open_req_was_) {
        ++counts_.open_req_held;
        protocol_errors_.push_back("open_req held high past one cycle at cycle " + std::to_string(cycle_));
    }
    open_req_was_ = open_req;

    // The slice ties the sampler's own cal low, so the logic must never raise it
    if (top_->sampler_cal && !sampler_cal_seen_) {
        sampler_cal_seen_ = true;
        protocol_errors_.push_back("sampler_cal raised at cycle " + std::to_string(cycle_));
    }

    // Training time seen from outside
    bool busy = top_->train_busy;
    if (busy)
        busy_cycles_ = busy_was_ ? busy_cycles_ + 1 : 1;
    busy_was_ = busy;

    // Host side
    if (top_->host_rd_refused)
        host_refused_ = true;
    if (top_->host_data_valid) {
        std::uint64_t data = top_->host_data;
        for (int dq = 0; dq < kDqCount; ++dq)
            host_words_[std::size_t(dq)].push_back(int((data >> (8 * dq)) & 0xff));
        ++counts_.host_words;
        host_outcomes_ += 'D';
    }
    if (top_->host_rd_lost)
        host_outcomes_ += 'L';

    note_trial(false);
}

// ----------------------------------------------------------------------------
// DRAM bursts and gate windows
// ----------------------------------------------------------------------------

// Aggressor streams grow in chunks as the run goes on
LineView Harness::view(double from_ps, double to_ps)
{
    std::size_t need = std::size_t(std::max(0.0, to_ps + reach_ps_) / kSlotPs) + 2;
    if (line_.aggressor_a.size() < need) {
        std::size_t size = (need / kAggressorChunk + 1) * kAggressorChunk;
        line_.aggressor_a = aggressor_bits(1, 0, size);
        line_.aggressor_b = aggressor_bits(2, 1, size);
    }
    return line_view(line_, from_ps, to_ps, reach_ps_);
}

void Harness::start_burst(double command_ps, int pattern)
{
    bool gated = !controls_.force_open;
    int edges = gated ? options_.gated_strobe_edges : kStrobeEdges;
    if (gated && next_read_edges_ >= 0) {
        edges = next_read_edges_;
        next_read_edges_ = -1;
    }
    dram_.set_strobe_edges(edges);
    auto burst = dram_.command(command_ps, pattern);
    if (!burst) {
        protocol_errors_.push_back(dram_.last_conflict());
        return;
    }
    ++counts_.reads_pattern[pattern];
    ++trial_.reads;
    if (gated)
        unlaunched_.push_back(command_ps);

    LineBurst driven;
    driven.beat0_ps = burst->beat0_ps;
    driven.strobe_edges = burst->strobe_edges;
    driven.seamless = !burst->preamble;
    driven.strobe_released = gated && (options_.gated_strobe_missing || next_read_released_);
    if (gated)
        next_read_released_ = false;
    if (driven.strobe_released)
        driven.strobe_edges = 0;
    for (const auto &bits : burst->bits)
        driven.bits.push_back(bits);
    line_.bursts.push_back(driven);
}

void Harness::open_slot(double launch_ps, int ph)
{
    ++counts_.launches;
    ++trial_.launches;
    double slot = slot_edge_ps(launch_ps, ph);
    LaunchRecord record;
    record.launch_ps = launch_ps;
    record.ph = ph;
    if (!unlaunched_.empty()) {
        record.command_ps = unlaunched_.front();
        unlaunched_.pop_front();
        trial_.slot = int(std::lround((slot - record.command_ps - kSlotPs) / kSlotPs)) - kSlotsPerClk * rl_;
    } else {
        ++counts_.launches_unpaired;
    }
    launches_.push_back(record);

    if (forced_.active() || slot < gate_busy_until_ps_) {
        ++counts_.launches_while_open;
        return;
    }

    LineView part = view(slot - kClkPeriodPs, slot + 4 * kClkPeriodPs);
    GateOutcome outcome = gate_slot(params_, part.line, slot);
    if (!outcome.opened) {
        ++counts_.gates_cancelled;
        return;
    }
    ++counts_.gates_opened;
    launches_.back().opened = true;
    long window = ++window_;
    gate_reset_window_ = window;
    gate_busy_until_ps_ = std::isfinite(outcome.close_ps) ? outcome.close_ps : 1e30;
    int burst = kNoBurst;
    for (const auto &edge : outcome.edges)
        if (burst < 0 && edge.edge >= 0)
            burst = edge.burst + part.first;
    std::vector<DqWave> waves;
    for (int dq = 0; dq < part.line.dq_count; ++dq)
        waves.emplace_back(params_, part.line, dq);
    capture_before_gated_ = capture_;
    drive_words(capture_window(params_, waves, controls_, outcome, noise_, capture_, true), part.first, window,
                now_ps_, burst);

    // short_burst belongs to one window: the opening's clear pulse drops it,
    // and the close latches it. The window toggle flips at the opening.
    schedule(outcome.open_ps, EventKind::ShortBurst, 0, 0, window);
    schedule(outcome.open_ps, EventKind::Window, 0, -1, window);
    bool short_close = outcome.short_burst || options_.short_burst_every_close ||
                       counts_.gates_opened == short_opening_;
    if (short_close && std::isfinite(outcome.close_ps))
        schedule(outcome.close_ps, EventKind::ShortBurst, 0, 1, window);
}

void Harness::advance_forced(double rise_ps, bool closing)
{
    double to = closing ? rise_ps + kClockToOutPs : rise_ps + kForcedLeadPs;
    if (to > forced_.done_ps()) {
        LineView part = view(forced_.done_ps(), to);
        GateOutcome piece = gate_forced(params_, part.line, controls_, forced_.from_ps(), to);
        std::vector<PassedEdge> edges = forced_.take(piece.edges, to, part.first);
        if (!edges.empty()) {
            piece.opened = true;
            piece.edges = edges;
            auto expected = expected_words(part.line, edges, &capture_);
            std::vector<DqWave> waves;
            for (int dq = 0; dq < part.line.dq_count; ++dq)
                waves.emplace_back(params_, part.line, dq);
            drive_words(capture_window(params_, waves, controls_, piece, noise_, capture_, false), part.first,
                        forced_window_, now_ps_, kForcedBurst, &expected);
            for (PassedEdge edge : edges) {
                if (edge.burst >= 0)
                    edge.burst += part.first;
                forced_edges_.push_back(edge);
            }
        }
    }
    // Pieces run ahead of the clk, so words from edges after the fall are dropped
    if (closing) {
        double odd_clock = path_delay_ps(params_, controls_, Phase::Odd);
        cut_ps_[forced_window_] = rise_ps + kClockToOutPs + odd_clock + params_.word_clk_ps;
        close_forced(rise_ps + kClockToOutPs);
        forced_.close();
    }
}

// Edges still carried at the close step word_clock and fill slots without
// ending a word. Pieces that ran past the close have moved the capture state
// too far, so its pointers and word_clock are replayed from the opening over
// the edges before the close. Slots written after the close keep their bits,
// which only a word misaligned by the next window can show.
void Harness::close_forced(double close_ps)
{
    int first = 0;
    std::vector<PassedEdge> rest = forced_.drain(close_ps, first);
    if (!rest.empty()) {
        LineView part = view(rest.front().time_ps, close_ps);
        for (auto &edge : rest)
            if (edge.burst >= 0)
                edge.burst -= part.first - first;
        GateOutcome piece;
        piece.opened = true;
        piece.edges = rest;
        std::vector<DqWave> waves;
        for (int dq = 0; dq < part.line.dq_count; ++dq)
            waves.emplace_back(params_, part.line, dq);
        drive_words(capture_window(params_, waves, controls_, piece, noise_, capture_, false), part.first,
                    forced_window_, now_ps_, kForcedBurst);
        for (PassedEdge edge : rest) {
            if (edge.burst >= 0)
                edge.burst += part.first;
            forced_edges_.push_back(edge);
        }
    }

    CaptureState replay = forced_start_;
    replay.slots = capture_.slots;
    for (const PassedEdge &edge : forced_edges_) {
        if (edge.time_ps >= close_ps)
            break;
        int phase = edge.rising ? 0 : 1;
        replay.pointer[phase] = (replay.pointer[phase] + 1) % 4;
        if (phase == 1)
            word_clock_tick(replay);
    }
    capture_ = replay;
    forced_edges_.clear();
}

// A gated window's words are judged in order against its burst, as the logic
// does. A forced window's words are judged bit by bit against the beats their
// sampler edges met, so a word moved by spurious edges still reads right.
void Harness::drive_words(const WindowCapture &capture, int first_burst, long window, double not_before_ps,
                          int gated_burst, const std::vector<std::vector<ExpectedWord>> *expected)
{
    const auto &words = capture.words;
    for (const WordClkEdge &edge : capture.word_clk)
        if (!edge.rising)
            for (int dq = 0; dq < kDqCount && dq < int(words.size()); ++dq)
                schedule(std::max(edge.time_ps, not_before_ps), EventKind::WordClkFall, dq, 0, window);

    for (int dq = 0; dq < kDqCount && dq < int(words.size()); ++dq) {
        int index = 0;
        for (Word word : words[std::size_t(dq)]) {
            int half = index++;
            if (word.burst >= 0)
                word.burst += first_burst;
            double rise = word.word_clk_ps;
            if (rise <= not_before_ps) {
                ++counts_.words_late;
                protocol_errors_.push_back("word_clk of DQ" + std::to_string(dq) + " at " +
                                           std::to_string(rise) + " ps lies before the loop time");
                continue;
            }

            // Judged against what the DRAM sent, except calibration words
            int judged = -1;
            int wrong = 0;
            if (gated_burst == kNoBurst || (gated_burst >= 0 && half >= 2)) {
                judged = 0;
                wrong = 0xff;
            } else if (gated_burst >= 0) {
                const auto &bits = line_.bursts[std::size_t(gated_burst)].bits[std::size_t(dq)];
                wrong = word_of_beats(bits, 8 * half) ^ word.value;
                judged = wrong == 0 ? 1 : 0;
            } else if (!controls_.dq_cal && expected && half < int((*expected)[std::size_t(dq)].size())) {
                const ExpectedWord &want = (*expected)[std::size_t(dq)][std::size_t(half)];
                wrong = (word.value ^ want.value) & want.known;
                if (want.known)
                    judged = wrong == 0 ? 1 : 0;
            }
            int even_wrong = __builtin_popcount(unsigned(wrong) & 0x55u);
            int odd_wrong = __builtin_popcount(unsigned(wrong) & 0xaau);

            double change = std::max(rise - params_.word_setup_ps,
                                     last_word_clk_ps_[std::size_t(dq)] + params_.word_hold_ps);
            change = std::max(change, not_before_ps);
            schedule(change, EventKind::Word, dq, word.value, window);
            schedule(rise, EventKind::WordClkRise, dq, 0, window, judged, even_wrong, odd_wrong);
            last_word_clk_ps_[std::size_t(dq)] = rise;
        }
    }
}

// ----------------------------------------------------------------------------
// Trial trace
// ----------------------------------------------------------------------------

// The stage is read from the slice's outputs: dq_cal marks the offset stage,
// force_open the centre stage, and gated reads belong to the gate stage until
// a delay code changes (fine) or the Vref code changes (vref).
int Harness::infer_stage()
{
    if (!top_->train_busy) {
        gated_stage_ = kStageNone;
        return kStageNone;
    }
    if (controls_.dq_cal)
        return kStageOffset;
    if (controls_.force_open)
        return kStageCentre;

    bool was_gated = trial_.stage == kStageGate || trial_.stage == kStageFine || trial_.stage == kStageVref;
    if (gated_stage_ == kStageNone || !was_gated)
        gated_stage_ = kStageGate;
    else if (controls_.vref_code != trial_.vref_code)
        gated_stage_ = kStageVref;
    else if (gated_stage_ == kStageGate &&
             (controls_.even_code != trial_.even_code || controls_.odd_code != trial_.odd_code))
        gated_stage_ = kStageFine;
    return gated_stage_;
}

void Harness::note_trial(bool reset_pulse)
{
    int stage = infer_stage();
    int value = -1;
    switch (stage) {
    case kStageOffset:
        value = controls_.trim_even[0] | controls_.trim_odd[0] << 6;
        break;
    case kStageCentre:
    case kStageFine:
        value = controls_.even_code | controls_.odd_code << 7;
        break;
    case kStageVref:
        value = controls_.vref_code;
        break;
    default:
        break;
    }

    // A trial ends when its controls move, and a gate trial also at gate_rst
    bool gated = stage == kStageGate || stage == kStageFine || stage == kStageVref;
    bool moved = stage != trial_.stage || (stage != kStageGate && value != trial_.value);
    bool seen = trial_.words > 0 || trial_.launches > 0 || trial_.reads > 0;
    if ((moved || (reset_pulse && gated)) && trial_.stage != kStageNone && seen) {
        TrialRow row;
        row.cycle = cycle_;
        row.stage = stage_name(trial_.stage);
        row.value = trial_.stage == kStageGate ? trial_.slot : trial_.value;
        row.even_code = trial_.even_code;
        row.odd_code = trial_.odd_code;
        row.reads = trial_.reads;
        row.words = trial_.words;
        row.word_errors = trial_.word_errors;
        row.even_bit_errors = trial_.even_bits_wrong;
        row.odd_bit_errors = trial_.odd_bits_wrong;
        row.pass = trial_.word_errors == 0 && trial_.words >= 2 * kDqCount * trial_.reads;
        trials_.push_back(row);
        trial_.words = trial_.word_errors = trial_.reads = 0;
        trial_.even_bits_wrong = trial_.odd_bits_wrong = 0;
        trial_.launches = 0;
    }
    trial_.stage = stage;
    trial_.value = value;
    trial_.even_code = controls_.even_code;
    trial_.odd_code = controls_.odd_code;
    trial_.vref_code = controls_.vref_code;
}

// ----------------------------------------------------------------------------
// APB and host reads
// ----------------------------------------------------------------------------

ApbResult Harness::apb_write(std::uint8_t address, std::uint32_t data)
{
    psel_ = true;
    penable_ = false;
    pwrite_ = true;
    paddr_ = address;
    pwdata_ = data;
    cycle();
    penable_ = true;
    ApbResult result;
    bool ready = false;
    for (int n = 0; n < kApbWaitCycles && !ready; ++n) {
        cycle();
        ready = sampled_ready_;
        result.error = sampled_error_;
    }
    psel_ = penable_ = pwrite_ = false;
    if (!ready)
        throw std::runtime_error("apb: no pready in " + std::to_string(kApbWaitCycles) + " cycles writing 0x" +
                                 std::to_string(address));
    if (address == kLatency && !result.error)
        rl_ = int(data & 63u);
    return result;
}

ApbResult Harness::apb_read(std::uint8_t address)
{
    psel_ = true;
    penable_ = false;
    pwrite_ = false;
    paddr_ = address;
    cycle();
    penable_ = true;
    ApbResult result;
    bool ready = false;
    for (int n = 0; n < kApbWaitCycles && !ready; ++n) {
        cycle();
        ready = sampled_ready_;
        result.data = sampled_data_;
        result.error = sampled_error_;
    }
    psel_ = penable_ = false;
    if (!ready)
        throw std::runtime_error("apb: no pready in " + std::to_string(kApbWaitCycles) + " cycles reading 0x" +
                                 std::to_string(address));
    return result;
}

Status Harness::status() { return decode_status(apb_read(kStatus).data); }

bool Harness::host_read(int watch)
{
    host_refused_ = false;
    host_rd_ = true;
    cycle();
    host_rd_ = false;
    for (int n = 0; n < watch; ++n)
        cycle();
    return host_refused_;
}

Status Harness::train(long poll_limit_cycles)
{
    apb_write(kCtrl, 1u);
    long start = cycle_;
    for (;;) {
        run(kPollStep);
        Status now = status();
        if (!now.busy && (now.done || now.fail))
            return now;
        if (cycle_ - start > poll_limit_cycles)
            throw std::runtime_error("train: STATUS still busy after " + std::to_string(cycle_ - start) +
                                     " clk cycles");
    }
}

std::vector<std::string> Harness::protocol_errors() const
{
    std::vector<std::string> errors = protocol_errors_;
    if (counts_.words_late > 0)
        errors.push_back(std::to_string(counts_.words_late) + " word_clk rises came late or overlapped");
    return errors;
}

}  // namespace kg::link
