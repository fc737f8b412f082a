#include <cmath>
#include <fstream>
#include <sstream>

#include "check.hpp"
#include "lira/comparator.hpp"
#include "tool_run.hpp"

using namespace lira;

struct Edge {
    double overdrive;
    double slope;
    double latency;
};

// Comparator record sampled every picosecond: each edge holds low, ramps through zero at its
// slope, holds high and falls back at 2 mV/ps; launch rises its latency after the crossing.
static Wave record(const std::vector<Edge> &edges, double vdd, bool inverted = false, long skip = -1,
                   long extra = -1) {
    std::vector<PwlPoint> vin{{0.0, -edges.front().overdrive}};
    std::vector<PwlPoint> launch{{0.0, 0.0}};
    double t = 0.5e-9;
    for (std::size_t k = 0; k < edges.size(); ++k) {
        const auto &edge = edges[k];
        t += 0.05e-9;
        vin.push_back({t, -edge.overdrive});
        t += 0.8e-9;
        vin.push_back({t, -edge.overdrive});
        double crossing = t + edge.overdrive / edge.slope;
        t += 2 * edge.overdrive / edge.slope;
        vin.push_back({t, edge.overdrive});
        t += 1.5e-9;
        vin.push_back({t, edge.overdrive});
        double fall = t + edge.overdrive / 2e9 + 0.3e-9;
        t += 2 * edge.overdrive / 2e9;
        vin.push_back({t, -edge.overdrive});

        if (static_cast<long>(k) == skip) continue;
        double rise = crossing + edge.latency;
        launch.push_back({rise - 10e-12, 0.0});
        launch.push_back({rise + 10e-12, vdd});
        if (static_cast<long>(k) == extra) {
            launch.push_back({rise + 100e-12, vdd});
            launch.push_back({rise + 120e-12, 0.0});
            launch.push_back({rise + 200e-12, 0.0});
            launch.push_back({rise + 220e-12, vdd});
        }
        launch.push_back({fall - 10e-12, vdd});
        launch.push_back({fall + 10e-12, 0.0});
    }
    t += 0.8e-9;

    std::vector<double> time;
    for (long i = 0; i * 1e-12 <= t; ++i) time.push_back(static_cast<double>(i) * 1e-12);
    auto difference_wave = sample_pwl(vin, time);
    auto out = sample_pwl(launch, time);
    Wave wave;
    wave.names = {"time", "v(inp)", "v(inn)", "v(launch)", "v(vdd)"};
    std::vector<double> inp(time.size()), inn(time.size());
    for (std::size_t i = 0; i < time.size(); ++i) {
        inp[i] = 1.3 + 0.5 * difference_wave[i];
        inn[i] = 1.3 - 0.5 * difference_wave[i];
        if (inverted) out[i] = vdd - out[i];
    }
    wave.columns = {time, inp, inn, out, std::vector<double>(time.size(), vdd)};
    return wave;
}

static const std::vector<Edge> grid{
    {0.4, 2e9, 180e-12}, {0.025, 0.5e9, 340e-12}, {0.1, 1e9, 230e-12}, {0.025, 2e9, 300e-12},
    {0.4, 0.5e9, 200e-12}, {0.1, 2e9, 215e-12}};

TEST_CASE(known_points_in_record_order) {
    auto points = latency_points(record(grid, 1.8));
    CHECK(points.size() == grid.size());
    for (std::size_t k = 0; k < grid.size(); ++k) {
        CHECK_NEAR(points[k].latency, grid[k].latency, 0.5e-12);
        CHECK_NEAR(points[k].overdrive, grid[k].overdrive, 0.1e-3);
        CHECK_NEAR(points[k].slope, grid[k].slope, 0.01 * grid[k].slope);
    }
}

