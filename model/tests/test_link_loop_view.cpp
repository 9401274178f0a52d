// ----------------------------------------------------------------------------
// test_link_loop_view.cpp   Line views and forced-gate pieces
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "line_view.hpp"
#include "link_model.hpp"
#include "link_timing.hpp"
#include "prbs.hpp"

#include <cmath>
#include <string>
#include <vector>

using namespace kg::link;

namespace {

// Ten gapped bursts 3 ns apart with two seamless pairs among them
kg::Line test_line()
{
    kg::Line line;
    line.dq_count = 1;
    kg::Prbs generator = kg::prbs7(1);
    double beat0 = 5250.0;
    for (int b = 0; b < 10; ++b) {
        kg::LineBurst burst;
        burst.seamless = b == 4 || b == 8;
        beat0 += b == 0 ? 0.0 : burst.seamless ? 2000.0 : 3000.0;
        burst.beat0_ps = beat0;
        burst.bits = {generator.bits(16)};
        line.bursts.push_back(burst);
    }
    kg::add_aggressors(line, beat0 + 20000.0);
    return line;
}

kg::PassedEdge edge(double time, bool rising, int burst, int index)
{
    kg::PassedEdge out;
    out.time_ps = time;
    out.rising = rising;
    out.burst = burst;
    out.edge = index;
    return out;
}

}  // namespace

