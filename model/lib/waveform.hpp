// ----------------------------------------------------------------------------
// waveform.hpp   Sampled waveforms from ngspice wrdata files
// ----------------------------------------------------------------------------
#pragma once

#include <istream>
#include <string>
#include <vector>

namespace kg {

// Times are held in ps, values as written (V, W)
struct Waveform {
    std::vector<std::string> names;
    std::vector<double> time_ps;
    std::vector<std::vector<double>> columns;

    bool has(const std::string &name) const;
    const std::vector<double> &column(const std::string &name) const;
    void add(const std::string &name, std::vector<double> values);
};

// A header of names (time first is not required), then rows of numbers. The
// run must reach end_ps less 1 ps, and v(x) is read as x.
Waveform parse_wrdata(std::istream &stream, const std::vector<std::string> &required, double end_ps,
                      const std::string &source);
Waveform read_wrdata(const std::string &path, const std::vector<std::string> &required, double end_ps);

// ----------------------------------------------------------------------------
// Crossings and integrals, linear between samples
// ----------------------------------------------------------------------------

enum class Edge { Rising, Falling, Either };

std::vector<double> crossings(const std::vector<double> &time, const std::vector<double> &values,
                              double threshold, Edge edge);
double value_at(const std::vector<double> &time, const std::vector<double> &values, double at);
double integrate(const std::vector<double> &time, const std::vector<double> &values, double from,
                 double to);

}  // namespace kg
