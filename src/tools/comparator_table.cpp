#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <vector>

#include "lira/comparator.hpp"
#include "lira/options.hpp"

int main(int argc, char **argv) {
    try {
        lira::Options options(argc, argv, {"up", "down", "out"});
        if (options.positional().size() != 1 || !options.has("up") || !options.has("down") || !options.has("out"))
            throw std::runtime_error("usage: comparator_table WAVE --up WAVE --down WAVE --out FILE");

        auto points = lira::sorted_points(lira::latency_points(lira::read_wave(options.positional()[0])));
        double supply = lira::supply_sensitivity(lira::read_wave(options.text("up")),
                                                 lira::read_wave(options.text("down")));

        // OVERDRIVE GROUPS
        // The link model interpolates on a full grid, so every overdrive must carry the same slopes.
        std::vector<double> overdrives;
        std::vector<std::size_t> counts;
        for (const auto &point : points) {
            if (overdrives.empty() || point.overdrive != overdrives.back()) {
                overdrives.push_back(point.overdrive);
                counts.push_back(0);
            }
            ++counts.back();
        }
        if (overdrives.size() < 2 || counts.front() < 2)
            throw std::runtime_error("need at least two overdrives with two slopes each");
        for (std::size_t count : counts)
            if (count != counts.front()) throw std::runtime_error("the overdrives do not carry the same number of slopes");

        lira::write_comparator_params(options.text("out"), points, supply);

        // FIGURES
        // Each overdrive is reported at the slope nearest 1 mV/ps, a 100 ps ramp at +-50 mV.
        lira::print_figure("points", static_cast<long>(points.size()));
        for (double overdrive : overdrives) {
            auto point = lira::nearest_point(points, overdrive, 1e9);
            char name[48];
            std::snprintf(name, sizeof name, "latency_%ldmv_ps", std::lround(overdrive * 1e3));
            lira::print_figure(name, point.latency * 1e12);
        }
        auto by_latency = [](const lira::LatencyPoint &a, const lira::LatencyPoint &b) { return a.latency < b.latency; };
        lira::print_figure("latency_min_ps", std::min_element(points.begin(), points.end(), by_latency)->latency * 1e12);
        lira::print_figure("latency_max_ps", std::max_element(points.begin(), points.end(), by_latency)->latency * 1e12);
        lira::print_figure("supply_ps_per_mv", supply * 1e9);
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "comparator_table: %s\n", error.what());
        return 1;
    }
}
