// ----------------------------------------------------------------------------
// delay_table.hpp   Strobe delay table reader and figures
// ----------------------------------------------------------------------------
#pragma once

#include <istream>
#include <string>
#include <vector>

namespace kg {

constexpr int delay_codes = 128;

// Delay in ps of every code, indexed by code
struct DelayTable {
    std::vector<double> even;
    std::vector<double> odd;
};

struct DelayFigures {
    double range_ps;
    double step_max_ps;
    int backward_steps;
    double insertion_even_ps;
    double insertion_odd_ps;
};

// Both throw std::runtime_error on a missing, short, long or garbled table
DelayTable parse_delay_table(std::istream &input, const std::string &name);
DelayTable read_delay_table(const std::string &path);

DelayFigures delay_figures(const DelayTable &table);

}  // namespace kg
