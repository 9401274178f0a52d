// ----------------------------------------------------------------------------
// slice_harness.hpp   Verilated logic closed around the link model
// ----------------------------------------------------------------------------
#pragma once

#include "dram_model.hpp"
#include "line_view.hpp"
#include "link_report.hpp"
#include "link_model.hpp"
#include "link_timing.hpp"

#include <cstdint>
#include <deque>
#include <functional>
#include <map>
#include <memory>
#include <queue>
#include <set>
#include <string>
#include <vector>

class Vkg_read_slice;
class VerilatedContext;

namespace kg::link {

// ----------------------------------------------------------------------------
// Options and records
// ----------------------------------------------------------------------------

struct ApbResult {
    std::uint32_t data = 0;
    bool error = false;
};

struct HarnessOptions {
    double dram_latency_ps = kDramLatencyPs;
    std::uint64_t seed = 1;
    double noise_pad_mv = kNoisePadMv;    // decision noise, rms at the pad
    std::vector<DqOffsets> offsets;       // per DQ, empty for none
    int gated_strobe_edges = kStrobeEdges; // edges of reads issued with force_open low
    bool gated_strobe_missing = false;     // reads issued with force_open low drive no strobe
    bool short_burst_every_close = false;  // short_burst raised at every gated close, words untouched
};

struct LaunchRecord {
    double command_ps = -1.0;  // oldest gated read without a launch, -1 for none
    double launch_ps = 0.0;
    int ph = 0;
    bool opened = false;
};

struct HarnessCounts {
    long launches = 0;
    long gates_opened = 0;
    long gates_cancelled = 0;
    long short_bursts = 0;
    long launches_while_open = 0;
    long launches_unpaired = 0;
    long open_req_held = 0;
    long words_driven = 0;
    long words_late = 0;              // word_clk in the past or inside the previous high time
    long reads_pattern[3] = {0, 0, 0};
    long host_words = 0;
};

// ----------------------------------------------------------------------------
// Harness
// ----------------------------------------------------------------------------

class Harness {
public:
    Harness(const Params &params, const HarnessOptions &options);
    ~Harness();
    Harness(const Harness &) = delete;
    Harness &operator=(const Harness &) = delete;

    void reset(int cycles = 4);
    void set_short_burst_every_close(bool on) { options_.short_burst_every_close = on; }

    // Raises short_burst at the close of the gated opening with this count,
    // words untouched (counts().gates_opened + 1 is the next opening)
    void set_short_opening(long opening) { short_opening_ = opening; }

    // Strobe edges of the next gated read command only, or no strobe at all
    void set_next_read_edges(int edges) { next_read_edges_ = edges; }
    void set_next_read_released() { next_read_released_ = true; }
    void run(long cycles);
    void cycle();

    ApbResult apb_write(std::uint8_t address, std::uint32_t data);
    ApbResult apb_read(std::uint8_t address);
    Status status();

    // Pulses host_rd for one cycle and watches host_rd_refused for `watch` cycles
    bool host_read(int watch = 3);

    // Trains through APB, polls STATUS, returns the final status or throws on
    // a poll that runs out of its cycle count
    Status train(long poll_limit_cycles);

    long cycles() const { return cycle_; }
    double now_ps() const { return now_ps_; }
    const Dram &dram() const { return dram_; }
    const Line &line() const { return line_; }
    const Params &params() const { return params_; }
    const HarnessCounts &counts() const { return counts_; }
    const std::vector<TrialRow> &trials() const { return trials_; }
    const std::vector<LaunchRecord> &launches() const { return launches_; }
    Controls controls() const { return controls_; }
    int rl() const { return rl_; }
    bool short_burst_level() const { return short_burst_; }
    bool window_level() const { return window_toggle_; }

    // clk cycles that train_busy stayed high in its latest run
    long busy_cycles() const { return busy_cycles_; }
    std::vector<std::string> protocol_errors() const;

    // Words the logic handed to the host, per DQ in arrival order
    const std::vector<std::vector<int>> &host_words() const { return host_words_; }

