// ----------------------------------------------------------------------------
// test_characterise.cpp   Parameter file measurements on known waveforms
// ----------------------------------------------------------------------------
#include "characterise.hpp"
#include "check.hpp"

#include <cmath>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

namespace {

using Signal = std::function<double(double)>;

// Linear between (time, value) corners, flat outside
Signal corners(std::vector<std::pair<double, double>> points)
{
    return [points](double t) {
        if (t <= points.front().first)
            return points.front().second;
        for (std::size_t i = 1; i < points.size(); ++i)
            if (t <= points[i].first) {
                double f = (t - points[i - 1].first) / (points[i].first - points[i - 1].first);
                return points[i - 1].second + f * (points[i].second - points[i - 1].second);
            }
        return points.back().second;
    };
}

// Level that moves to each new value with a 20 ps ramp centred on its time
Signal levels(double initial, std::vector<std::pair<double, double>> changes, double ramp = 20.0)
{
    std::vector<std::pair<double, double>> points{{0.0, initial}};
    double level = initial;
    for (const auto &change : changes) {
        points.push_back({change.first - ramp / 2, level});
        points.push_back({change.first + ramp / 2, change.second});
        level = change.second;
    }
    return corners(points);
}

void replace(kg::Waveform &wave, const std::string &name, const Signal &signal)
{
    for (std::size_t i = 0; i < wave.names.size(); ++i)
        if (wave.names[i] == name)
            for (std::size_t k = 0; k < wave.time_ps.size(); ++k)
                wave.columns[i][k] = signal(wave.time_ps[k]);
}

kg::Waveform build(double stop_ps, double dt_ps, const std::vector<std::pair<std::string, Signal>> &signals)
{
    kg::Waveform wave;
    for (double t = 0.0; t <= stop_ps + 1e-9; t += dt_ps)
        wave.time_ps.push_back(t);
    for (const auto &signal : signals) {
        std::vector<double> values;
        for (double t : wave.time_ps)
            values.push_back(signal.second(t));
        wave.add(signal.first, values);
    }
    return wave;
}

// ----------------------------------------------------------------------------
// Step responses
// ----------------------------------------------------------------------------

double settle(double x) { return x < 0 ? 0.0 : 1.0 - std::exp(-x / 50.0); }
double bump(double x) { return x < 0 ? 0.0 : (x / 50.0) * std::exp(1.0 - x / 50.0); }

kg::StepTimes steps_plan()
{
    kg::StepTimes times;
    times.window_ps = 2000;
    times.agga_ps = 1500;
    times.aggb_ps = 3500;
    times.rise_ps = 5500;
    times.fall_ps = 7500;
    return times;
}

// Victim pad 250 mV, 200 ps of flight, dq_rx gain 2 and 20 ps delay
kg::Waveform step_wave(double stop_ps, bool swap_legs, bool swap_edges)
{
    kg::StepTimes s = steps_plan();
    double up = swap_edges ? s.fall_ps : s.rise_ps;
    double down = swap_edges ? s.rise_ps : s.fall_ps;
    Signal pad = [=](double t) {
        double level = swap_edges ? 0.25 : 0.0;
        level += (swap_edges ? -0.25 : 0.25) * settle(t - up - 200.0);
        level -= (swap_edges ? -0.25 : 0.25) * settle(t - down - 200.0);
        return level + 0.005 * bump(t - s.agga_ps - 200.0) + 0.003 * bump(t - s.aggb_ps - 200.0);
    };
    Signal diff = [=](double t) { return 2.0 * (pad(t - 20.0) - 0.125); };
    Signal dqst = [=](double t) { return 0.25 * settle(t - s.rise_ps - 210.0); };
    Signal dqsc = [=](double t) { return 0.25 * settle(t - s.fall_ps - 205.0); };
    return build(stop_ps, 1.0, {{"dq", pad}, {"dq_diff", diff}, {swap_legs ? "dqsc" : "dqst", dqst},
                                {swap_legs ? "dqst" : "dqsc", dqsc}});
}

void test_steps()
{
    kg::StepResponses r = kg::measure_steps(step_wave(9520, false, false), steps_plan(), 1.0, 2000, 0.125);
    check::near(r.dq_low_mv, -250.0, 0.01, "steps: long zeros read -250 mV at the sampler input");
    check::near(r.dq_high_mv, 250.0, 0.01, "steps: long ones read +250 mV");
    check::expect(r.dq_rise_mv.size() == 2000 && r.xtalk_b_pad_mv.size() == 2000, "steps: 2000 samples each");
    check::near(r.dq_rise_mv[0], -250.0, 0.01, "steps: rise starts at the low level");
    check::near(r.dq_rise_mv[270], 2000.0 * (0.25 * settle(50.0) - 0.125), 0.01, "steps: rise sample 270");
    check::near(r.dq_fall_mv[270], 2000.0 * (0.25 - 0.25 * settle(50.0) - 0.125), 0.05, "steps: fall sample 270");
    check::near(r.dq_pad_rise_mv[300], 250.0 * settle(100.0), 0.01, "steps: pad rise sample 300");
    check::near(r.xtalk_a_pad_mv[250], 5.0, 0.01, "steps: AGG_A crosstalk peaks at 5 mV");
    check::near(r.xtalk_b_pad_mv[250], 3.0, 0.01, "steps: AGG_B crosstalk peaks at 3 mV");
    check::near(r.xtalk_a_pad_mv[100], 0.0, 0.01, "steps: crosstalk is zero before it arrives");
    check::near(r.dqs_t_pad_rise_mv[260], 250.0 * settle(50.0), 0.01, "steps: DQS_T rise sample 260");
    check::near(r.dqs_c_pad_rise_mv[255], 250.0 * settle(50.0), 0.01, "steps: DQS_C rise sample 255");
    check::near(r.dq_rx_delay_ps, 20.0, 0.1, "steps: dq_rx delay 20 ps");
    check::near(r.dq_rx_gain, 2.0, 0.02, "steps: dq_rx gain 2");

    check::throws([] { kg::measure_steps(step_wave(9520, true, false), steps_plan(), 1.0, 2000, 0.125); },
                  "steps: swapped strobe legs fail");
    check::throws([] { kg::measure_steps(step_wave(9520, false, true), steps_plan(), 1.0, 2000, 0.125); },
                  "steps: swapped victim edges fail");
    check::throws([] { kg::measure_steps(step_wave(9000, false, false), steps_plan(), 1.0, 2000, 0.125); },
                  "steps: a run that ends inside the fall window fails");
    check::throws([] { kg::measure_steps(step_wave(9520, false, false), steps_plan(), 1.0, 2500, 0.125); },
                  "steps: more samples than the window fails");

    std::istringstream missing("time dq dqst dqsc\n0 0 0 0\n1e-12 0 0 0\n");
    check::throws([&] { kg::parse_wrdata(missing, kg::kStepColumns, 0.0, "missing"); },
                  "steps: a file without dq_diff fails");

    kg::Figures log{{"kg_window", 2e-9}, {"kg_agga", 1.5e-9}, {"kg_aggb", 3.5e-9}, {"kg_rise", 5.5e-9}};
    check::throws([&] { kg::step_times(log, "log"); }, "steps: a log without kg_fall fails");
    log["kg_fall"] = 6.5e-9;
    check::throws([&] { kg::step_times(log, "log"); }, "steps: overlapping windows fail");
    log["kg_fall"] = 7.5e-9;
    check::near(kg::step_times(log, "log").fall_ps, 7500.0, 1e-6, "steps: window times read in ps");
}

// ----------------------------------------------------------------------------
// Strobe burst and gate
// ----------------------------------------------------------------------------

kg::StrobeTimes strobe_plan()
{
    kg::StrobeTimes times;
    times.preamble_ps = 750;
    times.beat0_ps = 1250;
    times.release_ps = 3625;
    times.slot_ps = 1185;
    return times;
}

// Receiver output at the gate: low from the preamble, each burst edge 6 ps
// ahead of its gated edge, and the release level from 3925 ps. strobe_b is
// its complement with edge 0 another lead ahead, the leg skew of dqs_rx.
Signal strobe_input(double first_rise, double release_level, bool complement = false, double lead = 0.0)
{
    const double vdd = 0.7, b0 = 1250;
    double low = complement ? vdd : 0.0, high = complement ? 0.0 : vdd;
    std::vector<std::pair<double, double>> input{{962, low}};
    for (int k = 0; k < 8; ++k) {
        input.push_back({k == 0 ? first_rise - lead : b0 + 250 * k + 230 - 6, high});
        input.push_back({b0 + 125 + 250 * k + 228 - 6, low});
    }
    input.push_back({3925, complement ? vdd - release_level : release_level});
    return levels(complement ? 0.0 : vdd, input);
}

// Pad edges 205 ps after the DRAM (the first 215 ps), gated edges at 230 and
// 228 ps (the first 240 ps), the receiver's rise 6 ps ahead of each gated
// edge, gate open 40 ps, enable 35 ps and check 5 ps after the slot
kg::Waveform strobe_wave(bool swap_phases, bool invert_pad, double first_input_rise = 1484, double leg_lead = 0.0)
{
    const double vdd = 0.7, b0 = 1250;
    double sign = invert_pad ? -1.0 : 1.0;
    std::vector<std::pair<double, double>> pad{{950, -0.25 * sign}};
    std::vector<std::pair<double, double>> even, odd, odd_clock;
    for (int n = 0; n < 16; ++n) {
        double at = b0 + 125 * n + (n == 0 ? 215 : 205);
        pad.push_back({at, (n % 2 == 0 ? 0.25 : -0.25) * sign});
    }
    pad.push_back({3625 + 400, 0.0});
    for (int k = 0; k < 8; ++k) {
        double e = b0 + 250 * k + (k == 0 ? 240 : 230);
        even.push_back({e, vdd});
        even.push_back({e + 100, 0.0});
        double o = b0 + 125 + 250 * k + 228;
        odd.push_back({o, vdd});
        odd.push_back({o + 100, 0.0});
        double c = b0 + 125 + 250 * k + 260;
        odd_clock.push_back({c, vdd});
        odd_clock.push_back({c + 100, 0.0});
    }
    double last_odd = b0 + 125 + 250 * 7 + 260;
    Signal supply = [](double) { return 0.7; };
    return build(5125, 1.0,
                 {{"dqs_diff", levels(0.0, pad)},
                  {"strobe_rx", strobe_input(first_input_rise, vdd)},
                  {"strobe_b_rx", strobe_input(first_input_rise, vdd, true, leg_lead)},
                  {swap_phases ? "gated_b" : "gated", levels(0.0, even)},
                  {swap_phases ? "gated" : "gated_b", levels(0.0, odd)},
                  {"gate_on", levels(0.0, {{1225, vdd}, {last_odd + 80, 0.0}})},
                  {"gate_off", corners({{0, vdd}, {1210, vdd}, {1230, 0.0}, {last_odd + 70, 0.0}, {last_odd + 90, vdd}})},
                  {"check_even", levels(0.0, {{1190, vdd}, {1260, 0.0}})},
                  {"clock", levels(vdd, {{1185, 0.0}, {1310, vdd}})},
                  {"odd_clock", levels(0.0, odd_clock)},
                  {"supply", supply}});
}

void test_strobe()
{
    kg::StrobeTiming s = kg::measure_strobe(strobe_wave(false, false), strobe_plan());
    check::expect(s.pad_ps.size() == 16 && s.gated_ps.size() == 16, "strobe: 16 pad and gated edges");
    check::near(s.pad_ps[0], 215.0, 0.1, "strobe: first pad edge 215 ps");
    check::near(s.pad_ps[1], 205.0, 0.1, "strobe: falling pad edge 205 ps");
    check::near(s.pad_ps[15], 205.0, 0.1, "strobe: last pad edge 205 ps");
    check::near(s.gated_ps[0], 240.0, 0.1, "strobe: first gated edge 240 ps");
    check::near(s.gated_ps[2], 230.0, 0.1, "strobe: even gated edge 230 ps");
    check::near(s.gated_ps[15], 228.0, 0.1, "strobe: odd gated edge 228 ps");
    check::near(s.gate_check_ps, 5.0, 0.1, "strobe: check 5 ps after the slot");
    check::near(s.gate_open_ps, 40.0, 0.1, "strobe: opening 40 ps after the slot");
    check::near(s.gate_enable_ps, 35.0, 0.1, "strobe: enable at half supply 35 ps after the slot");
    check::near(s.gate_pass_ps, 6.0, 0.1, "strobe: gated edge 0 6 ps after the receiver's strobe_b fall");
    check::near(kg::measure_strobe(strobe_wave(false, false, 1484, 3.0), strobe_plan()).gate_pass_ps, 9.0, 0.1,
                "strobe: a strobe_b fall 3 ps ahead of the strobe rise adds 3 ps through the gate");
    check::near(s.gate_close_ps, 112.0, 0.1, "strobe: close 112 ps after the eighth rise of gstrobe_b");
    check::near(s.preamble_low_ps, 218.0, 0.1, "strobe: below 20 % 218 ps after the preamble");
    check::near(s.release_high_ps, 300.0, 0.1, "strobe: high 300 ps after the release");

    check::throws([] { kg::measure_strobe(strobe_wave(true, false), strobe_plan()); },
                  "strobe: swapped gated phases fail");
    check::throws([] { kg::measure_strobe(strobe_wave(false, true), strobe_plan()); },
                  "strobe: swapped strobe legs fail");
    kg::StrobeTimes late = strobe_plan();
    late.slot_ps = 1310;
    check::throws([&] { kg::measure_strobe(strobe_wave(false, false), late); }, "strobe: no slot edge fails");
    check::throws([] { kg::measure_strobe(strobe_wave(false, false, 1222), strobe_plan()); },
                  "strobe: a strobe rise ahead of the opening fails");
    kg::Waveform no_enable = strobe_wave(false, false);
    replace(no_enable, "gate_off", [](double) { return 0.7; });
    check::throws([&] { kg::measure_strobe(no_enable, strobe_plan()); }, "strobe: gate_closed that never falls fails");

    // Gate left open on the released strobe
    const double vdd = 0.7;
    kg::Waveform open = strobe_wave(false, false);
    replace(open, "gate_on", levels(0.0, {{1225, vdd}}));
    kg::StrobeTiming stuck = kg::measure_strobe(open, strobe_plan());
    check::expect(std::isinf(stuck.gate_close_ps) && stuck.gate_close_ps > 0, "strobe: a gate still open never closes");
    check::near(stuck.release_high_ps, 300.0, 0.1, "strobe: high 300 ps after the release, gate open");
    check::near(stuck.gate_open_ps, 40.0, 0.1, "strobe: opening unchanged when the gate stays open");
    replace(open, "strobe_rx", strobe_input(1484, 0.45 * vdd));
    check::expect(std::isinf(kg::measure_strobe(open, strobe_plan()).release_high_ps),
                  "strobe: a released strobe held below half supply never reads high");

    // Gate that fell before the eighth rise and ends low
    kg::Waveform early = strobe_wave(false, false);
    replace(early, "gate_on", levels(0.0, {{1225, vdd}, {3300, 0.0}}));
    check::throws([&] { kg::measure_strobe(early, strobe_plan()); }, "strobe: a close before the eighth rise fails");

    // Closed gate with the released strobe never reading high still fails
    kg::Waveform flat = strobe_wave(false, false);
    replace(flat, "strobe_rx", strobe_input(1484, 0.45 * vdd));
    check::throws([&] { kg::measure_strobe(flat, strobe_plan()); }, "strobe: no release high with the gate closed fails");
}

// ----------------------------------------------------------------------------
// Sampler
// ----------------------------------------------------------------------------

kg::SamplerPlan sampler_test_plan()
{
    kg::SamplerPlan plan;
    plan.segment_ps = 3000;
    plan.ramp_centre_ps = 105;
    for (int code = 0; code < 64; code += 4)
        plan.codes.push_back(code);
    plan.codes.push_back(63);
    return plan;
}

// Threshold 2 mV - 5 mV per code below 32, ramps at +10 and +6 ps, clock at
// 100 ps in each cycle, decisions 38 ps after it
kg::Waveform sampler_wave(const kg::SamplerPlan &plan, bool swap_outputs, double last_search, double q_ps = 38,
                          double qb_ps = 38)
{
    std::vector<double> search;
    for (int code : plan.codes)
        search.push_back(0.002 - 0.005 * (32 - code));
    search.back() = last_search;
    search.push_back(0.010);
    search.push_back(0.006);
    search.push_back(0.0);
    double segment = plan.segment_ps;
    Signal search_signal = [=](double t) {
        std::size_t k = std::size_t(t / segment);
        double inside = t - double(k) * segment;
        return k < search.size() && inside > 500 && inside < 2900 ? search[k] : 0.0;
    };
    std::vector<std::pair<double, double>> clock, q, qb;
    double stop = segment * double(search.size());
    for (double c = 100; c < stop; c += 250) {
        clock.push_back({c, 0.7});
        clock.push_back({c + 125, 0.0});
        int cycle = int(c / 250);
        if (c > segment * double(search.size() - 1)) {
            auto &out = cycle % 2 == 1 ? q : qb;
            out.push_back({c + (cycle % 2 == 1 ? q_ps : qb_ps), 0.7});
            out.push_back({c + 120, 0.0});
        }
    }
    Signal supply = [](double) { return 0.7; };
    return build(stop, 1.0,
                 {{"search", search_signal}, {"clock", levels(0.0, clock)},
                  {swap_outputs ? "decide_b" : "decide_q", levels(0.0, q)},
                  {swap_outputs ? "decide_q" : "decide_b", levels(0.0, qb)}, {"supply", supply}});
}

void test_sampler()
{
    kg::SamplerPlan plan = sampler_test_plan();
    kg::SamplerFigures s = kg::measure_sampler(sampler_wave(plan, false, 0.002 + 0.005 * 31), plan);
    check::expect(s.trim_mv.size() == 64, "sampler: 64 trim codes");
    check::near(s.trim_mv[0], 160.0, 0.01, "sampler: code 0 adds +160 mV");
    check::near(s.trim_mv[1], 155.0, 0.01, "sampler: code 1 interpolated to +155 mV");
    check::near(s.trim_mv[32], 0.0, 0.01, "sampler: code 32 adds nothing");
    check::near(s.trim_mv[63], -155.0, 0.01, "sampler: code 63 adds -155 mV");
    check::near(s.offset_mv, -2.0, 0.01, "sampler: offset -2 mV at code 32");
    check::near(s.aperture_ps, 13.0, 0.1, "sampler: aperture 13 ps after the clock");
    check::near(s.ramp_offset_ps, 2.0, 0.01, "sampler: ramp searches 4 ps apart");
    check::near(s.decision_ps, 38.0, 0.1, "sampler: decision 38 ps");

    check::near(kg::measure_sampler(sampler_wave(plan, false, 0.157, 38, 45), plan).decision_ps, 45.0, 0.1,
                "sampler: the slower zero decision is taken");
    check::near(kg::measure_sampler(sampler_wave(plan, false, 0.157, 45, 38), plan).decision_ps, 45.0, 0.1,
                "sampler: the slower one decision is taken");
    check::throws([&] { kg::measure_sampler(sampler_wave(plan, true, 0.002 + 0.005 * 31), plan); },
                  "sampler: swapped outputs fail");
    check::throws([&] { kg::measure_sampler(sampler_wave(plan, false, 0.6), plan); },
                  "sampler: a search at the end of its range fails");
    kg::SamplerPlan no_centre = plan;
    no_centre.codes.erase(no_centre.codes.begin() + 8);
    check::throws([&] { kg::measure_sampler(sampler_wave(plan, false, 0.157), no_centre); },
                  "sampler: a plan without code 32 fails");

    std::istringstream log("kg_tseg = 3e-09\nkg_tc0 = 1.05e-10\nkg_ntrim = 2\nkg_trim_code 0\nkg_trim_code 63\n");
    kg::SamplerPlan read = kg::sampler_plan(log, "log");
    check::expect(read.codes.size() == 2 && read.codes[1] == 63, "sampler: codes read from the log");
    std::istringstream short_log("kg_tseg = 3e-09\nkg_tc0 = 1.05e-10\nkg_ntrim = 3\nkg_trim_code 0\nkg_trim_code 63\n");
    check::throws([&] { kg::sampler_plan(short_log, "log"); }, "sampler: fewer code lines than segments fail");
}

// ----------------------------------------------------------------------------
// Delay table, figures, header, file and comparison
// ----------------------------------------------------------------------------

std::string sparse_table(int gap_at, int last)
{
    std::string text = "# code even_ps odd_ps\n";
    for (int code = 0; code <= last; code += 8) {
        int c = code == gap_at ? code + 1 : code;
        text += std::to_string(c) + " " + std::to_string(10 + c) + " " + std::to_string(12 + 2 * c) + "\n";
    }
    if (last == 127)
        text += "127 137 266\n";
    return text;
}

void test_delay()
{
    std::vector<int> measured;
    std::istringstream good(sparse_table(-1, 120));
    std::string text = good.str();
    text += "127 137 266\n";
    std::istringstream full(text);
    kg::DelayTable table = kg::parse_sparse_delay_table(full, "table", 8, measured);
    check::expect(measured.size() == 17, "delay: 17 codes measured");
    check::near(table.even[5], 15.0, 1e-9, "delay: even code 5 interpolated");
    check::near(table.odd[5], 22.0, 1e-9, "delay: odd code 5 interpolated");
    check::near(table.odd[125], 262.0, 1e-9, "delay: odd code 125 between 120 and 127");

    std::string gap = sparse_table(-1, 112) + "121 131 254\n127 137 266\n";
    std::istringstream wide(gap);
    check::throws([&] { kg::parse_sparse_delay_table(wide, "table", 8, measured); }, "delay: a gap of 9 codes fails");
    std::istringstream short_table(sparse_table(-1, 120));
    check::throws([&] { kg::parse_sparse_delay_table(short_table, "table", 8, measured); },
                  "delay: a table that stops before 127 fails");
    std::istringstream garbled("0 10 12\n8 eighteen 28\n");
    check::throws([&] { kg::parse_sparse_delay_table(garbled, "table", 8, measured); }, "delay: a garbled row fails");
}

void test_figures()
{
    std::istringstream lines("a = 1.5\nb = 2 extra\nc = x\nkg_tstop = 5e-09\nnoise\n");
    kg::Figures figures = kg::parse_figures(lines, "log");
    check::expect(figures.size() == 2 && figures.count("a") && figures.count("kg_tstop"), "figures: two lines read");
    check::throws([&] { kg::figure(figures, "b", "log"); }, "figures: a missing figure fails");
    std::istringstream twice("a = 1\na = 2\n");
    check::throws([&] { kg::parse_figures(twice, "log"); }, "figures: one name with two values fails");

    std::istringstream header("* slow\n.temp 110\n.param vdd=0.665\n.param rscale=1.15\n");
    kg::Corner corner = kg::parse_corner_header(header, "header");
    check::near(corner.temp_c, 110.0, 1e-9, "header: temperature");
    check::near(corner.vdd_v, 0.665, 1e-9, "header: supply");
    std::istringstream no_temp(".param vdd=0.7\n");
    check::throws([&] { kg::parse_corner_header(no_temp, "header"); }, "header: no .temp fails");
}

int count_key(const std::string &text, const std::string &key, std::size_t &values)
{
    std::istringstream lines(text);
    std::string line;
    int found = 0;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string first, word;
        words >> first;
        if (first != key)
            continue;
        ++found;
        values = 0;
        while (words >> word)
            ++values;
    }
    return found;
}

