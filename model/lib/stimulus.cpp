// ----------------------------------------------------------------------------
// stimulus.cpp   PRBS lane stimulus and its description file
// ----------------------------------------------------------------------------
#include "stimulus.hpp"

#include "prbs.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace kg {

namespace {

// ----------------------------------------------------------------------------
// Strict number parsing
// ----------------------------------------------------------------------------

double parse_number(const std::string &text, const std::string &what)
{
    const char *begin = text.c_str();
    char *end = nullptr;
    errno = 0;
    double value = std::strtod(begin, &end);
    if (text.empty() || end != begin + text.size() || errno == ERANGE || !std::isfinite(value))
        throw std::runtime_error(what + ": '" + text + "' is not a number");
    return value;
}

long parse_integer(const std::string &text, const std::string &what)
{
    const char *begin = text.c_str();
    char *end = nullptr;
    errno = 0;
    long value = std::strtol(begin, &end, 10);
    if (text.empty() || end != begin + text.size() || errno == ERANGE)
        throw std::runtime_error(what + ": '" + text + "' is not an integer");
    return value;
}

std::vector<std::string> split(const std::string &text, char separator)
{
    std::vector<std::string> parts;
    std::string part;
    std::istringstream stream(text);
    while (std::getline(stream, part, separator))
        parts.push_back(part);
    if (!text.empty() && text.back() == separator)
        parts.push_back("");
    return parts;
}

std::vector<std::string> words(const std::string &line)
{
    std::vector<std::string> out;
    std::istringstream stream(line);
    std::string word;
    while (stream >> word)
        out.push_back(word);
    return out;
}

std::string format_ps(double ps)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.3f", ps);
    std::string out = text;
    while (out.back() == '0')
        out.pop_back();
    if (out.back() == '.')
        out.pop_back();
    if (out == "-0")
        out = "0";
    return out;
}

// ----------------------------------------------------------------------------
// Drive states and PWL points
// ----------------------------------------------------------------------------

enum class Drive { Released, Low, High };

struct Change {
    double time_ps;
    Drive drive;
};

struct LineDrive {
    std::string name;
    Drive initial = Drive::Released;
    std::vector<Change> changes;
};

// Ramps are centred on the change time, so the 50 % point is the nominal edge
std::vector<PwlPoint> ramp_points(double initial, const std::vector<std::pair<double, double>> &changes,
                                  double ramp_ps)
{
    std::vector<PwlPoint> points{{0.0, initial}};
    double level = initial;
    for (const auto &[time, value] : changes) {
        if (value == level)
            continue;
        double start = time - ramp_ps / 2;
        if (start <= points.back().time_ps)
            throw std::runtime_error("stimulus: change at " + format_ps(time) +
                                     " ps overlaps the ramp before it");
        points.push_back({start, level});
        points.push_back({time + ramp_ps / 2, value});
        level = value;
    }
    return points;
}

std::vector<PwlPoint> weight_points(const LineDrive &line, Drive active)
{
    std::vector<std::pair<double, double>> changes;
    for (const auto &change : line.changes)
        changes.push_back({change.time_ps, change.drive == active ? 1.0 : 0.0});
    return ramp_points(line.initial == active ? 1.0 : 0.0, changes, kDriverRampPs);
}

std::string pwl_line(const std::string &source, const std::string &node,
                     const std::vector<PwlPoint> &points)
{
    std::string out = source + " " + node + " 0 PWL(";
    for (std::size_t i = 0; i < points.size(); ++i) {
        if (i > 0)
            out += i % 6 == 0 ? "\n+ " : " ";
        out += format_ps(points[i].time_ps) + "p " + format_ps(points[i].value);
    }
    return out + ")\n";
}

Drive level_of(int bit) { return bit ? Drive::High : Drive::Low; }

}  // namespace

// ----------------------------------------------------------------------------
// Aggressor patterns
// ----------------------------------------------------------------------------

// Every PRBS15 stream is a shift of one sequence. Seeds 1 and 2 alone would
// give streams one bit apart, and a low-weight seed starts with long runs of
// zeros (31 % ones over the first 275 bits from seed 1). Each aggressor
// therefore starts a third of a period further into its sequence.
std::vector<int> aggressor_bits(unsigned seed, int index, std::size_t count)
{
    Prbs generator = prbs15(seed);
    generator.bits(std::size_t(index + 1) * 10923);
    return generator.bits(count);
}

