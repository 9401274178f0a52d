// ----------------------------------------------------------------------------
// strobe_skew.cpp   Even and odd strobe delays from one receiver run
// ----------------------------------------------------------------------------
#include "strobe_skew.hpp"

#include <cstdio>
#include <cstdlib>
#include <exception>
#include <stdexcept>
#include <string>

namespace {

[[noreturn]] void usage()
{
    std::fprintf(stderr, "usage: strobe_skew --data FILE --vdd V --edges N --from-ps T --stop-ps T\n");
    std::exit(1);
}

double number(const std::string &text, const std::string &key)
{
    std::size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception &) {
        used = 0;
    }
    if (used == 0 || used != text.size())
        throw std::runtime_error(key + ": '" + text + "' is not a number");
    return value;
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
                options.vdd = number(value, key);
                have_vdd = true;
            } else if (key == "--edges") {
                double edges = number(value, key);
                if (edges != double(int(edges)))
                    throw std::runtime_error("--edges: '" + value + "' is not a whole number");
                options.edges = int(edges);
                have_edges = true;
            } else if (key == "--from-ps") {
                options.from_ps = number(value, key);
                have_from = true;
            } else if (key == "--stop-ps") {
                stop_ps = number(value, key);
            } else {
                usage();
            }
        }
        if (data.empty() || !have_vdd || !have_edges || !have_from || stop_ps <= 0)
            usage();

        kg::Waveform wave = kg::read_wrdata(data, {kg::kStrobeInput, kg::kStrobeEven, kg::kStrobeOdd}, stop_ps);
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