void test_file()
{
    kg::ParamSet set;
    set.notes = {"generated for a unit test"};
    set.corner = "slow";
    set.conditions = {110.0, 0.665};
    std::vector<double> response(2000, 1.0);
    set.steps.dq_rise_mv = set.steps.dq_fall_mv = set.steps.dq_pad_rise_mv = response;
    set.steps.xtalk_a_pad_mv = set.steps.xtalk_b_pad_mv = response;
    set.steps.dqs_t_pad_rise_mv = set.steps.dqs_c_pad_rise_mv = response;
    set.strobe.pad_ps = set.strobe.gated_ps = std::vector<double>(16, 200.0);
    set.delay.even = set.delay.odd = std::vector<double>(128, 50.0);
    set.sampler.trim_mv = std::vector<double>(64, 0.0);
    std::string text = kg::format_params(set, false);

    const std::map<std::string, std::size_t> keys{
        {"corner", 1}, {"temp_c", 1}, {"vdd_v", 1}, {"dt_ps", 1}, {"dq_low_mv", 1}, {"dq_high_mv", 1},
        {"dq_rise_mv", 2000}, {"dq_fall_mv", 2000}, {"dq_pad_rise_mv", 2000}, {"xtalk_a_pad_mv", 2000},
        {"xtalk_b_pad_mv", 2000}, {"dqs_t_pad_rise_mv", 2000}, {"dqs_c_pad_rise_mv", 2000}, {"dq_rx_gain", 1},
        {"dq_rx_delay_ps", 1}, {"strobe_pad_ps", 16}, {"strobe_gated_ps", 16}, {"dqs_rx_dcd_ps", 1},
        {"preamble_low_ps", 1}, {"release_high_ps", 1}, {"gate_check_ps", 1}, {"gate_enable_ps", 1},
        {"gate_open_ps", 1}, {"gate_setup_ps", 1}, {"gate_pass_ps", 1}, {"gate_close_ps", 1}, {"delay_even_ps", 128}, {"delay_odd_ps", 128},
        {"sampler_aperture_ps", 1}, {"sampler_decision_ps", 1}, {"trim_mv", 64}, {"word_clk_ps", 1},
        {"word_setup_ps", 1}, {"word_hold_ps", 1}};
    bool all = true;
    for (const auto &key : keys) {
        std::size_t values = 0;
        all = all && count_key(text, key.first, values) == 1 && values == key.second;
    }
    check::expect(all, "file: every key once with its count of values");
    check::expect(text.rfind("# generated for a unit test\n", 0) == 0, "file: notes lead as comments");

    std::string gate = kg::format_params(set, true);
    std::size_t values = 0;
    check::expect(count_key(gate, "gate_open_ps", values) == 1 && count_key(gate, "gate_enable_ps", values) == 1 &&
                      count_key(gate, "gate_setup_ps", values) == 1 && count_key(gate, "gate_pass_ps", values) == 1 &&
                      count_key(gate, "dq_rise_mv", values) == 0 &&
                      count_key(gate, "delay_even_ps", values) == 0,
                  "file: the gate file holds the gate keys only");

    kg::ParamSet wrong = set;
    wrong.corner = "nokit";
    check::throws([&] { kg::format_params(wrong, false); }, "file: an unknown corner fails");
    wrong = set;
    wrong.steps.xtalk_b_pad_mv.pop_back();
    check::throws([&] { kg::format_params(wrong, false); }, "file: a short response fails");
    wrong = set;
    wrong.sampler.trim_mv.pop_back();
    check::throws([&] { kg::format_params(wrong, false); }, "file: a short trim table fails");
}