    // Host outcomes in order, D for each word row and L for each lost read
    const std::string &host_outcomes() const { return host_outcomes_; }

private:
    enum class EventKind { Word, WordClkRise, WordClkFall, ShortBurst, Window };

    struct Event {
        double time_ps;
        long order;
        EventKind kind;
        int dq;
        int value;
        long window;
        int judged;    // word against the DRAM's bits: 1 right, 0 wrong, -1 not judged
        int even_wrong;
        int odd_wrong;
        bool operator>(const Event &other) const
        {
            return time_ps != other.time_ps ? time_ps > other.time_ps : order > other.order;
        }
    };

    LineView view(double from_ps, double to_ps);
    void schedule(double time_ps, EventKind kind, int dq, int value, long window, int judged = -1,
                  int even_wrong = 0, int odd_wrong = 0);
    void run_events(double until_ps);
    void observe(double rise_ps);
    void read_controls();
    void start_burst(double command_ps, int pattern);
    void open_slot(double launch_ps, int ph);
    void advance_forced(double rise_ps, bool closing);
    void drive_words(const WindowCapture &capture, int first_burst, long window, double not_before_ps,
                     int gated_burst, const std::vector<std::vector<ExpectedWord>> *expected = nullptr);
    void close_forced(double close_ps);
    void note_trial(bool reset_pulse);
    int infer_stage();

    Params params_;
    HarnessOptions options_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vkg_read_slice> top_;

    long cycle_ = 0;
    double now_ps_ = 0.0;
    long order_ = 0;
    long window_ = 0;
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events_;

    Dram dram_;
    Line line_;
    double reach_ps_ = 0.0;
    Controls controls_;
    Noise noise_;
    int rl_ = 4;

    // Inputs staged for the next clk edge
    bool psel_ = false, penable_ = false, pwrite_ = false, host_rd_ = false;
    std::uint8_t paddr_ = 0;
    std::uint32_t pwdata_ = 0;
    bool sampled_ready_ = false, sampled_error_ = false;
    std::uint32_t sampled_data_ = 0;

    // Slice state
    std::uint64_t word_ = 0;
    std::uint8_t word_clk_ = 0;
    bool short_burst_ = false;
    bool window_toggle_ = false;
    long short_opening_ = -1;
    int next_read_edges_ = -1;
    bool next_read_released_ = false;
    std::vector<double> last_word_clk_ps_;
    double gate_busy_until_ps_ = -1e30;
    long gate_reset_window_ = -1;
    ForcedPieces forced_;
    long forced_window_ = 0;

    // Capture path across windows, with what a forced window started from
    // and the edges it passed, so its close can be replayed exactly
    CaptureState capture_{kDqCount};
    CaptureState capture_before_gated_{kDqCount};
    CaptureState forced_start_{kDqCount};
    std::vector<PassedEdge> forced_edges_;
    bool open_req_was_ = false;
    bool force_open_was_ = false;
    bool gate_rst_was_ = false;
    bool host_refused_ = false;
    bool sampler_cal_seen_ = false;
    bool busy_was_ = false;
    long busy_cycles_ = 0;

    // Trial bookkeeping
    struct TrialState {
        int stage = kStageNone;
        int value = -1;
        int words = 0;
        int word_errors = 0;
        int even_bits_wrong = 0;
        int odd_bits_wrong = 0;
        long launches = 0;
        int reads = 0;
        int slot = -1;
        int even_code = -1;
        int odd_code = -1;
        int vref_code = -1;
    } trial_;
    int gated_stage_ = kStageNone;
    std::vector<TrialRow> trials_;
    std::vector<LaunchRecord> launches_;
    std::deque<double> unlaunched_;
    std::set<long> cancelled_;
    std::map<long, double> cut_ps_;    // words of a window later than this are dropped

    HarnessCounts counts_;
    std::vector<std::vector<int>> host_words_;
    std::string host_outcomes_;
    std::vector<std::string> protocol_errors_;
};

}  // namespace kg::link
