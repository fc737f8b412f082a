#include "lira/energy.hpp"

#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "lira/wave.hpp"

namespace lira {

double mean_power(const std::vector<double> &time, const std::vector<double> &volts, const std::vector<double> &amps,
                  double begin, double end) {
    std::vector<double> power(time.size());
    for (std::size_t i = 0; i < time.size(); ++i) power[i] = volts[i] * amps[i];
    return mean_between(time, power, begin, end);
}

double energy_per_bit(const std::vector<double> &time, const std::vector<double> &vdd,
                      const std::vector<double> &supply_current, double begin, double end, double iref,
                      double bit_rate) {
    if (!(bit_rate > 0)) throw std::runtime_error("bit rate must be positive");
    if (!(iref >= 0)) throw std::runtime_error("reference current must not be negative");

    double current = mean_between(time, supply_current, begin, end);
    if (!(current < 0)) {
        char text[160];
        std::snprintf(text, sizeof text,
                      "mean vdd source current is %.4g A; a delivering source reads negative, so the supply "
                      "absorbs power or the probe is reversed", current);
        throw std::runtime_error(text);
    }

    double power = -mean_power(time, vdd, supply_current, begin, end) + iref * mean_between(time, vdd, begin, end);
    return power / bit_rate;
}

double block_energy_per_bit(const std::string &block, const std::vector<double> &time,
                            const std::vector<double> &vdd, const std::vector<double> &sense_current, double begin,
                            double end, double extra_current, double bit_rate) {
    if (!(bit_rate > 0)) throw std::runtime_error("bit rate must be positive");
    if (!(extra_current >= 0)) throw std::runtime_error("reference current must not be negative");

    double current = mean_between(time, sense_current, begin, end);
    if (!(current > 0)) {
        char text[200];
        std::snprintf(text, sizeof text,
                      "mean supply current of %s is %.4g A; a block draws positive current through its sense "
                      "source, so the block delivers power or the sense source is reversed",
                      block.c_str(), current);
        throw std::runtime_error(text);
    }

    double power = mean_power(time, vdd, sense_current, begin, end) + extra_current * mean_between(time, vdd, begin, end);
    return power / bit_rate;
}

}  // namespace lira
