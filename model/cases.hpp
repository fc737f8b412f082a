#pragma once

#include <functional>
#include <string>
#include <vector>

#include "model/params.hpp"

namespace model {

struct LogicCase {
    std::string name;
    // Empty when the case passes, else the reason. An exception fails the case.
    std::function<std::string(const Params &)> run;
};

const std::vector<LogicCase> &logic_cases();

// Seed of every link a case builds, so that cases see different divider phases and noise.
void set_case_seed(unsigned long seed);

// A copy of the parameter set whose line delay is a + b * code at the usual rows.
Params with_linear_line(const Params &params, double intercept, double slope);

}  // namespace model
