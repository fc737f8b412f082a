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

struct UnitResult {
    std::string text;
    long units_in = 0;
    long units_out = 0;
};

// Joins switched capacitor units that hang in parallel on one net: a kit MIM capacitor whose
// bottom plate reaches only one kit transistor's channel and parasitic capacitors, with the same
// top net, switch gate, switch return, bulk and geometry as the others of its group. The group
// becomes one capacitor and one switch with m, on the first unit's plate, and every parasitic
// capacitor of the other plates moves to that plate (those between two plates of the group drop
// out). The plates' own parasitics differ a little, so this is close to exact rather than exact.
UnitResult fold_units(const std::string &netlist);

// True when the header turns the kit's mismatch on, where each finger draws its own sample and
// folding would change the statistics.
bool header_has_mismatch(const std::string &header);

}  // namespace lira
