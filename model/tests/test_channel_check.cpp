// ----------------------------------------------------------------------------
// test_channel_check.cpp   Inverse FFT of S21 against known pulse responses
// ----------------------------------------------------------------------------
#include "channel_check.hpp"
#include "check.hpp"

#include <cmath>
#include <complex>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

using kg::channel::cplx;

namespace {

const double pi = 3.141592653589793;

std::string case_path(const std::string &file)
{
    std::filesystem::path source(__FILE__);
    return (source.parent_path().parent_path().parent_path() / "tests" / "cases" / "channel" / file).string();
}

std::string temp_path(const std::string &file)
{
    return (std::filesystem::temp_directory_path() / ("kg_channel_check_" + file)).string();
}

// The bench's pulse: 0 to amp at t0, 30 ps edges, 125 ps from 50% to 50%
const double amp = 0.5, t0 = 100e-12, edge = 30e-12, flat = 95e-12;

double ramp(double t)
{
    return t > 0 ? t : 0.0;
}

double pulse(double t)
{
    double fall = t0 + edge + flat;
    return amp / edge * (ramp(t - t0) - ramp(t - t0 - edge) - ramp(t - fall) + ramp(t - fall - edge));
}

// Response of 1/(1 + s tau) to t u(t)
double ramp_lowpass(double t, double tau)
{
    return t > 0 ? t - tau * (1.0 - std::exp(-t / tau)) : 0.0;
}

double pulse_lowpass(double t, double tau)
{
    double fall = t0 + edge + flat;
    return amp / edge *
           (ramp_lowpass(t - t0, tau) - ramp_lowpass(t - t0 - edge, tau) - ramp_lowpass(t - fall, tau) +
            ramp_lowpass(t - fall - edge, tau));
}

// S21 on 10 MHz .. fmax in 10 MHz steps; S21 = 2 V(out)/V(source)
template <typename H>
kg::channel::Spectrum spectrum(H response, double fmax)
{
    kg::channel::Spectrum s;
    for (double f = 10e6; f <= fmax + 1.0; f += 10e6) {
        s.freq.push_back(f);
        s.s21.push_back(response(f));
    }
    return s;
}

// 0 .. 2 ns in 1 ps steps
template <typename U, typename V>
kg::channel::Waveform waveform(U vin, V vout)
{
    kg::channel::Waveform w;
    for (int i = 0; i <= 2000; ++i) {
        double t = 1e-12 * i;
        w.time.push_back(t);
        w.vin.push_back(vin(t));
        w.vout.push_back(vout(t));
    }
    return w;
}

template <typename V>
kg::channel::Waveform waveform(V vout)
{
    return waveform(pulse, vout);
}

// A Gaussian pulse, band-limited well inside 100 GHz, so that a pure delay
// can be checked without the cut of the band showing; what is left is the
// linear interpolation of 1 ps samples, 2.5e-4 of the height
double smooth_pulse(double t)
{
    const double sigma = 25e-12, centre = 250e-12;
    double x = (t - centre) / sigma;
    return amp * std::exp(-0.5 * x * x);
}

double max_error(const std::vector<double> &got, const std::vector<double> &want)
{
    double worst = 0;
    for (std::size_t i = 0; i < got.size(); ++i)
        worst = std::fmax(worst, std::fabs(got[i] - want[i]));
    return worst;
}

void write_file(const std::string &path, const std::string &text)
{
    std::ofstream out(path);
    out << text;
}

void write_s21(const std::string &path, const kg::channel::Spectrum &s)
{
    std::ofstream out(path);
    out << " frequency       s21             s21\n";
    for (std::size_t k = 0; k < s.freq.size(); ++k) {
        char line[128];
        std::snprintf(line, sizeof line, " %.8e %.8e %.8e\n", s.freq[k], s.s21[k].real(), s.s21[k].imag());
        out << line;
    }
}

void write_wave(const std::string &path, const kg::channel::Waveform &w)
{
    std::ofstream out(path);
    out << " time            v(src)          v(dq_out)\n";
    for (std::size_t i = 0; i < w.time.size(); ++i) {
        char line[128];
        std::snprintf(line, sizeof line, " %.8e %.8e %.8e\n", w.time[i], w.vin[i], w.vout[i]);
        out << line;
    }
}

void test_fft()
{
    // against a plain DFT
    std::vector<cplx> x(16);
    for (std::size_t n = 0; n < x.size(); ++n)
        x[n] = cplx(std::sin(0.7 * n) + 0.1 * n, std::cos(1.3 * n));
    std::vector<cplx> got = x;
    kg::channel::fft(got, false);
    double worst = 0;
    for (std::size_t k = 0; k < x.size(); ++k) {
        cplx sum(0, 0);
        for (std::size_t n = 0; n < x.size(); ++n)
            sum += x[n] * std::polar(1.0, -2 * pi * k * n / x.size());
        worst = std::fmax(worst, std::abs(sum - got[k]));
    }
    check::near(worst, 0, 1e-12, "fft of 16 points equals the plain DFT");

    // round trip of a long one
    std::vector<cplx> y(1 << 16);
    for (std::size_t n = 0; n < y.size(); ++n)
        y[n] = cplx(std::cos(0.001 * n * n), 0.0);
    std::vector<cplx> back = y;
    kg::channel::fft(back, false);
    kg::channel::fft(back, true);
    worst = 0;
    for (std::size_t n = 0; n < y.size(); ++n)
        worst = std::fmax(worst, std::abs(back[n] - y[n]));
    check::near(worst, 0, 1e-9, "fft and inverse give back 65536 points");

    // a unit impulse has a flat spectrum
    std::vector<cplx> impulse(8, cplx(0, 0));
    impulse[0] = 1.0;
    kg::channel::fft(impulse, false);
    bool flat_ok = true;
    for (const cplx &v : impulse)
        flat_ok = flat_ok && std::abs(v - cplx(1, 0)) < 1e-15;
    check::expect(flat_ok, "impulse gives a flat spectrum");

    std::vector<cplx> odd(12);
    check::throws([&] { kg::channel::fft(odd, false); }, "fft refuses 12 points");
}

void test_pure_delay()
{
    const double delay = 200e-12;
    auto s = spectrum([&](double f) { return 2.0 * std::polar(1.0, -2 * pi * f * delay); }, 100e9);
    auto w = waveform(smooth_pulse, [&](double t) { return smooth_pulse(t - delay); });
    check::near(kg::channel::dc_estimate(s), 2.0, 1e-6, "pure delay: S21 at 0 Hz is 2");

    std::vector<double> got = kg::channel::predict(s, w);
    check::near(max_error(got, w.vout) / amp, 0, 1e-3, "pure delay: prediction is the pulse 200 ps later");

    kg::channel::Result r = kg::channel::compare(s, w);
    check::near(r.peak, amp, 1e-3 * amp, "pure delay: peak is the pulse height");
    check::near(r.peak_time, 450e-12, 1e-12, "pure delay: peak 200 ps after the source's");
    check::expect(r.pass && r.diff_pct < 0.1, "pure delay: the right response passes");

    // the trapezoid of the bench: only the cut of the band at 100 GHz shows
    auto wt = waveform([&](double t) { return pulse(t - delay); });
    check::expect(kg::channel::compare(s, wt).diff_pct < 2.5, "pure delay: trapezoid within 2.5% (band cut)");

    kg::channel::Waveform doubled = w;
    for (double &v : doubled.vout)
        v *= 2.0;
    r = kg::channel::compare(s, doubled);
    check::expect(!r.pass, "pure delay: a response twice too large fails");
    check::near(r.diff_pct, 100, 2, "pure delay: twice too large is 100% off");

    kg::channel::Waveform early =
        waveform(smooth_pulse, [&](double t) { return smooth_pulse(t - delay + 25e-12); });
    check::expect(!kg::channel::compare(s, early).pass, "pure delay: a response 25 ps early fails");
}

void test_single_pole()
{
    const double fc = 5e9, tau = 1.0 / (2 * pi * fc);
    auto s = spectrum([&](double f) { return 2.0 / cplx(1.0, f / fc); }, 100e9);
    auto w = waveform([&](double t) { return pulse_lowpass(t, tau); });
    check::near(kg::channel::dc_estimate(s), 2.0, 1e-6, "low pass: S21 at 0 Hz is 2");

    std::vector<double> got = kg::channel::predict(s, w);
    double peak = 0;
    for (double v : w.vout)
        peak = std::fmax(peak, v);
    check::near(max_error(got, w.vout) / peak, 0, 0.005, "low pass: prediction is the closed-form response");

    kg::channel::Result r = kg::channel::compare(s, w);
    check::expect(r.pass && r.diff_pct < 0.5, "low pass: the closed-form response passes");

    // reversed in time about the middle of the record
    kg::channel::Waveform reversed = w;
    for (std::size_t i = 0; i < w.vout.size(); ++i)
        reversed.vout[i] = w.vout[w.vout.size() - 1 - i];
    check::expect(!kg::channel::compare(s, reversed).pass, "low pass: the response reversed in time fails");

    // reversed about its own peak, so only the shape differs
    kg::channel::Waveform mirrored = waveform([&](double t) {
        double centre = r.peak_time;
        return pulse_lowpass(2 * centre - t, tau);
    });
    check::expect(!kg::channel::compare(s, mirrored).pass, "low pass: the response mirrored about its peak fails");

    kg::channel::Waveform halved = w;
    for (double &v : halved.vout)
        v *= 0.5;
    check::expect(!kg::channel::compare(s, halved).pass, "low pass: a response half as large fails");

    // the 5% limit itself: 4% off passes, 6% off fails
    kg::channel::Waveform off4 = w, off6 = w;
    for (std::size_t i = 0; i < w.vout.size(); ++i) {
        off4.vout[i] *= 1.04;
        off6.vout[i] *= 1.06;
    }
    check::expect(kg::channel::compare(s, off4).pass, "low pass: 4% too large passes at 5%");
    check::expect(!kg::channel::compare(s, off6).pass, "low pass: 6% too large fails at 5%");
}

void test_files()
{
    const double fc = 5e9, tau = 1.0 / (2 * pi * fc);
    auto s = spectrum([&](double f) { return 2.0 / cplx(1.0, f / fc); }, 40e9);
    auto w = waveform([&](double t) { return pulse_lowpass(t, tau); });
    std::string s21_file = temp_path("s21.txt"), wave_file = temp_path("pulse.txt");
    write_s21(s21_file, s);
    write_wave(wave_file, w);
    kg::channel::Spectrum s_read = kg::channel::read_s21(s21_file);
    kg::channel::Waveform w_read = kg::channel::read_transient(wave_file);
    check::expect(s_read.freq.size() == 4000, "files: 4000 frequency points read back");
    check::expect(w_read.time.size() == 2001, "files: 2001 time points read back");
    check::near(std::abs(s_read.s21[399] - s.s21[399]), 0, 1e-7, "files: S21 at 4 GHz read back");
    check::expect(kg::channel::compare(s_read, w_read).pass, "files: the low pass passes from files");

    // wrdata's layout with further columns (next, fext) is accepted
    kg::channel::Spectrum wide = kg::channel::read_s21(case_path("s21_wide.txt"));
    check::expect(wide.freq.size() == 8 && std::fabs(wide.s21[1].imag() + 0.02) < 1e-12,
                  "files: extra columns are ignored");

    check::throws([] { kg::channel::read_s21(temp_path("no_such_file.txt")); }, "files: a missing S21 file throws");
    check::throws([] { kg::channel::read_transient(temp_path("no_such_file.txt")); },
                  "files: a missing pulse file throws");
    check::throws([] { kg::channel::read_s21(case_path("s21_garbled.txt")); }, "files: a garbled number throws");
    check::throws([] { kg::channel::read_s21(case_path("s21_short_row.txt")); }, "files: a short row throws");
    check::throws([] { kg::channel::read_s21(case_path("s21_uneven.txt")); }, "files: an uneven grid throws");
    check::throws([] { kg::channel::read_s21(case_path("s21_header_only.txt")); }, "files: a header alone throws");
    check::throws([] { kg::channel::read_transient(case_path("pulse_backwards.txt")); },
                  "files: time going backwards throws");

    write_file(temp_path("empty.txt"), "");
    check::throws([] { kg::channel::read_s21(temp_path("empty.txt")); }, "files: an empty file throws");
    write_file(temp_path("nan.txt"), "1e7 1 0\n2e7 nan 0\n3e7 1 0\n4e7 1 0\n5e7 1 0\n6e7 1 0\n7e7 1 0\n8e7 1 0\n");
    check::throws([] { kg::channel::read_s21(temp_path("nan.txt")); }, "files: nan throws");

    // a transient longer than half of 1/df cannot be told from its own wrap
    auto coarse = spectrum([&](double f) { return 2.0 / cplx(1.0, f / fc); }, 40e9);
    for (double &f : coarse.freq)
        f *= 100.0;  // 1 GHz steps: 1/df = 1 ns, shorter than twice 2 ns
    check::throws([&] { kg::channel::compare(coarse, w); }, "predict: a too coarse frequency step throws");

    kg::channel::Waveform step = w;
    for (std::size_t i = 0; i < step.time.size(); ++i)
        step.vin[i] = step.time[i] > t0 ? amp : 0.0;
    check::throws([&] { kg::channel::compare(s, step); }, "predict: a source that does not come back throws");

    std::remove(s21_file.c_str());
    std::remove(wave_file.c_str());
    std::remove(temp_path("empty.txt").c_str());
    std::remove(temp_path("nan.txt").c_str());
}

}  // namespace

int main()
{
    test_fft();
    test_pure_delay();
    test_single_pole();
    test_files();
    return check::finish();
}
