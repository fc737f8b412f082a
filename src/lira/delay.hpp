#pragma once

#include <string>
#include <vector>

#include "lira/wave.hpp"

namespace lira {

// Sampling delay of every code in seconds. Symbol k is the k-th rising zero crossing of
// inp - inn, and its delay runs to the next rising crossing of dly at half the peak of dly.
// The columns are time, inp, inn and dly, in that order.
std::vector<double> sampling_delays(const Wave &wave, std::size_t codes);

struct DelayFigures {
    double min_ns;            // delay at the lowest code
    double max_ns;            // delay at the highest code
    double step_max_ps;
    long step_max_code;       // k of the step from k to k + 1
    long nonmonotonic_steps;  // steps with D(k + 1) <= D(k)
};

DelayFigures delay_figures(const std::vector<double> &delays);

// "code delay_ns" lines, codes from 0 in order.
void write_delay_table(const std::string &path, const std::vector<double> &delays);
std::vector<double> read_delay_table(const std::string &path);

struct CodeChoice {
    long code;
    double error;  // D + aperture - target, seconds
};

// Code whose sampling instant is nearest the target; a tie goes to the lower code.
CodeChoice nearest_code(const std::vector<double> &delays, double target, double aperture);

}  // namespace lira