void test_compare()
{
    kg::Figures lane{{"eye_width_ui", 0.5}, {"sampling_left_ps", 30.0}, {"sampling_right_ps", 32.0}};
    kg::Figures model{{"model_eye_width_ui", 0.6}, {"model_sampling_left_ps", 35.0}, {"model_sampling_right_ps", 30.0}};
    kg::Agreement a = kg::compare_figures(lane, model);
    check::near(a.eye_mismatch_pct, 20.0, 1e-9, "compare: model eye 20% wider");
    check::near(a.sampling_point_error_ps, 5.0, 1e-9, "compare: left margin 5 ps apart");

    model["model_eye_width_ui"] = 0.4;
    model["model_sampling_left_ps"] = 31.0;
    model["model_sampling_right_ps"] = 40.0;
    a = kg::compare_figures(lane, model);
    check::near(a.eye_mismatch_pct, 20.0, 1e-9, "compare: model eye 20% narrower");
    check::near(a.sampling_point_error_ps, 8.0, 1e-9, "compare: right margin 8 ps apart");

    kg::Figures skewed{{"eye_width_ui", 0.5}, {"sampling_left_ps", 20.0}, {"sampling_right_ps", 45.0}};
    kg::Figures swapped{{"model_eye_width_ui", 0.5}, {"model_sampling_left_ps", 45.0}, {"model_sampling_right_ps", 20.0}};
    check::near(kg::compare_figures(skewed, swapped).sampling_point_error_ps, 25.0, 1e-9,
                "compare: swapped left and right margins read 25 ps");

    kg::Figures no_right{{"model_eye_width_ui", 0.5}, {"model_sampling_left_ps", 20.0}};
    check::throws([&] { kg::compare_figures(skewed, no_right); }, "compare: a missing model figure fails");
    kg::Figures closed{{"eye_width_ui", 0.0}, {"sampling_left_ps", 0.0}, {"sampling_right_ps", 0.0}};
    check::throws([&] { kg::compare_figures(closed, swapped); }, "compare: a closed lane eye fails");
}

