// ----------------------------------------------------------------------------
// delay_table.cpp   Strobe delay table reader and figures
// ----------------------------------------------------------------------------
#include "delay_table.hpp"
#include "text.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace kg {

namespace {

[[noreturn]] void fail(const std::string &name, int line, const std::string &what)
{
    std::ostringstream message;
    message << name;
    if (line > 0)
        message << ":" << line;
    message << ": " << what;
    throw std::runtime_error(message.str());
}

struct PhaseFigures {
    double range;
    double step_max;
    int backward;
};

// A step whose delay does not increase counts as backward, a flat one too
PhaseFigures phase_figures(const std::vector<double> &delay)
{
    PhaseFigures figures{delay.back() - delay.front(), 0.0, 0};
    for (std::size_t code = 1; code < delay.size(); ++code) {
        double step = delay[code] - delay[code - 1];
        figures.step_max = std::max(figures.step_max, std::fabs(step));
        if (step <= 0.0)
            ++figures.backward;
    }
    return figures;
}

}  // namespace

DelayTable parse_delay_table(std::istream &input, const std::string &name)
{
    DelayTable table;
    std::string text;
    int line = 0;

    while (std::getline(input, text)) {
        ++line;
        std::istringstream fields(text);
        std::vector<std::string> tokens;
        for (std::string token; fields >> token;)
            tokens.push_back(token);
        if (tokens.empty() || tokens[0][0] == '#')
            continue;

        if (tokens.size() != 3)
            fail(name, line, "expected code, even and odd delay, got " + std::to_string(tokens.size()) + " fields");
        double code = 0.0, even = 0.0, odd = 0.0;
        if (!to_number(tokens[0], code) || !to_number(tokens[1], even) || !to_number(tokens[2], odd))
            fail(name, line, "not a number in '" + text + "'");
        int expected = static_cast<int>(table.even.size());
        if (code != expected)
            fail(name, line, "code " + tokens[0] + " where code " + std::to_string(expected) + " belongs");
        if (expected >= delay_codes)
            fail(name, line, "more than " + std::to_string(delay_codes) + " codes");
        if (even < 0.0 || odd < 0.0)
            fail(name, line, "negative delay");

        table.even.push_back(even);
        table.odd.push_back(odd);
    }

    if (table.even.size() != static_cast<std::size_t>(delay_codes))
        fail(name, 0, "short table, " + std::to_string(table.even.size()) + " of " + std::to_string(delay_codes) +
                          " codes");
    return table;
}

DelayTable read_delay_table(const std::string &path)
{
    std::ifstream input(path);
    if (!input)
        fail(path, 0, "cannot open the delay table");
    return parse_delay_table(input, path);
}

DelayFigures delay_figures(const DelayTable &table)
{
    if (table.even.size() != static_cast<std::size_t>(delay_codes) ||
        table.odd.size() != static_cast<std::size_t>(delay_codes))
        throw std::runtime_error("delay table does not hold " + std::to_string(delay_codes) + " codes a phase");

    PhaseFigures even = phase_figures(table.even);
    PhaseFigures odd = phase_figures(table.odd);

    DelayFigures figures;
    figures.range_ps = std::min(even.range, odd.range);
    figures.step_max_ps = std::max(even.step_max, odd.step_max);
    figures.backward_steps = even.backward + odd.backward;
    figures.insertion_even_ps = table.even.front();
    figures.insertion_odd_ps = table.odd.front();
    return figures;
}

}  // namespace kg
