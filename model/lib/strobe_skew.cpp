// ----------------------------------------------------------------------------
// strobe_skew.cpp   Even and odd strobe delays through the receiver
// ----------------------------------------------------------------------------
#include "strobe_skew.hpp"

#include <algorithm>
#include <numeric>
#include <stdexcept>

namespace kg {

std::vector<double> banded_crossings(const std::vector<double> &time, const std::vector<double> &values,
                                     double threshold, double band, bool rising, double from)
{
    if (time.size() != values.size())
        throw std::runtime_error("time and values differ in length");
    if (!(band > 0))
        throw std::runtime_error("crossing band must be positive");

    std::vector<double> out;
    bool armed = false;
    for (std::size_t i = 0; i < values.size(); ++i) {
        if (time[i] < from)
            continue;
        double level = rising ? values[i] - threshold : threshold - values[i];
        if (level < -band)
            armed = true;
        if (i == 0 || time[i - 1] < from || !armed)
            continue;
        double before = rising ? values[i - 1] - threshold : threshold - values[i - 1];
        if (before < 0 && level >= 0) {
            double fraction = before / (before - level);
            out.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
            armed = false;
        }
    }
    return out;
}

namespace {

double mean_after_first(const std::vector<double> &values)
{
    return std::accumulate(values.begin() + 1, values.end(), 0.0) / double(values.size() - 1);
}

}  // namespace

StrobeSkew measure_strobe_skew(const Waveform &wave, const StrobeSkewOptions &options)
{
    if (!(options.vdd > 0))
        throw std::runtime_error("vdd must be positive");
    if (options.edges < 2)
        throw std::runtime_error("at least two edges of each phase are needed");

    const auto &time = wave.time_ps;
    const auto &input = wave.column(kStrobeInput);
    const auto &even_out = wave.column(options.even_column);
    const auto &odd_out = wave.column(options.odd_column);

    // Pad crossings, a rise first because the preamble holds DQS_T low
    auto rises = banded_crossings(time, input, 0.0, options.input_band_v, true, options.from_ps);
    auto falls = banded_crossings(time, input, 0.0, options.input_band_v, false, options.from_ps);
    std::size_t edges = std::size_t(options.edges);
    if (rises.size() != edges || falls.size() != edges)
        throw std::runtime_error("want " + std::to_string(edges) + " rising and falling pad crossings, found " +
                                 std::to_string(rises.size()) + " and " + std::to_string(falls.size()));
    std::vector<double> halves;
    for (std::size_t k = 0; k < edges; ++k) {
        if (!(rises[k] < falls[k]) || (k + 1 < edges && !(falls[k] < rises[k + 1])))
            throw std::runtime_error("pad crossings do not alternate from a rise at edge " + std::to_string(k + 1));
        halves.push_back(falls[k] - rises[k]);
        if (k + 1 < edges)
            halves.push_back(rises[k + 1] - falls[k]);
    }
    std::sort(halves.begin(), halves.end());
    double half_period = halves[halves.size() / 2];

    // Output edges, every one of them paired with a pad crossing
    double level = options.vdd / 2;
    double band = options.output_band * options.vdd;
    bool rising = !options.falling_outputs;
    const std::string verb = rising ? " rises " : " falls ";
    const std::string &even_name = options.even_column;
    const std::string &odd_name = options.odd_column;
    auto even_rises = banded_crossings(time, even_out, level, band, rising, options.from_ps);
    auto odd_rises = banded_crossings(time, odd_out, level, band, rising, options.from_ps);
    if (even_rises.size() != edges)
        throw std::runtime_error(even_name + verb + std::to_string(even_rises.size()) + " times for " +
                                 std::to_string(edges) + " pad rises");
    if (odd_rises.size() != edges)
        throw std::runtime_error(odd_name + verb + std::to_string(odd_rises.size()) + " times for " +
                                 std::to_string(edges) + " pad falls");

    // Each output edge must land before the next pad crossing, which
    // catches swapped outputs and a swapped input polarity
    StrobeSkew result;
    for (std::size_t k = 0; k < edges; ++k) {
        double even_limit = falls[k];
        double odd_limit = k + 1 < edges ? rises[k + 1] : falls[k] + half_period;
        if (!(even_rises[k] > rises[k] && even_rises[k] < even_limit))
            throw std::runtime_error(even_name + " edge " + std::to_string(k + 1) +
                                     " is not between its pad rise and the next pad crossing");
        if (!(odd_rises[k] > falls[k] && odd_rises[k] < odd_limit))
            throw std::runtime_error(odd_name + " edge " + std::to_string(k + 1) +
                                     " is not between its pad fall and the next pad crossing");
        result.even_ps.push_back(even_rises[k] - rises[k]);
        result.odd_ps.push_back(odd_rises[k] - falls[k]);
    }

    result.even_mean_ps = mean_after_first(result.even_ps);
    result.odd_mean_ps = mean_after_first(result.odd_ps);
    result.skew_ps = result.odd_mean_ps - result.even_mean_ps;
    result.delay_ps = (result.even_mean_ps + result.odd_mean_ps) / 2;
    result.even_lag_ps = result.even_ps.front() - result.even_mean_ps;
    result.odd_lag_ps = result.odd_ps.front() - result.odd_mean_ps;
    result.lag_ps = std::max(result.even_lag_ps, result.odd_lag_ps);
    return result;
}

}  // namespace kg
