// ----------------------------------------------------------------------------
// link_model.hpp   Link equations of the read slice model
// ----------------------------------------------------------------------------
#pragma once

#include "stimulus.hpp"

#include <array>
#include <cstdint>
#include <limits>
#include <random>
#include <string>
#include <vector>

namespace kg {

// ----------------------------------------------------------------------------
// Constants
// ----------------------------------------------------------------------------

constexpr int    kDelayCodes        = 128;
constexpr int    kTrimCodes         = 64;
constexpr int    kTrimZero          = 32;
constexpr int    kStrobeEdges       = 16;
constexpr int    kVrefNominalCode   = 50;
constexpr double kVrefStepMv        = 2.5;
constexpr double kHalfCyclePs       = 125.0;     // clk4g half-cycle, gate slot step
constexpr int    kTimeoutHalfCycles = 21;
constexpr int    kNoEdgeHalfCycles  = 2;
constexpr double kClkPhasePs        = 60.0;
constexpr double kLogicPeriodPs     = 1000.0;
constexpr double kDramLatencyPs     = 5190.0;
constexpr double kNoisePadMv        = 2.0;       // rms, referred to the pad
constexpr double kJitterPs          = 1.0;       // rms
constexpr double kTargetRate        = 1e-12;
constexpr double kBandStepPs        = 5.0;
constexpr double kBandSpanPs        = 2500.0;    // sweep reach either side of beat 0

// gate_close_ps and release_high_ps read "never" in the parameter file when
// the transistor run ended before the gate closed or the strobe read high
constexpr double kNeverPs           = std::numeric_limits<double>::infinity();

// ----------------------------------------------------------------------------
// Parameter file
// ----------------------------------------------------------------------------

struct Params {
    std::string corner;
    double temp_c = 0.0;
    double vdd_v = 0.0;
    double dt_ps = 0.0;

    // Line, mV at the sampler input unless the key says pad
    double dq_low_mv = 0.0;
    double dq_high_mv = 0.0;
    std::vector<double> dq_rise_mv;
    std::vector<double> dq_fall_mv;
    std::vector<double> dq_pad_rise_mv;
    std::vector<double> xtalk_a_pad_mv;
    std::vector<double> xtalk_b_pad_mv;
    std::vector<double> dqs_t_pad_rise_mv;
    std::vector<double> dqs_c_pad_rise_mv;
    double dq_rx_gain = 0.0;
    double dq_rx_delay_ps = 0.0;

    // Strobe, 16 edges each
    std::vector<double> strobe_pad_ps;
    std::vector<double> strobe_gated_ps;
    double dqs_rx_dcd_ps = 0.0;

    // Gate
    double preamble_low_ps = 0.0;
    double release_high_ps = 0.0;
    double gate_check_ps = 0.0;     // slot edge to the strobe-low check
    double gate_enable_ps = 0.0;    // slot edge to the strobe gates' enable (gate_closed falling)
    double gate_open_ps = 0.0;      // slot edge to gate_open rising
    double gate_setup_ps = 0.0;     // first strobe rise at the gate input less the latest enable
    double gate_pass_ps = 0.0;      // strobe_b fall at the gate input to the rise of gstrobe
    double gate_close_ps = 0.0;

