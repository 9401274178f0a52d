// ----------------------------------------------------------------------------
// idle_margin.cpp   dqs_rx idle offset figures over mismatch seeds
// ----------------------------------------------------------------------------
#include "idle_margin.hpp"

#include <cstdio>
#include <exception>
#include <stdexcept>
#include <string>

int main(int argc, char **argv)
{
    if (argc != 3) {
        std::fprintf(stderr, "usage: idle_margin TABLE EXPECTED_SEEDS\n");
        return 1;
    }

    try {
        std::string expected_text = argv[2];
        std::size_t used = 0;
        int expected = std::stoi(expected_text, &used);
        if (used != expected_text.size() || expected < 2)
            throw std::runtime_error("expected seed count '" + expected_text + "' is not a count of at least 2");

        auto offsets = kg::read_seed_values(argv[1]);
        if (int(offsets.size()) != expected)
            throw std::runtime_error("table has " + std::to_string(offsets.size()) + " seeds, want " +
                                     expected_text);
        kg::IdleMargin margin = kg::idle_margin(offsets);

        std::printf("dqs_rx_idle_margin_mv = %.3f\n", margin.margin_mv);
        std::printf("dqs_rx_idle_mean_mv = %.3f\n", margin.mean_mv);
        std::printf("dqs_rx_idle_sigma_mv = %.3f\n", margin.sigma_mv);
        std::printf("dqs_rx_idle_worst_seed = %ld\n", margin.worst_seed);
        std::printf("dqs_rx_idle_worst_mv = %.3f\n", margin.worst_mv);
    } catch (const std::exception &error) {
        std::fprintf(stderr, "idle_margin: %s\n", error.what());
        return 1;
    }
    return 0;
}
