// ----------------------------------------------------------------------------
// model_params.cpp   Model parameter file and synthetic set
// ----------------------------------------------------------------------------
#include "link_model.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace kg {

namespace {

// ----------------------------------------------------------------------------
// Key table
// ----------------------------------------------------------------------------

enum class Kind { Text, Scalar, List, Fixed };

struct Key {
    const char *name;
    Kind kind;
    int count;   // values of a fixed list, least values of a list
};

const std::vector<Key> &key_table()
{
    static const std::vector<Key> table{
        {"corner",              Kind::Text,   1},
        {"temp_c",              Kind::Scalar, 1},
        {"vdd_v",               Kind::Scalar, 1},
        {"dt_ps",               Kind::Scalar, 1},
        {"dq_low_mv",           Kind::Scalar, 1},
        {"dq_high_mv",          Kind::Scalar, 1},
        {"dq_rise_mv",          Kind::List,   2},
        {"dq_fall_mv",          Kind::List,   2},
        {"dq_pad_rise_mv",      Kind::List,   2},
        {"xtalk_a_pad_mv",      Kind::List,   2},
        {"xtalk_b_pad_mv",      Kind::List,   2},
        {"dqs_t_pad_rise_mv",   Kind::List,   2},
        {"dqs_c_pad_rise_mv",   Kind::List,   2},
        {"dq_rx_gain",          Kind::Scalar, 1},
        {"dq_rx_delay_ps",      Kind::Scalar, 1},
        {"strobe_pad_ps",       Kind::Fixed,  kStrobeEdges},
        {"strobe_gated_ps",     Kind::Fixed,  kStrobeEdges},
        {"dqs_rx_dcd_ps",       Kind::Scalar, 1},
        {"preamble_low_ps",     Kind::Scalar, 1},
        {"release_high_ps",     Kind::Scalar, 1},
        {"gate_check_ps",       Kind::Scalar, 1},
        {"gate_enable_ps",      Kind::Scalar, 1},
        {"gate_open_ps",        Kind::Scalar, 1},
        {"gate_setup_ps",       Kind::Scalar, 1},
        {"gate_pass_ps",        Kind::Scalar, 1},
        {"gate_close_ps",       Kind::Scalar, 1},
        {"delay_even_ps",       Kind::Fixed,  kDelayCodes},
        {"delay_odd_ps",        Kind::Fixed,  kDelayCodes},
        {"sampler_aperture_ps", Kind::Scalar, 1},
        {"sampler_decision_ps", Kind::Scalar, 1},
        {"trim_mv",             Kind::Fixed,  kTrimCodes},
        {"word_clk_ps",         Kind::Scalar, 1},
        {"word_setup_ps",       Kind::Scalar, 1},
        {"word_hold_ps",        Kind::Scalar, 1},
    };
    return table;
}

const Key *find_key(const std::string &name)
{
    for (const auto &key : key_table())
        if (name == key.name)
            return &key;
    return nullptr;
}

double *scalar_of(Params &params, const std::string &name)
{
    static const std::map<std::string, double Params::*> members{
        {"temp_c", &Params::temp_c},
        {"vdd_v", &Params::vdd_v},
        {"dt_ps", &Params::dt_ps},
        {"dq_low_mv", &Params::dq_low_mv},
        {"dq_high_mv", &Params::dq_high_mv},
        {"dq_rx_gain", &Params::dq_rx_gain},
        {"dq_rx_delay_ps", &Params::dq_rx_delay_ps},
        {"dqs_rx_dcd_ps", &Params::dqs_rx_dcd_ps},
        {"preamble_low_ps", &Params::preamble_low_ps},
        {"release_high_ps", &Params::release_high_ps},
        {"gate_check_ps", &Params::gate_check_ps},
        {"gate_enable_ps", &Params::gate_enable_ps},
        {"gate_open_ps", &Params::gate_open_ps},
        {"gate_setup_ps", &Params::gate_setup_ps},
        {"gate_pass_ps", &Params::gate_pass_ps},
        {"gate_close_ps", &Params::gate_close_ps},
        {"sampler_aperture_ps", &Params::sampler_aperture_ps},
        {"sampler_decision_ps", &Params::sampler_decision_ps},
        {"word_clk_ps", &Params::word_clk_ps},
        {"word_setup_ps", &Params::word_setup_ps},
        {"word_hold_ps", &Params::word_hold_ps},
    };
    auto found = members.find(name);
    return found == members.end() ? nullptr : &(params.*(found->second));
}

std::vector<double> *list_of(Params &params, const std::string &name)
{
    static const std::map<std::string, std::vector<double> Params::*> members{
        {"dq_rise_mv", &Params::dq_rise_mv},
        {"dq_fall_mv", &Params::dq_fall_mv},
        {"dq_pad_rise_mv", &Params::dq_pad_rise_mv},
        {"xtalk_a_pad_mv", &Params::xtalk_a_pad_mv},
        {"xtalk_b_pad_mv", &Params::xtalk_b_pad_mv},
        {"dqs_t_pad_rise_mv", &Params::dqs_t_pad_rise_mv},
        {"dqs_c_pad_rise_mv", &Params::dqs_c_pad_rise_mv},
        {"strobe_pad_ps", &Params::strobe_pad_ps},
        {"strobe_gated_ps", &Params::strobe_gated_ps},
        {"delay_even_ps", &Params::delay_even_ps},
        {"delay_odd_ps", &Params::delay_odd_ps},
        {"trim_mv", &Params::trim_mv},
    };
    auto found = members.find(name);
    return found == members.end() ? nullptr : &(params.*(found->second));
}

const double *scalar_of(const Params &params, const std::string &name)
{
    return scalar_of(const_cast<Params &>(params), name);
}

const std::vector<double> *list_of(const Params &params, const std::string &name)
{
    return list_of(const_cast<Params &>(params), name);
}

double number(const std::string &text, const std::string &where)
{
    const char *begin = text.c_str();
    char *end = nullptr;
    errno = 0;
    double value = std::strtod(begin, &end);
    if (text.empty() || end != begin + text.size() || errno == ERANGE || !std::isfinite(value))
        throw std::runtime_error(where + ": '" + text + "' is not a number");
    return value;
}

// A close or release rise that never came is written as the word never
bool may_be_never(const std::string &name)
{
    return name == "gate_close_ps" || name == "release_high_ps";
}

bool known_corner(const std::string &corner)
{
    return corner == "tt" || corner == "slow" || corner == "fast";
}

}  // namespace