// Each burst owns a slot of the stream from 5 UI before its beat 0 to the
// next slot, and slot b reads from bit 64 (b + 1), so a burst meets the
// same aggressor bits whatever the read spacing or the first beat. A
// comparison of two plans then changes only the timing. Time before the
// first slot reads the bits that lead into it.
std::vector<int> aggressor_pattern(unsigned seed, int index, const LaneStimulus &lane, std::size_t count)
{
    if (lane.bursts.empty())
        throw std::runtime_error("aggressor pattern: the lane holds no bursts");
    std::vector<long> first_bit(lane.bursts.size());
    long reach = 0;
    for (std::size_t b = 0; b < lane.bursts.size(); ++b) {
        double beats = lane.bursts[b].start_ps / lane.ui_ps;
        if (std::fabs(beats - std::round(beats)) > 1e-9)
            throw std::runtime_error("aggressor pattern: burst " + std::to_string(b) + " is off the UI grid");
        first_bit[b] = long(kSlotBits) * long(b + 1) - long(std::llround(beats));
    }
    if (first_bit[0] < 0)
        throw std::runtime_error("aggressor pattern: the first beat lies more than 64 UI after t = 0");

    std::vector<long> source(count);
    std::size_t owner = 0;
    for (std::size_t n = 0; n < count; ++n) {
        double at = double(n) * lane.ui_ps;
        while (owner + 1 < lane.bursts.size() && lane.bursts[owner + 1].start_ps - kSlotLeadPs <= at + 1e-9)
            ++owner;
        source[n] = first_bit[owner] + long(n);
        reach = std::max(reach, source[n] + 1);
    }
    std::vector<int> stream = aggressor_bits(seed, index, std::size_t(reach));
    std::vector<int> out(count);
    for (std::size_t n = 0; n < count; ++n)
        out[n] = stream[std::size_t(source[n])];
    return out;
}

// ----------------------------------------------------------------------------
// Options
// ----------------------------------------------------------------------------

StimulusOptions parse_stimulus_options(const std::vector<std::string> &args)
{
    StimulusOptions options;
    bool have_out = false;
    for (std::size_t i = 0; i < args.size(); ++i) {
        const std::string &key = args[i];
        if (i + 1 >= args.size())
            throw std::runtime_error("option " + key + " needs a value");
        const std::string &value = args[++i];

        if (key == "--out") {
            options.out_dir = value;
            have_out = !value.empty();
        } else if (key == "--bursts") {
            options.bursts = int(parse_integer(value, key));
        } else if (key == "--spacing-ps") {
            options.spacing_ps.clear();
            for (const auto &part : split(value, ','))
                options.spacing_ps.push_back(parse_number(part, key));
        } else if (key == "--first-beat-ps") {
            options.first_beat_ps = parse_number(value, key);
        } else if (key == "--tail-ps") {
            options.tail_ps = parse_number(value, key);
        } else if (key == "--clk-phase-ps") {
            options.clk_phase_ps = parse_number(value, key);
        } else if (key == "--req-lead-ps") {
            options.req_lead_ps = parse_number(value, key);
        } else if (key == "--victim-seed") {
            long seed = parse_integer(value, key);
            if (seed <= 0)
                throw std::runtime_error(key + ": seed must be positive");
            options.victim_seed = unsigned(seed);
        } else if (key == "--aggressor-seeds") {
            options.aggressor_seeds.clear();
            for (const auto &part : split(value, ',')) {
                long seed = parse_integer(part, key);
                if (seed <= 0)
                    throw std::runtime_error(key + ": seed must be positive");
                options.aggressor_seeds.push_back(unsigned(seed));
            }
        } else {
            throw std::runtime_error("unknown option " + key);
        }
    }
    if (!have_out)
        throw std::runtime_error("--out DIR is required");
    plan_lane(options);
    return options;
}

// ----------------------------------------------------------------------------
// Burst plan
// ----------------------------------------------------------------------------

double StimulusOptions::spacing(int burst) const
{
    if (spacing_ps.empty())
        throw std::runtime_error("no read spacing given");
    if (burst < 1)
        throw std::runtime_error("burst 0 follows no spacing");
    return spacing_ps[std::min(std::size_t(burst), spacing_ps.size()) - 1];
}

namespace {

bool on_grid(double ps)
{
    double beats = ps / kUiPs;
    return std::fabs(beats - std::round(beats)) < 1e-9;
}

}  // namespace

