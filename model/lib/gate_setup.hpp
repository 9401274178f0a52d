// ----------------------------------------------------------------------------
// gate_setup.hpp   Strobe gate setup from the enable sweep
// ----------------------------------------------------------------------------
#pragma once

#include <istream>
#include <string>
#include <vector>

namespace kg {

// One opening of the sweep, times in ps after its slot edge
struct SetupTrial {
    int run = 0;
    int trial = 0;
    bool early = false;        // the reference, enable far ahead of the rise
    double target_ps = 0.0;    // planned setup of the trial
    bool found = false;        // the gate opened and every crossing was taken
    double enable_ps = 0.0;    // gate_closed falling
    double rise_ps = 0.0;      // strobe rising at the gate input
    double gated_ps = 0.0;     // gstrobe rising
    double open_ps = 0.0;      // gate_open rising
};

struct GateSetup {
    double setup_ps = 0.0;         // first rise less the latest enable that leaves edge 0 in place
    double enable_open_ps = 0.0;   // enable to gate_open, reference trial
    double lag_ps = 0.0;           // strobe rise to gstrobe rise, reference trial
    double passed_target_ps = 0.0;
    double moved_target_ps = 0.0;
    int trials = 0;
};

constexpr double kSetupMovePs = 1.0;

// "setup_trial RUN TRIAL TARGET FOUND ENABLE RISE GATED OPEN" lines, TARGET
// a number or the word early; other lines are skipped
std::vector<SetupTrial> parse_setup_trials(std::istream &log, const std::string &source);

// The trials in falling target order must pass (edge 0 moved by less than
// move_ps against the reference) up to one trial, and fail from the next,
// exactly 1 ps later. Throws when the sweep does not resolve the setup so.
GateSetup measure_setup(const std::vector<SetupTrial> &trials, double move_ps = kSetupMovePs);

// Trials of an ngspice log, measured, and held against the gate_setup_ps
// figure that the deck printed itself
GateSetup read_gate_setup(const std::string &log_path);

}  // namespace kg
