// ----------------------------------------------------------------------------
// kg_stim.cpp   Write the lane stimulus and its description
// ----------------------------------------------------------------------------
#include "stimulus.hpp"

#include <cstdio>
#include <exception>
#include <string>
#include <vector>

int main(int argc, char **argv)
{
    try {
        std::vector<std::string> args(argv + 1, argv + argc);
        kg::StimulusOptions options = kg::parse_stimulus_options(args);
        kg::write_stimulus(options);
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "kg_stim: %s\n", error.what());
        return 1;
    }
}
