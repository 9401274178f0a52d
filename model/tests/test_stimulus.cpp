// ----------------------------------------------------------------------------
// test_stimulus.cpp   Lane stimulus edges, description and options
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "prbs.hpp"
#include "stimulus.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

namespace {

struct Edges {
    std::vector<double> rise, fall;
    bool ramps_ok = true;
};

// 50 % points of a 0/1 weight, each change being two points one ramp apart
Edges edges_of(const std::vector<kg::PwlPoint> &points, double ramp)
{
    Edges edges;
    for (std::size_t i = 1; i < points.size(); ++i) {
        if (points[i].value == points[i - 1].value)
            continue;
        if (std::fabs(points[i].time_ps - points[i - 1].time_ps - ramp) > 1e-6)
            edges.ramps_ok = false;
        double middle = 0.5 * (points[i].time_ps + points[i - 1].time_ps);
        (points[i].value > points[i - 1].value ? edges.rise : edges.fall).push_back(middle);
    }
    return edges;
}

kg::StimulusOptions one_burst()
{
    kg::StimulusOptions options;
    options.out_dir = "unused";
    options.bursts = 1;
    options.first_beat_ps = 3000;
    options.tail_ps = 1000;
    options.req_lead_ps = 1500;
    return options;
}

// Bits of a pattern from 5 UI before beat 0 of a burst to its strobe release
std::vector<int> slot_bits(const std::vector<int> &pattern, const kg::Burst &burst)
{
    std::size_t first = std::size_t(std::llround((burst.start_ps - 625) / 125));
    return std::vector<int>(pattern.begin() + long(first), pattern.begin() + long(first) + 24);
}

bool rejects(const std::vector<std::string> &args)
{
    try {
        kg::parse_stimulus_options(args);
    } catch (const std::exception &) {
        return true;
    }
    return false;
}

double correlation(const std::vector<int> &a, const std::vector<int> &b, int lag)
{
    double sum = 0.0;
    int count = 0;
    for (int i = 0; i < int(a.size()); ++i) {
        int j = i + lag;
        if (j < 0 || j >= int(b.size()))
            continue;
        sum += (2 * a[std::size_t(i)] - 1) * (2 * b[std::size_t(j)] - 1);
        ++count;
    }
    return sum / count;
}

}  // namespace

