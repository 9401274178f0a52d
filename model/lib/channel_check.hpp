// ----------------------------------------------------------------------------
// channel_check.hpp   Pulse response of the channel against its S21
// ----------------------------------------------------------------------------
// The transient output of a linear channel must equal the inverse Fourier
// transform of S21 times the spectrum of its source. S21 is taken as in a
// matched system, S21 = 2 V(out)/V(source), so V(out) = S21/2 * V(source).
#pragma once

#include <complex>
#include <string>
#include <vector>

namespace kg::channel {

using cplx = std::complex<double>;

// S21 on a uniform grid f_k = k df, k = 1..K (a point at 0 Hz is allowed)
struct Spectrum {
    std::vector<double> freq;
    std::vector<cplx> s21;
};

// Transient: source voltage (before its source resistance) and output
struct Waveform {
    std::vector<double> time;
    std::vector<double> vin;
    std::vector<double> vout;
};

struct Result {
    double peak = 0;        // largest |V(out)| of the S21 prediction, V
    double peak_time = 0;   // s
    double max_diff = 0;    // largest |transient - prediction|, V
    double diff_time = 0;   // s
    double diff_pct = 0;    // max_diff as a percentage of peak
    double limit_pct = 0;
    bool pass = false;
};

// wrdata text (with or without its header line): frequency, re(S21),
// im(S21), further columns ignored. Throws std::runtime_error on a missing
// file, a non-numeric field, a short row, fewer than 8 points or a grid
// that is not uniform from df.
Spectrum read_s21(const std::string &path);

// wrdata text: time, V(source), V(out). Throws as read_s21, and when time
// does not increase.
Waveform read_transient(const std::string &path);

// In-place radix-2 FFT, size a power of two. forward: X_k = sum x_n
// e^(-j 2 pi k n / N); inverse: x_n = (1/N) sum X_k e^(+j 2 pi k n / N).
void fft(std::vector<cplx> &data, bool inverse);

// S21 at 0 Hz from the two lowest points, real part even in f
double dc_estimate(const Spectrum &spectrum);

// V(out) predicted at each of wave.time from wave.vin and S21. Throws when
// the source does not come back to its start (the transform is periodic)
// or when 1/df is shorter than twice the transient.
std::vector<double> predict(const Spectrum &spectrum, const Waveform &wave);

// Compare the transient's V(out) with the prediction
Result compare(const Spectrum &spectrum, const Waveform &wave, double limit_pct = 5.0);

}  // namespace kg::channel
