#pragma once

#include <string>
#include <vector>

#include "lira/wave.hpp"

namespace lira {

constexpr double symbol_period = 2e-9;

// Falling 50 % crossing after the rising one, for symbol value 0..3.
double falling_offset(int symbol);

// A linear ramp covers 60 % of the swing between its 20 % and 80 % points.
constexpr double ramp_per_edge = 1.0 / 0.6;

struct PwmSettings {
    double t0 = 1e-9;         // rising crossing of symbol 0
    double amplitude = 0.4;   // levels are -amplitude and +amplitude
    double edge = 60e-12;     // 20 % to 80 %
};

// Rail-to-rail time of a linear edge, 100 ps for the 60 ps default.
double ramp_time(const PwmSettings &settings);

// Corner points of the PWM waveform, low before t0.
std::vector<PwlPoint> pwm_points(const std::vector<int> &symbols, const PwmSettings &settings);

// One rising edge at t0 from the low level to the high level, as the step bench sends.
std::vector<PwlPoint> step_points(const PwmSettings &settings);

// One voltage source "vtx plus minus pwl(...)" with '+' continuation lines.
std::string pwl_source(const std::vector<PwlPoint> &points, const std::string &plus, const std::string &minus);

// Reads back the points of a source written by pwl_source.
std::vector<PwlPoint> parse_pwl_source(const std::string &text);

}  // namespace lira
