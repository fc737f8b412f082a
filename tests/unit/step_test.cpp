#include <cmath>
#include <sstream>

#include "check.hpp"
#include "lira/step.hpp"
#include "tool_run.hpp"

using namespace lira;

static const std::string cases = "tests/cases/step/";
static const std::string known = "--wave-8mm " + cases + "known_8mm.txt --wave-25mm " + cases + "known_25mm.txt";

struct Read {
    std::vector<double> time;
    std::vector<double> value;
};

// Rows of one "table NAME time v" block from the tool's output file.
static Read read_table(const std::string &text, const std::string &name) {
    std::istringstream in(text);
    Read table;
    bool inside = false;
    for (std::string line; std::getline(in, line);) {
        if (line == "table " + name + " time v") {
            inside = true;
            continue;
        }
        if (!inside) continue;
        if (line == "end") return table;
        std::istringstream row(line);
        double t, v;
        row >> t >> v;
        table.time.push_back(t);
        table.value.push_back(v);
    }
    throw std::runtime_error("no table " + name);
}

TEST_CASE(known_steps_on_both_traces) {
    std::string out = scratch("step_known.txt");
    auto run = run_tool("step_table", known + " --out " + out);
    CHECK(run.status == 0);

    // 8 mm: -0.1 V rising from 0.3 ns with 0.2 ns, 25 mm: -0.15 V from 0.5 ns with 0.5 ns
    CHECK_NEAR(figure(run, "step_8mm_low_mv"), -100, 1e-6);
    CHECK_NEAR(figure(run, "step_8mm_high_mv"), 100, 1e-3);
    CHECK_NEAR(figure(run, "step_25mm_low_mv"), -150, 1e-6);
    CHECK_NEAR(figure(run, "step_25mm_high_mv"), 150, 1e-3);
    CHECK_NEAR(figure(run, "step_8mm_delay_ps"), 300 + 200 * std::log(2.0), 2);
    CHECK_NEAR(figure(run, "step_25mm_delay_ps"), 500 + 500 * std::log(2.0), 2);

    std::string text = slurp(out);
    auto short_trace = read_table(text, "step_8mm");
    auto long_trace = read_table(text, "step_25mm");
    CHECK(short_trace.time.size() == 4101);
    CHECK(long_trace.time.size() == 4101);
    CHECK_NEAR(short_trace.time.front(), -0.2e-9, 1e-18);
    CHECK_NEAR(short_trace.time.back(), 8e-9, 1e-18);
    CHECK_NEAR(short_trace.time[1] - short_trace.time[0], 2e-12, 1e-18);
    CHECK_NEAR(short_trace.value.front(), -0.1, 1e-9);

    // rows on samples of the record
    CHECK_NEAR(short_trace.time[350], 0.5e-9, 1e-18);
    CHECK_NEAR(short_trace.value[350], -0.1 + 0.2 * (1 - std::exp(-1.0)), 1e-9);
    CHECK_NEAR(long_trace.time[600], 1.0e-9, 1e-18);
    CHECK_NEAR(long_trace.value[600], -0.15 + 0.3 * (1 - std::exp(-1.0)), 1e-9);
    CHECK_NEAR(long_trace.value[350], -0.15, 1e-9);
}

TEST_CASE(grid_and_length_options) {
    std::string out = scratch("step_grid.txt");
    auto run = run_tool("step_table", known + " --out " + out + " --grid-ps 1 --length-ns 6");
    CHECK(run.status == 0);
    auto table = read_table(slurp(out), "step_25mm");
    CHECK(table.time.size() == 6201);
    CHECK_NEAR(table.time.back(), 6e-9, 1e-18);

    run = run_tool("step_table", known + " --out " + out + " --length-ns 5");
    CHECK(run.status != 0);
    CHECK(run.figures.empty());
}

TEST_CASE(bad_records_fail) {
    for (const std::string name : {"swapped", "falling", "short", "drift", "no_outn", "garbled", "absent"}) {
        std::string out = scratch("step_" + name + ".txt");
        for (const std::string &arguments : {"--wave-8mm " + cases + "known_8mm.txt --wave-25mm " + cases + name,
                                            "--wave-8mm " + cases + name + " --wave-25mm " + cases + "known_25mm"}) {
            std::remove(out.c_str());
            auto run = run_tool("step_table", arguments + ".txt --out " + out);
            CHECK(run.status != 0);
            CHECK(run.figures.empty());
            CHECK(slurp(out).empty());
        }
    }
    auto run = run_tool("step_table", "--wave-8mm " + cases + "known_8mm.txt --out " + scratch("step_one.txt"));
    CHECK(run.status != 0);
}

TEST_CASE(library_rejects_a_second_edge) {
    std::vector<double> time{0, 1e-9, 1.1e-9, 2e-9, 2.1e-9, 3e-9, 3.1e-9, 10e-9};
    std::vector<double> source{0, 0, 1, 1, 0, 0, 1, 1};
    std::vector<double> flat(time.size(), 1.0);
    CHECK_THROWS(source_edge(time, source));
    CHECK_THROWS(step_table(time, source, flat, flat, StepSettings{}));

    std::vector<double> one{0, 0, 1, 1, 1, 1, 1, 1};
    CHECK_NEAR(source_edge(time, one), 1.05e-9, 1e-18);
}

TEST_MAIN("step")
