// ----------------------------------------------------------------------------
// test_gate_setup.cpp   Setup of the strobe gates from the enable sweep
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "gate_setup.hpp"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

namespace {

// The call must throw, and its message must name every word given
void fails_naming(const std::function<void()> &call, const std::vector<std::string> &words, const std::string &what)
{
    std::string message;
    try {
        call();
    } catch (const std::exception &error) {
        message = error.what();
    }
    bool named = !message.empty();
    for (const auto &word : words)
        named = named && message.find(word) != std::string::npos;
    if (!named)
        std::printf("  message: '%s'\n", message.c_str());
    check::expect(named, what);
}

kg::SetupTrial trial(double target, double enable, double rise, double lag, bool found = true)
{
    kg::SetupTrial out;
    out.target_ps = target;
    out.found = found;
    out.enable_ps = enable;
    out.rise_ps = rise;
    out.gated_ps = rise + lag;
    out.open_ps = enable + 8.0;
    return out;
}

// Reference lag 5 ps. Edge 0 moves by 2 ps at a target of 0, and by 1.2 ps
// at 1, so the setup is that of the trial at 2: 29.1 - 27 = 2.1 ps.
std::vector<kg::SetupTrial> known_sweep()
{
    kg::SetupTrial reference = trial(0.0, 27.0, 200.0, 5.0);
    reference.early = true;
    return {reference,
            trial(12.0, 27.0, 39.0, 5.01),
            trial(8.0, 27.0, 35.0, 5.02),
            trial(4.0, 27.0, 31.1, 5.1),
            trial(0.0, 27.1, 27.0, 7.0),
            trial(-4.0, 27.2, 23.0, 11.0),
            trial(3.0, 27.0, 30.1, 5.4),
            trial(2.0, 27.0, 29.1, 5.9),
            trial(1.0, 27.0, 28.1, 6.2)};
}

std::string lines_of(const std::vector<kg::SetupTrial> &trials)
{
    std::ostringstream out;
    int index = 0;
    for (const auto &t : trials) {
        out << "setup_trial 1 " << index++ << " ";
        if (t.early)
            out << "early";
        else
            out << t.target_ps;
        out << " " << (t.found ? 1 : 0) << " " << t.enable_ps << " " << t.rise_ps << " " << t.gated_ps << " "
            << t.open_ps << "\n";
    }
    return out.str();
}

std::string write_log(const std::string &name, const std::string &text)
{
    std::filesystem::path path = std::filesystem::temp_directory_path() / name;
    std::ofstream(path) << text;
    return path.string();
}

}  // namespace

