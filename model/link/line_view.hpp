// ----------------------------------------------------------------------------
// line_view.hpp   Recent part of the line and forced-gate pieces
// ----------------------------------------------------------------------------
#pragma once

#include "link_model.hpp"

#include <vector>

namespace kg::link {

// ----------------------------------------------------------------------------
// Line view
// ----------------------------------------------------------------------------

// Bursts of `line` from index `first` on, with nothing older
struct LineView {
    Line line;
    int first = 0;
};

// How long a DQ transition, an aggressor transition or a strobe release
// still moves what the model computes, with a margin
double view_reach_ps(const Params &params);

// The model rebuilds the whole line on every call, so a long run hands it
// only the bursts that end within reach_ps of from_ps and the aggressor bits
// up to to_ps + reach_ps. An aggressor holds its bit at the cut, which is
// exact once its crosstalk has settled.
LineView line_view(const Line &line, double from_ps, double to_ps, double reach_ps);

// ----------------------------------------------------------------------------
// Forced gate
// ----------------------------------------------------------------------------

// What a word should hold, from the DRAM beat that each of its sampler edges
// met. A spurious edge (the released strobe's rise, a preamble fall or a runt)
// leaves its bit out of `known`.
struct ExpectedWord {
    int value = 0;
    int known = 0;
};

// One list per DQ of the line, one entry per word_clk rise, grouped as
// capture_window groups the same edges from the slot pointers and word_clock
// count of `start` (clear when none is given)
std::vector<std::vector<ExpectedWord>> expected_words(const Line &line, const std::vector<PassedEdge> &edges,
                                                      const CaptureState *start = nullptr);

// force_open can stay high while the controls change, so its strobe changes
// are turned into words piece by piece, each piece ending on a word boundary
// (word_clock's count of odd decisions reaching a multiple of four, counted
// on from odd_count at the opening, because no clear comes with force_open).
class ForcedPieces {
public:
    void open(double open_ps, int odd_count = 0);
    void close();
    bool active() const { return active_; }
    double done_ps() const { return done_ps_; }

    // Start of the next piece for gate_forced, which takes changes strictly
    // after it, so a change exactly on a piece boundary is kept once
    double from_ps() const;

    // Edges of complete words, carried edges first, burst indices on the
    // view whose first burst is view_first. The piece covers [done_ps, to_ps).
    std::vector<PassedEdge> take(const std::vector<PassedEdge> &piece, double to_ps, int view_first);

    // Carried edges before to_ps, which end no word, for the close; their
    // burst indices are on the view whose first burst is `first`
    std::vector<PassedEdge> drain(double to_ps, int &first);

private:
    bool active_ = false;
    double open_ps_ = 0.0;
    double done_ps_ = 0.0;
    std::vector<PassedEdge> carry_;
    int carry_first_ = 0;
    int odd_before_ = 0;    // word_clock's count ahead of the carried edges
};

}  // namespace kg::link
