// ----------------------------------------------------------------------------
// test_link_model.cpp   Known answers of the link equations
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "link_model.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <string>
#include <vector>

namespace {

constexpr double kTight   = 1e-9;
constexpr double kQ12     = 7.034484;        // Q^-1(1e-12), from tables
constexpr double kStep3Ui = 375.0 / 127.0;   // 3 UI over the code range

// ----------------------------------------------------------------------------
// Synthetic pieces
// ----------------------------------------------------------------------------

// Linear step from `from` to `to`, starting at start_ps and lasting ramp_ps, 1 ps samples
std::vector<double> ramp(double from, double to, double start_ps, double ramp_ps, double length_ps = 600.0)
{
    std::vector<double> out;
    for (double t = 0.0; t <= length_ps; t += 1.0) {
        double x = std::min(std::max((t - start_ps) / ramp_ps, 0.0), 1.0);
        out.push_back(from + (to - from) * x);
    }
    return out;
}

// Triangle of height peak_mv from 50 to 150 ps, top at 100 ps
std::vector<double> triangle(double peak_mv)
{
    std::vector<double> out;
    for (double t = 0.0; t <= 300.0; t += 1.0)
        out.push_back(peak_mv * std::max(0.0, 1.0 - std::fabs(t - 100.0) / 50.0));
    return out;
}

// Pad step of 0 to 250 mV from 100 to 150 ps; dq_rx linear with a gain of 2
// and a 20 ps delay, so the sampler input is 2 (pad - 125 mV) 20 ps later
kg::Params ramp_params()
{
    kg::Params p = kg::synthetic_params("tt");
    p.dt_ps = 1.0;
    p.dq_pad_rise_mv = ramp(0.0, 250.0, 100.0, 50.0);
    p.dq_low_mv = -250.0;
    p.dq_high_mv = 250.0;
    p.xtalk_a_pad_mv = triangle(5.0);
    p.xtalk_b_pad_mv = triangle(3.0);
    p.dq_rx_gain = 2.0;
    p.dq_rx_delay_ps = 20.0;
    return p;
}

kg::LineBurst burst_of(double beat0, const std::vector<int> &bits)
{
    kg::LineBurst burst;
    burst.beat0_ps = beat0;
    burst.bits = {bits};
    return burst;
}

std::vector<int> constant(int bit) { return std::vector<int>(16, bit); }

std::vector<int> alternating()
{
    std::vector<int> bits;
    for (int k = 0; k < 16; ++k)
        bits.push_back(k % 2 == 0 ? 1 : 0);
    return bits;
}

// Eye of exactly 40 ps at 1e-12: ramps of +-40 mV whose slope puts the
// 7.03 sigma points 42.5 ps either side of each crossing at 220 ps
kg::Params forty_ps_eye(double even_start_ps, double odd_start_ps)
{
    kg::Params p = kg::synthetic_params("tt");
    const double gain = 2.0;
    const double half = 42.5;
    double slope = 2.0 * gain / std::sqrt((half / kQ12) * (half / kQ12) - 1.0);
    double duration = 80.0 / slope;
    p.dq_rx_gain = gain;
    p.dq_rx_delay_ps = 20.0;
    p.dq_low_mv = -40.0;
    p.dq_high_mv = 40.0;
    p.dq_pad_rise_mv = ramp(105.0, 145.0, 200.0 - duration / 2, duration);
    p.strobe_gated_ps.assign(16, 200.0);
    p.sampler_aperture_ps = 0.0;
    p.dqs_rx_dcd_ps = 0.0;
    p.delay_even_ps.clear();
    p.delay_odd_ps.clear();
    for (int code = 0; code < kg::kDelayCodes; ++code) {
        p.delay_even_ps.push_back(even_start_ps + kStep3Ui * code);
        p.delay_odd_ps.push_back(odd_start_ps + kStep3Ui * code);
    }
    return p;
}

// Eight gapped bursts of 1010..., no aggressors
kg::Line alternating_traffic()
{
    kg::Line line;
    for (int b = 0; b < 8; ++b)
        line.bursts.push_back(burst_of(2250.0 + 3000.0 * b, alternating()));
    return line;
}

// Code 21 lies 0.05 ps inside the eye's left edge, so the run spans 13 steps
constexpr double kAligned = 62.55 - 21 * kStep3Ui;

}  // namespace