LaneStimulus plan_lane(const StimulusOptions &options)
{
    if (options.bursts < 1 || options.bursts > 1000)
        throw std::runtime_error("bursts must be 1..1000, got " + std::to_string(options.bursts));
    if (options.spacing_ps.empty())
        throw std::runtime_error("no read spacing given");
    for (double spacing : options.spacing_ps) {
        if (!(spacing >= kMinPeriodPs))
            throw std::runtime_error("spacing " + format_ps(spacing) + " ps is under the " +
                                     format_ps(kMinPeriodPs) + " ps read spacing of counted gating");
        if (!on_grid(spacing))
            throw std::runtime_error("spacing " + format_ps(spacing) + " ps is not a whole number of UI");
    }
    if (!on_grid(options.first_beat_ps))
        throw std::runtime_error("first beat " + format_ps(options.first_beat_ps) + " ps is off the UI grid");
    if (options.first_beat_ps > kSlotBits * kUiPs)
        throw std::runtime_error("the first beat must come within 64 UI of t = 0");
    if (!(options.tail_ps >= 0))
        throw std::runtime_error("the tail must not be negative");
    if (options.clk_phase_ps < 0 || options.clk_phase_ps >= kClockPeriodPs)
        throw std::runtime_error("clock phase must lie in 0..250 ps, got " + format_ps(options.clk_phase_ps));
    if (options.req_lead_ps < 0)
        throw std::runtime_error("request lead must not be negative");
    if (options.aggressor_seeds.size() != 2)
        throw std::runtime_error("exactly two aggressor seeds are needed");
    if (options.aggressor_seeds[0] == options.aggressor_seeds[1])
        throw std::runtime_error("the aggressor seeds must differ");

    LaneStimulus lane;
    lane.clk_phase_ps = options.clk_phase_ps;
    Prbs victim = prbs7(options.victim_seed);

    // Seed ranges, checked by the generators
    for (unsigned seed : options.aggressor_seeds)
        prbs15(seed);

    for (int b = 0; b < options.bursts; ++b) {
        Burst burst;
        burst.index = b;
        burst.start_ps = b == 0 ? options.first_beat_ps : lane.bursts.back().start_ps + options.spacing(b);

        double launch = burst.start_ps - options.req_lead_ps;
        double edges = std::floor((launch - options.clk_phase_ps) / kClockPeriodPs + 1e-9);
        double clock_edge = options.clk_phase_ps + edges * kClockPeriodPs;
        if (clock_edge < options.clk_phase_ps)
            throw std::runtime_error("burst " + std::to_string(b) +
                                     " needs a clk4g edge before the simulation starts");
        burst.open_req_ps = clock_edge + kClockToOutPs;
        if (burst.open_req_ps - kLogicRampPs / 2 <= kRstFallPs + kLogicRampPs / 2)
            throw std::runtime_error("burst " + std::to_string(b) + " requests the gate at " +
                                     format_ps(burst.open_req_ps) + " ps, before rst falls");

        burst.bits = victim.bits(kBurstBeats);
        lane.bursts.push_back(burst);
    }

    // The first read follows a released strobe as long as after a long spacing
    double released = lane.bursts.front().start_ps - lane.preamble_ps();
    double needed = kLongPeriodPs - (lane.release_ps(lane.bursts.front()) - released);
    if (released < needed)
        throw std::runtime_error("the first preamble starts " + format_ps(released) + " ps after t = 0, " +
                                 "less than the " + format_ps(needed) + " ps of released strobe that a " +
                                 format_ps(kLongPeriodPs) + " ps spacing leaves");
    lane.tstop_ps = lane.release_ps(lane.bursts.back()) + options.tail_ps;
    return lane;
}

// ----------------------------------------------------------------------------
// stim.inc
// ----------------------------------------------------------------------------

