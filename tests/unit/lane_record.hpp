#pragma once

#include <array>
#include <cmath>
#include <vector>

#include "lira/transmitter.hpp"
#include "lira/wave.hpp"

// A run of the sent symbols as the lane_delay and lane_range decks record it. Symbol k crosses zero
// at t0 + 2k ns + arrival and stays high for its own width, launch rises `comparator` later and the
// latch clock of each latch lines[k][latch] after launch, all 40 ps ramps to 1.8 V. A NaN leaves
// that latch clock out, and a symbol with all three NaN has no launch either.
inline lira::Wave lane_record(const std::vector<int> &sent, const std::vector<std::array<double, 3>> &lines,
                              double t0, double arrival, double comparator) {
    using namespace lira;
    PwmSettings settings;
    settings.t0 = t0 + arrival;
    settings.amplitude = 0.2;
    auto outp = pwm_points(sent, settings);
    for (auto &point : outp) point.value += 1.3;

    auto pulse = [](std::vector<PwlPoint> &points, double edge, double width) {
        points.insert(points.end(), {{edge - 20e-12, 0.0}, {edge + 20e-12, 1.8}, {edge + width - 20e-12, 1.8},
                                     {edge + width + 20e-12, 0.0}});
    };
    std::vector<PwlPoint> launch{{0.0, 0.0}};
    std::array<std::vector<PwlPoint>, 3> dly{{{{0.0, 0.0}}, {{0.0, 0.0}}, {{0.0, 0.0}}}};
    for (std::size_t k = 0; k < sent.size(); ++k) {
        double edge = t0 + arrival + symbol_period * static_cast<double>(k) + comparator;
        if (std::isnan(lines[k][0]) && std::isnan(lines[k][1]) && std::isnan(lines[k][2])) continue;
        pulse(launch, edge, 0.3e-9);
        for (std::size_t latch = 0; latch < 3; ++latch)
            if (!std::isnan(lines[k][latch])) pulse(dly[latch], edge + lines[k][latch], 0.22e-9);
    }

    std::vector<double> time;
    double stop = t0 + symbol_period * static_cast<double>(sent.size() + 1);
    for (long i = 0; i * 5e-12 <= stop; ++i) time.push_back(static_cast<double>(i) * 5e-12);
    Wave wave;
    wave.names = {"time", "v(outp)", "v(outn)", "v(launch)", "v(dly1)", "v(dly2)", "v(dly3)"};
    wave.columns = {time, sample_pwl(outp, time), std::vector<double>(time.size(), 1.3), sample_pwl(launch, time),
                    sample_pwl(dly[0], time), sample_pwl(dly[1], time), sample_pwl(dly[2], time)};
    return wave;
}