int main()
{
    // ------------------------------------------------------------------------
    // Q function and noise term
    // ------------------------------------------------------------------------

    check::near(kg::q_function(7.03) / 1e-12, 1.0, 0.10, "Q(7.03) is 1e-12 within 10 %");
    check::near(kg::q_inverse(1e-12), kQ12, 1e-3, "Q inverse of 1e-12");
    check::near(kg::q_inverse(kg::q_function(3.0)), 3.0, 1e-6, "Q inverse undoes Q");
    check::near(kg::q_function(0.0), 0.5, kTight, "Q(0) is one half");
    check::expect(kg::q_function(-2.0) > 0.97, "Q of a negative margin is above one half");
    check::throws([] { kg::q_inverse(0.0); }, "Q inverse of 0 throws");

    check::near(kg::noise_sigma_mv(2.0, 3.0), 5.0, kTight, "sqrt((2 mV x 2)^2 + (3 mV/ps x 1 ps)^2) is 5 mV");
    check::near(kg::noise_sigma_mv(1.0, 0.0), 2.0, kTight, "noise term is 2 mV rms, not 1.41");
    check::near(kg::bit_error_probability(7.0 * 5.0, 1, 3.0, 2.0), kg::q_function(7.0), 1e-20,
                "a one at 7 sigma");
    check::near(kg::bit_error_probability(-7.0 * 5.0, 0, 3.0, 2.0), kg::q_function(7.0), 1e-20,
                "a zero at 7 sigma");
    check::expect(kg::bit_error_probability(35.0, 0, 3.0, 2.0) > 0.99, "a wrong decision counts as an error");

    // ------------------------------------------------------------------------
    // Line waveform
    // ------------------------------------------------------------------------

    kg::Params p = ramp_params();
    {
        kg::Line line;
        line.bursts.push_back(burst_of(2000.0, constant(1)));
        bool same = true;
        for (double age = -50.0; age < 1900.0; age += 37.0)
            same = same && std::fabs(kg::line_voltage(p, line, 0, 2000.0 + age) -
                                     2.0 * (kg::response_at(p.dq_pad_rise_mv, 1.0, age - 20.0) - 125.0)) < kTight;
        check::expect(same, "a single step returns the pad step through dq_rx");
        check::near(kg::line_voltage(p, line, 0, 2000.0 + 1500.0), 250.0, kTight, "the step holds its last sample");
        check::near(kg::line_slope(p, line, 0, 2145.0), 10.0, kTight, "slope: 250 mV over 50 ps at the pad, gain 2");
        check::near(kg::line_voltage(p, line, 0, 4000.0 + 250.0), -250.0, kTight, "release returns to low");
    }
    {
        std::vector<int> bits = constant(0);
        bits[0] = 1;
        kg::Line line;
        line.bursts.push_back(burst_of(2000.0, bits));
        check::near(kg::line_voltage(p, line, 0, 1900.0), -250.0, kTight, "pulse: low before");
        check::near(kg::line_voltage(p, line, 0, 2180.0), 250.0, kTight, "pulse: high after the rise");
        check::near(kg::line_voltage(p, line, 0, 2270.0), 0.0, kTight, "pulse: halfway down the fall");
        check::near(kg::line_voltage(p, line, 0, 2300.0), -250.0, kTight, "pulse: low after the fall");
    }
    {
        kg::Line line;
        line.bursts.push_back(burst_of(4000.0, constant(0)));
        line.aggressor_a = std::vector<int>(20, 0);
        line.aggressor_b = std::vector<int>(20, 0);
        for (int n = 2; n < 6; ++n)
            line.aggressor_a[std::size_t(n)] = 1;
        for (int n = 10; n < 14; ++n)
            line.aggressor_b[std::size_t(n)] = 1;
        check::near(kg::line_voltage(p, line, 0, 250.0 + 120.0), -240.0, kTight, "AGG_A rise adds gain x 5 mV");
        check::near(kg::line_voltage(p, line, 0, 750.0 + 120.0), -260.0, kTight, "AGG_A fall subtracts it");
        check::near(kg::line_voltage(p, line, 0, 1250.0 + 120.0), -244.0, kTight, "AGG_B rise adds gain x 3 mV");
        check::near(kg::line_voltage(p, line, 0, 1750.0 + 120.0), -256.0, kTight, "AGG_B fall subtracts it");
        check::near(kg::line_voltage(p, line, 0, 250.0 + 100.0), -244.0, kTight, "crosstalk is delayed by dq_rx");
    }
    {
        // A step that stays above 125 mV, so Vref and dq_rx's offset act at the pad
        kg::Line line;
        line.bursts.push_back(burst_of(2000.0, constant(1)));
        kg::Controls controls;
        check::near(kg::sampler_input_mv(p, line, controls, 0, kg::Phase::Even, 2000.0 + 145.0), 0.0, kTight,
                    "the pad crosses 125 mV at 125 ps, 20 ps before the sampler input");
        controls.vref_code = 60;
        check::near(kg::sampler_input_mv(p, line, controls, 0, kg::Phase::Even, 2000.0 + 150.0), 0.0, kTight,
                    "Vref at 150 mV moves the crossing 5 ps later");
        controls.offsets = {{10.0, 0.0, 0.0}};
        controls.dq_cal = true;
        check::near(kg::sampler_input_mv(p, line, controls, 0, kg::Phase::Even, 2000.0 + 150.0), 20.0, kTight,
                    "dq_cal leaves dq_rx's own +10 mV at the pad, times the gain");
    }
    {
        // Offset left after calibration: dq_rx's own times the gain, the
        // sampler's own of that phase and the trim
        kg::DqOffsets offsets{10.0, 7.0, -3.0};
        double zero = p.trim_mv.at(kg::kTrimZero);
        double even = kg::trimmed_offset_mv(p, offsets, kg::Phase::Even, kg::kTrimZero);
        check::near(even, 20.0 + 7.0 + zero, kTight, "even: +10 mV at the pad times the gain and its own +7 mV");
        check::near(kg::trimmed_offset_mv(p, offsets, kg::Phase::Odd, kg::kTrimZero), 20.0 - 3.0 + zero, kTight,
                    "odd: the same dq_rx offset and its own -3 mV");
        check::near(kg::trimmed_offset_mv(p, offsets, kg::Phase::Even, 40) - even, p.trim_mv.at(40) - zero, kTight,
                    "trim code 40 adds its own step");
        check::throws([&] { kg::trimmed_offset_mv(p, offsets, kg::Phase::Odd, -1); }, "trim code -1 throws");
        check::throws([&] { kg::trimmed_offset_mv(p, offsets, kg::Phase::Odd, kg::kTrimCodes); },
                      "trim code 64 throws");
        check::expect(kg::Noise(3, 0.0).pad_mv() == 0.0 && kg::Noise(3).pad_mv() == kg::kNoisePadMv,
                      "decision noise of 0 mV, or 2 mV unless set");
        check::throws([] { kg::Noise(3, -0.5); }, "negative decision noise throws");
        check::throws([] { kg::Noise(3, std::nan("")); }, "decision noise that is not a number throws");
    }
    {
        // Front-end curve with the tt corner's measured levels
        kg::Params c = ramp_params();
        c.dq_rx_gain = 1.746;
        c.dq_high_mv = 198.0;
        c.dq_low_mv = -151.5;
        check::near(kg::front_end_mv(c, 0.0), 0.0, kTight, "curve passes through zero");
        check::near((kg::front_end_mv(c, 0.01) - kg::front_end_mv(c, -0.01)) / 0.02, 1.746, 1e-4,
                    "slope at zero is the small-signal gain");
        check::near(kg::front_end_mv(c, 125.0), 198.0, 1e-6, "high pad level gives dq_high_mv");
        check::near(kg::front_end_mv(c, -125.0), -151.5, 1e-6, "low pad level gives dq_low_mv");
        bool rising = true;
        for (double x = -200.0; x < 200.0; x += 1.0)
            rising = rising && kg::front_end_mv(c, x + 1.0) > kg::front_end_mv(c, x);
        check::expect(rising, "curve rises over the pad range");
        c.dq_high_mv = 230.0;
        check::near(kg::front_end_mv(c, 100.0), 174.6, 1e-9, "a level above the small-signal line stays linear");
        c.dq_low_mv = 20.0;
        check::throws([&] { kg::front_end_mv(c, -10.0); }, "a low level above zero fails");
    }
    {
        kg::Controls controls;
        controls.vref_code = 60;
        check::near(kg::phase_offset_mv(p, controls, 0, kg::Phase::Even), -2.0 * 25.0, kTight,
                    "Vref 25 mV up moves the sampler input down by gain x 25 mV");
        controls.vref_code = 50;
        controls.trim_odd = {40};
        controls.offsets = {{3.0, 1.0, -2.0}};
        check::near(kg::phase_offset_mv(p, controls, 0, kg::Phase::Odd), 2.0 * 3.0 - 2.0 + p.trim_mv[40], kTight,
                    "odd offsets: dq_rx x gain, own sampler, own trim");
        check::near(kg::phase_offset_mv(p, controls, 0, kg::Phase::Even), 2.0 * 3.0 + 1.0, kTight,
                    "even offsets: trim code 32 adds nothing");
    }

    // ------------------------------------------------------------------------
    // Strobe timing
    // ------------------------------------------------------------------------

    {
        kg::Params s = kg::synthetic_params("tt");
        for (int n = 0; n < 16; ++n)
            s.strobe_gated_ps[std::size_t(n)] = 217.0 + 0.5 * n;
        s.strobe_gated_ps[0] = 230.0;
        s.dqs_rx_dcd_ps = 4.0;
        s.delay_odd_ps.clear();
        for (int code = 0; code < kg::kDelayCodes; ++code)
            s.delay_odd_ps.push_back(50.0 + 1.6 * code);
        kg::Line line;
        line.bursts.push_back(burst_of(2000.0, constant(0)));
        kg::LineBurst next = burst_of(4000.0, constant(0));
        next.seamless = true;
        line.bursts.push_back(next);
        kg::Controls c;
        c.even_code = 10;
        c.odd_code = 20;

        check::near(kg::sampler_clock_ps(s, line, c, 0, 0), 2000.0 + 230.0 + s.delay_even_ps[10], kTight,
                    "edge 0 clocks the even sampler through its own gated delay");
        check::near(kg::sampler_clock_ps(s, line, c, 0, 1), 2125.0 + 217.5 + 50.0 + 1.6 * 20, kTight,
                    "edge 1 clocks the odd sampler at the odd code");
        check::near(kg::sampler_clock_ps(s, line, c, 0, 14), 2000.0 + 14 * 125.0 + 224.0 + s.delay_even_ps[10],
                    kTight, "edge 14 uses its own gated delay");
        check::near(kg::sampling_instant_ps(s, line, c, 0, 0) - kg::sampler_clock_ps(s, line, c, 0, 0),
                    s.sampler_aperture_ps, kTight, "sampling instant follows the clock by the aperture");
        check::near(kg::gated_edge_ps(s, line, 1, 0), 4000.0 + 217.0 + 0.5 * 11.5, kTight,
                    "a seamless burst uses the toggling mean of edges 8 to 15");

        c.apply_dcd = true;
        c.late_phase = kg::Phase::Odd;
        double even_odd_late = kg::sampler_clock_ps(s, line, c, 0, 2);
        double odd_odd_late = kg::sampler_clock_ps(s, line, c, 0, 3);
        c.late_phase = kg::Phase::Even;
        double even_even_late = kg::sampler_clock_ps(s, line, c, 0, 2);
        double odd_even_late = kg::sampler_clock_ps(s, line, c, 0, 3);
        check::near(odd_odd_late - odd_even_late, 4.0, kTight, "odd late: odd clock moves by the dcd");
        check::near(even_even_late - even_odd_late, 4.0, kTight, "even late: even clock moves by the dcd");
    }

    // ------------------------------------------------------------------------
    // Passing runs and the timing margin
    // ------------------------------------------------------------------------

    kg::Line traffic = alternating_traffic();
    {
        kg::Params eye = forty_ps_eye(kAligned, kAligned);
        kg::MarginResult result = kg::timing_margin(eye, traffic, 28, 28);
        check::expect(result.runs.size() == 4, "four runs: each phase with each phase late");
        check::near(result.margin_ui * 125.0, 40.0, kStep3Ui, "a 40 ps eye on a 3 UI table reads 40 ps");
        check::expect(result.runs[0].low == 21 && result.runs[0].high == 34, "the 40 ps eye spans codes 21 to 34");

        kg::MarginResult shifted = kg::timing_margin(eye, traffic, 28 + 42, 28);
        check::near(shifted.margin_ui, 0.0, kTight, "a code one beat late fails");
        check::expect(!shifted.runs[0].valid && shifted.runs[0].why.find("fails") != std::string::npos,
                      "the one-beat shift says the trained code fails");
    }
    {
        kg::Params eye = forty_ps_eye(95.0 - 127 * kStep3Ui, kAligned);
        kg::MarginResult result = kg::timing_margin(eye, traffic, 122, 28);
        check::near(result.margin_ui, 0.0, kTight, "a run touching code 127 gives no margin");
        check::expect(!result.runs[0].valid && result.runs[0].why.find("127") != std::string::npos,
                      "a run touching code 127 is flagged");
    }
    {
        kg::Params eye = forty_ps_eye(80.0, kAligned);
        kg::MarginResult result = kg::timing_margin(eye, traffic, 3, 28);
        const kg::PhaseRun &even = result.runs[0];
        check::expect(even.valid && even.low == 0 && even.high == 7, "a run from code 0 is valid");
        check::near(even.width_ps, 7 * kStep3Ui, kTight, "a run from code 0 counts from code 0");
        check::near(result.margin_ui, 7 * kStep3Ui / 125.0, kTight, "worst phase: clipped even run");
        check::expect(result.runs[std::size_t(result.worst)].phase == kg::Phase::Even, "worst run is even");

        kg::MarginResult swapped = kg::timing_margin(forty_ps_eye(kAligned, 80.0), traffic, 28, 3);
        check::near(swapped.margin_ui, 7 * kStep3Ui / 125.0, kTight, "worst phase: clipped odd run");
        check::expect(swapped.runs[std::size_t(swapped.worst)].phase == kg::Phase::Odd, "worst run is odd");
    }
    {
        kg::Params eye = forty_ps_eye(kAligned, kAligned);
        eye.dqs_rx_dcd_ps = 10.0;
        kg::MarginResult result = kg::timing_margin(eye, traffic, 28, 28);
        // runs: even and odd with even late, then with odd late
        check::expect(result.runs[0].low < result.runs[2].low, "even late moves the even run to lower codes");
        check::expect(result.runs[3].low < result.runs[1].low, "odd late moves the odd run to lower codes");
        check::expect(result.runs[1].low == 21 && result.runs[2].low == 21, "the other phase stays put");
        int lowest = std::min({result.runs[0].low, result.runs[1].low, result.runs[2].low, result.runs[3].low});
        check::expect(lowest < 21 && result.low_code == lowest, "low code is the lowest of the four runs");
    }
    {
        kg::MarginResult even_clipped = kg::timing_margin(forty_ps_eye(80.0, kAligned), traffic, 3, 28);
        check::expect(even_clipped.low_code == 0, "low code 0 from a clipped even run");
        kg::MarginResult odd_clipped = kg::timing_margin(forty_ps_eye(kAligned, 80.0), traffic, 28, 3);
        check::expect(odd_clipped.low_code == 0, "low code 0 from a clipped odd run");
    }
    {
        auto runs_of = [](std::vector<int> lows) {
            std::vector<kg::PhaseRun> runs(lows.size());
            for (std::size_t i = 0; i < lows.size(); ++i)
                runs[i].low = lows[i];
            return runs;
        };
        check::expect(kg::margin_low_code(runs_of({5, 9, 3, 7})) == 3, "low code 3 of 5, 9, 3, 7");
        check::expect(kg::margin_low_code(runs_of({7, 3, 9, 5})) == 3, "low code 3 of 7, 3, 9, 5");
        check::expect(kg::margin_low_code(runs_of({2, 8, 8, 8})) == 2, "low code 2 first in the list");
        check::expect(kg::margin_low_code(runs_of({8, 8, 8, 2})) == 2, "low code 2 last in the list");
        check::expect(kg::margin_low_code(runs_of({4, -1, 6, 5})) == -1, "a run with no passing code gives -1");
        check::throws([] { kg::margin_low_code({}); }, "no runs throws");
    }
    {
        std::vector<double> rates(128, 1.0);
        std::vector<double> delay(128);
        for (int code = 0; code < 128; ++code)
            delay[std::size_t(code)] = 2.0 * code;
        for (int code = 10; code <= 20; ++code)
            rates[std::size_t(code)] = 1e-13;
        for (int code = 40; code <= 80; ++code)
            rates[std::size_t(code)] = 0.0;
        kg::PhaseRun run = kg::passing_run(rates, delay, 15);
        check::expect(run.valid && run.low == 10 && run.high == 20, "the run holding the trained code, not the widest");
        check::near(run.width_ps, 20.0, kTight, "run width from the delay table");
        rates[21] = 1.1e-12;
        check::expect(kg::passing_run(rates, delay, 15).high == 20, "a rate just above 1e-12 ends the run");
        check::throws([&] { kg::passing_run(rates, delay, 128); }, "trained code 128 throws");
        check::throws([&] { kg::passing_run(std::vector<double>(127, 0.0), delay, 5); }, "a short rate list throws");
    }

    // ------------------------------------------------------------------------
    // Error estimate on a line
    // ------------------------------------------------------------------------

    {
        kg::Params eye = forty_ps_eye(kAligned, kAligned);
        kg::Controls c;
        c.even_code = 28;
        c.odd_code = 28;
        kg::RateEstimate centre = kg::estimate_rate(eye, traffic, c, kg::Phase::Even);
        check::expect(centre.bits == 64, "eight beats of eight bursts per phase");
        check::expect(centre.rate < 1e-20, "the eye centre estimates Q(10) at most");
        c.even_code = 28 + 42;
        check::expect(kg::estimate_rate(eye, traffic, c, kg::Phase::Even).rate > 0.9,
                      "sampling the next beat of 1010 estimates errors on every bit");
    }

    // ------------------------------------------------------------------------
    // Eye and sampling margins, the lane's definitions
    // ------------------------------------------------------------------------

    {
        // Ramps cross zero 125 ps after the DRAM edge, the strobe reaches the pad at 100 ps
        kg::Params e = ramp_params();
        e.dq_rx_delay_ps = 0.0;
        e.strobe_pad_ps.assign(16, 100.0);
        e.strobe_gated_ps.assign(16, 200.0);
        e.delay_even_ps.assign(128, 0.0);
        e.delay_odd_ps.assign(128, 0.0);
        e.delay_even_ps[5] = 80.0;
        e.delay_odd_ps[9] = 90.0;
        kg::Line line = alternating_traffic();

        kg::EyeResult clean = kg::eye_and_margins(e, line, 5, 9);
        check::near(clean.eye_width_ui, 1.0, 1e-6, "crossings on one offset give a full eye");
        check::near(clean.channel_ps, 100.0, kTight, "the grid follows the strobe's pad arrival");
        check::near(clean.sampling_left_ps, 280.0 - 125.0 - 125.0, 1e-6, "even clock 30 ps after its crossing");
        check::near(clean.sampling_right_ps, 125.0 + 125.0 - 290.0 + 125.0, 1e-6,
                    "odd clock 85 ps before the next crossing");

        // A settled 25 mV left at the pad by an AGG_A rise moves rises 5 ps early and falls 5 ps late
        e.xtalk_a_pad_mv = std::vector<double>(200, 0.0);
        e.xtalk_a_pad_mv.push_back(25.0);
        line.aggressor_a = {0, 1};
        line.aggressor_b = {0, 0};
        kg::EyeResult shifted = kg::eye_and_margins(e, line, 5, 9);
        check::near(shifted.eye_width_ui, (125.0 - 10.0) / 125.0, 1e-6, "a 10 ps spread of crossings");
        check::near(shifted.sampling_left_ps, 30.0 - 5.0, 1e-6, "the left margin shrinks behind a late fall");
    }
    {
        std::filesystem::path source(__FILE__);
        kg::LaneStimulus lane = kg::read_lane_description(
            (source.parent_path().parent_path().parent_path() / "tests" / "cases" / "lane" / "one_burst.stim").string());
        kg::Line line = kg::line_from_lane(lane);
        check::expect(line.bursts.size() == lane.bursts.size() && !line.aggressor_a.empty(),
                      "a lane description gives its bursts and aggressor slots");
        check::expect(kg::eye_and_margins(kg::synthetic_params("tt"), line, 16, 16).crossings >= 4,
                      "the lane's own bursts give crossings");
        kg::Line empty;
        check::throws([&] { kg::eye_and_margins(kg::synthetic_params("tt"), empty, 16, 16); },
                      "an empty line throws");
    }

    return check::finish();
}
