#include <array>
#include <cmath>
#include <fstream>

#include "check.hpp"
#include "lira/delay.hpp"
#include "lira/prbs.hpp"
#include "lira/transmitter.hpp"
#include "lane_record.hpp"
#include "tool_run.hpp"

using namespace lira;

namespace {

constexpr double t0 = 10e-9;
constexpr double arrival = 0.3e-9;  // transmitter to the CTLE's zero crossing

// A run of alternating symbols, a line delay for each symbol and latch (lane_record).
struct Run {
    std::size_t symbols = 10;
    double comparator = 0.2e-9;
    std::vector<std::array<double, 3>> lines;
};

Run even_run(double after_symbol0, double after_symbol3) {
    Run run;
    for (std::size_t k = 0; k < run.symbols; ++k) {
        double line = k % 2 ? after_symbol0 : after_symbol3;
        run.lines.push_back({line, line, line});
    }
    return run;
}

Wave record(const Run &run) {
    return lane_record(alternating_symbols(run.symbols), run.lines, t0, arrival, run.comparator);
}

// The five columns of one latch, as alternating_delays takes them.
Wave latch(const Wave &whole, int number) {
    Wave one;
    one.names = {"time", "v(inp)", "v(inn)", "v(launch)", "v(dly)"};
    one.columns = {whole.columns[0], whole.columns[1], whole.columns[2], whole.columns[3],
                   whole.columns[3 + static_cast<std::size_t>(number)]};
    return one;
}

std::string tool_arguments(const std::string &wave_8mm, const std::string &wave_25mm, std::size_t symbols = 10) {
    return "--wave-8mm " + wave_8mm + " --wave-25mm " + wave_25mm + " --t0-ns 10 --symbols " +
           std::to_string(symbols) + " --settle 2";
}

}  // namespace

TEST_CASE(known_answer) {
    auto delays = alternating_delays(latch(record(even_run(0.35e-9, 0.37e-9)), 1), t0, 10, 2);
    CHECK_NEAR(delays.after_symbol0, 0.55e-9, 1e-13);
    CHECK_NEAR(delays.after_symbol3, 0.57e-9, 1e-13);
    CHECK_NEAR(delays.comparator, 0.2e-9, 1e-13);
    CHECK_NEAR(delays.line, 0.37e-9, 1e-13);
}

TEST_CASE(histories_in_both_orders) {
    auto delays = alternating_delays(latch(record(even_run(0.37e-9, 0.35e-9)), 1), t0, 10, 2);
    CHECK_NEAR(delays.after_symbol0, 0.57e-9, 1e-13);
    CHECK_NEAR(delays.after_symbol3, 0.55e-9, 1e-13);
}

TEST_CASE(worst_symbol_of_a_history_early_or_late) {
    for (std::size_t slow : {3u, 7u}) {
        auto run = even_run(0.35e-9, 0.35e-9);
        run.lines[slow] = {0.36e-9, 0.36e-9, 0.36e-9};
        auto delays = alternating_delays(latch(record(run), 1), t0, 10, 2);
        CHECK_NEAR(delays.after_symbol0, 0.56e-9, 1e-13);
        CHECK_NEAR(delays.after_symbol3, 0.55e-9, 1e-13);
    }
}

TEST_CASE(settling_symbols_are_dropped) {
    auto run = even_run(0.35e-9, 0.35e-9);
    run.lines[1] = {0.5e-9, 0.5e-9, 0.5e-9};
    auto delays = alternating_delays(latch(record(run), 1), t0, 10, 2);
    CHECK_NEAR(delays.after_symbol0, 0.55e-9, 1e-13);

    run.lines[2] = {0.5e-9, 0.5e-9, 0.5e-9};
    delays = alternating_delays(latch(record(run), 1), t0, 10, 2);
    CHECK_NEAR(delays.after_symbol3, 0.7e-9, 1e-13);
}

