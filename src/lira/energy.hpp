#pragma once

#include <string>
#include <vector>

namespace lira {

// Mean of volts times amps over [begin, end].
double mean_power(const std::vector<double> &time, const std::vector<double> &volts, const std::vector<double> &amps,
                  double begin, double end);

// Energy per bit in joules over [begin, end], from the power that the vdd source delivers
// and the bench reference current at the mean supply. The source's branch current reads
// negative while it delivers power.
double energy_per_bit(const std::vector<double> &time, const std::vector<double> &vdd,
                      const std::vector<double> &supply_current, double begin, double end, double iref,
                      double bit_rate);

// Energy per bit in joules over [begin, end] of one block, from its own supply current through a
// 0 V sense source from vdd, which reads positive while the block draws current. extra_current is
// drawn at the mean supply beside it (the bias's reference current).
double block_energy_per_bit(const std::string &block, const std::vector<double> &time,
                            const std::vector<double> &vdd, const std::vector<double> &sense_current, double begin,
                            double end, double extra_current, double bit_rate);

}  // namespace lira
