// ----------------------------------------------------------------------------
// seed_summary.cpp   Figures of a bench looped over mismatch seeds
// ----------------------------------------------------------------------------
#include "seed_summary.hpp"

#include <cstdio>
#include <cstdlib>
#include <exception>
#include <stdexcept>
#include <string>

int main(int argc, char **argv)
{
    if (argc != 4) {
        std::fprintf(stderr, "usage: seed_summary TABLE NAME EXPECTED_SEEDS\n");
        return 1;
    }

    try {
        std::string name = argv[2];
        std::string expected_text = argv[3];
        std::size_t used = 0;
        int expected = std::stoi(expected_text, &used);
        if (used != expected_text.size())
            throw std::runtime_error("expected seed count '" + expected_text + "' is not a whole number");
        kg::SeedSummary summary = kg::summarise_seeds(kg::read_seed_values(argv[1]));
        if (expected < 1 || summary.seeds != expected)
            throw std::runtime_error("table has " + std::to_string(summary.seeds) + " seeds, want " + argv[3]);

        std::printf("%s = %.4f\n", name.c_str(), summary.worst_abs);
        std::fprintf(stderr, "%s: %d seeds, worst %.4f at seed %ld, mean %.4f, sigma %.4f, range %.4f to %.4f\n",
                     name.c_str(), summary.seeds, summary.worst_signed, summary.worst_seed, summary.mean,
                     summary.sigma, summary.min, summary.max);
    } catch (const std::exception &error) {
        std::fprintf(stderr, "seed_summary: %s\n", error.what());
        return 1;
    }
    return 0;
}
