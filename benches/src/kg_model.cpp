// ----------------------------------------------------------------------------
// kg_model.cpp   Margin, band, eye and synthetic parameters
// ----------------------------------------------------------------------------
#include "link_model.hpp"
#include "stimulus.hpp"
#include "text.hpp"

#include <cmath>
#include <cstdio>
#include <exception>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

constexpr const char *kUsage =
    "usage: kg_model margin --params P --even-code E --odd-code O\n"
    "       kg_model band   --params P\n"
    "       kg_model eye    --params P --stim lane.stim --even-code E --odd-code O\n"
    "       kg_model scan   --params P --even-code E --odd-code O --out CSV\n"
    "       kg_model synth  --out FILE [--corner tt|slow|fast]";

constexpr const char *kEstimateNote = "# model estimate, 1 ps rms jitter, 2 mV rms noise at the pad";

// ----------------------------------------------------------------------------
// Options
// ----------------------------------------------------------------------------

std::map<std::string, std::string> options_of(const std::vector<std::string> &args,
                                              const std::vector<std::string> &required,
                                              const std::vector<std::string> &optional)
{
    std::map<std::string, std::string> out;
    for (std::size_t i = 0; i < args.size(); i += 2) {
        const std::string &key = args[i];
        bool known = false;
        for (const auto *list : {&required, &optional})
            for (const auto &name : *list)
                known = known || key == name;
        if (!known)
            throw std::runtime_error("unknown option " + key);
        if (i + 1 >= args.size())
            throw std::runtime_error("option " + key + " needs a value");
        if (out.count(key))
            throw std::runtime_error("option " + key + " given twice");
        out[key] = args[i + 1];
    }
    for (const auto &name : required)
        if (!out.count(name))
            throw std::runtime_error("option " + name + " is required");
    return out;
}

int code_of(const std::string &text, const std::string &key)
{
    double value = kg::parse_number(text, key);
    if (value != std::floor(value) || value < 0 || value >= kg::kDelayCodes)
        throw std::runtime_error(key + ": '" + text + "' is not a delay code 0..127");
    return int(value);
}

void figure(const char *name, double value, int digits)
{
    std::printf("%-24s = %.*f\n", name, digits, value);
}

const char *phase_name(kg::Phase phase)
{
    return phase == kg::Phase::Even ? "even" : "odd";
}

// ----------------------------------------------------------------------------
// Subcommands
// ----------------------------------------------------------------------------

int margin(const std::vector<std::string> &args)
{
    auto options = options_of(args, {"--params", "--even-code", "--odd-code"}, {});
    kg::Params params = kg::read_params(options["--params"]);
    int even = code_of(options["--even-code"], "--even-code");
    int odd = code_of(options["--odd-code"], "--odd-code");
    kg::Line traffic = kg::gapped_traffic();
    kg::MarginResult result = kg::timing_margin(params, traffic, even, odd);

    std::printf("# corner %s, gapped BL16 PRBS7, %zu bursts, beat 0 scored, each phase late by %.2f ps in turn\n",
                params.corner.c_str(), traffic.bursts.size(), params.dqs_rx_dcd_ps);
    for (const auto &run : result.runs) {
        std::string stem = std::string(phase_name(run.phase)) + "_" + phase_name(run.late_phase) + "_late";
        if (!run.valid)
            std::printf("# %s phase with %s late: %s, counted as 0\n", phase_name(run.phase),
                        phase_name(run.late_phase), run.why.c_str());
        std::printf("%s\n", kEstimateNote);
        figure((stem + "_ui").c_str(), run.valid ? run.width_ui : 0.0, 4);
        figure((stem + "_low_code").c_str(), run.low, 0);
        figure((stem + "_high_code").c_str(), run.high, 0);
    }
    std::printf("%s, worst of the runs above\n", kEstimateNote);
    figure("margin_ui", result.margin_ui, 4);
    std::printf("%s, lowest low code of the runs above, -1 when one has none\n", kEstimateNote);
    figure("margin_low_code", result.low_code, 0);
    return 0;
}

int band(const std::vector<std::string> &args)
{
    auto options = options_of(args, {"--params"}, {});
    kg::Params params = kg::read_params(options["--params"], kg::gate_param_keys());
    kg::Line traffic = kg::gapped_traffic();
    kg::BandResult result = kg::gate_band(params, traffic);

    std::printf("# model, corner %s, gate-open time in %.0f ps steps over %d points, %zu gapped bursts\n",
                params.corner.c_str(), kg::kBandStepPs, result.points, traffic.bursts.size());
    std::printf("# open times relative to beat 0 leaving the DRAM\n");
    figure("band_low_ps", result.low_ps, 1);
    figure("band_high_ps", result.high_ps, 1);
    if (std::isinf(result.close_margin_ps))
        std::printf("# model, the gate never closes, so no open time is kept\n");
    else
        std::printf("# model, count close %.1f ps before the strobe release, worst burst\n", result.close_margin_ps);
    std::printf("# model, enable %.1f ps before gate_open, setup %.2f ps to the strobe rise at the gate input\n",
                params.gate_open_ps - params.gate_enable_ps, params.gate_setup_ps);
    std::printf("# model, widest run of open times whose check and opening lie in the settled preamble,\n"
                "# whose enable leads the first rise by the setup, and whose gate closes by the strobe release\n");
    figure("band_ps", result.band_ps, 1);
    return 0;
}

