// ----------------------------------------------------------------------------
// kg_train.cpp   Train the Verilated logic on the link model
// ----------------------------------------------------------------------------
#include "logic_cases.hpp"
#include "text.hpp"

#include <cstdio>
#include <fstream>
#include <iostream>
#include <stdexcept>

using namespace kg::link;

namespace {

const char *kUsage = "usage: kg_train --params P --out CODES [--trace CSV] [--dram-latency-ps N] [--seed N]";

void write_file(const std::string &path, const std::string &text)
{
    std::ofstream out(path);
    out << text;
    out.close();
    if (!out)
        throw std::runtime_error("cannot write " + path);
}

int whole(const std::string &text, const std::string &key)
{
    double value = kg::parse_number(text, key);
    if (value != double(long(value)) || value < 0)
        throw std::runtime_error(key + ": '" + text + "' is not a whole number");
    return int(value);
}

}  // namespace

int main(int argc, char **argv)
{
    try {
        auto options = parse_options(std::vector<std::string>(argv + 1, argv + argc),
                                     {"--params", "--out", "--trace", "--dram-latency-ps", "--seed"});
        if (!options.count("--params") || !options.count("--out"))
            throw std::runtime_error(kUsage);

        kg::Params params = kg::read_params(options["--params"]);
        HarnessOptions harness_options;
        if (options.count("--dram-latency-ps"))
            harness_options.dram_latency_ps = kg::parse_number(options["--dram-latency-ps"], "--dram-latency-ps");
        if (!(harness_options.dram_latency_ps > 0.0))
            throw std::runtime_error("--dram-latency-ps must be positive");
        if (options.count("--seed"))
            harness_options.seed = std::uint64_t(whole(options["--seed"], "--seed"));

        // Reset, train and read back
        Harness harness(params, harness_options);
        harness.reset();
        harness.train(kTrainPollLimit);
        Trained trained = read_back(harness);

        std::printf("# training of the Verilated logic on the link model (model, not transistors), %s corner\n",
                    params.corner.c_str());
        for (const auto &[stage, result] : stage_results(trained.status))
            std::printf("# stage %-7s %s\n", stage.c_str(), result.c_str());
        const HarnessCounts &counts = harness.counts();
        std::printf("# loop: %ld clk cycles, reads %ld/%ld/%ld (patterns 0/1/2), %ld launches, %ld opened, "
                    "%ld cancelled, %ld word_clk rises, %ld short_burst flags\n",
                    harness.cycles(), counts.reads_pattern[0], counts.reads_pattern[1], counts.reads_pattern[2],
                    counts.launches, counts.gates_opened, counts.gates_cancelled, counts.words_driven,
                    counts.short_bursts);
        std::printf("training_word_clocks = %u\n", trained.train_wck);
        std::printf("even_code = %d\nodd_code = %d\ngate_offset = %d\nvref_code = %d\n", trained.even_code,
                    trained.odd_code, trained.gate_offset, trained.vref_code);

        if (options.count("--trace"))
            write_file(options["--trace"], trace_csv(harness.trials()));
        auto faults = harness.protocol_errors();
        for (const auto &fault : faults)
            std::fprintf(stderr, "kg_train: loop fault: %s\n", fault.c_str());

        if (!trained.status.done || trained.status.fail) {
            std::fprintf(stderr, "kg_train: training failed, no codes written\n");
            return 1;
        }
        if (!faults.empty()) {
            std::fprintf(stderr, "kg_train: the loop broke the bus protocol, no codes written\n");
            return 1;
        }
        write_file(options["--out"], codes_text(trained, harness_options.dram_latency_ps, options["--params"]));
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "kg_train: %s\n", error.what());
        return 2;
    }
}