    // Delay line, sampler and capture
    std::vector<double> delay_even_ps;   // 128 codes
    std::vector<double> delay_odd_ps;
    double sampler_aperture_ps = 0.0;
    double sampler_decision_ps = 0.0;
    std::vector<double> trim_mv;         // 64 codes
    double word_clk_ps = 0.0;
    double word_setup_ps = 0.0;
    double word_hold_ps = 0.0;
};

// Every key of the file, in file order
const std::vector<std::string> &param_keys();

// Keys that the gate band reads (strobe and gate timing)
const std::vector<std::string> &gate_param_keys();

// Both throw std::runtime_error naming the key and line on a missing,
// repeated, unknown or garbled entry. With keys given, only those keys must
// be present, and other known keys are still read and checked.
Params parse_params(const std::string &text, const std::string &source);
Params parse_params(const std::string &text, const std::string &source, const std::vector<std::string> &keys);
Params read_params(const std::string &path);
Params read_params(const std::string &path, const std::vector<std::string> &keys);

// Table sizes and value ranges of a full parameter set, throws on the first fault
void check_params(const Params &params);

// Order and range of the gate keys alone, throws on the first fault
void check_gate_timing(const Params &params);

std::string format_params(const Params &params, const std::string &header = "");
void write_params(const std::string &path, const Params &params, const std::string &header = "");

// Closed-form parameter set: one-pole steps and linear delay tables
Params synthetic_params(const std::string &corner = "tt");

// ----------------------------------------------------------------------------
// Line of bursts at the DRAM pins
// ----------------------------------------------------------------------------

enum class Phase { Even, Odd };

// One read burst as the DRAM drives it. The strobe drives edges 0 to
// strobe_edges - 1 and then stays static low until the postamble ends at
// beat0 + 19 UI, whatever the edge count. A seamless burst starts one UI
// after edge 15 of the burst before it, with no preamble and no release
// between them.
struct LineBurst {
    double beat0_ps = 0.0;                  // beat 0 leaves the DRAM pins
    std::vector<std::vector<int>> bits;     // [dq][beat], 16 bits each
    int strobe_edges = kStrobeEdges;        // 16, or 14 and 0 in fault cases
    bool seamless = false;
    bool strobe_released = false;           // DQS never driven: no preamble, no edges
};

// Bursts in time order and the aggressor streams, one bit a UI from t = 0.
// The DQ is released between bursts, which the model takes as a low.
struct Line {
    int dq_count = 1;
    double clk_phase_ps = kClkPhasePs;      // clk4g rises at clk_phase_ps + 250 n
    std::vector<LineBurst> bursts;
    std::vector<int> aggressor_a;
    std::vector<int> aggressor_b;
};

// Order, sizes and seamless spacing, throws on the first fault
void check_line(const Line &line);

// Plain aggressor streams (aggressor_bits of stimulus) from t = 0 up to
// until_ps, the same for every DQ
void add_aggressors(Line &line, double until_ps, unsigned seed_a = 1, unsigned seed_b = 2);

// One DQ line from the lane's own plan: its bursts, bits and aggressor slots
Line line_from_lane(const LaneStimulus &lane, unsigned seed_a = 1, unsigned seed_b = 2);

// Gapped BL16 PRBS7 traffic on plan_lane's default plan and aggressor slots.
// DQ 0 carries the lane's own victim bits (seed 127), DQ d > 0 the same plan
// from seed d. The traffic of the margin and band figures.
Line gapped_traffic(int bursts = 8, int dq_count = 1);

// Time of the DRAM's strobe release (end of the postamble) of burst b
double release_ps(const Line &line, std::size_t b);

// ----------------------------------------------------------------------------
// Controls in force at the samplers
// ----------------------------------------------------------------------------

// Offsets of one DQ in mV: dq_rx's at its pad, the samplers' at their inputs
struct DqOffsets {
    double dq_rx_pad_mv = 0.0;
    double sampler_even_mv = 0.0;
    double sampler_odd_mv = 0.0;
};

struct Controls {
    int even_code = 0;
    int odd_code = 0;
    int vref_code = kVrefNominalCode;
    bool dq_cal = false;
    bool force_open = false;
    std::vector<int> trim_even;          // per DQ, empty for code 32 everywhere
    std::vector<int> trim_odd;
    std::vector<DqOffsets> offsets;      // per DQ, empty for none
    Phase late_phase = Phase::Odd;       // the phase that dqs_rx_dcd_ps moves later
    bool apply_dcd = false;
};

// ----------------------------------------------------------------------------
// Line waveform at the sampler input (outp - outn, mV)
// ----------------------------------------------------------------------------

// Step response value with the last sample held
double response_at(const std::vector<double> &response, double dt_ps, double t_ps);

// dq_rx as a static limiting curve of its differential input x = pad - Vref
// (mV): slope dq_rx_gain at x = 0, reaching dq_high_mv and dq_low_mv where the
// pad reaches the ends of dq_pad_rise_mv
double front_end_mv(const Params &params, double x_mv);

// Superposed pad steps and crosstalk of one DQ through dq_rx's delay and
// curve, no offsets, Vref at 125 mV
double line_voltage(const Params &params, const Line &line, int dq, double t_ps);

// Local slope in mV/ps of the same sum
double line_slope(const Params &params, const Line &line, int dq, double t_ps);

// Small-signal equivalent of the offsets, trim and Vref shift at one phase's
// sampler input; the waveform itself takes dq_rx's offset and Vref through
// the front-end curve
double phase_offset_mv(const Params &params, const Controls &controls, int dq, Phase phase);

// What the sampler of one phase sees: dq_cal gives the offsets alone
double sampler_input_mv(const Params &params, const Line &line, const Controls &controls, int dq, Phase phase,
                        double t_ps);

// Offset left at one phase's sampler input after calibration: dq_rx's input
// tied to Vref, its offset through the front-end curve, the sampler's own and
// the trim of trim_code. Throws on a code outside the trim table.
double trimmed_offset_mv(const Params &params, const DqOffsets &offsets, Phase phase, int trim_code);

// Precomputed sum for one DQ, for long runs. The free functions above build
// one on every call. It keeps a pointer to params, which must outlive it.
class DqWave {
public:
    DqWave(const Params &params, const Line &line, int dq);
    double pad_mv(double t_ps) const;
    double voltage(double t_ps) const;
    double slope(double t_ps) const;

private:
    struct Event {
        double time_ps;
        int kind;        // 0 rise, 1 fall, 2 and 3 AGG_A up and down, 4 and 5 AGG_B, all at the pad
    };
    double contribution(const Event &event, double t_ps) const;