TEST_CASE(sorted_by_overdrive_then_slope) {
    auto points = sorted_points(latency_points(record(grid, 1.8)));
    CHECK_NEAR(points[0].latency, 340e-12, 0.5e-12);
    CHECK_NEAR(points[1].latency, 300e-12, 0.5e-12);
    CHECK_NEAR(points[2].latency, 230e-12, 0.5e-12);
    CHECK_NEAR(points[5].latency, 180e-12, 0.5e-12);

    std::vector<Edge> reversed(grid.rbegin(), grid.rend());
    auto again = sorted_points(latency_points(record(reversed, 1.8)));
    for (std::size_t k = 0; k < points.size(); ++k) CHECK_NEAR(again[k].latency, points[k].latency, 0.5e-12);
}

TEST_CASE(rows_group_nearby_overdrives) {
    std::vector<LatencyPoint> points{{0.41, 5e9, 1e-10}, {0.051, 2e9, 2e-10}, {0.39, 1e9, 3e-10},
                                     {0.049, 1e9, 4e-10}, {0.4, 2e9, 5e-10}};
    auto sorted = sorted_points(points);
    CHECK(sorted[0].overdrive == sorted[1].overdrive);
    CHECK(sorted[2].overdrive == sorted[4].overdrive);
    CHECK_NEAR(sorted[4].overdrive, 0.4, 1e-9);
    CHECK_NEAR(sorted[0].latency, 4e-10, 1e-15);
    CHECK_NEAR(sorted[2].latency, 3e-10, 1e-15);
    CHECK_NEAR(sorted[3].latency, 5e-10, 1e-15);
    CHECK_NEAR(sorted[4].latency, 1e-10, 1e-15);

    std::vector<LatencyPoint> reversed(points.rbegin(), points.rend());
    auto again = sorted_points(reversed);
    for (std::size_t k = 0; k < sorted.size(); ++k) CHECK_NEAR(again[k].latency, sorted[k].latency, 1e-15);
}

TEST_CASE(latency_at_half_supply) {
    // A launch ramp of 20 ps puts half of vdd at its middle, whatever vdd is.
    auto low = latency_points(record({{0.1, 1e9, 250e-12}}, 1.6));
    auto high = latency_points(record({{0.1, 1e9, 250e-12}}, 2.0));
    CHECK_NEAR(low[0].latency, 250e-12, 0.5e-12);
    CHECK_NEAR(high[0].latency, 250e-12, 0.5e-12);
}

TEST_CASE(inverted_launch_fails) {
    CHECK_THROWS(latency_points(record(grid, 1.8, true)));
}

TEST_CASE(missing_or_extra_launch_edge_fails) {
    CHECK_THROWS(latency_points(record(grid, 1.8, false, 2)));
    CHECK_THROWS(latency_points(record(grid, 1.8, false, -1, 3)));
}

TEST_CASE(missing_column_fails) {
    auto wave = record(grid, 1.8);
    wave.names[3] = "v(dly)";
    CHECK_THROWS(latency_points(wave));
}

TEST_CASE(supply_sensitivity_sign_and_order) {
    std::vector<Edge> slower = grid;
    for (auto &edge : slower) edge.latency += 10e-12;
    auto high = record(slower, 1.82);
    auto low = record(grid, 1.78);
    CHECK_NEAR(supply_sensitivity(high, low), 10e-12 / 0.04, 1e-13);
    CHECK_NEAR(supply_sensitivity(low, high), 10e-12 / 0.04, 1e-13);

    auto faster_high = record(grid, 1.82);
    auto slower_low = record(slower, 1.78);
    CHECK_NEAR(supply_sensitivity(faster_high, slower_low), -10e-12 / 0.04, 1e-13);
}

TEST_CASE(supply_records_must_match) {
    std::vector<Edge> fewer(grid.begin(), grid.end() - 1);
    CHECK_THROWS(supply_sensitivity(record(grid, 1.82), record(fewer, 1.78)));
    CHECK_THROWS(supply_sensitivity(record(grid, 1.8), record(grid, 1.8)));
}

TEST_CASE(nearest_point_picks_overdrive_then_slope) {
    auto points = sorted_points(latency_points(record(grid, 1.8)));
    CHECK_NEAR(nearest_point(points, 0.025, 1e9).latency, 340e-12, 0.5e-12);
    CHECK_NEAR(nearest_point(points, 0.025, 1.6e9).latency, 300e-12, 0.5e-12);
    CHECK_NEAR(nearest_point(points, 0.35, 1e9).latency, 200e-12, 0.5e-12);
}