// ----------------------------------------------------------------------------
// Key lists
// ----------------------------------------------------------------------------

const std::vector<std::string> &param_keys()
{
    static const std::vector<std::string> keys = [] {
        std::vector<std::string> out;
        for (const auto &key : key_table())
            out.push_back(key.name);
        return out;
    }();
    return keys;
}

const std::vector<std::string> &gate_param_keys()
{
    static const std::vector<std::string> keys{
        "corner", "strobe_pad_ps", "strobe_gated_ps", "preamble_low_ps", "release_high_ps",
        "gate_check_ps", "gate_enable_ps", "gate_open_ps", "gate_setup_ps", "gate_pass_ps", "gate_close_ps"};
    return keys;
}

// ----------------------------------------------------------------------------
// Reading
// ----------------------------------------------------------------------------

Params parse_params(const std::string &text, const std::string &source)
{
    return parse_params(text, source, param_keys());
}

Params parse_params(const std::string &text, const std::string &source, const std::vector<std::string> &keys)
{
    for (const auto &name : keys)
        if (!find_key(name))
            throw std::runtime_error(source + ": '" + name + "' is not a parameter key");

    Params params;
    std::map<std::string, int> seen;
    std::istringstream stream(text);
    std::string line;
    int number_of_line = 0;

    while (std::getline(stream, line)) {
        ++number_of_line;
        std::string where = source + " line " + std::to_string(number_of_line);
        std::size_t hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream fields(line);
        std::string name;
        if (!(fields >> name))
            continue;
        std::vector<std::string> values;
        for (std::string value; fields >> value;)
            values.push_back(value);

        const Key *key = find_key(name);
        if (!key)
            throw std::runtime_error(where + ": unknown key '" + name + "'");
        if (seen.count(name))
            throw std::runtime_error(where + ": key '" + name + "' given twice (first at line " +
                                     std::to_string(seen[name]) + ")");
        seen[name] = number_of_line;
        where += " (" + name + ")";
        if (values.empty())
            throw std::runtime_error(where + ": no value");

        switch (key->kind) {
        case Kind::Text:
            if (values.size() != 1)
                throw std::runtime_error(where + ": one word expected, got " + std::to_string(values.size()));
            if (!known_corner(values[0]))
                throw std::runtime_error(where + ": corner '" + values[0] + "' is not tt, slow or fast");
            params.corner = values[0];
            break;
        case Kind::Scalar:
            if (values.size() != 1)
                throw std::runtime_error(where + ": one value expected, got " + std::to_string(values.size()));
            if (values[0] == "never" && may_be_never(name))
                *scalar_of(params, name) = kNeverPs;
            else
                *scalar_of(params, name) = number(values[0], where);
            break;
        case Kind::List:
        case Kind::Fixed: {
            std::vector<double> *list = list_of(params, name);
            for (const auto &value : values)
                list->push_back(number(value, where));
            int count = int(list->size());
            if (key->kind == Kind::Fixed && count != key->count)
                throw std::runtime_error(where + ": " + std::to_string(key->count) + " values expected, got " +
                                         std::to_string(count));
            if (key->kind == Kind::List && count < key->count)
                throw std::runtime_error(where + ": at least " + std::to_string(key->count) +
                                         " values expected, got " + std::to_string(count));
            break;
        }
        }
    }

    for (const auto &name : keys)
        if (!seen.count(name))
            throw std::runtime_error(source + ": key '" + name + "' is missing");
    if (keys.size() == param_keys().size()) {
        check_params(params);
        return params;
    }
    if (seen.count("dt_ps") && !(params.dt_ps > 0.0))
        throw std::runtime_error(source + ": dt_ps must be positive");
    bool gate_keys = true;
    for (const auto &name : gate_param_keys())
        gate_keys = gate_keys && seen.count(name);
    if (gate_keys)
        check_gate_timing(params);
    return params;
}

