#pragma once

#include <string>

namespace lira {

struct FoldResult {
    std::string text;
    long devices_in = 0;
    long devices_out = 0;
};

// Joins the kit's transistors that stand exactly in parallel (same gate, bulk, model, geometry
// and junctions, drain and source on the same two nets in either order) into one device with m,
// so the folded netlist solves the same equations with fewer device evaluations.
FoldResult fold_parallel(const std::string &netlist);

// True when the header turns the kit's mismatch on, where each finger draws its own sample and
// folding would change the statistics.
bool header_has_mismatch(const std::string &header);

}  // namespace lira
