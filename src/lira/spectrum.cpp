#include "lira/spectrum.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace lira {

namespace {

constexpr double two_pi = 6.283185307179586;

double sinc(double x) { return std::fabs(x) < 1e-4 ? 1 - x * x / 6 : std::sin(x) / x; }

// (sin x - x cos x) / x^2, the odd part of a linear segment's transform
double ramp_part(double x) {
    if (std::fabs(x) < 1e-2) return x / 3 - x * x * x / 30;
    return (std::sin(x) - x * std::cos(x)) / (x * x);
}

}  // namespace

Wave read_ac_wave(const std::string &path) {
    Wave wave = read_wave(path);
    if (wave.names.front() != "frequency") throw std::runtime_error(path + ": header must start with 'frequency'");
    return wave;
}

Spectrum spectrum_from(const Wave &wave, const std::string &real_name, const std::string &imag_name) {
    Spectrum spectrum;
    spectrum.frequency = wave.column("frequency");
    const auto &real = wave.column(real_name);
    const auto &imag = wave.column(imag_name);
    for (std::size_t i = 0; i < real.size(); ++i) spectrum.value.emplace_back(real[i], imag[i]);
    return spectrum;
}

double loss_db(const Spectrum &s21, double frequency) {
    const auto &f = s21.frequency;
    if (f.size() < 2 || !(frequency >= f.front() && frequency <= f.back()))
        throw std::runtime_error("loss_db: " + std::to_string(frequency) + " Hz is outside the AC grid");
    auto upper = std::lower_bound(f.begin(), f.end(), frequency);
    std::size_t i = static_cast<std::size_t>(upper - f.begin());
    auto db = [&](std::size_t k) {
        double magnitude = std::abs(s21.value[k]);
        if (!(magnitude > 0)) throw std::runtime_error("loss_db: |S21| is zero at " + std::to_string(f[k]) + " Hz");
        return -20 * std::log10(magnitude);
    };
    if (f[i] == frequency) return db(i);
    double share = (frequency - f[i - 1]) / (f[i] - f[i - 1]);
    return db(i - 1) + share * (db(i) - db(i - 1));
}

std::complex<double> pwl_transform(const std::vector<double> &time, const std::vector<double> &value, double frequency) {
    if (time.size() != value.size() || time.size() < 2) throw std::runtime_error("pwl_transform: bad columns");
    double omega = two_pi * frequency;
    std::complex<double> sum = 0;
    for (std::size_t i = 1; i < time.size(); ++i) {
        double v0 = value[i - 1], v1 = value[i];
        double h = time[i] - time[i - 1];
        if ((v0 == 0 && v1 == 0) || h <= 0) continue;
        double half = h / 2;
        double x = omega * half;
        double slope = (v1 - v0) / h;
        std::complex<double> segment((v0 + v1) / 2 * h * sinc(x), -2 * slope * half * half * ramp_part(x));
        sum += segment * std::polar(1.0, -omega * (time[i - 1] + half));
    }
    return sum;
}

std::vector<std::complex<double>> pwl_transform(const std::vector<double> &time, const std::vector<double> &value,
                                                const std::vector<double> &frequency) {
    std::vector<std::complex<double>> out;
    out.reserve(frequency.size());
    for (double f : frequency) out.push_back(pwl_transform(time, value, f));
    return out;
}

double uniform_step(const std::vector<double> &frequency) {
    if (frequency.size() < 3) throw std::runtime_error("the AC grid has fewer than three points");
    if (frequency.front() != 0) throw std::runtime_error("the AC grid must start at DC");
    double step = frequency.back() / static_cast<double>(frequency.size() - 1);
    for (std::size_t k = 0; k < frequency.size(); ++k)
        if (std::fabs(frequency[k] - step * static_cast<double>(k)) > 1e-6 * step)
            throw std::runtime_error("the AC grid is not uniform at " + std::to_string(frequency[k]) + " Hz");
    return step;
}

std::vector<double> inverse_transform(const Spectrum &spectrum, const std::vector<double> &time) {
    double step = uniform_step(spectrum.frequency);
    if (spectrum.value.size() != spectrum.frequency.size()) throw std::runtime_error("inverse_transform: bad spectrum");
    std::size_t last = spectrum.value.size() - 1;
    std::vector<double> out;
    out.reserve(time.size());
    for (double t : time) {
        // The phasor is rotated up the grid, not recomputed. Its rounding error stays near 1e-13 over a few thousand points.
        std::complex<double> turn = std::polar(1.0, two_pi * step * t);
        std::complex<double> phasor = turn;
        double sum = spectrum.value[0].real();
        for (std::size_t k = 1; k <= last; ++k) {
            double weight = k == last ? 1.0 : 2.0;
            sum += weight * (spectrum.value[k] * phasor).real();
            phasor *= turn;
        }
        out.push_back(sum * step);
    }
    return out;
}

PulseComparison compare_pulse(const Spectrum &s21, const std::vector<double> &time, const std::vector<double> &source,
                              const std::vector<double> &far) {
    if (time.size() != source.size() || time.size() != far.size() || time.size() < 2)
        throw std::runtime_error("compare_pulse: columns differ in length");
    double step = uniform_step(s21.frequency);
    if (time.back() - time.front() >= 1 / step)
        throw std::runtime_error("the record is longer than the inverse DFT's period; refine the AC grid");

    double top = 0;
    for (double v : source) top = std::max(top, std::fabs(v));
    if (!(top > 0)) throw std::runtime_error("the source pulse is flat");
    if (std::fabs(source.front()) > 1e-6 * top || std::fabs(source.back()) > 1e-6 * top)
        throw std::runtime_error("the source pulse does not start and end at zero within the record");

    // far-end spectrum
    auto spectrum = pwl_transform(time, source, s21.frequency);
    Spectrum far_spectrum{s21.frequency, {}};
    for (std::size_t k = 0; k < spectrum.size(); ++k) far_spectrum.value.push_back(s21.value[k] * spectrum[k] / 2.0);
    auto expected = inverse_transform(far_spectrum, time);

    // largest difference
    PulseComparison result{0, time.front(), 0};
    double worst = 0;
    for (std::size_t i = 0; i < time.size(); ++i) {
        result.peak = std::max(result.peak, std::fabs(expected[i]));
        double error = std::fabs(far[i] - expected[i]);
        if (error > worst) {
            worst = error;
            result.worst_time = time[i];
        }
    }
    if (!(result.peak > 0)) throw std::runtime_error("the expected far-end pulse is zero");
    result.error_pct = 100 * worst / result.peak;
    return result;
}

}  // namespace lira
