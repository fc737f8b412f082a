#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "lira/wave.hpp"

namespace lira {

struct StepSettings {
    double before = 0.2e-9;  // table start ahead of the source's 50 % crossing
    double length = 8e-9;    // table end after it
    double grid = 2e-12;
    double settled = 0.02;   // drift allowed before the edge, as a share of the step
};

// v(outp) - v(outn) on a uniform grid, time relative to the source's 50 % crossing.
struct StepTable {
    std::vector<double> time;
    std::vector<double> value;
};

// The one rising crossing of the source's midpoint between its first and last level.
double source_edge(const std::vector<double> &time, const std::vector<double> &source);

StepTable step_table(const std::vector<double> &time, const std::vector<double> &source,
                     const std::vector<double> &outp, const std::vector<double> &outn, const StepSettings &settings);

// 50 % crossing of the table between its first and last value, relative to the source edge.
double step_delay(const StepTable &table);

void write_step_table(std::ostream &out, const std::string &name, const StepTable &table);

}  // namespace lira