    const Params *params_;
    std::vector<Event> events_;
    std::vector<double> settled_;   // settled sum of the events before each index
    double reach_ps_ = 0.0;
};

// Line waveform on a time grid, for plots and tests
std::vector<double> line_trace(const Params &params, const Line &line, int dq, double from_ps, double to_ps,
                               double step_ps);

// ----------------------------------------------------------------------------
// Strobe timing
// ----------------------------------------------------------------------------

// DRAM edge n of burst b leaves the pins
double dram_edge_ps(const Line &line, std::size_t b, int n);

// DRAM edge to the gated strobe crossing. A seamless burst uses the
// toggling value (mean of edges 8..15) for every edge.
double gated_delay_ps(const Params &params, const LineBurst &burst, int n);

// Gated strobe crossing of edge n of burst b
double gated_edge_ps(const Params &params, const Line &line, std::size_t b, int n);

// Delay of one phase's path at a code, with the duty-cycle error if it applies
double path_delay_ps(const Params &params, const Controls &controls, Phase phase);

// Sampler clock crossing and effective sampling instant of edge n of burst b
// (even n clocks the even sampler)
double sampler_clock_ps(const Params &params, const Line &line, const Controls &controls, std::size_t b, int n);
double sampling_instant_ps(const Params &params, const Line &line, const Controls &controls, std::size_t b, int n);

// ----------------------------------------------------------------------------
// Gate
// ----------------------------------------------------------------------------

// Strobe at the gate input as a list of level changes
struct StrobeChange {
    double time_ps = 0.0;
    bool high = false;           // level after the change
    int burst = -1;
    int edge = -1;               // driven edge index, -1 for a preamble fall or release rise
};

// Level changes of the strobe at the gate over the whole line. It reads high
// in a released gap, low from preamble_low_ps after the preamble starts, toggles
// at the gated strobe times, and reads high again release_high_ps after the
// postamble ends unless the next preamble has pulled it low before.
std::vector<StrobeChange> strobe_at_gate(const Params &params, const Line &line);

// Level of the strobe at the gate at one time
bool strobe_high_at(const std::vector<StrobeChange> &strobe, double t_ps);

// Slot edge of a gate request launched at a clk edge:
// t_s = launch + 125 ps, slot edge = t_s + 125 ph
double slot_edge_ps(double launch_ps, int ph);

// Launch time of open_req for a read command: T_cmd + 1000 (rl + gate_offset / 8)
double gate_launch_ps(double command_ps, int rl, int gate_offset);

enum class GateClose { None, Count, NoEdge, Timeout, Cancelled, Late };

struct PassedEdge {
    double time_ps = 0.0;        // gated strobe crossing
    bool rising = false;         // rising clocks the even sampler
    int burst = -1;
    int edge = -1;               // driven edge index, -1 for a spurious edge
};

struct GateOutcome {
    bool opened = false;
    double slot_ps = 0.0;
    double check_ps = 0.0;
    double open_ps = 0.0;
    double close_ps = 0.0;       // infinity while it never closes
    GateClose how = GateClose::None;
    bool short_burst = false;
    int first_edge = -1;         // driven index of the first edge passed, -1 for none
    int edges_passed = 0;        // driven edges passed
    int spurious_passed = 0;     // preamble falls and release rises passed
    double last_odd_high_ps = std::numeric_limits<double>::infinity();   // last odd clock, until the close
    std::vector<PassedEdge> edges;   // every passed edge in time order
};

// Outcome of one slot edge on the line. The gate counts strobe falls (rising
// gstrobe_b) ahead of the delay line and closes gate_close_ps after the 8th,
// so no delay code moves the close. A strobe that rises after the check and
// less than gate_setup_ps after the enable makes the opening late: the model
// cannot tell what such an edge clocks, so the trial fails (how Late, no edge
// passed, short_burst set) rather than passing a runt.
GateOutcome gate_slot(const Params &params, const Line &line, double slot_ps);
GateOutcome gate_slot(const Params &params, const Line &line, double slot_ps,
                      const std::vector<StrobeChange> &strobe);

// force_open over a time range: every change of the strobe passes
GateOutcome gate_forced(const Params &params, const Line &line, const Controls &controls, double from_ps,
                        double to_ps);
GateOutcome gate_forced(const Params &params, const Controls &controls, double from_ps, double to_ps,
                        const std::vector<StrobeChange> &strobe);

// ----------------------------------------------------------------------------
// Decisions and words
// ----------------------------------------------------------------------------

// Seeded noise source, never seeded from a clock, with the decision noise
// that it stands for in rms mV at the pad
class Noise {
public:
    explicit Noise(std::uint64_t seed, double pad_mv = kNoisePadMv);
    double gaussian(double sigma);
    double pad_mv() const { return pad_mv_; }

private:
    std::mt19937_64 engine_;
    std::normal_distribution<double> normal_{0.0, 1.0};
    double pad_mv_;
};

// One decision: v + noise (pad_mv rms at the pad times the gain) at a sampling
// instant moved by jitter (1 ps rms)
int decide(const Params &params, const Line &line, const Controls &controls, int dq, Phase phase,
           double instant_ps, Noise &noise);
int decide(const Params &params, const DqWave &wave, const Controls &controls, int dq, Phase phase,
           double instant_ps, Noise &noise);

struct Word {
    double word_clk_ps = 0.0;    // word_clk rises
    int value = 0;               // {odd3,even3,odd2,even2,odd1,even1,odd0,even0}
    int burst = -1;              // burst of the odd edge that completed it, -1 if spurious
    int first_beat = -1;         // driven beat of even0, -1 if spurious or shifted
};

// What the capture path carries from one window to the next: the slot
// latches of every DQ's two deser4, their slot pointers, and word_clock's
// count of odd decisions with its word_clk level. burst_start clears the
// pointers and the count at a gated opening, and nothing else does, so a
// forced window goes on from where the last window left them.
struct CaptureState {
    explicit CaptureState(int dq_count = 0);
    std::vector<std::array<std::array<int, 4>, 2>> slots;   // [dq][phase][slot]
    int pointer[2] = {0, 0};
    int odd_count = 0;           // odd decisions since the clear, modulo 4
    bool word_clk = false;
};

// word_clock. word_clk is a flop on the decision tick that is set when the
// count steps from 3 to 0, so it rises on the 4th and 8th decision after a
// clear and falls on the next one. The clear resets the count alone and
// never moves word_clk.
void word_clock_clear(CaptureState &state);
void word_clock_tick(CaptureState &state);

struct WordClkEdge {
    double time_ps = 0.0;
    bool rising = false;
};

struct WindowCapture {
    std::vector<std::vector<Word>> words;      // per DQ, in word_clk order
    std::vector<WordClkEdge> word_clk;         // every DQ alike
    std::vector<double> ticks_ps;              // gated strobe time of each odd decision
};

// Words of every DQ through one gate window, formed as the slice does. A
// gated opening clears the beat pointers and word_clock's count (clear set).
// Each passed
// edge clocks its phase's pointer, each decision writes the slot it points
// at, and each odd decision steps word_clock, whose edges follow the odd
// sampler clock by word_clk_ps. A word is the slots as seen word_setup_ps
// before its word_clk rise. A last odd clock that the close ends sooner than
// sampler_decision_ps decides nothing, so it writes no bit and is no step.
WindowCapture capture_window(const Params &params, const std::vector<DqWave> &waves, const Controls &controls,
                             const GateOutcome &gate, Noise &noise, CaptureState &state, bool clear);

// The same from a slice whose count and slots are clear
std::vector<std::vector<Word>> gate_words(const Params &params, const Line &line, const Controls &controls,
                                          const GateOutcome &gate, Noise &noise);
std::vector<std::vector<Word>> gate_words(const Params &params, const std::vector<DqWave> &waves,
                                          const Controls &controls, const GateOutcome &gate, Noise &noise);

// ----------------------------------------------------------------------------
// Error estimate
// ----------------------------------------------------------------------------

double q_function(double x);
double q_inverse(double probability);

// sqrt((2 mV x g)^2 + (s x 1 ps)^2) for a slope s in mV/ps
double noise_sigma_mv(double gain, double slope_mv_per_ps);

// Q(margin / sigma), margin the signed voltage toward the sent bit, so a
// wrong decision gives a probability above one half
double bit_error_probability(double v_mv, int sent, double slope_mv_per_ps, double gain);

struct RateEstimate {
    double rate = 0.0;           // sum of p over the bits, divided by the bits
    int bits = 0;
};

// Estimated rate of one phase's bits, every burst and beat 0 included
RateEstimate estimate_rate(const Params &params, const Line &line, const Controls &controls, Phase phase);

// ----------------------------------------------------------------------------
// Timing margin (blocks.margin_ui)
// ----------------------------------------------------------------------------

struct PhaseRun {
    Phase phase = Phase::Even;
    Phase late_phase = Phase::Odd;    // the phase moved by dqs_rx_dcd_ps
    bool valid = false;
    std::string why;                  // reason when not valid
    int trained_code = 0;
    int low = -1;
    int high = -1;
    double width_ps = 0.0;
    double width_ui = 0.0;
    std::vector<double> rates;        // per code
};

// Run of passing codes that holds `trained`, invalid with a reason when the
// trained code fails or the run touches code 127
PhaseRun passing_run(const std::vector<double> &rates, const std::vector<double> &delay_ps, int trained);

// One phase swept over 0..127 at the other phase's trained code
PhaseRun sweep_phase(const Params &params, const Line &line, const Controls &trained, Phase phase);

struct MarginResult {
    double margin_ui = 0.0;           // worst run, 0 when any run is invalid
    int low_code = -1;                // lowest code of the runs, -1 when one has none
    std::vector<PhaseRun> runs;       // both phases with each phase late in turn
    int worst = -1;
};

// Smallest low code over the runs (blocks.margin_low_code), -1 when a run
// found no passing code; throws on an empty list
int margin_low_code(const std::vector<PhaseRun> &runs);

MarginResult timing_margin(const Params &params, const Line &line, int even_code, int odd_code);

// ----------------------------------------------------------------------------
// Gate band (gate.band_ps)
// ----------------------------------------------------------------------------

struct BandResult {
    double band_ps = 0.0;
    double low_ps = 0.0;              // open time less beat 0, first of the widest run
    double high_ps = 0.0;
    int points = 0;                   // open times tried
    double close_margin_ps = kNeverPs; // release less the close, worst burst
};

// Open time x after beat 0 is kept when, for every burst, the check and the
// opening both lie in [preamble start + preamble_low_ps, first rise at the
// gate input], the enable comes at least gate_setup_ps before that rise, and
// the count close (gate_close_ps after edge 15) comes no later than the
// strobe release. Needs only the gate keys.
BandResult gate_band(const Params &params, const Line &line);

// ----------------------------------------------------------------------------
// Eye and sampling margins against the lane
// ----------------------------------------------------------------------------

struct EyeResult {
    double eye_width_ui = 0.0;
    int crossings = 0;
    double channel_ps = 0.0;          // strobe pad crossing of edge 0 after beat 0
    double sampling_left_ps = 0.0;
    double sampling_right_ps = 0.0;
};

// Zero crossings of v(t), found on a grid of dt_ps
std::vector<double> line_crossings(const Params &params, const Line &line, int dq, double from_ps,
                                   double to_ps);

// The lane's definitions: crossings folded on the sent bit grid (bursts only,
// referred to the strobe's pad arrival), and the worst distance from each
// sampler clock crossing to the crossings before and after it
EyeResult eye_and_margins(const Params &params, const Line &line, int even_code, int odd_code);

}  // namespace kg
