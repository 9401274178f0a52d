// ----------------------------------------------------------------------------
// kg_mismatch.cpp   Netlist copy with seeded threshold mismatch
// ----------------------------------------------------------------------------
#include "mismatch.hpp"

#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

namespace {

[[noreturn]] void usage()
{
    std::fprintf(stderr,
                 "usage: kg_mismatch --seed N [--sigma-mv MV] [--list FILE] --subckt NAME [--subckt NAME]... IN OUT\n");
    std::exit(1);
}

}  // namespace

int main(int argc, char **argv)
{
    std::vector<std::string> subckts, paths;
    std::string list_path;
    long long seed = -1;
    double sigma_mv = kg::kSigmaOneFinV * 1e3;

    try {
        for (int i = 1; i < argc; ++i) {
            std::string arg = argv[i];
            auto value = [&]() -> std::string {
                if (i + 1 >= argc)
                    usage();
                return argv[++i];
            };
            if (arg == "--seed") {
                std::string text = value();
                std::size_t used = 0;
                seed = std::stoll(text, &used);
                if (used != text.size() || seed < 0)
                    throw std::runtime_error("seed '" + text + "' is not a whole number");
            } else if (arg == "--sigma-mv") {
                std::string text = value();
                std::size_t used = 0;
                sigma_mv = std::stod(text, &used);
                if (used != text.size())
                    throw std::runtime_error("sigma '" + text + "' is not a number");
            } else if (arg == "--subckt") {
                subckts.push_back(value());
            } else if (arg == "--list") {
                list_path = value();
            } else if (!arg.empty() && arg[0] == '-') {
                usage();
            } else {
                paths.push_back(arg);
            }
        }
        if (seed < 0 || subckts.empty() || paths.size() != 2)
            usage();

        std::ifstream in(paths[0]);
        if (!in)
            throw std::runtime_error("cannot read " + paths[0]);
        std::stringstream text;
        text << in.rdbuf();

        kg::MismatchResult result = kg::apply_mismatch(text.str(), subckts, std::uint64_t(seed), sigma_mv * 1e-3);

        std::ofstream out(paths[1]);
        out << result.netlist;
        if (!out)
            throw std::runtime_error("cannot write " + paths[1]);

        if (!list_path.empty()) {
            std::ofstream list(list_path);
            list << "# seed " << seed << ", " << sigma_mv << " mV for one fin\n# subckt device nfin delvtrand_mv\n";
            for (const auto &shift : result.shifts) {
                char line[256];
                std::snprintf(line, sizeof line, "%s %s %d %.4f\n", shift.subckt.c_str(), shift.device.c_str(),
                              shift.fins, shift.delvtrand_v * 1e3);
                list << line;
            }
            if (!list)
                throw std::runtime_error("cannot write " + list_path);
        }
    } catch (const std::exception &error) {
        std::fprintf(stderr, "kg_mismatch: %s\n", error.what());
        return 1;
    }
    return 0;
}
