#include "lira/comparator.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <stdexcept>

namespace lira {

namespace {

std::string at_ns(double time) {
    char text[32];
    std::snprintf(text, sizeof text, "%.4f ns", time * 1e9);
    return text;
}

double median_between(const std::vector<double> &time, const std::vector<double> &value, double begin, double end) {
    const int samples = 201;
    std::vector<double> picked;
    for (int i = 0; i < samples; ++i)
        picked.push_back(value_at(time, value, begin + (end - begin) * i / (samples - 1)));
    std::nth_element(picked.begin(), picked.begin() + samples / 2, picked.end());
    return picked[samples / 2];
}

// Central difference over +-5 ps, the span that the link model uses on its own waveforms.
double crossing_slope(const std::vector<double> &time, const std::vector<double> &vin, double crossing) {
    const double half_span = 5e-12;
    if (crossing - half_span < time.front() || crossing + half_span > time.back())
        throw std::runtime_error("the crossing at " + at_ns(crossing) + " is too near the end of the record");
    return (value_at(time, vin, crossing + half_span) - value_at(time, vin, crossing - half_span)) / (2 * half_span);
}

}  // namespace

std::vector<LatencyPoint> latency_points(const Wave &wave) {
    const auto &time = wave.time();
    const auto &vdd = wave.column("v(vdd)");
    auto vin = difference(wave.column("v(inp)"), wave.column("v(inn)"));
    std::vector<double> half(vdd.size());
    for (std::size_t i = 0; i < vdd.size(); ++i) half[i] = 0.5 * vdd[i];
    auto launch = difference(wave.column("v(launch)"), half);

    auto input = crossings(time, vin, 0.0);
    auto input_rising = rising_times(input);
    auto input_falling = falling_times(input);
    auto launch_rising = rising_times(crossings(time, launch, 0.0));
    if (input_rising.empty()) throw std::runtime_error("inp - inn never rises through zero");

    if (!launch_rising.empty() && launch_rising.front() < input_rising.front())
        throw std::runtime_error("launch rises at " + at_ns(launch_rising.front()) + " before any input crossing");

    // ONE POINT A RISING CROSSING
    std::vector<LatencyPoint> points;
    for (std::size_t k = 0; k < input_rising.size(); ++k) {
        double start = input_rising[k];
        double next = k + 1 < input_rising.size() ? input_rising[k + 1] : time.back();
        auto fall = std::upper_bound(input_falling.begin(), input_falling.end(), start);
        if (fall == input_falling.end())
            throw std::runtime_error("the input crossing at " + at_ns(start) + " never falls back");

        auto first = std::upper_bound(launch_rising.begin(), launch_rising.end(), start);
        auto last = std::lower_bound(launch_rising.begin(), launch_rising.end(), next);
        long edges = static_cast<long>(last - first);
        if (edges != 1)
            throw std::runtime_error("the input crossing at " + at_ns(start) + " gives " + std::to_string(edges) +
                                     " rising launch edges, expected 1");
        if (*first >= *fall)
            throw std::runtime_error("launch rises at " + at_ns(*first) + ", after the input fell at " + at_ns(*fall));

        LatencyPoint point;
        point.overdrive = median_between(time, vin, start, *fall);
        if (!(point.overdrive > 0))
            throw std::runtime_error("no positive overdrive after the crossing at " + at_ns(start));
        point.slope = crossing_slope(time, vin, start);
        if (!(point.slope > 0)) throw std::runtime_error("no rising slope at the crossing at " + at_ns(start));
        point.latency = *first - start;
        points.push_back(point);
    }
    return points;
}

std::vector<LatencyPoint> sorted_points(std::vector<LatencyPoint> points) {
    std::sort(points.begin(), points.end(),
              [](const LatencyPoint &a, const LatencyPoint &b) { return a.overdrive < b.overdrive; });

    // OVERDRIVE GROUPS
    // Kickback and settling leave the points of one grid row a little apart, so a row is every point within
    // 20 % of its first and takes its mean. The grid's overdrives are a factor of 2 apart.
    for (std::size_t begin = 0; begin < points.size();) {
        std::size_t end = begin;
        double sum = 0;
        while (end < points.size() && points[end].overdrive <= 1.2 * points[begin].overdrive) sum += points[end++].overdrive;
        double mean = sum / static_cast<double>(end - begin);
        for (std::size_t k = begin; k < end; ++k) points[k].overdrive = mean;
        std::sort(points.begin() + static_cast<long>(begin), points.begin() + static_cast<long>(end),
                  [](const LatencyPoint &a, const LatencyPoint &b) { return a.slope < b.slope; });
        begin = end;
    }
    return points;
}

double supply_sensitivity(const Wave &high, const Wave &low) {
    auto high_points = latency_points(high);
    auto low_points = latency_points(low);
    if (high_points.size() != low_points.size())
        throw std::runtime_error("the supply records hold " + std::to_string(high_points.size()) + " and " +
                                 std::to_string(low_points.size()) + " crossings");

    double high_vdd = mean_between(high.time(), high.column("v(vdd)"), high.time().front(), high.time().back());
    double low_vdd = mean_between(low.time(), low.column("v(vdd)"), low.time().front(), low.time().back());
    double step = high_vdd - low_vdd;
    if (!(std::fabs(step) >= 1e-3)) throw std::runtime_error("the supply records differ by less than 1 mV");

    double sum = 0;
    for (std::size_t k = 0; k < high_points.size(); ++k) {
        double a = high_points[k].overdrive;
        double b = low_points[k].overdrive;
        if (std::fabs(a - b) > 0.02 * std::max(a, b))
            throw std::runtime_error("crossing " + std::to_string(k) + " has different overdrives in the supply records");
        sum += (high_points[k].latency - low_points[k].latency) / step;
    }
    return sum / static_cast<double>(high_points.size());
}

LatencyPoint nearest_point(const std::vector<LatencyPoint> &points, double overdrive, double slope) {
    if (points.empty()) throw std::runtime_error("no latency points");
    double best_distance = INFINITY;
    for (const auto &point : points)
        best_distance = std::min(best_distance, std::fabs(std::log(point.overdrive / overdrive)));

    const LatencyPoint *best = nullptr;
    for (const auto &point : points) {
        if (std::fabs(std::log(point.overdrive / overdrive)) > best_distance + 0.01) continue;
        if (!best || std::fabs(point.slope - slope) < std::fabs(best->slope - slope)) best = &point;
    }
    return *best;
}

void write_comparator_params(const std::string &path, const std::vector<LatencyPoint> &points, double supply_s_per_v) {
    if (points.empty()) throw std::runtime_error("no latency points to write");
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path);
    char line[96];
    out << "table comparator overdrive slope latency\n";
    for (const auto &point : points) {
        std::snprintf(line, sizeof line, "%.6g %.6g %.6g\n", point.overdrive, point.slope, point.latency);
        out << line;
    }
    out << "end\n";
    std::snprintf(line, sizeof line, "comparator_supply_s_per_v %.6g\n", supply_s_per_v);
    out << line;
    if (!out) throw std::runtime_error("write failed on " + path);
}

}  // namespace lira
