#pragma once

#include <complex>
#include <string>
#include <vector>

#include "lira/wave.hpp"

namespace lira {

// One complex response on the frequency grid of an AC sweep.
struct Spectrum {
    std::vector<double> frequency;
    std::vector<std::complex<double>> value;
};

// An ngspice AC wrdata file, whose scale column is "frequency".
Wave read_ac_wave(const std::string &path);

Spectrum spectrum_from(const Wave &wave, const std::string &real_name, const std::string &imag_name);

// -20 log10 |S21|, interpolated linearly in dB between grid points; throws outside the grid.
double loss_db(const Spectrum &s21, double frequency);

// Exact transform of the piecewise-linear signal through the samples, zero outside the record.
std::complex<double> pwl_transform(const std::vector<double> &time, const std::vector<double> &value, double frequency);
std::vector<std::complex<double>> pwl_transform(const std::vector<double> &time, const std::vector<double> &value,
                                                const std::vector<double> &frequency);

// Grid step of a uniform grid that starts at DC; throws for any other grid.
double uniform_step(const std::vector<double> &frequency);

// Real signal with the given one-sided spectrum, an inverse DFT evaluated at each time asked.
std::vector<double> inverse_transform(const Spectrum &spectrum, const std::vector<double> &time);

struct PulseComparison {
    double error_pct;   // largest difference over the record, in % of the expected peak
    double worst_time;  // s
    double peak;        // V, expected far end
};

// Far end of a line between matched ports (S21 = 2 V(far)/V(source)) against S21 times the source's spectrum.
PulseComparison compare_pulse(const Spectrum &s21, const std::vector<double> &time, const std::vector<double> &source,
                              const std::vector<double> &far);

}  // namespace lira
