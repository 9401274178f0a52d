// ----------------------------------------------------------------------------
// kg_logic_bench.cpp   Self-checking bench of the logic on the model
// ----------------------------------------------------------------------------
#include "logic_cases.hpp"
#include "text.hpp"

#include <cstdio>
#include <stdexcept>

using namespace kg::link;

int main(int argc, char **argv)
{
    try {
        auto options = parse_options(std::vector<std::string>(argv + 1, argv + argc),
                                     {"--params", "--slow-params", "--seed"});
        if (!options.count("--params"))
            throw std::runtime_error("usage: kg_logic_bench --params P [--slow-params S] [--seed N]");

        BenchInputs inputs;
        inputs.params_path = options["--params"];
        inputs.params = kg::read_params(inputs.params_path);
        if (options.count("--slow-params")) {
            inputs.slow_source = options["--slow-params"];
            inputs.slow = kg::read_params(inputs.slow_source);
        } else if (inputs.params.corner == "slow") {
            inputs.slow_source = inputs.params_path;
            inputs.slow = inputs.params;
        } else {
            inputs.slow_source = "synthetic slow set";
            inputs.slow = kg::synthetic_params("slow");
        }
        if (options.count("--seed")) {
            double seed = kg::parse_number(options["--seed"], "--seed");
            if (seed < 0 || seed != double(std::uint64_t(seed)))
                throw std::runtime_error("--seed: '" + options["--seed"] + "' is not a whole number");
            inputs.seed = std::uint64_t(seed);
        }

        std::printf("# logic bench: Verilated logic on the link model (model, not transistors), %s, seed %llu\n",
                    inputs.params_path.c_str(), static_cast<unsigned long long>(inputs.seed));
        auto results = run_logic_cases(inputs);
        int failures = 0;
        for (const auto &result : results) {
            failures += !result.pass;
            std::printf("# case %s %s %s\n", result.name.c_str(), result.pass ? "pass" : "MISS",
                        result.detail.c_str());
        }
        std::printf("logic_cases = %zu\nlogic_failures = %d\n", results.size(), failures);
        for (const auto &result : results)
            for (const auto &figure : result.figures)
                std::printf("%s = %ld\n", figure.first.c_str(), figure.second);
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "kg_logic_bench: %s\n", error.what());
        return 2;
    }
}
