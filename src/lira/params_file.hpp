#pragma once

#include <string>
#include <utility>
#include <vector>

#include "lira/wave.hpp"

namespace lira {

struct ParamTable {
    std::string name;
    std::vector<std::string> columns;
    std::vector<std::vector<double>> rows;
};

// One block's share of a link-model parameter file: "name value" lines and tables.
struct ParamPart {
    std::vector<std::pair<std::string, double>> scalars;
    std::vector<ParamTable> tables;
};

ParamPart parse_param_part(const std::string &text, const std::string &where);

struct ParamHeader {
    std::string corner;
    std::string source;  // "from the schematic", for the first comment line
    double vdd = 0;
    double vtt = 0;
    int boost = -1;
};

// Checks that the parts hold every table and value the link model reads, once each, and
// returns the whole file.
std::string assemble_params(const ParamHeader &header, const std::vector<ParamPart> &parts);

// Columns of table NAME in a model parameter file ("table NAME col...", rows, "end").
Wave parameter_table_columns(const std::string &text, const std::string &name);

}  // namespace lira
