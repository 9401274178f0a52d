// ----------------------------------------------------------------------------
// seed_summary.cpp   Worst case and spread over mismatch seeds
// ----------------------------------------------------------------------------
#include "seed_summary.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace kg {

std::vector<SeedValue> parse_seed_values(const std::string &text)
{
    std::vector<SeedValue> values;
    std::set<long> seen;
    std::istringstream stream(text);
    std::string line;
    int number = 0;

    while (std::getline(stream, line)) {
        ++number;
        std::istringstream fields(line);
        std::string seed_text, value_text, extra;
        if (!(fields >> seed_text) || seed_text[0] == '#')
            continue;
        std::string where = "line " + std::to_string(number);
        if (!(fields >> value_text) || (fields >> extra))
            throw std::runtime_error(where + ": want 'seed value', got '" + line + "'");

        char *end = nullptr;
        errno = 0;
        long seed = std::strtol(seed_text.c_str(), &end, 10);
        if (*end != '\0' || errno == ERANGE || seed < 0)
            throw std::runtime_error(where + ": seed '" + seed_text + "' is not a whole number");
        errno = 0;
        double value = std::strtod(value_text.c_str(), &end);
        if (*end != '\0' || errno == ERANGE || !std::isfinite(value))
            throw std::runtime_error(where + ": value '" + value_text + "' is not a finite number");
        if (!seen.insert(seed).second)
            throw std::runtime_error(where + ": seed " + seed_text + " appears twice");

        values.push_back({seed, value});
    }
    return values;
}

std::vector<SeedValue> read_seed_values(const std::string &path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read " + path);
    std::stringstream text;
    text << in.rdbuf();
    return parse_seed_values(text.str());
}

SeedSummary summarise_seeds(const std::vector<SeedValue> &values)
{
    if (values.empty())
        throw std::runtime_error("no seed values");

    SeedSummary summary;
    summary.seeds = int(values.size());
    summary.min = summary.max = summary.worst_signed = values.front().value;
    summary.worst_abs = std::fabs(values.front().value);
    summary.worst_seed = values.front().seed;
    double sum = 0.0;
    for (const auto &entry : values) {
        sum += entry.value;
        summary.min = std::min(summary.min, entry.value);
        summary.max = std::max(summary.max, entry.value);
        if (std::fabs(entry.value) > summary.worst_abs) {
            summary.worst_abs = std::fabs(entry.value);
            summary.worst_seed = entry.seed;
            summary.worst_signed = entry.value;
        }
    }
    summary.mean = sum / summary.seeds;

    double squares = 0.0;
    for (const auto &entry : values)
        squares += (entry.value - summary.mean) * (entry.value - summary.mean);
    summary.sigma = summary.seeds > 1 ? std::sqrt(squares / (summary.seeds - 1)) : 0.0;
    return summary;
}

}  // namespace kg