int eye(const std::vector<std::string> &args)
{
    auto options = options_of(args, {"--params", "--stim", "--even-code", "--odd-code"}, {});
    kg::Params params = kg::read_params(options["--params"]);
    int even = code_of(options["--even-code"], "--even-code");
    int odd = code_of(options["--odd-code"], "--odd-code");
    kg::Line line = kg::line_from_lane(kg::read_lane_description(options["--stim"]));
    kg::EyeResult result = kg::eye_and_margins(params, line, even, odd);

    std::printf("# model, corner %s, noiseless outp - outn from the superposed pad through dq_rx, %zu lane bursts, "
                "%d crossings\n",
                params.corner.c_str(), line.bursts.size(), result.crossings);
    figure("model_eye_width_ui", result.eye_width_ui, 4);
    std::printf("# model, sampler clock crossings at codes %d and %d to the nearest zero crossings\n", even, odd);
    figure("model_sampling_left_ps", result.sampling_left_ps, 2);
    figure("model_sampling_right_ps", result.sampling_right_ps, 2);
    return 0;
}

// Rate estimate of each phase over delay code and Vref code, the other phase at
// its given code, on the margin's traffic
int scan(const std::vector<std::string> &args)
{
    auto options = options_of(args, {"--params", "--even-code", "--odd-code", "--out"}, {});
    kg::Params params = kg::read_params(options["--params"]);
    kg::Controls trained;
    trained.even_code = code_of(options["--even-code"], "--even-code");
    trained.odd_code = code_of(options["--odd-code"], "--odd-code");
    kg::Line traffic = kg::gapped_traffic();

    std::FILE *out = std::fopen(options["--out"].c_str(), "w");
    if (!out)
        throw std::runtime_error("cannot write " + options["--out"]);
    std::fprintf(out, "# model estimate at corner %s, 1 ps rms jitter, 2 mV rms noise at the pad, gapped BL16 PRBS7\n",
                 params.corner.c_str());
    std::fprintf(out, "phase,vref_code,code,delay_ps,rate\n");
    for (kg::Phase phase : {kg::Phase::Even, kg::Phase::Odd}) {
        const auto &table = phase == kg::Phase::Even ? params.delay_even_ps : params.delay_odd_ps;
        for (int vref = 30; vref <= 70; vref += 2) {
            for (int code = 0; code < kg::kDelayCodes; ++code) {
                kg::Controls controls = trained;
                controls.vref_code = vref;
                (phase == kg::Phase::Even ? controls.even_code : controls.odd_code) = code;
                kg::RateEstimate estimate = kg::estimate_rate(params, traffic, controls, phase);
                std::fprintf(out, "%s,%d,%d,%.3f,%.4e\n", phase_name(phase), vref, code,
                             table[std::size_t(code)] - table[0], estimate.rate);
            }
        }
    }
    if (std::fclose(out) != 0)
        throw std::runtime_error("cannot finish " + options["--out"]);
    return 0;
}

int synth(const std::vector<std::string> &args)
{
    auto options = options_of(args, {"--out"}, {"--corner"});
    std::string corner = options.count("--corner") ? options["--corner"] : "tt";
    kg::Params params = kg::synthetic_params(corner);
    kg::write_params(options["--out"], params,
                     "Generated by kg_model synth from closed-form responses (one-pole steps, linear\n"
                     "delay tables), not from block runs. For unit tests and model bring-up only.");
    return 0;
}

}  // namespace

int main(int argc, char **argv)
{
    try {
        if (argc < 2)
            throw std::runtime_error("no subcommand\n" + std::string(kUsage));
        std::string command = argv[1];
        std::vector<std::string> args(argv + 2, argv + argc);
        if (command == "margin")
            return margin(args);
        if (command == "band")
            return band(args);
        if (command == "eye")
            return eye(args);
        if (command == "scan")
            return scan(args);
        if (command == "synth")
            return synth(args);
        throw std::runtime_error("unknown subcommand '" + command + "'\n" + kUsage);
    } catch (const std::exception &error) {
        std::fflush(stdout);
        std::fprintf(stderr, "kg_model: %s\n", error.what());
        return 1;
    }
}