int main()
{
    // Burst plan
    {
        kg::StimulusOptions options;
        options.out_dir = "unused";
        kg::LaneStimulus lane = kg::plan_lane(options);
        check::expect(lane.bursts.size() == 8, "plan: 8 bursts");
        std::vector<double> starts;
        for (const auto &burst : lane.bursts)
            starts.push_back(burst.start_ps);
        check::expect(starts == std::vector<double>{2250, 5250, 8250, 11250, 15250, 18250, 21250, 24250},
                      "plan: reads 3 word clocks apart, burst 4 after 4");
        int long_gaps = lane.bursts[0].start_ps - 500 >= 4000 - 2875 ? 1 : 0;
        for (std::size_t b = 1; b < lane.bursts.size(); ++b)
            long_gaps += lane.bursts[b].start_ps - lane.bursts[b - 1].start_ps >= 4000 ? 1 : 0;
        check::expect(long_gaps == 2, "plan: the first burst and one more follow a released strobe");
        check::near(lane.tstop_ps, 24250 + 2375 + 500, 1e-9, "plan: stop 500 ps after the last release");
        check::near(lane.bursts[0].open_req_ps, 1530, 1e-9, "plan: request 30 ps after the clk4g edge");

        std::vector<int> sent;
        for (const auto &burst : lane.bursts)
            sent.insert(sent.end(), burst.bits.begin(), burst.bits.end());
        check::expect(sent == kg::prbs7(127).bits(128), "plan: one continuous PRBS7 over the bursts");

        options.clk_phase_ps = 100;
        check::near(kg::plan_lane(options).bursts[0].open_req_ps, 1380, 1e-9,
                    "plan: request on the clk4g edge at or before T_b less req_lead");
    }

    // Spacing list: cut at the burst count, last value repeated
    {
        kg::StimulusOptions options;
        options.out_dir = "unused";
        options.spacing_ps = {3000, 5000};
        options.bursts = 4;
        kg::LaneStimulus lane = kg::plan_lane(options);
        check::expect(lane.bursts[1].start_ps == 5250 && lane.bursts[2].start_ps == 10250 &&
                          lane.bursts[3].start_ps == 15250,
                      "spacing: list in order, last value repeated");
        options.bursts = 2;
        check::expect(kg::plan_lane(options).bursts[1].start_ps == 5250, "spacing: list cut at the burst count");
        options.bursts = 1;
        check::expect(kg::plan_lane(options).bursts.size() == 1, "spacing: one burst uses none");
        check::throws([&] { options.spacing(0); }, "spacing: burst 0 has none");
    }

    // Aggressor slots: the same bits for each burst whatever the spacing
    {
        kg::StimulusOptions tight;
        tight.out_dir = "unused";
        tight.bursts = 3;
        tight.spacing_ps = {3000};
        kg::StimulusOptions loose = tight;
        loose.first_beat_ps = 3000;
        loose.spacing_ps = {4000, 5000};
        loose.req_lead_ps = 1500;
        kg::LaneStimulus a = kg::plan_lane(tight);
        kg::LaneStimulus b = kg::plan_lane(loose);
        for (int index : {0, 1}) {
            unsigned seed = index == 0 ? 1 : 2;
            std::string name = index == 0 ? "agga" : "aggb";
            auto pa = kg::aggressor_pattern(seed, index, a, std::size_t(a.tstop_ps / 125));
            auto pb = kg::aggressor_pattern(seed, index, b, std::size_t(b.tstop_ps / 125));
            bool same = true;
            for (std::size_t k = 0; k < 3; ++k)
                same = same && slot_bits(pa, a.bursts[k]) == slot_bits(pb, b.bursts[k]);
            check::expect(same, name + " slots: every burst meets the same bits in both plans");
            check::expect(slot_bits(pa, a.bursts[0]) != slot_bits(pa, a.bursts[1]), name + " slots: bursts differ");

            // Runs of the plain stream: slot 1 from bit 128 less 5, the lead-in of slot 0 before bit 64
            std::vector<int> stream = kg::aggressor_bits(seed, index, 400);
            std::vector<int> run_b1(stream.begin() + 123, stream.begin() + 123 + 32);
            std::size_t from = std::size_t((b.bursts[1].start_ps - 625) / 125);
            check::expect(std::vector<int>(pb.begin() + long(from), pb.begin() + long(from) + 32) == run_b1,
                          name + " slots: a 4 ns spacing continues the slot's own run");
            check::expect(std::vector<int>(pa.begin(), pa.begin() + 18) == std::vector<int>(stream.begin() + 46, stream.begin() + 64),
                          name + " slots: time before the first slot leads into it");
        }
        kg::LaneStimulus off = a;
        off.bursts[1].start_ps += 60;
        check::throws([&] { kg::aggressor_pattern(1, 0, off, 100); }, "slots: a burst off the UI grid throws");
        kg::LaneStimulus empty = a;
        empty.bursts.clear();
        check::throws([&] { kg::aggressor_pattern(1, 0, empty, 100); }, "slots: no burst throws");
    }

    // One burst, read back from the include
    {
        kg::StimulusOptions options = one_burst();
        std::string include = kg::stimulus_include(options);
        kg::LaneStimulus lane = kg::plan_lane(options);
        const std::vector<int> &bits = lane.bursts[0].bits;
        const double start = 3000;

        std::vector<double> even_edges, odd_edges;
        for (int k = 0; k < 16; ++k)
            (k % 2 == 0 ? even_edges : odd_edges).push_back(start + k * 125);

        Edges t_pu = edges_of(kg::find_pwl(include, "Vctl_dqst_pu"), 30);
        Edges t_pd = edges_of(kg::find_pwl(include, "Vctl_dqst_pd"), 30);
        Edges c_pu = edges_of(kg::find_pwl(include, "Vctl_dqsc_pu"), 30);
        Edges c_pd = edges_of(kg::find_pwl(include, "Vctl_dqsc_pd"), 30);
        check::expect(t_pu.rise == even_edges && t_pu.fall == odd_edges, "dqst pull-up high in even beats");
        std::vector<double> t_low_from{2500, 3125, 3375, 3625, 3875, 4125, 4375, 4625, 4875};
        std::vector<double> t_low_to{3000, 3250, 3500, 3750, 4000, 4250, 4500, 4750, 5375};
        check::expect(t_pd.rise == t_low_from && t_pd.fall == t_low_to, "dqst pull-down: preamble, odd beats, postamble");
        std::vector<double> c_high_from{2500}, c_high_to;
        for (double edge : odd_edges)
            c_high_from.push_back(edge);
        for (double edge : even_edges)
            c_high_to.push_back(edge);
        c_high_to.push_back(5375);
        check::expect(c_pu.rise == c_high_from && c_pu.fall == c_high_to, "dqsc pull-up: preamble, odd beats, postamble");
        check::expect(c_pd.rise == even_edges && c_pd.fall == std::vector<double>(odd_edges.begin(), odd_edges.end()),
                      "dqsc pull-down low in even beats");
        check::expect(kg::find_pwl(include, "Vctl_dqst_pu").size() == 33, "dqst pull-up: points only at changes");
        check::expect(t_pu.ramps_ok && t_pd.ramps_ok && c_pu.ramps_ok && c_pd.ramps_ok, "strobe ramps are 30 ps");

        std::vector<double> dq_rise, dq_fall, dq_low_from, dq_low_to;
        for (int k = 0; k <= 16; ++k) {
            int now = k < 16 ? bits[std::size_t(k)] : -1;
            int before = k > 0 ? bits[std::size_t(k - 1)] : -1;
            if (now == 1 && before != 1)
                dq_rise.push_back(start + k * 125);
            if (before == 1 && now != 1)
                dq_fall.push_back(start + k * 125);
            if (now == 0 && before != 0)
                dq_low_from.push_back(start + k * 125);
            if (before == 0 && now != 0)
                dq_low_to.push_back(start + k * 125);
        }
        Edges dq_pu = edges_of(kg::find_pwl(include, "Vctl_dq_pu"), 30);
        Edges dq_pd = edges_of(kg::find_pwl(include, "Vctl_dq_pd"), 30);
        check::expect(dq_pu.rise == dq_rise && dq_pu.fall == dq_fall, "dq pull-up follows the ones");
        check::expect(dq_pd.rise == dq_low_from && dq_pd.fall == dq_low_to, "dq pull-down follows the zeros, released after");
        check::expect(dq_pd.rise.front() == start && dq_pd.fall.back() == start + 2000,
                      "dq released before beat 0 and after beat 15");

        auto agga = kg::find_pwl(include, "Vctl_agga_pu");
        auto aggb = kg::find_pwl(include, "Vctl_aggb_pu");
        std::vector<int> pattern = kg::aggressor_pattern(1, 0, lane, 52);
        Edges agg = edges_of(agga, 30);
        std::vector<double> agg_rise;
        for (std::size_t n = 1; n < pattern.size(); ++n)
            if (pattern[n] && !pattern[n - 1])
                agg_rise.push_back(double(n) * 125);
        check::expect(agga.front().value == pattern[0] && agg_rise == agg.rise, "agga follows its slotted PRBS15 from t = 0");
        check::expect(!agg.rise.empty() && std::max(agg.rise.back(), agg.fall.back()) > 5375,
                      "agga driven after the strobe release");
        check::expect(agga.size() != aggb.size() || agga.front().value != aggb.front().value ||
                          edges_of(aggb, 30).rise != agg.rise,
                      "aggressor PWLs differ");

        auto request = kg::find_pwl(include, "Vopen_req");
        check::expect(request.size() == 5 && request[1].time_ps == 1520 && request[2].time_ps == 1540 &&
                          request[3].time_ps == 2520 && request[4].value == 0,
                      "open_req: 1 ns pulse 30 ps after the clk4g edge, 20 ps edges");
        auto reset = kg::find_pwl(include, "Vrst");
        check::expect(reset.size() == 5 && reset[1].time_ps == 190 && reset[2].time_ps == 210 &&
                          reset[3].time_ps == 1190 && reset[4].time_ps == 1210,
                      "rst: 200 to 1200 ps, 20 ps edges");
        check::expect(include.find("Vclk4g clk4g_src 0 PULSE(0 1 0p 15p 15p 110p 250p)\n") != std::string::npos,
                      "clk4g pulse line");
        check::expect(include.find(".param kg_tstop = 6.375000e-09\n") != std::string::npos, "kg_tstop in seconds");
        check::throws([&] { kg::find_pwl(include, "Vctl_nokit_pu"); }, "absent source throws");
    }

    // Aggressors stay uncorrelated near zero lag
    {
        std::vector<int> a = kg::aggressor_bits(1, 0, 275);
        std::vector<int> b = kg::aggressor_bits(2, 1, 275);
        double worst = 0.0;
        for (int lag = -8; lag <= 8; ++lag)
            worst = std::max(worst, std::fabs(correlation(a, b, lag)));
        check::expect(worst < 0.2, "aggressors uncorrelated within 8 UI (worst " + std::to_string(worst) + ")");
        check::expect(a != b, "aggressor streams differ");
        for (const auto *stream : {&a, &b}) {
            int ones = 0;
            for (int bit : *stream)
                ones += bit;
            check::expect(ones > 110 && ones < 165, "aggressor balanced (" + std::to_string(ones) + " ones of 275)");
        }
    }

    // Description round trip and strict parsing
    {
        kg::StimulusOptions options;
        options.out_dir = "unused";
        options.clk_phase_ps = 62.5;
        kg::LaneStimulus lane = kg::plan_lane(options);
        kg::LaneStimulus back = kg::parse_lane_description(kg::lane_description(lane));
        bool same = back.bursts.size() == lane.bursts.size() && back.tstop_ps == lane.tstop_ps &&
                    back.clk_phase_ps == 62.5 && back.ui_ps == 125 && back.rst_fall_ps == 1200;
        for (std::size_t b = 0; same && b < lane.bursts.size(); ++b)
            same = back.bursts[b].start_ps == lane.bursts[b].start_ps &&
                   back.bursts[b].open_req_ps == lane.bursts[b].open_req_ps &&
                   back.bursts[b].bits == lane.bursts[b].bits;
        check::expect(same, "description reads back unchanged");

        std::string good = kg::lane_description(kg::plan_lane(one_burst()));
        auto replaced = [&](const std::string &from, const std::string &to) {
            std::string text = good;
            text.replace(text.find(from), from.size(), to);
            return text;
        };
        check::throws([&] { kg::parse_lane_description(replaced("ui_ps ", "uix_ps ")); }, "unknown item throws");
        check::throws([&] { kg::parse_lane_description(replaced("tstop_ps      6375", "")); }, "missing stop throws");
        check::throws([&] { kg::parse_lane_description(replaced("6375", "6375ps")); }, "unit suffix throws");
        check::throws([&] { kg::parse_lane_description(replaced("0000001000001100", "000000100000110")); },
                      "15 bits throw");
        check::throws([&] { kg::parse_lane_description(replaced("0000001000001100", "000000100000110x")); },
                      "a bit that is not 0 or 1 throws");
        check::throws([&] { kg::parse_lane_description(replaced("burst  0", "burst  1")); }, "burst out of order throws");
        check::throws([&] { kg::parse_lane_description(replaced("bursts        1", "bursts        2")); },
                      "burst count mismatch throws");
        check::throws([&] { kg::parse_lane_description(good + "ui_ps 125\n"); }, "duplicate item throws");
        check::throws([&] { kg::parse_lane_description(good + "garbage\n"); }, "garbled line throws");
        check::throws([] { kg::read_lane_description("nokit/lane.stim"); }, "absent description throws");
    }

    // Options
    {
        check::expect(!rejects({"--out", "dir"}), "options: defaults accepted");
        check::expect(kg::parse_stimulus_options({"--out", "d", "--aggressor-seeds", "3,9"}).aggressor_seeds ==
                          std::vector<unsigned>{3, 9},
                      "options: aggressor seeds read");
        check::expect(rejects({}), "options: --out required");
        check::expect(rejects({"--out"}), "options: value missing");
        check::expect(rejects({"--out", "d", "--nokit", "1"}), "options: unknown option");
        check::expect(rejects({"--out", "d", "--bursts", "0"}), "options: zero bursts");
        check::expect(rejects({"--out", "d", "--bursts", "8x"}), "options: garbled burst count");
        check::expect(rejects({"--out", "d", "--spacing-ps", "3000,2875"}), "options: spacing under the read spacing");
        check::expect(rejects({"--out", "d", "--spacing-ps", "3000,3100"}), "options: spacing off the UI grid");
        check::expect(rejects({"--out", "d", "--spacing-ps", "3000,x"}), "options: garbled spacing");
        check::expect(rejects({"--out", "d", "--spacing-ps", ""}), "options: empty spacing");
        check::expect(kg::parse_stimulus_options({"--out", "d", "--spacing-ps", "4000,3000"}).spacing_ps ==
                          std::vector<double>{4000, 3000},
                      "options: spacing list read");
        check::expect(rejects({"--out", "d", "--first-beat-ps", "2260"}), "options: first beat off the UI grid");
        check::expect(rejects({"--out", "d", "--first-beat-ps", "8125"}), "options: first beat past 64 UI");
        check::expect(rejects({"--out", "d", "--tail-ps", "-1"}), "options: negative tail");
        check::expect(kg::plan_lane(kg::parse_stimulus_options({"--out", "d", "--tail-ps", "1000"})).tstop_ps ==
                          24250 + 2375 + 1000,
                      "options: tail read");
        check::expect(rejects({"--out", "d", "--clk-phase-ps", "250"}), "options: clock phase of a full period");
        check::expect(rejects({"--out", "d", "--first-beat-ps", "2000", "--clk-phase-ps", "100"}),
                      "options: request before rst falls");
        check::expect(rejects({"--out", "d", "--first-beat-ps", "1500", "--req-lead-ps", "200"}),
                      "options: first preamble less than a long spacing's release after t = 0");
        check::expect(!rejects({"--out", "d", "--first-beat-ps", "2000", "--clk-phase-ps", "60"}),
                      "options: first beat at 2 ns with the lane's clock phase");
        check::expect(rejects({"--out", "d", "--victim-seed", "128"}), "options: PRBS7 seed out of range");
        check::expect(rejects({"--out", "d", "--victim-seed", "-1"}), "options: negative seed");
        check::expect(rejects({"--out", "d", "--aggressor-seeds", "1,1"}), "options: equal aggressor seeds");
        check::expect(rejects({"--out", "d", "--aggressor-seeds", "1"}), "options: one aggressor seed");
        check::expect(rejects({"--out", "d", "--aggressor-seeds", "1,x"}), "options: garbled aggressor seed");
    }

    // Both files written
    {
        kg::StimulusOptions options = one_burst();
        std::filesystem::path dir = std::filesystem::temp_directory_path() / "kg_test_stimulus";
        std::filesystem::remove_all(dir);
        options.out_dir = dir.string();
        kg::write_stimulus(options);
        std::ifstream description(dir / "lane.stim");
        std::stringstream text;
        text << description.rdbuf();
        check::expect(std::filesystem::exists(dir / "stim.inc") &&
                          kg::parse_lane_description(text.str()).bursts.size() == 1,
                      "stim.inc and lane.stim written");
        std::filesystem::remove_all(dir);
    }

    return check::finish();
}
