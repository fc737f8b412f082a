#include "lira/aperture.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

#include "lira/delay.hpp"

namespace lira {

std::vector<ApertureSample> aperture_samples(const Wave &wave) {
    if (wave.names.size() != 5 || wave.names.front() != "time")
        throw std::runtime_error("aperture wave needs exactly the columns time, inp, inn, dly, t; found " +
                                 std::to_string(wave.names.size()));
    const auto &time = wave.columns[0];
    const auto &dly = wave.columns[3];
    const auto &decision = wave.columns[4];

    auto input = crossings(time, difference(wave.columns[1], wave.columns[2]), 0.0);
    auto rises = rising_times(input);
    auto falls = falling_times(input);
    // The record holds no launch, so the decision sets vdd/2. A sweep needs decisions of both kinds,
    // so t holds vdd for about half the record.
    double level = logic_threshold(time, decision, "t", dly);
    auto clocks = rising_times(crossings(time, dly, level));
    if (rises.size() < 3) throw std::runtime_error("fewer than three symbols in the aperture wave");

    // ONE SAMPLE A SYMBOL
    std::vector<ApertureSample> samples;
    for (std::size_t k = 0; k + 1 < rises.size(); ++k) {
        double start = rises[k];
        double next = rises[k + 1];
        auto fall = std::upper_bound(falls.begin(), falls.end(), start);
        auto clock = std::upper_bound(clocks.begin(), clocks.end(), start);
        if (fall == falls.end() || *fall >= next)
            throw std::runtime_error("symbol " + std::to_string(k) + " has no falling crossing");
        if (clock == clocks.end() || *clock >= next)
            throw std::runtime_error("symbol " + std::to_string(k) + " has no rising dly crossing");
        bool high = value_at(time, decision, next) > level;
        samples.push_back({*fall - *clock, high});
    }
    return samples;
}

ApertureFigures aperture_figures(const std::vector<ApertureSample> &samples) {
    double latest_low = -INFINITY;
    double earliest_high = INFINITY;
    for (const auto &sample : samples) {
        if (sample.high)
            earliest_high = std::min(earliest_high, sample.offset);
        else
            latest_low = std::max(latest_low, sample.offset);
    }
    if (!std::isfinite(latest_low) || !std::isfinite(earliest_high))
        throw std::runtime_error("the sweep never crosses the sampling instant (all decisions alike)");

    ApertureFigures figures{};
    figures.aperture = 0.5 * (latest_low + earliest_high);
    for (const auto &sample : samples)
        if (sample.high != (sample.offset > figures.aperture)) ++figures.out_of_order;
    return figures;
}

}  // namespace lira
