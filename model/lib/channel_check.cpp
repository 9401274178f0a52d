// ----------------------------------------------------------------------------
// channel_check.cpp   Pulse response of the channel against its S21
// ----------------------------------------------------------------------------
#include "channel_check.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace kg::channel {

namespace {

const double two_pi = 6.283185307179586;

// Rows of numbers; one header line of names may come first
std::vector<std::vector<double>> read_table(const std::string &path, std::size_t min_columns)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot open " + path);
    std::vector<std::vector<double>> rows;
    std::string line;
    std::size_t line_no = 0;
    bool seen_content = false;
    std::size_t columns = 0;
    while (std::getline(in, line)) {
        ++line_no;
        std::istringstream fields(line);
        std::vector<std::string> tokens;
        std::string token;
        while (fields >> token)
            tokens.push_back(token);
        if (tokens.empty())
            continue;
        std::vector<double> row;
        bool numeric = true;
        for (const std::string &text : tokens) {
            errno = 0;
            char *end = nullptr;
            double value = std::strtod(text.c_str(), &end);
            if (end == text.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value)) {
                numeric = false;
                break;
            }
            row.push_back(value);
        }
        if (!numeric) {
            if (!seen_content) {  // the header line of wrdata's vector names
                seen_content = true;
                continue;
            }
            throw std::runtime_error(path + ":" + std::to_string(line_no) + ": not a number");
        }
        seen_content = true;
        if (row.size() < min_columns)
            throw std::runtime_error(path + ":" + std::to_string(line_no) + ": " +
                                     std::to_string(row.size()) + " columns, need " +
                                     std::to_string(min_columns));
        if (columns == 0)
            columns = row.size();
        else if (row.size() != columns)
            throw std::runtime_error(path + ":" + std::to_string(line_no) + ": column count changes");
        rows.push_back(row);
    }
    if (rows.empty())
        throw std::runtime_error(path + ": no data");
    return rows;
}

bool power_of_two(std::size_t n)
{
    return n != 0 && (n & (n - 1)) == 0;
}

// Linear interpolation of y(x) on increasing x, held at the ends
double interpolate(const std::vector<double> &x, const std::vector<double> &y, double at)
{
    if (at <= x.front())
        return y.front();
    if (at >= x.back())
        return y.back();
    std::size_t hi = static_cast<std::size_t>(std::upper_bound(x.begin(), x.end(), at) - x.begin());
    std::size_t lo = hi - 1;
    double share = (at - x[lo]) / (x[hi] - x[lo]);
    return y[lo] + share * (y[hi] - y[lo]);
}

}  // namespace

Spectrum read_s21(const std::string &path)
{
    std::vector<std::vector<double>> rows = read_table(path, 3);
    if (rows.size() < 8)
        throw std::runtime_error(path + ": fewer than 8 frequency points");
    Spectrum spectrum;
    for (const auto &row : rows) {
        spectrum.freq.push_back(row[0]);
        spectrum.s21.emplace_back(row[1], row[2]);
    }
    const std::vector<double> &f = spectrum.freq;
    double df = f[1] - f[0];
    if (!(df > 0))
        throw std::runtime_error(path + ": frequency does not increase");
    double tolerance = 1e-4 * df;
    bool from_zero = std::fabs(f[0]) <= tolerance;
    if (!from_zero && std::fabs(f[0] - df) > tolerance)
        throw std::runtime_error(path + ": grid must start at 0 or at its step");
    for (std::size_t k = 0; k < f.size(); ++k) {
        double want = f[0] + static_cast<double>(k) * df;
        if (std::fabs(f[k] - want) > tolerance)
            throw std::runtime_error(path + ": frequency grid is not uniform at point " + std::to_string(k));
    }
    return spectrum;
}

Waveform read_transient(const std::string &path)
{
    std::vector<std::vector<double>> rows = read_table(path, 3);
    if (rows.size() < 16)
        throw std::runtime_error(path + ": fewer than 16 time points");
    Waveform wave;
    for (const auto &row : rows) {
        if (!wave.time.empty() && !(row[0] > wave.time.back()))
            throw std::runtime_error(path + ": time does not increase at " + std::to_string(row[0]));
        wave.time.push_back(row[0]);
        wave.vin.push_back(row[1]);
        wave.vout.push_back(row[2]);
    }
    return wave;
}

void fft(std::vector<cplx> &data, bool inverse)
{
    const std::size_t n = data.size();
    if (!power_of_two(n))
        throw std::invalid_argument("fft: size is not a power of two");
    // bit-reversed order
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(data[i], data[j]);
    }
    // butterflies
    for (std::size_t len = 2; len <= n; len <<= 1) {
        double angle = (inverse ? two_pi : -two_pi) / static_cast<double>(len);
        cplx step(std::cos(angle), std::sin(angle));
        for (std::size_t start = 0; start < n; start += len) {
            cplx w(1.0, 0.0);
            for (std::size_t k = 0; k < len / 2; ++k) {
                cplx even = data[start + k];
                cplx odd = data[start + k + len / 2] * w;
                data[start + k] = even + odd;
                data[start + k + len / 2] = even - odd;
                // recompute the twiddle now and then to stop rounding drift
                w = (k % 64 == 63) ? std::polar(1.0, angle * static_cast<double>(k + 1)) : w * step;
            }
        }
    }
    if (inverse)
        for (cplx &value : data)
            value /= static_cast<double>(n);
}

