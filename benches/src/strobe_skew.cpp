// ----------------------------------------------------------------------------
// strobe_skew.cpp   Even and odd strobe delays from one receiver run
// ----------------------------------------------------------------------------
#include "strobe_skew.hpp"
#include "text.hpp"

#include <cstdio>
#include <cstdlib>
#include <exception>
#include <stdexcept>
#include <string>

namespace {

[[noreturn]] void usage()
{
    std::fprintf(stderr, "usage: strobe_skew --data FILE --vdd V --edges N --from-ps T --stop-ps T\n"
                         "                   [--even NAME --odd NAME] [--output-edge rising|falling]\n");
    std::exit(1);
}


void print_list(const char *name, const std::vector<double> &values)
{
    std::printf("%s", name);
    for (double value : values)
        std::printf(" %.4f", value);
    std::printf("\n");
}

}  // namespace

int main(int argc, char **argv)
{
    try {
        std::string data;
        kg::StrobeSkewOptions options;
        double stop_ps = -1.0;
        bool have_vdd = false, have_edges = false, have_from = false;

        for (int i = 1; i < argc; ++i) {
            std::string key = argv[i];
            if (i + 1 >= argc)
                usage();
            std::string value = argv[++i];
            if (key == "--data") {
                data = value;
            } else if (key == "--vdd") {
                options.vdd = kg::parse_number(value, key);
                have_vdd = true;
            } else if (key == "--edges") {
                double edges = kg::parse_number(value, key);
                if (edges != double(int(edges)))
                    throw std::runtime_error("--edges: '" + value + "' is not a whole number");
                options.edges = int(edges);
                have_edges = true;
            } else if (key == "--from-ps") {
                options.from_ps = kg::parse_number(value, key);
                have_from = true;
            } else if (key == "--stop-ps") {
                stop_ps = kg::parse_number(value, key);
            } else if (key == "--even") {
                options.even_column = value;
            } else if (key == "--odd") {
                options.odd_column = value;
            } else if (key == "--output-edge") {
                if (value != "rising" && value != "falling")
                    throw std::runtime_error("--output-edge: '" + value + "' is neither rising nor falling");
                options.falling_outputs = value == "falling";
            } else {
                usage();
            }
        }
        if (data.empty() || !have_vdd || !have_edges || !have_from || stop_ps <= 0)
            usage();

        kg::Waveform wave = kg::read_wrdata(data, {kg::kStrobeInput, options.even_column, options.odd_column}, stop_ps);
        kg::StrobeSkew skew = kg::measure_strobe_skew(wave, options);

        std::printf("even_delay_ps %.4f\n", skew.even_mean_ps);
        std::printf("odd_delay_ps %.4f\n", skew.odd_mean_ps);
        std::printf("skew_ps %.4f\n", skew.skew_ps);
        std::printf("delay_ps %.4f\n", skew.delay_ps);
        std::printf("even_first_lag_ps %.4f\n", skew.even_lag_ps);
        std::printf("odd_first_lag_ps %.4f\n", skew.odd_lag_ps);
        std::printf("first_edge_lag_ps %.4f\n", skew.lag_ps);
        print_list("even_edges_ps", skew.even_ps);
        print_list("odd_edges_ps", skew.odd_ps);
    } catch (const std::exception &error) {
        std::fprintf(stderr, "strobe_skew: %s\n", error.what());
        return 1;
    }
    return 0;
}
