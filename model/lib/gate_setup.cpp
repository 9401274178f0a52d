// ----------------------------------------------------------------------------
// gate_setup.cpp   Strobe gate setup from the enable sweep
// ----------------------------------------------------------------------------
#include "gate_setup.hpp"

#include "text.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace kg {

// ----------------------------------------------------------------------------
// Trial lines
// ----------------------------------------------------------------------------

std::vector<SetupTrial> parse_setup_trials(std::istream &log, const std::string &source)
{
    std::vector<SetupTrial> trials;
    std::string line;
    int line_number = 0;
    while (std::getline(log, line)) {
        ++line_number;
        std::istringstream words(line);
        std::string key;
        if (!(words >> key) || key != "setup_trial")
            continue;
        std::string where = source + " line " + std::to_string(line_number);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.size() != 8)
            throw std::runtime_error(where + ": setup_trial needs 8 fields, got " + std::to_string(fields.size()));

        SetupTrial trial;
        double run = 0.0, index = 0.0, found = 0.0;
        if (!to_number(fields[0], run) || !to_number(fields[1], index) || run != std::floor(run) ||
            index != std::floor(index) || run < 0 || index < 0)
            throw std::runtime_error(where + ": run and trial must be counts");
        trial.run = int(run);
        trial.trial = int(index);
        trial.early = fields[2] == "early";
        if (!trial.early && !to_number(fields[2], trial.target_ps))
            throw std::runtime_error(where + ": target '" + fields[2] + "' is neither a number nor early");
        if (!to_number(fields[3], found) || (found != 0.0 && found != 1.0))
            throw std::runtime_error(where + ": found flag '" + fields[3] + "' is not 0 or 1");
        trial.found = found == 1.0;
        double *times[] = {&trial.enable_ps, &trial.rise_ps, &trial.gated_ps, &trial.open_ps};
        for (int k = 0; k < 4; ++k)
            if (!to_number(fields[std::size_t(4 + k)], *times[k]))
                throw std::runtime_error(where + ": '" + fields[std::size_t(4 + k)] + "' is not a time");
        trials.push_back(trial);
    }
    return trials;
}

// ----------------------------------------------------------------------------
// Latest enable
// ----------------------------------------------------------------------------

GateSetup measure_setup(const std::vector<SetupTrial> &trials, double move_ps)
{
    GateSetup out;
    const SetupTrial *reference = nullptr;
    std::vector<const SetupTrial *> ladder;
    for (const auto &trial : trials) {
        if (!trial.early) {
            ladder.push_back(&trial);
            continue;
        }
        if (reference)
            throw std::runtime_error("setup sweep: more than one reference trial");
        reference = &trial;
    }
    if (!reference)
        throw std::runtime_error("setup sweep: no reference trial");
    if (!reference->found)
        throw std::runtime_error("setup sweep: the reference trial did not open the gate");
    out.lag_ps = reference->gated_ps - reference->rise_ps;
    out.enable_open_ps = reference->open_ps - reference->enable_ps;
    if (!(out.lag_ps > 0.0))
        throw std::runtime_error("setup sweep: gstrobe rises before the strobe in the reference trial");
    if (!(reference->rise_ps - reference->enable_ps > 20.0 * move_ps))
        throw std::runtime_error("setup sweep: the reference enable is not far ahead of the strobe rise");

    std::sort(ladder.begin(), ladder.end(),
              [](const SetupTrial *a, const SetupTrial *b) { return a->target_ps > b->target_ps; });
    for (std::size_t k = 1; k < ladder.size(); ++k)
        if (ladder[k]->target_ps == ladder[k - 1]->target_ps)
            throw std::runtime_error("setup sweep: two trials at a target of " + std::to_string(ladder[k]->target_ps) +
                                     " ps");
    out.trials = int(ladder.size());

    auto moved = [&](const SetupTrial *trial) {
        return !trial->found || !(std::fabs(trial->gated_ps - trial->rise_ps - out.lag_ps) < move_ps);
    };
    std::size_t first = 0;
    while (first < ladder.size() && !moved(ladder[first]))
        ++first;
    if (first == ladder.size())
        throw std::runtime_error("setup sweep: no trial moved edge 0, so the sweep stops short of the setup");
    if (first == 0)
        throw std::runtime_error("setup sweep: the earliest swept enable already moves edge 0");

    const SetupTrial *passed = ladder[first - 1];
    out.passed_target_ps = passed->target_ps;
    out.moved_target_ps = ladder[first]->target_ps;
    if (std::fabs(out.passed_target_ps - out.moved_target_ps - 1.0) > 1e-6)
        throw std::runtime_error("setup sweep: the last trial that passed (" + std::to_string(out.passed_target_ps) +
                                 " ps) and the first that moved (" + std::to_string(out.moved_target_ps) +
                                 " ps) are not 1 ps apart");
    out.setup_ps = passed->rise_ps - passed->enable_ps;
    return out;
}

GateSetup read_gate_setup(const std::string &log_path)
{
    std::ifstream log(log_path);
    if (!log)
        throw std::runtime_error("cannot open " + log_path);
    std::vector<SetupTrial> trials = parse_setup_trials(log, log_path);
    GateSetup setup;
    try {
        setup = measure_setup(trials);
    } catch (const std::runtime_error &error) {
        throw std::runtime_error(log_path + ": " + error.what());
    }

    // The deck takes the same decision in its own control block, and its
    // log repeats other names (kg_tstop) from run to run, so only this one
    // figure is read
    log.clear();
    log.seekg(0);
    double printed = 0.0;
    int printed_lines = 0;
    for (std::string line; std::getline(log, line);) {
        std::istringstream words(line);
        std::string name, equals, value, rest;
        if (!(words >> name) || name != "gate_setup_ps")
            continue;
        if (!(words >> equals >> value) || equals != "=" || (words >> rest) || !to_number(value, printed))
            throw std::runtime_error(log_path + ": cannot read the gate_setup_ps line '" + line + "'");
        ++printed_lines;
    }
    if (printed_lines != 1)
        throw std::runtime_error(log_path + ": " + std::to_string(printed_lines) +
                                 " gate_setup_ps figures, one expected");
    if (std::fabs(printed - setup.setup_ps) > 0.01)
        throw std::runtime_error(log_path + ": the deck printed gate_setup_ps " + std::to_string(printed) +
                                 " ps, its trial lines give " + std::to_string(setup.setup_ps) + " ps");
    return setup;
}

}  // namespace kg