TEST_CASE(parameter_lines) {
    std::string path = scratch("comparator_params.txt");
    write_comparator_params(path, {{0.05, 1e9, 2.5e-10}, {0.2, 2e9, 2e-10}}, -1.5e-10);
    CHECK(slurp(path) ==
          "table comparator overdrive slope latency\n0.05 1e+09 2.5e-10\n0.2 2e+09 2e-10\nend\n"
          "comparator_supply_s_per_v -1.5e-10\n");
}

TEST_CASE(tool_on_cases) {
    std::string cases = "tests/cases/comparator/";
    std::string out = scratch("comparator_table.txt");
    auto run = run_tool("comparator_table", cases + "nominal.txt --up " + cases + "up.txt --down " + cases +
                                                "down.txt --out " + out);
    CHECK(run.status == 0);
    CHECK(figure(run, "points") == 4);
    CHECK_NEAR(figure(run, "latency_50mv_ps"), 250, 0.5);
    CHECK_NEAR(figure(run, "latency_200mv_ps"), 210, 0.5);
    CHECK_NEAR(figure(run, "supply_ps_per_mv"), 0.4, 0.01);
    CHECK_NEAR(figure(run, "latency_min_ps"), 200, 0.5);
    CHECK_NEAR(figure(run, "latency_max_ps"), 250, 0.5);
    CHECK(slurp(out).find("table comparator overdrive slope latency\n0.05 1e+09 2.5e-10\n") == 0);
}

TEST_CASE(tool_extremes_in_both_orders) {
    std::vector<Edge> forward{{0.05, 1e9, 260e-12}, {0.05, 2e9, 240e-12}, {0.2, 1e9, 190e-12}, {0.2, 2e9, 210e-12}};
    std::vector<Edge> backward(forward.rbegin(), forward.rend());
    for (const auto &edges : {forward, backward}) {
        std::string nominal = scratch("comparator_nominal.txt");
        std::string up = scratch("comparator_up.txt");
        std::string down = scratch("comparator_down.txt");
        write_wave(nominal, record(edges, 1.8));
        write_wave(up, record(edges, 1.82));
        write_wave(down, record(edges, 1.78));
        auto run = run_tool("comparator_table",
                            nominal + " --up " + up + " --down " + down + " --out " + scratch("comparator_order.txt"));
        CHECK(run.status == 0);
        CHECK_NEAR(figure(run, "latency_min_ps"), 190, 0.5);
        CHECK_NEAR(figure(run, "latency_max_ps"), 260, 0.5);
        CHECK_NEAR(figure(run, "latency_200mv_ps"), 190, 0.5);
        CHECK_NEAR(figure(run, "supply_ps_per_mv"), 0, 0.01);
    }
}

TEST_CASE(tool_rejects_bad_input) {
    std::string cases = "tests/cases/comparator/";
    std::string out = scratch("comparator_bad.txt");
    auto garbled = run_tool("comparator_table", cases + "garbled.txt --up " + cases + "up.txt --down " + cases +
                                                    "down.txt --out " + out);
    CHECK(garbled.status != 0);
    CHECK(garbled.figures.empty());

    auto missing = run_tool("comparator_table", cases + "absent.txt --up " + cases + "up.txt --down " + cases +
                                                    "down.txt --out " + out);
    CHECK(missing.status != 0);
    CHECK(missing.figures.empty());

    auto short_supply = run_tool("comparator_table", cases + "nominal.txt --up " + cases + "short.txt --down " +
                                                         cases + "down.txt --out " + out);
    CHECK(short_supply.status != 0);
    CHECK(short_supply.figures.empty());

    auto no_supply = run_tool("comparator_table", cases + "nominal.txt --out " + out);
    CHECK(no_supply.status != 0);
    CHECK(no_supply.figures.empty());
}

TEST_MAIN("comparator")