Params read_params(const std::string &path)
{
    return read_params(path, param_keys());
}

Params read_params(const std::string &path, const std::vector<std::string> &keys)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open parameter file " + path);
    std::stringstream text;
    text << file.rdbuf();
    try {
        return parse_params(text.str(), path, keys);
    } catch (const std::runtime_error &error) {
        std::string message = error.what();
        if (message.compare(0, path.size(), path) == 0)
            throw;
        throw std::runtime_error(path + ": " + message);
    }
}

void check_gate_timing(const Params &params)
{
    auto fail = [](const std::string &what) { throw std::runtime_error("parameters: " + what); };
    if (!(params.gate_check_ps >= 0.0 && params.gate_check_ps < params.gate_open_ps))
        fail("gate_check_ps must lie between the slot edge and gate_open_ps");
    if (!(params.gate_enable_ps > 0.0 && params.gate_enable_ps <= params.gate_open_ps))
        fail("gate_enable_ps must lie after the slot edge and no later than gate_open_ps");
    if (!(std::fabs(params.gate_setup_ps) < kHalfCyclePs))
        fail("gate_setup_ps must lie within a clk4g half-cycle of zero");
    if (!(params.gate_pass_ps > 0.0 && params.gate_pass_ps < kHalfCyclePs))
        fail("gate_pass_ps must be positive and under a clk4g half-cycle");
}

void check_params(const Params &params)
{
    auto fail = [](const std::string &what) { throw std::runtime_error("parameters: " + what); };
    if (!known_corner(params.corner))
        fail("corner '" + params.corner + "' is not tt, slow or fast");
    if (!(params.dt_ps > 0.0))
        fail("dt_ps must be positive");
    if (!(params.vdd_v > 0.0))
        fail("vdd_v must be positive");
    if (!(params.dq_rx_gain > 0.0))
        fail("dq_rx_gain must be positive");
    if (!(params.dq_high_mv > params.dq_low_mv))
        fail("dq_high_mv must lie above dq_low_mv");
    for (const auto &key : key_table()) {
        if (key.kind != Kind::List && key.kind != Kind::Fixed)
            continue;
        int count = int(list_of(params, key.name)->size());
        if (key.kind == Kind::Fixed ? count != key.count : count < key.count)
            fail(std::string(key.name) + " holds " + std::to_string(count) + " values");
    }
    if (!(params.preamble_low_ps < 4 * kUiPs + params.strobe_gated_ps[0]))
        fail("preamble_low_ps lies after the first gated strobe edge");
    if (params.release_high_ps < 0.0)
        fail("release_high_ps must not be negative");
    check_gate_timing(params);
}

// ----------------------------------------------------------------------------
// Writing
// ----------------------------------------------------------------------------

std::string format_params(const Params &params, const std::string &header)
{
    std::string out;
    std::istringstream lines(header);
    for (std::string line; std::getline(lines, line);)
        out += "# " + line + "\n";

    char text[64];
    auto value = [&](double x) {
        std::snprintf(text, sizeof text, "%.6g", x);
        return std::string(text);
    };
    for (const auto &key : key_table()) {
        std::snprintf(text, sizeof text, "%-20s", key.name);
        out += text;
        if (key.kind == Kind::Text) {
            out += params.corner;
        } else if (key.kind == Kind::Scalar) {
            double x = *scalar_of(params, key.name);
            out += x == kNeverPs && may_be_never(key.name) ? std::string("never") : value(x);
        } else {
            const auto &list = *list_of(params, key.name);
            for (std::size_t i = 0; i < list.size(); ++i)
                out += (i ? " " : "") + value(list[i]);
        }
        out += "\n";
    }
    return out;
}

void write_params(const std::string &path, const Params &params, const std::string &header)
{
    check_params(params);
    std::ofstream file(path);
    file << format_params(params, header);
    if (!file.good())
        throw std::runtime_error("cannot write parameter file " + path);
}

