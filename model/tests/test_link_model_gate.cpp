// ----------------------------------------------------------------------------
// test_link_model_gate.cpp   Gate band, gate outcomes and words
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "link_model.hpp"

#include <cmath>
#include <string>
#include <vector>

namespace {

constexpr double kTight = 1e-9;
constexpr double kBeat0 = 5250.0;   // command at 60 ps plus the 5190 ps latency

std::vector<int> prbs_bits(unsigned seed)
{
    std::vector<int> bits;
    unsigned state = seed;
    for (int k = 0; k < 16; ++k) {
        int bit = int(((state >> 6) ^ (state >> 5)) & 1u);
        state = ((state << 1) | unsigned(bit)) & 0x7fu;
        bits.push_back(bit);
    }
    return bits;
}

kg::Line two_bursts(int edges_first = 16)
{
    kg::Line line;
    for (int b = 0; b < 2; ++b) {
        kg::LineBurst burst;
        burst.beat0_ps = kBeat0 + 4000.0 * b;
        burst.bits = {prbs_bits(unsigned(3 + b))};
        line.bursts.push_back(burst);
    }
    line.bursts[0].strobe_edges = edges_first;
    return line;
}

// The contract's slot: rl 4, gate_offset 8, command at the first clk edge
double nominal_slot()
{
    return kg::slot_edge_ps(kg::gate_launch_ps(60.0, 4, 8), 8 % 8);
}

kg::Controls trained()
{
    kg::Controls controls;
    controls.even_code = 16;
    controls.odd_code = 16;
    return controls;
}

int word_of(const std::vector<int> &bits, int first)
{
    int value = 0;
    for (int i = 0; i < 8; ++i)
        value |= bits[std::size_t(first + i)] << i;
    return value;
}

// Window for the opening: preamble low at -440 ps and the first rise at the
// gate input at +40 ps (gated 5 ps later). The enable leads the opening by
// 10 ps and needs 50 ps of setup, so the opening ends 40 ps ahead of the
// rise, and the band is 440 ps less the check-to-open delay.
kg::Params window_params(double retime_ps, double phase_ps)
{
    kg::Params p = kg::synthetic_params("tt");
    p.preamble_low_ps = 60.0 + phase_ps;
    p.strobe_gated_ps.assign(16, 45.0 + phase_ps);
    p.gate_pass_ps = 5.0;
    p.gate_setup_ps = 50.0;
    p.gate_check_ps = 0.0;
    p.gate_open_ps = retime_ps;
    p.gate_enable_ps = retime_ps - 10.0;
    return p;
}

}  // namespace