int main()
{
    // ------------------------------------------------------------------------
    // Known answer
    // ------------------------------------------------------------------------

    std::vector<kg::SetupTrial> sweep = known_sweep();
    kg::GateSetup setup = kg::measure_setup(sweep);
    check::near(setup.setup_ps, 2.1, 1e-9, "setup of the last trial before the 1 ps move");
    check::near(setup.lag_ps, 5.0, 1e-9, "reference lag");
    check::near(setup.enable_open_ps, 8.0, 1e-9, "enable to gate_open");
    check::near(setup.passed_target_ps - setup.moved_target_ps, 1.0, 1e-9, "passed and moved 1 ps apart");
    check::expect(setup.trials == 8, "eight trials on the ladder");

    std::vector<kg::SetupTrial> reversed(sweep.rbegin(), sweep.rend());
    check::near(kg::measure_setup(reversed).setup_ps, 2.1, 1e-9, "trial order does not matter");

    // A move of exactly 1 ps fails, and an earlier gated edge is a move too
    std::vector<kg::SetupTrial> edge = sweep;
    edge[7].gated_ps = edge[7].rise_ps + 6.0;
    check::near(kg::measure_setup(edge).setup_ps, 3.1, 1e-9, "a 1.0 ps move is a move");
    std::vector<kg::SetupTrial> earlier = sweep;
    earlier[7].gated_ps = earlier[7].rise_ps + 3.9;
    check::near(kg::measure_setup(earlier).setup_ps, 3.1, 1e-9, "edge 0 1.1 ps early is a move");
    std::vector<kg::SetupTrial> closed = sweep;
    closed[7].found = false;
    check::near(kg::measure_setup(closed).setup_ps, 3.1, 1e-9, "a trial that never opened is a move");
    check::near(kg::measure_setup(sweep, 0.5).setup_ps, 3.1, 1e-9, "a 0.5 ps limit moves the answer to 3.1 ps");

    // The latest passing trial is the one before the first move, even if a
    // later trial passes again
    std::vector<kg::SetupTrial> again = sweep;
    again[7].gated_ps = again[7].rise_ps + 6.5;
    again[8].gated_ps = again[8].rise_ps + 5.0;
    check::near(kg::measure_setup(again).setup_ps, 3.1, 1e-9, "a pass after the first move is ignored");

    // ------------------------------------------------------------------------
    // Sweeps that cannot give a setup
    // ------------------------------------------------------------------------

    std::vector<kg::SetupTrial> coarse_only(sweep.begin(), sweep.begin() + 6);
    fails_naming([&] { kg::measure_setup(coarse_only); }, {"1 ps"}, "a 4 ps gap is not resolved");
    std::vector<kg::SetupTrial> no_move(sweep.begin(), sweep.begin() + 4);
    fails_naming([&] { kg::measure_setup(no_move); }, {"no trial moved"}, "a sweep without a move fails");
    std::vector<kg::SetupTrial> all_moved = sweep;
    all_moved[1].gated_ps += 3.0;
    fails_naming([&] { kg::measure_setup(all_moved); }, {"earliest"}, "a move at the earliest trial fails");
    std::vector<kg::SetupTrial> no_reference(sweep.begin() + 1, sweep.end());
    fails_naming([&] { kg::measure_setup(no_reference); }, {"no reference"}, "a sweep without its reference fails");
    std::vector<kg::SetupTrial> two_references = sweep;
    two_references.push_back(sweep[0]);
    fails_naming([&] { kg::measure_setup(two_references); }, {"more than one"}, "two references fail");
    std::vector<kg::SetupTrial> shut = sweep;
    shut[0].found = false;
    fails_naming([&] { kg::measure_setup(shut); }, {"reference", "did not open"}, "a closed reference fails");
    std::vector<kg::SetupTrial> near_reference = sweep;
    near_reference[0].rise_ps = 35.0;
    fails_naming([&] { kg::measure_setup(near_reference); }, {"far ahead"}, "a reference near the enable fails");
    std::vector<kg::SetupTrial> twice = sweep;
    twice[6].target_ps = 2.0;
    fails_naming([&] { kg::measure_setup(twice); }, {"two trials"}, "two trials at one target fail");

    // ------------------------------------------------------------------------
    // Trial lines and the log
    // ------------------------------------------------------------------------

    std::istringstream text("noise\n" + lines_of(sweep) + "gate_setup_ps = 2.1\n");
    std::vector<kg::SetupTrial> parsed = kg::parse_setup_trials(text, "log");
    check::expect(parsed.size() == 9 && parsed[0].early && !parsed[1].early, "nine trial lines, the first early");
    check::near(kg::measure_setup(parsed).setup_ps, 2.1, 1e-6, "parsed lines give the same answer");

    auto parse = [](const std::string &line) {
        std::istringstream input(line);
        return kg::parse_setup_trials(input, "log");
    };
    fails_naming([&] { parse("setup_trial 1 0 4 1 27 31 36\n"); }, {"8 fields", "line 1"}, "a short line fails");
    fails_naming([&] { parse("setup_trial 1 0 4 1 27 31 36 35 9\n"); }, {"8 fields"}, "a long line fails");
    fails_naming([&] { parse("setup_trial 1 0 4 1 27 3l 36 35\n"); }, {"3l"}, "a garbled time is named");
    fails_naming([&] { parse("setup_trial 1 0 4 2 27 31 36 35\n"); }, {"found"}, "a found flag of 2 fails");
    fails_naming([&] { parse("setup_trial 1 0 late 1 27 31 36 35\n"); }, {"late"}, "an unknown target word fails");
    fails_naming([&] { parse("setup_trial 1.5 0 4 1 27 31 36 35\n"); }, {"counts"}, "a fractional run fails");

    std::string good = write_log("kg_setup_good.log", lines_of(sweep) + "gate_setup_ps = 2.100000e+00\n");
    check::near(kg::read_gate_setup(good).setup_ps, 2.1, 1e-6, "log with agreeing figure reads");
    std::string disagree = write_log("kg_setup_disagree.log", lines_of(sweep) + "gate_setup_ps = 3.1\n");
    fails_naming([&] { kg::read_gate_setup(disagree); }, {"printed", "3.1"}, "a figure that disagrees fails");
    std::string no_figure = write_log("kg_setup_no_figure.log", lines_of(sweep));
    fails_naming([&] { kg::read_gate_setup(no_figure); }, {"gate_setup_ps"}, "a log without the figure fails");
    std::string garbled = write_log("kg_setup_garbled.log", lines_of(sweep) + "gate_setup_ps = 2.1ps\n");
    fails_naming([&] { kg::read_gate_setup(garbled); }, {"gate_setup_ps"}, "a garbled figure fails");
    std::string repeated = write_log("kg_setup_repeated.log",
                                     lines_of(sweep) + "gate_setup_ps = 2.1\ngate_setup_ps = 2.1\n");
    fails_naming([&] { kg::read_gate_setup(repeated); }, {"2 gate_setup_ps"}, "two figures fail");
    std::string empty = write_log("kg_setup_empty.log", "gate_setup_ps = 2.1\n");
    fails_naming([&] { kg::read_gate_setup(empty); }, {"no reference"}, "a log without trials fails");
    fails_naming([] { kg::read_gate_setup("/nonexistent/model_setup.log"); }, {"model_setup.log"},
                 "a missing log is named");
    for (const auto &path : {good, disagree, no_figure, garbled, repeated, empty})
        std::filesystem::remove(path);

    return check::finish();
}