double dc_estimate(const Spectrum &spectrum)
{
    const std::vector<double> &f = spectrum.freq;
    if (f.size() < 2)
        throw std::invalid_argument("dc_estimate: fewer than two points");
    if (std::fabs(f[0]) <= 1e-4 * (f[1] - f[0]))
        return spectrum.s21[0].real();
    // Re S21 is even in f: fit a + b f^2 through the two lowest points
    double f1 = f[0] * f[0], f2 = f[1] * f[1];
    double r1 = spectrum.s21[0].real(), r2 = spectrum.s21[1].real();
    return (r1 * f2 - r2 * f1) / (f2 - f1);
}

std::vector<double> predict(const Spectrum &spectrum, const Waveform &wave)
{
    const std::vector<double> &f = spectrum.freq;
    const std::vector<double> &t = wave.time;
    if (f.size() < 8 || f.size() != spectrum.s21.size())
        throw std::invalid_argument("predict: spectrum too short");
    if (t.size() < 16 || t.size() != wave.vin.size() || t.size() != wave.vout.size())
        throw std::invalid_argument("predict: waveform too short");

    double df = f[1] - f[0];
    bool from_zero = std::fabs(f[0]) <= 1e-4 * df;
    double period = 1.0 / df;
    double span = t.back() - t.front();
    if (period < 2.0 * span)
        throw std::invalid_argument("predict: 1/df is shorter than twice the transient");

    double swing = 0;
    for (double v : wave.vin)
        swing = std::max(swing, std::fabs(v - wave.vin.front()));
    if (!(swing > 0))
        throw std::invalid_argument("predict: the source does not move");
    if (std::fabs(wave.vin.back() - wave.vin.front()) > 0.01 * swing)
        throw std::invalid_argument("predict: the source does not come back to its start");

    // time step of the transform: no coarser than the transient's median
    // step, and at least two bins per frequency point
    std::vector<double> steps;
    for (std::size_t i = 1; i < t.size(); ++i)
        steps.push_back(t[i] - t[i - 1]);
    std::nth_element(steps.begin(), steps.begin() + steps.size() / 2, steps.end());
    double median = steps[steps.size() / 2];
    std::size_t last_bin = from_zero ? f.size() - 1 : f.size();
    std::size_t n = 1;
    while (n < 2 * (last_bin + 1) || period / static_cast<double>(n) > median) {
        n <<= 1;
        if (n > (std::size_t(1) << 23))
            throw std::invalid_argument("predict: transform would exceed 2^23 points");
    }
    double dt = period / static_cast<double>(n);

    std::vector<cplx> data(n);
    for (std::size_t i = 0; i < n; ++i)
        data[i] = cplx(interpolate(t, wave.vin, t.front() + static_cast<double>(i) * dt), 0.0);
    fft(data, false);

    double dc = dc_estimate(spectrum);
    for (std::size_t k = 0; k <= n / 2; ++k) {
        cplx h(0.0, 0.0);
        if (k == 0)
            h = cplx(dc, 0.0);
        else if (k <= last_bin)
            h = spectrum.s21[from_zero ? k : k - 1];
        cplx y = 0.5 * h * data[k];
        if (k == 0 || k == n / 2) {
            data[k] = cplx(y.real(), 0.0);
        } else {
            data[k] = y;
            data[n - k] = std::conj(y);
        }
    }
    fft(data, true);

    std::vector<double> out;
    out.reserve(t.size());
    for (double at : t) {
        double position = (at - t.front()) / dt;
        std::size_t lo = static_cast<std::size_t>(position);
        if (lo >= n - 1) {
            out.push_back(data[n - 1].real());
            continue;
        }
        double share = position - static_cast<double>(lo);
        out.push_back(data[lo].real() + share * (data[lo + 1].real() - data[lo].real()));
    }
    return out;
}

Result compare(const Spectrum &spectrum, const Waveform &wave, double limit_pct)
{
    std::vector<double> predicted = predict(spectrum, wave);
    Result result;
    result.limit_pct = limit_pct;
    for (std::size_t i = 0; i < predicted.size(); ++i) {
        if (std::fabs(predicted[i]) > result.peak) {
            result.peak = std::fabs(predicted[i]);
            result.peak_time = wave.time[i];
        }
        double diff = std::fabs(wave.vout[i] - predicted[i]);
        if (diff > result.max_diff) {
            result.max_diff = diff;
            result.diff_time = wave.time[i];
        }
    }
    if (!(result.peak > 0))
        throw std::invalid_argument("compare: the predicted response is zero");
    result.diff_pct = 100.0 * result.max_diff / result.peak;
    result.pass = result.diff_pct <= limit_pct;
    return result;
}

}  // namespace kg::channel
