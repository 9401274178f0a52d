// ----------------------------------------------------------------------------
// kg_params.cpp   Write the model's parameter file from block runs
// ----------------------------------------------------------------------------
#include "characterise.hpp"
#include "gate_setup.hpp"
#include "text.hpp"

#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

constexpr double kDtPs    = 1.0;
constexpr int    kSamples = 2000;
constexpr double kVrefV   = 0.125;
constexpr int    kMaxGap  = 8;

void usage()
{
    std::fprintf(stderr,
                 "usage: kg_params write --corner C --header H --step-data D --step-log L\n"
                 "           --strobe-data D --strobe-log L --setup-log L --sampler-data D --sampler-log L\n"
                 "           --capture-log L (--delay-table T | --sparse-delay-table T)\n"
                 "           (--dqs-rx-dcd-ps X | --no-seeds) [--dq-eye F] [--note TEXT ...] --out P\n"
                 "       kg_params gate --corner C --header H --strobe-data D --strobe-log L --setup-log L\n"
                 "           [--note TEXT ...] --out P\n"
                 "       kg_params compare --lane F --model F\n");
}

struct Options {
    std::map<std::string, std::string> values;
    std::vector<std::string> notes;
    bool no_seeds = false;

    bool has(const std::string &key) const { return values.count(key) != 0; }
    const std::string &get(const std::string &key) const
    {
        auto found = values.find(key);
        if (found == values.end())
            throw std::runtime_error(key + " is required");
        return found->second;
    }
};

Options parse_options(const std::vector<std::string> &args, const std::vector<std::string> &known)
{
    Options options;
    for (std::size_t i = 0; i < args.size(); ++i) {
        const std::string &key = args[i];
        if (key == "--no-seeds") {
            options.no_seeds = true;
            continue;
        }
        bool listed = key == "--note";
        for (const auto &name : known)
            listed = listed || key == name;
        if (!listed)
            throw std::runtime_error("unknown option '" + key + "'");
        if (i + 1 >= args.size())
            throw std::runtime_error(key + " needs a value");
        const std::string &value = args[++i];
        if (key == "--note")
            options.notes.push_back(value);
        else if (!options.values.emplace(key, value).second)
            throw std::runtime_error(key + " given twice");
    }
    return options;
}

double stop_ps(const kg::Figures &log, const std::string &source)
{
    return 1e12 * kg::figure(log, "kg_tstop", source);
}

kg::StrobeTiming strobe_from(const Options &options)
{
    const std::string &log_path = options.get("--strobe-log");
    kg::Figures log = kg::read_figures(log_path);
    kg::Waveform wave = kg::read_wrdata(options.get("--strobe-data"), kg::kStrobeColumns, stop_ps(log, log_path));
    return kg::measure_strobe(wave, kg::strobe_times(log, log_path));
}

void write_file(const std::string &path, const std::string &text)
{
    std::ofstream file(path);
    if (!file || !(file << text) || !file.flush())
        throw std::runtime_error("cannot write " + path);
}

kg::ParamSet common(const Options &options)
{
    kg::ParamSet set;
    set.notes = options.notes;
    set.corner = options.get("--corner");
    set.conditions = kg::read_corner_header(options.get("--header"));
    set.dt_ps = kDtPs;
    set.strobe = strobe_from(options);

    const std::string &setup_log = options.get("--setup-log");
    kg::GateSetup setup = kg::read_gate_setup(setup_log);
    set.gate_setup_ps = setup.setup_ps;
    char note[240];
    std::snprintf(note, sizeof note,
                  "gate_setup_ps from the enable sweep of %s: edge 0 stays within %.0f ps at a setup of %.3f ps "
                  "and moves 1 ps later, %d trials",
                  setup_log.c_str(), kg::kSetupMovePs, setup.setup_ps, setup.trials);
    set.notes.push_back(note);

    // Gate still open at the end of the run
    if (std::isinf(set.strobe.gate_close_ps))
        set.notes.push_back("gate_close_ps never: gate_open had not fallen after the eighth rise of gstrobe_b "
                            "when the run ended");
    if (std::isinf(set.strobe.release_high_ps))
        set.notes.push_back("release_high_ps never: the released strobe did not read high with the gate still open");
    else if (std::isinf(set.strobe.gate_close_ps))
        set.notes.push_back("release_high_ps taken with the gate still open");
    return set;
}