TEST_CASE(bad_runs_fail) {
    auto wave = latch(record(even_run(0.35e-9, 0.37e-9)), 1);
    CHECK_THROWS(alternating_delays(wave, t0, 11, 2));               // more symbols sent than launched
    CHECK_THROWS(alternating_delays(wave, t0 + symbol_period, 10, 2));  // launches a period early
    CHECK_THROWS(alternating_delays(wave, t0 - symbol_period, 10, 2));  // a period late
    CHECK_THROWS(alternating_delays(wave, t0, 10, 0));
    CHECK_THROWS(alternating_delays(wave, t0, 10, 8));

    auto run = even_run(0.35e-9, 0.37e-9);
    run.lines[5] = {NAN, NAN, NAN};
    CHECK_THROWS(alternating_delays(latch(record(run), 1), t0, 10, 2));  // a launch missing

    run = even_run(0.35e-9, 0.37e-9);
    run.lines[5][0] = NAN;
    CHECK_THROWS(alternating_delays(latch(record(run), 1), t0, 10, 2));  // a latch clock missing
}

TEST_CASE(tool_worst_of_latches_and_traces) {
    auto slow_latch = [](int number, double line) {
        auto run = even_run(0.35e-9, 0.36e-9);
        for (std::size_t k = 2; k < run.symbols; k += 2) run.lines[k][number - 1] = line;
        return run;
    };
    std::string latch2 = scratch("lane_delay_latch2.txt");
    std::string latch3 = scratch("lane_delay_latch3.txt");
    write_wave(latch2, record(slow_latch(2, 0.38e-9)));
    write_wave(latch3, record(slow_latch(3, 0.39e-9)));

    auto run = run_tool("lane_delay", tool_arguments(latch2, latch3));
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "code0_ns_8mm"), 0.58, 1e-4);
    CHECK_NEAR(figure(run, "code0_ns_25mm"), 0.59, 1e-4);
    CHECK_NEAR(figure(run, "code0_after_symbol0_ns_25mm"), 0.55, 1e-4);
    CHECK_NEAR(figure(run, "code0_after_symbol3_ns_25mm"), 0.59, 1e-4);
    CHECK_NEAR(figure(run, "comparator_ns_25mm"), 0.2, 1e-4);
    CHECK_NEAR(figure(run, "line_ns_25mm"), 0.39, 1e-4);
    CHECK_NEAR(figure(run, "code0_ns"), 0.59, 1e-4);

    run = run_tool("lane_delay", tool_arguments(latch3, latch2));
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "code0_ns_8mm"), 0.59, 1e-4);
    CHECK_NEAR(figure(run, "code0_ns"), 0.59, 1e-4);
}

TEST_CASE(tool_bad_inputs_fail) {
    std::string good = scratch("lane_delay_good.txt");
    write_wave(good, record(even_run(0.35e-9, 0.37e-9)));
    CHECK(run_tool("lane_delay", tool_arguments(good, good)).status == 0);

    CHECK(run_tool("lane_delay", tool_arguments(good, scratch("lane_delay_absent.txt"))).status != 0);
    CHECK(run_tool("lane_delay", tool_arguments(good, good, 12)).status != 0);
    CHECK(run_tool("lane_delay", "--wave-8mm " + good + " --t0-ns 10 --symbols 10 --settle 2").status != 0);

    std::string garbled = scratch("lane_delay_garbled.txt");
    std::ofstream(garbled) << " time v(outp) v(outn) v(launch) v(dly1) v(dly2) v(dly3)\n 0 1.1 1.3 0 0 0 zero\n";
    CHECK(run_tool("lane_delay", tool_arguments(good, garbled)).status != 0);

    auto wave = record(even_run(0.35e-9, 0.37e-9));
    wave.names.pop_back();
    wave.columns.pop_back();
    std::string no_latch3 = scratch("lane_delay_no_latch3.txt");
    write_wave(no_latch3, wave);
    CHECK(run_tool("lane_delay", tool_arguments(no_latch3, good)).status != 0);
}

TEST_MAIN("lane_delay")
