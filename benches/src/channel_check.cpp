// ----------------------------------------------------------------------------
// channel_check.cpp   Channel pulse response against the inverse FFT of S21
// ----------------------------------------------------------------------------
// usage: channel_check S21_FILE PULSE_FILE [LIMIT_PCT]
//   S21_FILE    channel_s21.txt of benches/channel_loss.sp
//   PULSE_FILE  channel_pulse.txt of benches/channel_pulse.sp
// Prints the largest difference between the transient and the prediction
// as a percentage of the prediction's peak, in the "* name value" form that
// is not read as a figure. Exits 1 when it is over LIMIT_PCT (5) or when an
// input is missing or bad.
#include "channel_check.hpp"

#include <cstdio>
#include <cstdlib>
#include <exception>
#include <string>

int main(int argc, char **argv)
{
    if (argc != 3 && argc != 4) {
        std::fprintf(stderr, "usage: channel_check S21_FILE PULSE_FILE [LIMIT_PCT]\n");
        return 1;
    }
    try {
        double limit = 5.0;
        if (argc == 4) {
            char *end = nullptr;
            limit = std::strtod(argv[3], &end);
            if (end == argv[3] || *end != '\0' || !(limit > 0))
                throw std::runtime_error(std::string("bad limit ") + argv[3]);
        }
        kg::channel::Spectrum spectrum = kg::channel::read_s21(argv[1]);
        kg::channel::Waveform wave = kg::channel::read_transient(argv[2]);
        kg::channel::Result r = kg::channel::compare(spectrum, wave, limit);
        std::printf("* pulse_peak_mv %.3f at %.1f ps\n", 1e3 * r.peak, 1e12 * r.peak_time);
        std::printf("* pulse_max_diff_mv %.3f at %.1f ps\n", 1e3 * r.max_diff, 1e12 * r.diff_time);
        std::printf("* pulse_diff_pct %.3f limit %.1f %s\n", r.diff_pct, r.limit_pct,
                    r.pass ? "pass" : "FAIL");
        return r.pass ? 0 : 1;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "channel_check: %s\n", error.what());
        return 1;
    }
}
