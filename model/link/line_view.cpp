// ----------------------------------------------------------------------------
// line_view.cpp   Recent part of the line and forced-gate pieces
// ----------------------------------------------------------------------------
#include "line_view.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <stdexcept>

namespace kg::link {

namespace {

constexpr double kViewMarginPs = 4000.0;

}  // namespace

// ----------------------------------------------------------------------------
// Line view
// ----------------------------------------------------------------------------

double view_reach_ps(const Params &params)
{
    std::size_t longest = std::max({params.dq_rise_mv.size(), params.dq_fall_mv.size(),
                                    params.xtalk_a_pad_mv.size(), params.xtalk_b_pad_mv.size()});
    return double(longest) * params.dt_ps + std::max(0.0, params.dq_rx_delay_ps) +
           (std::isfinite(params.release_high_ps) ? std::max(0.0, params.release_high_ps) : 0.0) + kViewMarginPs;
}

LineView line_view(const Line &line, double from_ps, double to_ps, double reach_ps)
{
    if (!(to_ps >= from_ps) || !(reach_ps > 0.0))
        throw std::runtime_error("line view: needs from <= to and a positive reach");

    LineView view;
    view.line.dq_count = line.dq_count;
    view.line.clk_phase_ps = line.clk_phase_ps;

    // Bursts that end before the cut no longer move anything in the window
    double cut = from_ps - reach_ps;
    std::size_t first = 0;
    while (first < line.bursts.size() && line.bursts[first].beat0_ps + kBurstBeats * kUiPs < cut)
        ++first;
    view.first = int(first);
    view.line.bursts.assign(line.bursts.begin() + long(first), line.bursts.end());
    if (!view.line.bursts.empty())
        view.line.bursts.front().seamless = false;

    // Aggressors, flat before the cut and ending after the window
    std::size_t end = std::size_t(std::max(0.0, to_ps + reach_ps) / kUiPs) + 2;
    std::size_t start = std::size_t(std::max(0.0, cut) / kUiPs);
    for (int a = 0; a < 2; ++a) {
        const auto &full = a == 0 ? line.aggressor_a : line.aggressor_b;
        auto &bits = a == 0 ? view.line.aggressor_a : view.line.aggressor_b;
        bits.assign(full.begin(), full.begin() + long(std::min(end, full.size())));
        if (start < bits.size())
            std::fill(bits.begin(), bits.begin() + long(start), bits[start]);
        else if (!bits.empty())
            std::fill(bits.begin(), bits.end(), bits.back());
    }
    return view;
}

// ----------------------------------------------------------------------------
// Forced gate
// ----------------------------------------------------------------------------

std::vector<std::vector<ExpectedWord>> expected_words(const Line &line, const std::vector<PassedEdge> &edges,
                                                      const CaptureState *start)
{
    std::vector<std::vector<ExpectedWord>> out(std::size_t(line.dq_count));
    std::vector<std::array<int, 8>> bit(std::size_t(line.dq_count));
    std::array<int, 8> known{};
    int pointer[2] = {start ? start->pointer[0] : 0, start ? start->pointer[1] : 0};
    int odd_count = start ? start->odd_count : 0;
    for (const auto &edge : edges) {
        int phase = edge.rising ? 0 : 1;
        int position = 2 * pointer[phase] + phase;
        pointer[phase] = (pointer[phase] + 1) % 4;
        bool driven = edge.edge >= 0 && edge.burst >= 0 && edge.burst < int(line.bursts.size());
        known[std::size_t(position)] = driven ? 1 : 0;
        for (int dq = 0; dq < line.dq_count; ++dq) {
            int value = driven ? line.bursts[std::size_t(edge.burst)].bits[std::size_t(dq)].at(std::size_t(edge.edge)) : 0;
            bit[std::size_t(dq)][std::size_t(position)] = value;
        }

        if (phase == 1 && (odd_count = (odd_count + 1) % 4) == 0) {
            for (int dq = 0; dq < line.dq_count; ++dq) {
                ExpectedWord word;
                for (int k = 0; k < 8; ++k) {
                    word.value |= bit[std::size_t(dq)][std::size_t(k)] << k;
                    word.known |= known[std::size_t(k)] << k;
                }
                out[std::size_t(dq)].push_back(word);
            }
        }
    }
    return out;
}

void ForcedPieces::open(double open_ps, int odd_count)
{
    active_ = true;
    open_ps_ = open_ps;
    done_ps_ = open_ps;
    carry_.clear();
    carry_first_ = 0;
    odd_before_ = ((odd_count % 4) + 4) % 4;
}

double ForcedPieces::from_ps() const
{
    return done_ps_ > open_ps_ ? std::nextafter(done_ps_, -1e300) : open_ps_;
}

void ForcedPieces::close()
{
    active_ = false;
    carry_.clear();
}

std::vector<PassedEdge> ForcedPieces::take(const std::vector<PassedEdge> &piece, double to_ps, int view_first)
{
    if (!active_)
        throw std::runtime_error("forced gate: a piece taken while it is closed");

    // Carried indices move to the new view
    std::vector<PassedEdge> edges = carry_;
    for (auto &edge : edges)
        if (edge.burst >= 0)
            edge.burst -= view_first - carry_first_;

    // A strobe already high passes as a runt rise at the opening, never at a piece's start
    double from = from_ps();
    for (std::size_t i = 0; i < piece.size(); ++i) {
        const PassedEdge &edge = piece[i];
        bool runt = i == 0 && edge.edge < 0 && edge.rising && edge.time_ps == from && done_ps_ > open_ps_;
        if (!runt)
            edges.push_back(edge);
    }

    std::size_t complete = 0;
    int odd = odd_before_;
    for (std::size_t i = 0; i < edges.size(); ++i)
        if (!edges[i].rising && ++odd % 4 == 0)
            complete = i + 1;
    if (complete > 0)
        odd_before_ = 0;

    carry_.assign(edges.begin() + long(complete), edges.end());
    carry_first_ = view_first;
    done_ps_ = std::max(done_ps_, to_ps);
    edges.resize(complete);
    return edges;
}

std::vector<PassedEdge> ForcedPieces::drain(double to_ps, int &first)
{
    std::vector<PassedEdge> edges;
    for (const PassedEdge &edge : carry_) {
        if (edge.time_ps >= to_ps)
            break;
        edges.push_back(edge);
    }
    first = carry_first_;
    carry_.clear();
    return edges;
}

}  // namespace kg::link
