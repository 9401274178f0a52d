// ----------------------------------------------------------------------------
// test_link_loop.cpp   Clock grid, gate slots, words and DRAM commands
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "dram_model.hpp"
#include "link_model.hpp"
#include "link_timing.hpp"
#include "prbs.hpp"

#include <string>
#include <vector>

using namespace kg::link;

int main()
{
    // Clock grid
    check::near(clk_rise_ps(0), 60.0, 1e-9, "first clk edge at the phase");
    check::near(clk_rise_ps(5), 5060.0, 1e-9, "clk edge 5");

    // Slot edge of the nominal offset lies 65 ps before beat 0 leaves the DRAM
    double command = clk_rise_ps(0);
    double launch = launch_ps(command, 4, 8);
    check::near(launch, 5060.0, 1e-9, "launch at rl 4, offset 8");
    check::near(slot_edge_ps(launch, 0), command + kDramLatencyPs - 65.0, 1e-9, "slot 65 ps before beat 0");
    check::near(slot_edge_ps(launch, 3), 5560.0, 1e-9, "slot edge at ph 3");
    check::near(launch_ps(command, 4, 15) - launch_ps(command, 4, 8), 0.0, 1e-9, "offsets 8 to 15 launch together");
    check::near(launch_ps(command, 4, 16) - launch_ps(command, 4, 15), kClkPeriodPs, 1e-9, "offset 16 launches a clk later");
    check::near(launch_ps(command, 2, 8), 3060.0, 1e-9, "rl counts whole clk cycles");

    // The loop's grid and the model's give the same slots
    int apart = 0;
    for (int offset = 0; offset < 64; ++offset) {
        double loop = slot_edge_ps(launch_ps(command, 4, offset), offset % 8);
        double model = kg::slot_edge_ps(kg::gate_launch_ps(command, 4, offset), offset % 8);
        if (std::abs(loop - model) > 1e-9)
            ++apart;
    }
    check::expect(apart == 0, "loop and model slot edges agree for offsets 0 to 63");

    // Lane mapping gives the same slot for every offset
    LaneGate nominal = lane_gate(kDramLatencyPs, 4, 8);
    check::near(nominal.req_lead_ps, 190.0, 1e-9, "lane req_lead at offset 8");
    check::expect(nominal.gate_ph == 0, "lane gate_ph at offset 8");
    LaneGate half = lane_gate(kDramLatencyPs, 4, 4);
    check::near(half.req_lead_ps, 1190.0, 1e-9, "lane req_lead at offset 4");
    check::expect(half.gate_ph == 4, "lane gate_ph at offset 4");
    int mismatched = 0;
    for (int offset = 0; offset < 64; ++offset) {
        LaneGate gate = lane_gate(kDramLatencyPs, 4, offset);
        double lane_slot = kDramLatencyPs - gate.req_lead_ps + kSlotPs * (1 + gate.gate_ph);
        double logic_slot = slot_edge_ps(launch_ps(0.0, 4, offset), offset % 8);
        if (std::abs(lane_slot - logic_slot) > 1e-9)
            ++mismatched;
    }
    check::expect(mismatched == 0, "lane and logic slots agree for offsets 0 to 63");

    // Word packing, beat 0 on bit 0
    check::expect(pack_word({1, 0, 0, 0}, {0, 0, 0, 0}) == 0x01, "even0 on bit 0");
    check::expect(pack_word({0, 0, 0, 0}, {1, 0, 0, 0}) == 0x02, "odd0 on bit 1");
    check::expect(pack_word({0, 0, 0, 1}, {0, 0, 0, 0}) == 0x40, "even3 on bit 6");
    check::expect(pack_word({0, 0, 0, 0}, {0, 0, 0, 1}) == 0x80, "odd3 on bit 7");
    std::vector<int> aligned{1, 0, 1, 0, 1, 0, 1, 0};
    std::vector<int> shifted{0, 1, 0, 1, 0, 1, 0, 1};
    check::expect(word_of_beats(aligned, 0) == 0x55, "ones on even beats read 0x55");
    check::expect(word_of_beats(shifted, 0) == 0xaa, "a one-beat shift reads 0xaa");
    std::vector<int> late{0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 0, 1};
    check::expect(word_of_beats(late, 8) == 0x83, "second half word from beat 8");
    check::throws([&] { word_of_beats(late, 9); }, "word past the burst throws");

    // DRAM: spacing and preamble
    Dram dram;
    auto first = dram.command(60.0, 2);
    auto seamless = dram.command(2060.0, 2);
    auto gapped = dram.command(5060.0, 0);
    auto overlap = dram.command(6060.0, 0);
    check::expect(first && first->preamble, "first burst has a preamble");
    check::near(first ? first->beat0_ps : 0.0, 5250.0, 1e-9, "beat 0 at command plus latency");
    check::expect(seamless && !seamless->preamble, "reads 2 clk apart are seamless");
    check::expect(gapped && gapped->preamble, "reads 3 clk apart have a preamble");
    check::expect(!overlap && dram.conflicts() == 1, "a read 1 clk later is refused");
    check::expect(dram.bursts().size() == 3, "refused read leaves no burst");

    // DRAM: patterns
    std::vector<int> seed_one = kg::prbs7(1).bits(32);
    std::vector<int> seed_four = kg::prbs7(4).bits(16);
    bool restart_ok = first && seamless && first->bits[0] == std::vector<int>(seed_one.begin(), seed_one.begin() + 16) &&
                      seamless->bits[0] == first->bits[0] && first->bits[3] == seed_four;
    check::expect(restart_ok, "pattern 2 restarts each DQ at its own seed");
    check::expect(first && (first->word(0, 0) & 0x7f) == 0x60, "DQ0 first word holds PRBS7 seed 1 beat-first");
    check::expect(gapped && gapped->bits[0] == std::vector<int>(seed_one.begin() + 16, seed_one.end()),
                  "pattern 0 continues after a restart");
    check::expect(first && first->bits[0] != first->bits[1], "DQs carry their own streams");
    Dram aligned_dram;
    auto square = aligned_dram.command(60.0, 1);
    check::expect(square && square->word(5, 0) == 0x55 && square->word(5, 1) == 0x55, "pattern 1 reads 0x55");
    check::throws([&] { aligned_dram.command(4060.0, 3); }, "pattern 3 throws");
    check::throws([&] { aligned_dram.set_strobe_edges(17); }, "17 strobe edges throws");
    aligned_dram.set_strobe_edges(14);
    auto short_burst = aligned_dram.command(4060.0, 1);
    check::expect(short_burst && short_burst->strobe_edges == 14, "strobe edge count carried to the burst");

    return check::finish();
}