int main()
{
    kg::Params params = kg::synthetic_params("tt");
    kg::Line line = test_line();
    double reach = view_reach_ps(params);
    check::expect(reach > 4000.0 && reach < 20000.0, "reach covers the responses and a margin");

    // A late window drops the early bursts and starts on a preamble
    double from = line.bursts[8].beat0_ps;
    LineView view = line_view(line, from, from + 3000.0, reach);
    check::expect(view.first > 0 && view.first < 8, "early bursts dropped, recent ones kept");
    check::expect(!view.line.bursts.empty() && !view.line.bursts.front().seamless, "first kept burst has a preamble");
    check::expect(view.line.bursts.size() == line.bursts.size() - std::size_t(view.first), "later bursts all kept");
    check::near(view.line.bursts.back().beat0_ps, line.bursts.back().beat0_ps, 1e-9, "burst times unchanged");

    // The view gives the same waveform as the whole line inside the window
    double worst = 0.0;
    for (double t = from; t < from + 3000.0; t += 37.0)
        worst = std::max(worst, std::fabs(kg::line_voltage(params, line, 0, t) - kg::line_voltage(params, view.line, 0, t)));
    check::near(worst, 0.0, 1e-6, "view voltage equals the full line's");

    // Outside the window the view is not the line, so the comparison can fail
    double early = line.bursts[2].beat0_ps + 700.0;
    double moved = std::fabs(kg::line_voltage(params, line, 0, early) - kg::line_voltage(params, view.line, 0, early));
    check::expect(moved > 1.0, "inside a dropped burst the view differs");

    // Aggressors hold their bit up to the cut
    std::size_t cut = std::size_t((from - reach) / kg::kUiPs);
    bool flat = true;
    for (std::size_t n = 0; n < cut; ++n)
        flat = flat && view.line.aggressor_a[n] == line.aggressor_a[cut] && view.line.aggressor_b[n] == line.aggressor_b[cut];
    check::expect(flat && view.line.aggressor_a[cut + 5] == line.aggressor_a[cut + 5], "aggressors flat before the cut only");
    LineView short_view = line_view(line, from, from + 3000.0, 200.0);
    check::expect(short_view.first > view.first, "a shorter reach drops more bursts");

    // The strobe at the gate inside the window is the same
    auto full_strobe = kg::strobe_at_gate(params, line);
    auto view_strobe = kg::strobe_at_gate(params, view.line);
    std::vector<std::pair<double, bool>> full_after, view_after;
    for (const auto &change : full_strobe)
        if (change.time_ps >= from - 1000.0)
            full_after.push_back({change.time_ps, change.high});
    for (const auto &change : view_strobe)
        if (change.time_ps >= from - 1000.0)
            view_after.push_back({change.time_ps, change.high});
    check::expect(!full_after.empty() && full_after == view_after, "strobe changes in the window agree");

    // Gate outcome of a slot on the full line and on the view
    kg::Controls controls;
    double slot = line.bursts[9].beat0_ps - 65.0;
    kg::GateOutcome whole = kg::gate_slot(params, line, slot);
    LineView around = line_view(line, slot - 1000.0, slot + 4000.0, reach);
    kg::GateOutcome part = kg::gate_slot(params, around.line, slot);
    check::expect(whole.opened && part.opened && whole.edges_passed == part.edges_passed, "same gate opening");
    check::near(part.close_ps, whole.close_ps, 1e-9, "same gate close");
    check::throws([&] { line_view(line, from, from - 1.0, reach); }, "window ending before it starts throws");
    check::throws([&] { line_view(line, from, from, 0.0); }, "zero reach throws");

    // Forced pieces end on the 4th odd edge, runt rise kept at the opening only
    ForcedPieces pieces;
    check::throws([&] { pieces.take({}, 100.0, 0); }, "piece of a closed gate throws");
    pieces.open(1000.0);
    std::vector<kg::PassedEdge> first{edge(1000.0, true, -1, -1)};
    for (int n = 0; n < 10; ++n)
        first.push_back(edge(1100.0 + 125.0 * n, n % 2 == 0, 5, n));
    auto words = pieces.take(first, 2400.0, 0);
    check::expect(words.size() == 9 && words.front().edge == -1 && words.back().edge == 7,
                  "first piece: runt and edges 0..7 make two words");

    check::expect(pieces.from_ps() < 2400.0 && pieces.from_ps() > 2399.999, "next piece starts just before 2400 ps");
    std::vector<kg::PassedEdge> second{edge(pieces.from_ps(), true, -1, -1)};
    for (int n = 10; n < 16; ++n)
        second.push_back(edge(1100.0 + 125.0 * n, n % 2 == 0, 3, n));
    words = pieces.take(second, 3400.0, 2);
    bool moved_index = words.size() == 8 && words[0].edge == 8 && words[0].burst == 3;
    check::expect(moved_index, "carried edges 8 and 9 lead, burst index moved to the new view");
    check::expect(words.size() == 8 && words.back().edge == 15, "runt at a piece start dropped");
    check::near(pieces.done_ps(), 3400.0, 1e-9, "piece end recorded");

    std::vector<kg::PassedEdge> odd_first{edge(3500.0, false, 3, 0), edge(3600.0, true, 3, 1)};
    words = pieces.take(odd_first, 3700.0, 2);
    check::expect(words.empty(), "one odd edge makes no word");
    pieces.close();
    check::expect(!pieces.active(), "closed");

    // word_clock's count runs on into a forced window, and the close drains
    // the edges that end no word
    ForcedPieces carried;
    carried.open(1000.0, 2);
    std::vector<kg::PassedEdge> run;
    for (int n = 0; n < 8; ++n)
        run.push_back(edge(1100.0 + 125.0 * n, n % 2 == 0, 5, n));
    words = carried.take(run, 2200.0, 0);
    check::expect(words.size() == 4 && words.back().edge == 3,
                  "a count of 2 at the opening ends the first word on the second odd edge");
    int carried_first = -1;
    auto rest = carried.drain(1900.0, carried_first);
    check::expect(rest.size() == 3 && rest.front().edge == 4 && rest.back().edge == 6 && carried_first == 0,
                  "the close drains carried edges 4 to 6, the ones before it");
    check::expect(carried.drain(3000.0, carried_first).empty(), "and nothing is carried after it");
    carried.close();

    // A strobe change exactly on a piece boundary is passed once
    auto strobe = kg::strobe_at_gate(params, line);
    double boundary = strobe[20].time_ps;
    ForcedPieces split;
    split.open(boundary - 700.0);
    auto before = kg::gate_forced(params, line, controls, split.from_ps(), boundary);
    split.take(before.edges, boundary, 0);
    auto after = kg::gate_forced(params, line, controls, split.from_ps(), boundary + 700.0);
    int hits = 0;
    for (const auto &e : before.edges)
        hits += e.time_ps == boundary;
    for (const auto &e : after.edges)
        hits += e.time_ps == boundary;
    check::expect(hits == 1, "edge on a piece boundary passed exactly once");

    // Expected words follow the sampled beats, spurious edges left unknown
    const auto &bits = line.bursts[1].bits[0];
    std::vector<kg::PassedEdge> aligned;
    for (int n = 0; n < 16; ++n)
        aligned.push_back(edge(9000.0 + 125.0 * n, n % 2 == 0, 1, n));
    auto want = expected_words(line, aligned);
    check::expect(want.size() == 1 && want[0].size() == 2, "two expected words from 16 edges");
    check::expect(want[0][0].value == word_of_beats(bits, 0) && want[0][1].value == word_of_beats(bits, 8) &&
                      want[0][0].known == 0xff,
                  "aligned edges expect the burst's two words");

    std::vector<kg::PassedEdge> paired{edge(8000.0, true, -1, -1), edge(8700.0, false, 1, -1)};
    for (int n = 0; n < 6; ++n)
        paired.push_back(edge(9000.0 + 125.0 * n, n % 2 == 0, 1, n));
    auto shifted = expected_words(line, paired);
    int beats = 0;
    for (int n = 0; n < 6; ++n)
        beats |= bits[std::size_t(n)] << (n + 2);
    check::expect(shifted.size() == 1 && shifted[0].size() == 1 && shifted[0][0].known == 0xfc &&
                      shifted[0][0].value == beats,
                  "a spurious pair moves beats 0..5 to bits 2..7 and leaves bits 0 and 1 unknown");
    // From a count and pointers of 2 the first four edges fill slots 2 and 3
    kg::CaptureState start(1);
    start.pointer[0] = start.pointer[1] = 2;
    start.odd_count = 2;
    auto resumed = expected_words(line, aligned, &start);
    int upper = 0;
    for (int n = 0; n < 4; ++n)
        upper |= bits[std::size_t(n)] << (n + 4);
    check::expect(resumed.size() == 1 && resumed[0].size() == 2 && resumed[0][0].known == 0xf0 &&
                      resumed[0][0].value == upper,
                  "a resumed count ends a word on the 2nd odd edge, beats 0..3 in bits 4..7");
    std::vector<kg::PassedEdge> swapped = aligned;
    std::swap(swapped[0].edge, swapped[2].edge);
    auto crossed = expected_words(line, swapped);
    bool differs = bits[0] == bits[2] || crossed[0][0].value != want[0][0].value;
    check::expect(differs, "swapped beats give another expected word");

    return check::finish();
}