std::string stimulus_include(const StimulusOptions &options)
{
    LaneStimulus lane = plan_lane(options);
    double ui = lane.ui_ps;

    // Victim and strobe
    LineDrive dq{"dq", Drive::Released, {}};
    LineDrive dqst{"dqst", Drive::Released, {}};
    LineDrive dqsc{"dqsc", Drive::Released, {}};
    for (const auto &burst : lane.bursts) {
        double start = burst.start_ps;
        dqst.changes.push_back({start - lane.preamble_ps(), Drive::Low});
        dqsc.changes.push_back({start - lane.preamble_ps(), Drive::High});
        for (int k = 0; k < kBurstBeats; ++k) {
            double edge = start + k * ui;
            dq.changes.push_back({edge, level_of(burst.bits[k])});
            dqst.changes.push_back({edge, k % 2 == 0 ? Drive::High : Drive::Low});
            dqsc.changes.push_back({edge, k % 2 == 0 ? Drive::Low : Drive::High});
        }
        dq.changes.push_back({start + lane.burst_ps(), Drive::Released});
        dqst.changes.push_back({lane.release_ps(burst), Drive::Released});
        dqsc.changes.push_back({lane.release_ps(burst), Drive::Released});
    }

    // Aggressors, driven from t = 0 through the gaps
    std::vector<LineDrive> aggressors{{"agga", Drive::Released, {}}, {"aggb", Drive::Released, {}}};
    std::size_t beats = std::size_t(std::ceil(lane.tstop_ps / ui));
    for (int a = 0; a < 2; ++a) {
        std::vector<int> bits = aggressor_pattern(options.aggressor_seeds[std::size_t(a)], a, lane, beats);
        aggressors[a].initial = level_of(bits[0]);
        for (std::size_t n = 1; n < beats; ++n)
            aggressors[a].changes.push_back({double(n) * ui, level_of(bits[n])});
    }

    std::string out;
    out += "* Lane stimulus, driver weights 0..1, scaled by the deck\n";
    out += "* victim PRBS7 seed " + std::to_string(options.victim_seed) + ", aggressors PRBS15 seeds " +
           std::to_string(options.aggressor_seeds[0]) + " and " + std::to_string(options.aggressor_seeds[1]) +
           ", " + std::to_string(lane.bursts.size()) + " bursts\n";
    for (const LineDrive *line : {&aggressors[0], &dq, &aggressors[1], &dqst, &dqsc}) {
        out += pwl_line("Vctl_" + line->name + "_pu", "ctl_" + line->name + "_pu",
                        weight_points(*line, Drive::High));
        out += pwl_line("Vctl_" + line->name + "_pd", "ctl_" + line->name + "_pd",
                        weight_points(*line, Drive::Low));
    }

    // Logic side
    out += "Vclk4g clk4g_src 0 PULSE(0 1 " + format_ps(lane.clk_phase_ps) + "p 15p 15p 110p 250p)\n";

    std::vector<std::pair<double, double>> request;
    for (const auto &burst : lane.bursts) {
        request.push_back({burst.open_req_ps, 1.0});
        request.push_back({burst.open_req_ps + kOpenReqWidthPs, 0.0});
    }
    out += pwl_line("Vopen_req", "open_req_src", ramp_points(0.0, request, kLogicRampPs));
    out += pwl_line("Vrst", "rst_src",
                    ramp_points(0.0, {{kRstRisePs, 1.0}, {kRstFallPs, 0.0}}, kLogicRampPs));

    char stop[64];
    std::snprintf(stop, sizeof stop, "%.6e", lane.tstop_ps * 1e-12);
    out += std::string(".param kg_tstop = ") + stop + "\n";
    return out;
}

// ----------------------------------------------------------------------------
// lane.stim
// ----------------------------------------------------------------------------

std::string lane_description(const LaneStimulus &lane)
{
    std::string out = "# burst  index  beat0_ps  open_req_ps  bits (beat 0 first)\n";
    out += "ui_ps         " + format_ps(lane.ui_ps) + "\n";
    out += "tstop_ps      " + format_ps(lane.tstop_ps) + "\n";
    out += "clk_phase_ps  " + format_ps(lane.clk_phase_ps) + "\n";
    out += "rst_fall_ps   " + format_ps(lane.rst_fall_ps) + "\n";
    out += "bursts        " + std::to_string(lane.bursts.size()) + "\n";
    for (const auto &burst : lane.bursts) {
        std::string bits;
        for (int bit : burst.bits)
            bits += bit ? '1' : '0';
        out += "burst  " + std::to_string(burst.index) + "  " + format_ps(burst.start_ps) + "  " +
               format_ps(burst.open_req_ps) + "  " + bits + "\n";
    }
    return out;
}