int main()
{
    const kg::Params p = kg::synthetic_params("tt");

    // ------------------------------------------------------------------------
    // Band against synthetic windows at four strobe phases
    // ------------------------------------------------------------------------

    kg::Line traffic = kg::gapped_traffic();
    for (double phase : {0.0, 63.0, 126.0, 189.0}) {
        std::string at = " at strobe phase " + std::to_string(int(phase)) + " ps";
        kg::BandResult wide = kg::gate_band(window_params(140.0, phase), traffic);
        check::near(wide.band_ps, 300.0, 5.0, "300 ps window reads 300 ps" + at);
        check::near(wide.low_ps, -300.0 + phase, 5.0, "300 ps window starts after the check settles" + at);
        kg::BandResult narrow = kg::gate_band(window_params(200.0, phase), traffic);
        check::near(narrow.band_ps, 240.0, 5.0, "240 ps window reads 240 ps" + at);
    }
    check::expect(kg::gate_band(p, traffic).points >= 400, "the sweep covers at least 2 ns in 5 ps steps");

    // The setup ends the band through the enable, not through the opening
    {
        kg::Params doubled = window_params(140.0, 0.0);
        doubled.gate_setup_ps = 100.0;
        check::near(kg::gate_band(doubled, traffic).band_ps, 250.0, 5.0, "twice the setup takes 50 ps off the band");
        kg::Params swapped = window_params(140.0, 0.0);
        swapped.gate_setup_ps = -50.0;
        check::near(kg::gate_band(swapped, traffic).band_ps, 340.0, 5.0,
                    "a negative setup leaves the opening itself to end the band at the rise");
        kg::Params lead = window_params(140.0, 0.0);
        lead.gate_enable_ps = 120.0;
        check::near(kg::gate_band(lead, traffic).band_ps, 310.0, 5.0, "an enable 20 ps ahead of the opening");
        kg::Params pass = window_params(140.0, 0.0);
        pass.gate_pass_ps = 15.0;
        check::near(kg::gate_band(pass, traffic).band_ps, 290.0, 5.0,
                    "10 ps more through the strobe gate moves the rise at the input 10 ps earlier");
    }

    // Close against the release: edge 15 reaches the gate 1920 ps after beat
    // 0 and the strobe is released at 2375 ps, which leaves 455 ps
    {
        kg::Params early = window_params(140.0, 0.0);
        early.gate_close_ps = 445.0;
        kg::BandResult kept = kg::gate_band(early, traffic);
        check::near(kept.band_ps, 300.0, 5.0, "close 10 ps before the release leaves the band");
        check::near(kept.close_margin_ps, 10.0, kTight, "close margin 10 ps");
        kg::Params late = early;
        late.gate_close_ps = 465.0;
        kg::BandResult dropped = kg::gate_band(late, traffic);
        check::near(dropped.band_ps, 0.0, kTight, "close 10 ps after the release empties the band");
        check::near(dropped.close_margin_ps, -10.0, kTight, "close margin -10 ps");
        kg::Params stuck = early;
        stuck.gate_close_ps = kg::kNeverPs;
        check::near(kg::gate_band(stuck, traffic).band_ps, 0.0, kTight, "a gate that never closes has no band");
        for (double phase : {0.0, 63.0, 126.0, 189.0}) {
            kg::Params shifted = window_params(140.0, phase);
            shifted.gate_close_ps = 445.0 - phase;
            check::near(kg::gate_band(shifted, traffic).band_ps, 300.0, 5.0,
                        "close just inside the release at strobe phase " + std::to_string(int(phase)) + " ps");
            shifted.gate_close_ps = 465.0 - phase;
            check::near(kg::gate_band(shifted, traffic).band_ps, 0.0, kTight,
                        "close just after the release at strobe phase " + std::to_string(int(phase)) + " ps");
        }
    }
    {
        kg::Line seamless = two_bursts();
        seamless.bursts[1].seamless = true;
        seamless.bursts[1].beat0_ps = kBeat0 + 2000.0;
        check::throws([&] { kg::gate_band(p, seamless); }, "band on a seamless burst throws");
    }

    // ------------------------------------------------------------------------
    // Gate outcome of one slot
    // ------------------------------------------------------------------------

    check::near(nominal_slot(), kBeat0 - 65.0, kTight, "rl 4 and offset 8 put the slot 65 ps before beat 0");
    check::near(kg::slot_edge_ps(1000.0, 3), 1000.0 + 125.0 + 375.0, kTight, "phase 3 is three half-cycles on");

    kg::Line line = two_bursts();
    kg::Controls controls = trained();
    {
        kg::GateOutcome gate = kg::gate_slot(p, line, nominal_slot());
        check::expect(gate.opened && gate.how == kg::GateClose::Count, "nominal slot opens and closes by count");
        check::expect(gate.first_edge == 0 && gate.edges_passed == 16 && gate.spurious_passed == 0,
                      "nominal slot passes edges 0 to 15 and nothing else");
        check::expect(!gate.short_burst, "nominal slot leaves short_burst clear");
        double eighth = kg::gated_edge_ps(p, line, 0, 15);
        check::near(gate.close_ps, eighth + p.gate_close_ps, kTight,
                    "count close follows the 8th rising gstrobe_b (edge 15) by gate_close_ps");
        check::near(gate.last_odd_high_ps, p.gate_close_ps, kTight, "last odd clock high for gate_close_ps");
        check::near(gate.open_ps - gate.slot_ps, p.gate_open_ps, kTight, "opening follows the slot by gate_open_ps");
        check::near(gate.check_ps - gate.slot_ps, p.gate_check_ps, kTight, "check follows the slot by gate_check_ps");
    }
    {
        // The close is timed at the gate, so no code can move it, and the
        // last odd decision is made at both ends of the odd range
        kg::GateOutcome gate = kg::gate_slot(p, line, nominal_slot());
        for (int code : {0, 127}) {
            kg::Controls at = controls;
            at.odd_code = code;
            kg::Noise noise(11);
            auto words = kg::gate_words(p, line, at, gate, noise);
            std::string where = " at odd code " + std::to_string(code);
            check::expect(words[0].size() == 2 && words[0][1].first_beat == 8, "second word aligned" + where);
        }
    }
    {
        kg::Params short_close = p;
        short_close.gate_close_ps = p.sampler_decision_ps - 5.0;
        kg::GateOutcome gate = kg::gate_slot(short_close, line, nominal_slot());
        check::near(gate.last_odd_high_ps, p.sampler_decision_ps - 5.0, kTight, "a close 5 ps short of the decision");
        kg::Noise noise(11);
        auto words = kg::gate_words(short_close, line, controls, gate, noise);
        check::expect(words[0].size() == 1 && words[0][0].first_beat == 0,
                      "cuts the last odd decision, so the second word never comes");
    }
    {
        kg::Params slow_close = p;
        slow_close.gate_close_ps = 400.0;
        kg::GateOutcome gate = kg::gate_slot(slow_close, line, nominal_slot());
        check::expect(gate.how == kg::GateClose::Count && !gate.short_burst,
                      "the 8th count disarms the no-edge close, so a 400 ps close still closes by count");
        check::near(gate.close_ps, kg::gated_edge_ps(p, line, 0, 15) + 400.0, kTight, "400 ps after edge 15");
    }
    {
        // A seamless burst behind it passes a fall after the count, which
        // becomes the last odd clock
        kg::Line joined = two_bursts();
        joined.bursts[1].seamless = true;
        joined.bursts[1].beat0_ps = kBeat0 + 2000.0;
        kg::Params late_close = p;
        late_close.gate_close_ps = 300.0;
        kg::GateOutcome gate = kg::gate_slot(late_close, joined, nominal_slot());
        double eighth = kg::gated_edge_ps(p, joined, 0, 15);
        check::near(gate.close_ps, eighth + 300.0, kTight, "a 300 ps close over a seamless burst");
        check::near(gate.last_odd_high_ps, eighth + 300.0 - kg::gated_edge_ps(p, joined, 1, 1), kTight,
                    "the last odd clock starts at the uncounted fall of the next burst");
    }
    {
        // Open 500 ps ahead of edge 0: a no-edge close armed at the opening
        // would fire inside the preamble
        kg::Params long_preamble = p;
        long_preamble.preamble_low_ps = 0.0;
        long_preamble.gate_open_ps = 20.0;
        long_preamble.gate_check_ps = 10.0;
        double early = nominal_slot() - 250.0;
        kg::GateOutcome gate = kg::gate_slot(long_preamble, line, early);
        check::expect(gate.opened && gate.first_edge == 0, "an early slot opens in the preamble");
        check::expect(kg::gated_edge_ps(p, line, 0, 0) - gate.open_ps > 375.0,
                      "it opens more than three half-cycles before edge 0");
        check::expect(gate.how == kg::GateClose::Count && gate.edges_passed == 16 && !gate.short_burst,
                      "and passes the whole burst, because the first fall arms the no-edge close");
    }
    {
        kg::GateOutcome gate = kg::gate_slot(p, line, nominal_slot() - 1000.0);
        check::expect(!gate.opened && gate.how == kg::GateClose::Cancelled, "a slot in the released gap cancels");
    }
    {
        kg::GateOutcome gate = kg::gate_slot(p, line, nominal_slot() + 375.0);
        check::expect(!gate.opened, "a slot three steps late checks the strobe high after edge 0 and cancels");
    }
    {
        // Check at beat 0 + 195 ps with the strobe low, opening at + 265 ps,
        // after edge 0 reached the gate at + 229 ps
        kg::GateOutcome gate = kg::gate_slot(p, line, nominal_slot() + 250.0);
        check::expect(gate.opened && gate.open_ps > kg::gated_edge_ps(p, line, 0, 0),
                      "a slot two steps late passes the check and opens after edge 0");
        check::expect(gate.how == kg::GateClose::Late && gate.short_burst,
                      "which is a late opening and reads as a short burst");
        check::expect(gate.edges_passed == 0 && gate.spurious_passed == 0, "and passes no edge, runt or driven");
        kg::Noise noise(1);
        auto words = kg::gate_words(p, line, controls, gate, noise);
        check::expect(words[0].empty(), "so no word comes from it");
    }
    {
        kg::GateOutcome gate = kg::gate_slot(p, line, nominal_slot() + 500.0);
        check::expect(gate.opened && gate.how == kg::GateClose::Late && gate.edges_passed == 0,
                      "a slot four steps late checks after edge 1 and edge 2 rises inside the setup: late");
    }
    {
        // Edge 2 reaches the gate at beat 0 + 467 ps. Enable 70, setup 40 and
        // 5 ps through the gate put the last slot that passes it whole at +352 ps.
        double rise = kg::gated_edge_ps(p, line, 0, 2);
        double last = rise - p.gate_enable_ps - p.gate_setup_ps - p.gate_pass_ps;
        check::near(last - kBeat0, 352.0, kTight, "edge 2 needs its slot by beat 0 + 352 ps");
        kg::GateOutcome early = kg::gate_slot(p, line, last - 0.5);
        check::expect(early.opened && early.how != kg::GateClose::Late && early.first_edge == 2 &&
                          early.edges_passed == 14,
                      "0.5 ps inside the setup the gate passes edges 2 to 15");
        kg::GateOutcome late = kg::gate_slot(p, line, last + 0.5);
        check::expect(late.how == kg::GateClose::Late && late.edges_passed == 0, "0.5 ps past it the opening is late");

        kg::Params doubled = p;
        doubled.gate_setup_ps = 2.0 * p.gate_setup_ps;
        check::expect(kg::gate_slot(doubled, line, last - 0.5).how == kg::GateClose::Late,
                      "twice the setup makes the same slot late");
        kg::Params swapped = p;
        swapped.gate_setup_ps = -p.gate_setup_ps;
        kg::GateOutcome kept = kg::gate_slot(swapped, line, last + 60.0);
        check::expect(kept.how != kg::GateClose::Late && kept.first_edge == 2,
                      "with the setup's sign swapped a slot 60 ps later still passes edge 2");
        check::expect(kg::gate_slot(p, line, last + 60.0).how == kg::GateClose::Late, "and with the right sign does not");
    }
    {
        kg::Line short_line = two_bursts(14);
        kg::GateOutcome gate = kg::gate_slot(p, short_line, nominal_slot());
        double last = kg::gated_edge_ps(p, short_line, 0, 13);
        check::expect(gate.how == kg::GateClose::NoEdge && gate.short_burst, "14 edges close on no edge");
        check::expect(gate.close_ps - last > 250.0 && gate.close_ps - last <= 375.0 + kTight,
                      "no-edge close two to three half-cycles after the last edge");
        check::expect(gate.close_ps < kg::release_ps(short_line, 0), "no-edge close inside the postamble");
        check::expect(gate.edges_passed == 14, "14 edges pass");
        check::near(gate.last_odd_high_ps, gate.close_ps - last, kTight, "the last odd clock lasts to the close");
    }
    {
        kg::GateOutcome gate = kg::gate_slot(p, two_bursts(0), nominal_slot());
        check::expect(gate.how == kg::GateClose::Timeout && gate.short_burst, "no strobe edge: time-out");
        check::near(gate.close_ps - gate.open_ps, 21 * 125.0, kTight, "time-out 21 half-cycles after opening");
    }
    {
        kg::Line released = two_bursts();
        released.bursts[0].strobe_released = true;
        kg::GateOutcome gate = kg::gate_slot(p, released, nominal_slot());
        check::expect(!gate.opened, "a strobe that never arrives reads high and cancels");
    }
    {
        kg::GateOutcome gate = kg::gate_forced(p, line, controls, kBeat0 - 2000.0, kBeat0 + 3500.0);
        check::expect(gate.edges_passed == 16, "force_open passes the 16 edges");
        check::expect(gate.spurious_passed == 3, "force_open also passes the opening rise, preamble fall and release");
        check::expect(gate.edges.back().edge == -1 && gate.edges.back().rising, "the release is a spurious rise");
    }

    // ------------------------------------------------------------------------
    // Strobe at the gate between close reads
    // ------------------------------------------------------------------------

    {
        kg::Line close_reads = two_bursts();
        close_reads.bursts[1].beat0_ps = kBeat0 + 3000.0;
        auto strobe = kg::strobe_at_gate(p, close_reads);
        double gap_from = kg::release_ps(close_reads, 0);
        double gap_to = close_reads.bursts[1].beat0_ps;
        check::expect(!kg::strobe_high_at(strobe, 0.5 * (gap_from + gap_to)),
                      "reads 3 word clocks apart never release the strobe at the gate");
        auto spaced = kg::strobe_at_gate(p, line);
        check::expect(kg::strobe_high_at(spaced, kg::release_ps(line, 0) + p.release_high_ps + 10.0),
                      "reads 4 word clocks apart let it read high in the gap");
    }

    // ------------------------------------------------------------------------
    // Words
    // ------------------------------------------------------------------------

    {
        kg::GateOutcome gate = kg::gate_slot(p, line, nominal_slot());
        kg::Noise noise(7);
        auto words = kg::gate_words(p, line, controls, gate, noise);
        const auto &bits = line.bursts[0].bits[0];
        check::expect(words.size() == 1 && words[0].size() == 2, "two words a burst");
        check::expect(words[0][0].value == word_of(bits, 0) && words[0][1].value == word_of(bits, 8),
                      "words carry beats 0 to 7 and 8 to 15, even0 in bit 0");
        check::expect(words[0][0].first_beat == 0 && words[0][1].first_beat == 8, "word beats are aligned");
        double odd_clock = kg::sampler_clock_ps(p, line, controls, 0, 15);
        check::near(words[0][1].word_clk_ps, odd_clock + p.word_clk_ps, kTight, "word_clk follows beat 15's clock");
    }
    {
        kg::GateOutcome gate = kg::gate_slot(p, line, nominal_slot());
        kg::Controls cal = controls;
        cal.dq_cal = true;
        cal.offsets = {{20.0, 0.0, 0.0}};
        kg::Noise noise(3);
        auto ones = kg::gate_words(p, line, cal, gate, noise);
        check::expect(ones[0][0].value == 0xff && ones[0][1].value == 0xff, "dq_cal with +20 mV at the pad reads ones");
        cal.trim_even = {54};
        cal.trim_odd = {54};
        auto zeros = kg::gate_words(p, line, cal, gate, noise);
        check::expect(zeros[0][0].value == 0 && zeros[0][1].value == 0, "trim code 54 pulls it under zero");
    }

    // ------------------------------------------------------------------------
    // word_clock across windows
    // ------------------------------------------------------------------------

    {
        kg::CaptureState state(1);
        std::string levels;
        for (int n = 0; n < 8; ++n) {
            kg::word_clock_tick(state);
            levels += state.word_clk ? '1' : '0';
        }
        check::expect(levels == "00010001", "from a clear word_clk rises on decisions 4 and 8 and falls on 5");
        for (int decisions : {4, 5, 6, 7, 8}) {
            kg::CaptureState held(1);
            for (int n = 0; n < decisions; ++n)
                kg::word_clock_tick(held);
            bool level = held.word_clk;
            kg::word_clock_clear(held);
            check::expect(held.odd_count == 0 && held.word_clk == level,
                          "a clear after " + std::to_string(decisions) + " decisions resets the count and keeps word_clk");
        }
    }
    for (int edges : {12, 14}) {
        // A short window, then a full one through the same capture state
        std::string after = " after a window of " + std::to_string(edges / 2) + " odd decisions";
        kg::Line pair = two_bursts(edges);
        std::vector<kg::DqWave> waves{kg::DqWave(p, pair, 0)};
        kg::CaptureState state(1);
        kg::Noise noise(5);
        kg::GateOutcome short_gate = kg::gate_slot(p, pair, nominal_slot());
        auto first = kg::capture_window(p, waves, controls, short_gate, noise, state, true);
        check::expect(short_gate.short_burst && first.words[0].size() == 1, "the short window writes one word" + after);
        check::expect(state.odd_count == (edges / 2) % 4 && !state.word_clk,
                      "and leaves the count at " + std::to_string((edges / 2) % 4) + " with word_clk low");

        kg::GateOutcome full_gate = kg::gate_slot(p, pair, nominal_slot() + 4000.0);
        auto second = kg::capture_window(p, waves, controls, full_gate, noise, state, true);
        double first_decision = kg::sampler_clock_ps(p, pair, controls, 1, 0) + p.sampler_decision_ps;
        int early = 0;
        int rises = 0;
        for (const auto &edge : second.word_clk) {
            rises += edge.rising;
            early += edge.rising && edge.time_ps < first_decision;
        }
        check::expect(early == 0, "no word_clk rise before the next window's first decision" + after);
        check::expect(rises == 2 && second.words[0].size() == 2, "two word_clk rises in the next window" + after);
        const auto &bits = pair.bursts[1].bits[0];
        check::expect(second.words[0].size() == 2 && second.words[0][0].value == word_of(bits, 0) &&
                          second.words[0][1].value == word_of(bits, 8) && second.words[0][0].first_beat == 0 &&
                          second.words[0][1].first_beat == 8,
                      "both words of the next window right and aligned" + after);
    }
    {
        kg::GateOutcome gate = kg::gate_slot(p, line, nominal_slot());
        std::vector<kg::DqWave> waves{kg::DqWave(p, line, 0)};
        kg::CaptureState wrong(2);
        kg::Noise noise(5);
        check::throws([&] { kg::capture_window(p, waves, controls, gate, noise, wrong, true); },
                      "a capture state of two DQs against a window of one throws");
    }

    // ------------------------------------------------------------------------
    // Traffic and line checks
    // ------------------------------------------------------------------------

    {
        kg::Line two = kg::gapped_traffic(8, 2);
        kg::StimulusOptions options;
        options.clk_phase_ps = 60.0;
        kg::LaneStimulus lane = kg::plan_lane(options);
        check::expect(two.bursts.size() == 8 && two.bursts[3].beat0_ps == lane.bursts[3].start_ps,
                      "gapped traffic follows the lane's plan");
        check::expect(two.bursts[5].bits[0] == lane.bursts[5].bits, "DQ 0 carries the lane's own bits");
        check::expect(two.bursts[5].bits[1] != two.bursts[5].bits[0], "DQ 1 carries its own bits");
        check::expect(two.aggressor_a.size() > 200 && two.aggressor_a != two.aggressor_b, "two aggressor streams");
        check::throws([] { kg::gapped_traffic(7); }, "fewer than 8 bursts throws");

        kg::Line plain = two_bursts();
        kg::add_aggressors(plain, 10000.0);
        check::expect(plain.aggressor_a == kg::aggressor_bits(1, 0, plain.aggressor_a.size()) &&
                          plain.aggressor_b == kg::aggressor_bits(2, 1, plain.aggressor_b.size()),
                      "plain aggressor streams, seeds 1 and 2");
    }
    {
        kg::Line overlap = two_bursts();
        overlap.bursts[1].beat0_ps = kBeat0 + 2500.0;
        check::throws([&] { kg::check_line(overlap); }, "a preamble inside the postamble before throws");
        kg::Line odd_edges = two_bursts(15);
        check::throws([&] { kg::check_line(odd_edges); }, "an odd edge count throws");
        kg::Line short_bits = two_bursts();
        short_bits.bursts[0].bits[0].pop_back();
        check::throws([&] { kg::check_line(short_bits); }, "15 bits throw");
        kg::Line wrong_dq = two_bursts();
        wrong_dq.dq_count = 2;
        check::throws([&] { kg::check_line(wrong_dq); }, "a missing DQ pattern throws");
    }

    return check::finish();
}