// ----------------------------------------------------------------------------
// Synthetic set
// ----------------------------------------------------------------------------

namespace {

constexpr double kResponsePs = 1000.0;

// One-pole step from `from` to `to` whose 50 % point lies at `half_ps`
std::vector<double> one_pole(double from, double to, double half_ps, double tau_ps, double dt_ps)
{
    double start = half_ps - tau_ps * std::log(2.0);
    std::vector<double> out;
    for (double t = 0.0; t <= kResponsePs + 1e-9; t += dt_ps)
        out.push_back(t <= start ? from : to + (from - to) * std::exp(-(t - start) / tau_ps));
    return out;
}

// Crosstalk bump x/tau exp(1 - x/tau) with its peak at start + tau
std::vector<double> bump(double peak_mv, double start_ps, double tau_ps, double dt_ps)
{
    std::vector<double> out;
    for (double t = 0.0; t <= kResponsePs + 1e-9; t += dt_ps) {
        double x = (t - start_ps) / tau_ps;
        out.push_back(x <= 0.0 ? 0.0 : peak_mv * x * std::exp(1.0 - x));
    }
    return out;
}

}  // namespace

Params synthetic_params(const std::string &corner)
{
    double scale = 1.0;
    Params params;
    params.corner = corner;
    if (corner == "tt") {
        params.temp_c = 25.0;
        params.vdd_v = 0.700;
    } else if (corner == "slow") {
        scale = 1.25;
        params.temp_c = 110.0;
        params.vdd_v = 0.665;
    } else if (corner == "fast") {
        scale = 0.85;
        params.temp_c = -40.0;
        params.vdd_v = 0.735;
    } else {
        throw std::runtime_error("corner '" + corner + "' is not tt, slow or fast");
    }

    // Line, channel delay 200 ps at the pad
    const double channel = 200.0;
    params.dt_ps = 1.0;
    params.dq_rx_gain = 1.9;
    params.dq_rx_delay_ps = 20.0 * scale;
    params.dq_low_mv = -230.0;
    params.dq_high_mv = 230.0;
    double sampler_half = channel + params.dq_rx_delay_ps;
    params.dq_rise_mv = one_pole(params.dq_low_mv, params.dq_high_mv, sampler_half, 45.0 * scale, params.dt_ps);
    params.dq_fall_mv = one_pole(params.dq_high_mv, params.dq_low_mv, sampler_half, 45.0 * scale, params.dt_ps);
    params.dq_pad_rise_mv = one_pole(0.0, 250.0, channel, 30.0, params.dt_ps);
    params.xtalk_a_pad_mv = bump(6.0, channel - 10.0, 20.0, params.dt_ps);
    params.xtalk_b_pad_mv = bump(4.0, channel - 10.0, 20.0, params.dt_ps);
    params.dqs_t_pad_rise_mv = one_pole(0.0, 250.0, channel, 30.0, params.dt_ps);
    params.dqs_c_pad_rise_mv = one_pole(0.0, 250.0, channel, 30.0, params.dt_ps);

    // Strobe, edge 0 lags 12 ps after the static preamble
    const double first_lag = 12.0;
    params.strobe_pad_ps.assign(kStrobeEdges, channel);
    params.strobe_gated_ps.assign(kStrobeEdges, channel + 17.0 * scale);
    params.strobe_pad_ps[0] += first_lag;
    params.strobe_gated_ps[0] += first_lag;
    params.dqs_rx_dcd_ps = 3.0;

    // Gate
    params.preamble_low_ps = channel + 60.0;
    params.release_high_ps = 450.0;
    params.gate_check_ps = 10.0 * scale;
    params.gate_enable_ps = 70.0 * scale;
    params.gate_open_ps = 80.0 * scale;
    params.gate_setup_ps = 40.0;
    params.gate_pass_ps = 5.0 * scale;
    params.gate_close_ps = 66.0 * scale;   // code-0 odd path plus 30 ps

    // Delay line, sampler and capture
    for (int code = 0; code < kDelayCodes; ++code) {
        params.delay_even_ps.push_back(scale * (35.0 + 1.60 * code));
        params.delay_odd_ps.push_back(scale * (36.0 + 1.58 * code));
    }
    params.sampler_aperture_ps = 5.0;
    params.sampler_decision_ps = 45.0 * scale;
    // The cell's trim lowers the ones count as the code rises
    for (int code = 0; code < kTrimCodes; ++code)
        params.trim_mv.push_back(-4.2 * (code - kTrimZero));
    params.word_clk_ps = 90.0 * scale;
    params.word_setup_ps = 20.0;
    params.word_hold_ps = 15.0;

    check_params(params);
    return params;
}

}  // namespace kg
