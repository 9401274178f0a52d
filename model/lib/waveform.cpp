// ----------------------------------------------------------------------------
// waveform.cpp   Sampled waveforms from ngspice wrdata files
// ----------------------------------------------------------------------------
#include "waveform.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace kg {

bool Waveform::has(const std::string &name) const
{
    return std::find(names.begin(), names.end(), name) != names.end();
}

const std::vector<double> &Waveform::column(const std::string &name) const
{
    auto found = std::find(names.begin(), names.end(), name);
    if (found == names.end())
        throw std::runtime_error("waveform has no column '" + name + "'");
    return columns[std::size_t(found - names.begin())];
}

void Waveform::add(const std::string &name, std::vector<double> values)
{
    if (has(name))
        throw std::runtime_error("waveform column '" + name + "' given twice");
    if (values.size() != time_ps.size())
        throw std::runtime_error("waveform column '" + name + "' has the wrong length");
    names.push_back(name);
    columns.push_back(std::move(values));
}

// ----------------------------------------------------------------------------
// wrdata reader
// ----------------------------------------------------------------------------

namespace {

std::string bare_name(const std::string &name)
{
    if (name.size() > 3 && (name[0] == 'v' || name[0] == 'V') && name[1] == '(' && name.back() == ')')
        return name.substr(2, name.size() - 3);
    return name;
}

}  // namespace

Waveform parse_wrdata(std::istream &stream, const std::vector<std::string> &required, double end_ps,
                      const std::string &source)
{
    std::string line;
    int number = 0;

    // Header
    std::vector<std::string> header;
    while (header.empty() && std::getline(stream, line)) {
        ++number;
        std::istringstream words(line);
        std::string word;
        while (words >> word)
            header.push_back(bare_name(word));
    }
    if (header.empty())
        throw std::runtime_error(source + ": empty file, no column names");
    for (std::size_t i = 0; i < header.size(); ++i) {
        if (std::count(header.begin(), header.end(), header[i]) > 1)
            throw std::runtime_error(source + ": column '" + header[i] + "' appears twice");
        char *end = nullptr;
        std::strtod(header[i].c_str(), &end);
        if (end == header[i].c_str() + header[i].size())
            throw std::runtime_error(source + ": first line holds numbers, not column names " +
                                     "(write with wr_vecnames set)");
    }
    auto time_at = std::find(header.begin(), header.end(), "time");
    if (time_at == header.end())
        throw std::runtime_error(source + ": no 'time' column");
    for (const auto &name : required)
        if (std::find(header.begin(), header.end(), name) == header.end())
            throw std::runtime_error(source + ": required column '" + name + "' is missing");
    std::size_t time_index = std::size_t(time_at - header.begin());

    // Rows
    std::vector<std::vector<double>> values(header.size());
    while (std::getline(stream, line)) {
        ++number;
        std::string where = source + " line " + std::to_string(number);
        const char *cursor = line.c_str();
        std::size_t field = 0;
        while (true) {
            while (*cursor == ' ' || *cursor == '\t' || *cursor == '\r')
                ++cursor;
            if (*cursor == '\0')
                break;
            char *end = nullptr;
            errno = 0;
            double value = std::strtod(cursor, &end);
            bool separated = *end == '\0' || *end == ' ' || *end == '\t' || *end == '\r';
            if (end == cursor || !separated)
                throw std::runtime_error(where + ": cannot read '" + line + "'");
            if (!std::isfinite(value))
                throw std::runtime_error(where + ": value is not finite (NaN or infinity)");
            if (field >= header.size())
                throw std::runtime_error(where + ": more values than the " +
                                         std::to_string(header.size()) + " columns");
            values[field++].push_back(value);
            cursor = end;
        }
        if (field == 0)
            continue;
        if (field != header.size())
            throw std::runtime_error(where + ": " + std::to_string(field) + " values for " +
                                     std::to_string(header.size()) + " columns");
    }

    Waveform wave;
    wave.time_ps = values[time_index];
    for (auto &t : wave.time_ps)
        t *= 1e12;
    if (wave.time_ps.size() < 2)
        throw std::runtime_error(source + ": fewer than two rows of data");
    for (std::size_t i = 1; i < wave.time_ps.size(); ++i)
        if (!(wave.time_ps[i] > wave.time_ps[i - 1]))
            throw std::runtime_error(source + ": time does not increase at row " + std::to_string(i + 1) +
                                     " (" + std::to_string(wave.time_ps[i]) + " ps)");
    if (wave.time_ps.back() < end_ps - 1.0)
        throw std::runtime_error(source + ": data end at " + std::to_string(wave.time_ps.back()) +
                                 " ps, before the stimulus stop at " + std::to_string(end_ps) +
                                 " ps (run cut short)");

    for (std::size_t i = 0; i < header.size(); ++i)
        if (i != time_index)
            wave.add(header[i], std::move(values[i]));
    return wave;
}

Waveform read_wrdata(const std::string &path, const std::vector<std::string> &required, double end_ps)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open data file " + path);
    return parse_wrdata(file, required, end_ps, path);
}

// ----------------------------------------------------------------------------
// Crossings and integrals
// ----------------------------------------------------------------------------

std::vector<double> crossings(const std::vector<double> &time, const std::vector<double> &values,
                              double threshold, Edge edge)
{
    std::vector<double> out;
    for (std::size_t i = 1; i < values.size(); ++i) {
        bool was_high = values[i - 1] >= threshold;
        bool is_high = values[i] >= threshold;
        if (was_high == is_high)
            continue;
        if ((is_high && edge == Edge::Falling) || (!is_high && edge == Edge::Rising))
            continue;
        double fraction = (threshold - values[i - 1]) / (values[i] - values[i - 1]);
        out.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
    }
    return out;
}

double value_at(const std::vector<double> &time, const std::vector<double> &values, double at)
{
    if (at <= time.front())
        return values.front();
    if (at >= time.back())
        return values.back();
    std::size_t i = std::size_t(std::upper_bound(time.begin(), time.end(), at) - time.begin());
    double fraction = (at - time[i - 1]) / (time[i] - time[i - 1]);
    return values[i - 1] + fraction * (values[i] - values[i - 1]);
}

double integrate(const std::vector<double> &time, const std::vector<double> &values, double from,
                 double to)
{
    if (to <= from)
        return 0.0;
    from = std::max(from, time.front());
    to = std::min(to, time.back());
    double sum = 0.0;
    double previous_time = from;
    double previous_value = value_at(time, values, from);
    std::size_t i = std::size_t(std::upper_bound(time.begin(), time.end(), from) - time.begin());
    for (; i < time.size() && time[i] < to; ++i) {
        sum += 0.5 * (previous_value + values[i]) * (time[i] - previous_time);
        previous_time = time[i];
        previous_value = values[i];
    }
    sum += 0.5 * (previous_value + value_at(time, values, to)) * (to - previous_time);
    return sum;
}

}  // namespace kg