// ----------------------------------------------------------------------------
// Recorded inputs (tests/cases/characterise)
// ----------------------------------------------------------------------------

void test_case_files()
{
    const std::string folder = "tests/cases/characterise/";
    std::vector<int> measured;
    kg::DelayTable table = kg::read_sparse_delay_table(folder + "sparse_delay.txt", 8, measured);
    check::near(table.even[5], 29.5, 1e-6, "files: even code 5 of the sparse table");
    check::near(table.odd[5], 30.5, 1e-6, "files: odd code 5 of the sparse table");
    check::throws([&] { kg::read_sparse_delay_table(folder + "sparse_delay_gap.txt", 8, measured); },
                  "files: a 9-code gap fails");
    check::throws([&] { kg::read_sparse_delay_table(folder + "no_such_table.txt", 8, measured); },
                  "files: a missing table fails");
    check::throws([&] { kg::read_wrdata(folder + "strobe_no_gate_off.dat", kg::kStrobeColumns, 0.0); },
                  "files: strobe data without gate_off fails");
    check::throws([&] { kg::figure(kg::read_figures(folder + "capture_failed.log"), "word_clk_after_decision_ps",
                                   "capture_failed.log"); },
                  "files: a failed capture run gives no word clock");
    check::throws([&] {
        std::ifstream log(folder + "sampler_short.log");
        kg::sampler_plan(log, "sampler_short.log");
    }, "files: a sampler log short of code lines fails");
}

}  // namespace

int main()
{
    test_steps();
    test_strobe();
    test_sampler();
    test_delay();
    test_figures();
    test_file();
    test_compare();
    test_case_files();
    return check::finish();
}