LaneStimulus parse_lane_description(const std::string &text)
{
    LaneStimulus lane;
    std::map<std::string, double> values;
    long burst_count = -1;
    std::istringstream stream(text);
    std::string line;
    int number = 0;

    while (std::getline(stream, line)) {
        ++number;
        std::string where = "lane.stim line " + std::to_string(number);
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        std::vector<std::string> fields = words(line);
        if (fields.empty() || fields[0][0] == '#')
            continue;

        const std::string &key = fields[0];
        if (key == "burst") {
            if (fields.size() != 5)
                throw std::runtime_error(where + ": burst needs index, beat 0, open_req and bits");
            Burst burst;
            burst.index = int(parse_integer(fields[1], where));
            burst.start_ps = parse_number(fields[2], where);
            burst.open_req_ps = parse_number(fields[3], where);
            if (burst.index != int(lane.bursts.size()))
                throw std::runtime_error(where + ": burst " + fields[1] + " out of order");
            if (fields[4].size() != std::size_t(kBurstBeats))
                throw std::runtime_error(where + ": a burst holds exactly 16 bits");
            for (char c : fields[4]) {
                if (c != '0' && c != '1')
                    throw std::runtime_error(where + ": bits must be 0 or 1");
                burst.bits.push_back(c - '0');
            }
            lane.bursts.push_back(burst);
            continue;
        }

        if (fields.size() != 2)
            throw std::runtime_error(where + ": expected 'name value', got '" + line + "'");
        if (key == "bursts") {
            if (burst_count >= 0)
                throw std::runtime_error(where + ": bursts given twice");
            burst_count = parse_integer(fields[1], where);
            continue;
        }
        if (key != "ui_ps" && key != "tstop_ps" && key != "clk_phase_ps" && key != "rst_fall_ps")
            throw std::runtime_error(where + ": unknown item '" + key + "'");
        if (values.count(key))
            throw std::runtime_error(where + ": " + key + " given twice");
        values[key] = parse_number(fields[1], where);
    }

    for (const char *key : {"ui_ps", "tstop_ps", "clk_phase_ps", "rst_fall_ps"})
        if (!values.count(key))
            throw std::runtime_error(std::string("lane.stim: ") + key + " is missing");
    if (burst_count < 1)
        throw std::runtime_error("lane.stim: bursts is missing or not positive");
    if (long(lane.bursts.size()) != burst_count)
        throw std::runtime_error("lane.stim: " + std::to_string(burst_count) + " bursts announced, " +
                                 std::to_string(lane.bursts.size()) + " listed");

    lane.ui_ps = values["ui_ps"];
    lane.tstop_ps = values["tstop_ps"];
    lane.clk_phase_ps = values["clk_phase_ps"];
    lane.rst_fall_ps = values["rst_fall_ps"];
    if (lane.ui_ps <= 0)
        throw std::runtime_error("lane.stim: ui_ps must be positive");
    for (std::size_t b = 1; b < lane.bursts.size(); ++b)
        if (lane.bursts[b].start_ps - lane.preamble_ps() < lane.release_ps(lane.bursts[b - 1]))
            throw std::runtime_error("lane.stim: burst " + std::to_string(b) + " overlaps the one before");
    if (lane.tstop_ps < lane.release_ps(lane.bursts.back()))
        throw std::runtime_error("lane.stim: tstop_ps ends before the last strobe release");
    return lane;
}

LaneStimulus read_lane_description(const std::string &path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open stimulus description " + path);
    std::stringstream text;
    text << file.rdbuf();
    return parse_lane_description(text.str());
}

void write_stimulus(const StimulusOptions &options)
{
    std::string include = stimulus_include(options);
    std::string description = lane_description(plan_lane(options));

    std::filesystem::create_directories(options.out_dir);
    for (const auto &[name, text] : {std::pair<std::string, std::string>{"stim.inc", include},
                                     {"lane.stim", description}}) {
        std::string path = options.out_dir + "/" + name;
        std::ofstream file(path);
        file << text;
        if (!file.good())
            throw std::runtime_error("cannot write " + path);
    }
}

// ----------------------------------------------------------------------------
// PWL read-back
// ----------------------------------------------------------------------------

std::vector<PwlPoint> find_pwl(const std::string &include_text, const std::string &name)
{
    std::string card;
    bool inside = false;
    std::istringstream stream(include_text);
    std::string line;
    while (std::getline(stream, line)) {
        if (inside && !line.empty() && line[0] == '+') {
            card += " " + line.substr(1);
            continue;
        }
        if (inside)
            break;
        std::vector<std::string> fields = words(line);
        if (!fields.empty() && fields[0] == name) {
            inside = true;
            card = line;
        }
    }
    if (!inside)
        throw std::runtime_error("source " + name + " not found");

    std::size_t open = card.find("PWL(");
    std::size_t close = card.rfind(')');
    if (open == std::string::npos || close == std::string::npos || close < open)
        throw std::runtime_error("source " + name + " is not a PWL");
    std::vector<std::string> fields = words(card.substr(open + 4, close - open - 4));
    if (fields.empty() || fields.size() % 2 != 0)
        throw std::runtime_error("source " + name + " has an odd number of PWL values");

    std::vector<PwlPoint> points;
    for (std::size_t i = 0; i < fields.size(); i += 2) {
        std::string time = fields[i];
        if (time.empty() || time.back() != 'p')
            throw std::runtime_error("source " + name + ": time '" + time + "' is not in ps");
        time.pop_back();
        points.push_back({parse_number(time, name), parse_number(fields[i + 1], name)});
    }
    return points;
}

}  // namespace kg
