#pragma once

#include <string>
#include <vector>

#include "lira/wave.hpp"

namespace lira {

struct LatencyPoint {
    double overdrive;  // V, differential level that the input settles to after the crossing
    double slope;      // V/s at the rising zero crossing, central difference over +-5 ps
    double latency;    // s, rising zero crossing of inp - inn to launch at half of vdd
};

// One point for each rising crossing of inp - inn, in record order. The wave needs the columns
// v(inp), v(inn), v(launch) and v(vdd); every rising crossing must be followed by a falling one
// and must launch exactly one rising edge before it.
std::vector<LatencyPoint> latency_points(const Wave &wave);

// Points ordered by overdrive, then slope. Overdrives within 20 % form one row and take its mean.
std::vector<LatencyPoint> sorted_points(std::vector<LatencyPoint> points);

// Mean over the points of the latency change per volt of vdd, from two records of the same
// points at a higher and a lower supply. The order of the records does not matter.
double supply_sensitivity(const Wave &high, const Wave &low);

// Latency at the point whose overdrive is nearest the one asked for and, among those, whose slope
// is nearest.
LatencyPoint nearest_point(const std::vector<LatencyPoint> &points, double overdrive, double slope);

// Parameter-file lines: the comparator table, then the supply scalar.
void write_comparator_params(const std::string &path, const std::vector<LatencyPoint> &points,
                             double supply_s_per_v);

}  // namespace lira
