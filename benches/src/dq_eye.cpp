// ----------------------------------------------------------------------------
// dq_eye.cpp   Print dq_rx delay, gain and eye of one run
// ----------------------------------------------------------------------------
#include "dq_eye.hpp"
#include "text.hpp"

#include <cstdio>
#include <cstdlib>
#include <exception>
#include <stdexcept>
#include <string>

namespace {

[[noreturn]] void usage()
{
    std::fprintf(stderr, "usage: dq_eye --data FILE --from-ps T --stop-ps T [--ui-ps T]\n");
    std::exit(1);
}


}  // namespace

int main(int argc, char **argv)
{
    try {
        std::string data;
        kg::DqEyeOptions options;
        bool have_from = false, have_stop = false;

        for (int i = 1; i < argc; ++i) {
            std::string key = argv[i];
            if (i + 1 >= argc)
                usage();
            std::string value = argv[++i];
            if (key == "--data") {
                data = value;
            } else if (key == "--from-ps") {
                options.from_ps = kg::parse_number(value, key);
                have_from = true;
            } else if (key == "--stop-ps") {
                options.stop_ps = kg::parse_number(value, key);
                have_stop = true;
            } else if (key == "--ui-ps") {
                options.ui_ps = kg::parse_number(value, key);
            } else {
                usage();
            }
        }
        if (data.empty() || !have_from || !have_stop)
            usage();

        kg::Waveform wave =
            kg::read_wrdata(data, {kg::kDqPad, kg::kDqVref, kg::kDqOutp, kg::kDqOutn}, options.stop_ps);
        kg::DqEye eye = kg::measure_dq_eye(wave, options);

        std::printf("dq_rx_delay_ps      = %.2f\n", eye.delay_ps);
        std::printf("dq_rx_eye_ui        = %.4f\n", eye.out_eye_ui);
        std::printf("dq_rx_gain          = %.3f\n", eye.gain);
        std::printf("dq_rx_delay_rise_ps = %.2f\n", eye.delay_rise_ps);
        std::printf("dq_rx_delay_fall_ps = %.2f\n", eye.delay_fall_ps);
        std::printf("dq_rx_delay_min_ps  = %.2f\n", eye.delay_min_ps);
        std::printf("dq_rx_delay_max_ps  = %.2f\n", eye.delay_max_ps);
        std::printf("dq_pad_eye_ui       = %.4f\n", eye.pad_eye_ui);
        std::printf("dq_rx_crossings     = %d\n", eye.crossings);
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "dq_eye: %s\n", error.what());
        return 1;
    }
}