int run_write(const Options &options)
{
    kg::ParamSet set = common(options);

    const std::string &step_log_path = options.get("--step-log");
    kg::Figures step_log = kg::read_figures(step_log_path);
    kg::Waveform steps = kg::read_wrdata(options.get("--step-data"), kg::kStepColumns, stop_ps(step_log, step_log_path));
    set.steps = kg::measure_steps(steps, kg::step_times(step_log, step_log_path), kDtPs, kSamples, kVrefV);
    if (options.has("--dq-eye")) {
        kg::Figures eye = kg::read_figures(options.get("--dq-eye"));
        set.steps.dq_rx_delay_ps = kg::figure(eye, "dq_rx_delay_ps", options.get("--dq-eye"));
        set.steps.dq_rx_gain = kg::figure(eye, "dq_rx_gain", options.get("--dq-eye"));
    }

    const std::string &sampler_log_path = options.get("--sampler-log");
    std::ifstream sampler_log(sampler_log_path);
    if (!sampler_log)
        throw std::runtime_error("cannot open " + sampler_log_path);
    kg::SamplerPlan plan = kg::sampler_plan(sampler_log, sampler_log_path);
    kg::Figures sampler_figures = kg::read_figures(sampler_log_path);
    kg::Waveform sampler = kg::read_wrdata(options.get("--sampler-data"), kg::kSamplerColumns,
                                           stop_ps(sampler_figures, sampler_log_path));
    set.sampler = kg::measure_sampler(sampler, plan);

    const std::string &capture_path = options.get("--capture-log");
    kg::Figures capture = kg::read_figures(capture_path);
    set.word_clk_ps = set.sampler.decision_ps + kg::figure(capture, "word_clk_after_decision_ps", capture_path);
    set.word_setup_ps = kg::figure(capture, "word_setup_ps", capture_path);
    set.word_hold_ps = kg::figure(capture, "word_hold_ps", capture_path);

    if (options.has("--delay-table") == options.has("--sparse-delay-table"))
        throw std::runtime_error("give exactly one of --delay-table and --sparse-delay-table");
    if (options.has("--delay-table")) {
        set.delay = kg::read_delay_table(options.get("--delay-table"));
    } else {
        std::vector<int> measured;
        set.delay = kg::read_sparse_delay_table(options.get("--sparse-delay-table"), kMaxGap, measured);
    }

    if (options.no_seeds == options.has("--dqs-rx-dcd-ps"))
        throw std::runtime_error("give exactly one of --dqs-rx-dcd-ps and --no-seeds");
    set.dqs_rx_dcd_ps = options.no_seeds ? 0.0 : kg::parse_number(options.get("--dqs-rx-dcd-ps"), "--dqs-rx-dcd-ps");
    if (set.dqs_rx_dcd_ps < 0)
        throw std::runtime_error("--dqs-rx-dcd-ps must not be negative");

    write_file(options.get("--out"), kg::format_params(set, false));
    std::fprintf(stderr, "kg_params: dq_rx %.2f ps, gain %.3f; sampler aperture %.2f ps, decision %.2f ps, "
                         "offset at code 32 %.2f mV; gate check %.2f, enable %.2f, open %.2f, setup %.2f ps\n",
                 set.steps.dq_rx_delay_ps, set.steps.dq_rx_gain, set.sampler.aperture_ps, set.sampler.decision_ps,
                 set.sampler.offset_mv, set.strobe.gate_check_ps, set.strobe.gate_enable_ps, set.strobe.gate_open_ps,
                 set.gate_setup_ps);
    return 0;
}

int run_gate(const Options &options)
{
    kg::ParamSet set = common(options);
    write_file(options.get("--out"), kg::format_params(set, true));
    return 0;
}

int run_compare(const Options &options)
{
    kg::Agreement agreement =
        kg::compare_figures(kg::read_figures(options.get("--lane")), kg::read_figures(options.get("--model")));
    std::printf("eye_mismatch_pct        = %.2f\n", agreement.eye_mismatch_pct);
    std::printf("sampling_point_error_ps = %.2f\n", agreement.sampling_point_error_ps);
    return 0;
}

}  // namespace

int main(int argc, char **argv)
{
    try {
        if (argc < 2) {
            usage();
            return 1;
        }
        std::string command = argv[1];
        std::vector<std::string> args(argv + 2, argv + argc);
        const std::vector<std::string> common_keys{"--corner", "--header", "--strobe-data", "--strobe-log",
                                                   "--setup-log", "--out"};
        if (command == "write") {
            std::vector<std::string> keys = common_keys;
            for (const char *key : {"--step-data", "--step-log", "--sampler-data", "--sampler-log", "--capture-log",
                                    "--delay-table", "--sparse-delay-table", "--dqs-rx-dcd-ps", "--dq-eye"})
                keys.push_back(key);
            return run_write(parse_options(args, keys));
        }
        if (command == "gate") {
            Options options = parse_options(args, common_keys);
            if (options.no_seeds)
                throw std::runtime_error("--no-seeds belongs to write");
            return run_gate(options);
        }
        if (command == "compare")
            return run_compare(parse_options(args, {"--lane", "--model"}));
        usage();
        return 1;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "kg_params: %s\n", error.what());
        return 1;
    }
}
