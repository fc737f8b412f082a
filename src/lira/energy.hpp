#pragma once

#include <vector>

namespace lira {

// Energy per bit in joules over [begin, end], from the power that the vdd source delivers
// and the bench reference current at the mean supply. The source's branch current reads
// negative while it delivers power.
double energy_per_bit(const std::vector<double> &time, const std::vector<double> &vdd,
                      const std::vector<double> &supply_current, double begin, double end, double iref,
                      double bit_rate);

}  // namespace lira
