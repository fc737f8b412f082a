#include <cmath>

#include "check.hpp"
#include "lira/delay.hpp"
#include "lira/prbs.hpp"
#include "lira/transmitter.hpp"
#include "tool_run.hpp"

using namespace lira;

// Delay bench record: one symbol a code from 2 ns, latch clock 40 ps ramps to 1.8 V.
static Wave delay_wave(const std::vector<double> &delays) {
    PwmSettings settings;
    settings.t0 = 2e-9;
    settings.amplitude = 0.2;
    auto inp = pwm_points(training_symbols(delays.size()), settings);
    for (auto &p : inp) p.value += 1.3;

    std::vector<PwlPoint> dly{{0.0, 0.0}};
    for (std::size_t k = 0; k < delays.size(); ++k) {
        double edge = settings.t0 + symbol_period * static_cast<double>(k) + delays[k];
        dly.push_back({edge - 20e-12, 0.0});
        dly.push_back({edge + 20e-12, 1.8});
        dly.push_back({edge + 200e-12, 1.8});
        dly.push_back({edge + 240e-12, 0.0});
    }

    Wave wave;
    wave.names = {"time", "v(inp)", "v(inn)", "v(dly)"};
    std::vector<double> time;
    double stop = settings.t0 + symbol_period * static_cast<double>(delays.size() + 1);
    for (long i = 0; i * 5e-12 <= stop; ++i) time.push_back(static_cast<double>(i) * 5e-12);
    wave.columns = {time, sample_pwl(inp, time), std::vector<double>(time.size(), 1.3), sample_pwl(dly, time)};
    return wave;
}

static std::vector<double> linear_delays(double first, double step, std::size_t codes = 128) {
    std::vector<double> delays;
    for (std::size_t k = 0; k < codes; ++k) delays.push_back(first + step * static_cast<double>(k));
    return delays;
}

TEST_CASE(linear_line) {
    auto delays = sampling_delays(delay_wave(linear_delays(0.45e-9, 10e-12)), 128);
    CHECK(delays.size() == 128);
    CHECK_NEAR(delays[37], 0.82e-9, 1e-15);

    auto figures = delay_figures(delays);
    CHECK_NEAR(figures.min_ns, 0.45, 1e-6);
    CHECK_NEAR(figures.max_ns, 1.72, 1e-6);
    CHECK_NEAR(figures.step_max_ps, 10.0, 1e-3);
    CHECK(figures.nonmonotonic_steps == 0);
}

TEST_CASE(step_half_or_twice_as_large) {
    auto figures = delay_figures(sampling_delays(delay_wave(linear_delays(0.45e-9, 5e-12)), 128));
    CHECK_NEAR(figures.step_max_ps, 5.0, 1e-3);
    CHECK_NEAR(figures.max_ns, 1.085, 1e-6);

    auto delays = linear_delays(0.45e-9, 10e-12);
    for (std::size_t k = 41; k < delays.size(); ++k) delays[k] += 10e-12;
    figures = delay_figures(sampling_delays(delay_wave(delays), 128));
    CHECK_NEAR(figures.step_max_ps, 20.0, 1e-3);
    CHECK(figures.step_max_code == 40);
    CHECK_NEAR(figures.max_ns, 1.73, 1e-6);
}

TEST_CASE(swapped_pair_is_one_decreasing_step) {
    auto ideal = linear_delays(0.45e-9, 10e-12);
    std::swap(ideal[63], ideal[64]);
    auto figures = delay_figures(sampling_delays(delay_wave(ideal), 128));
    CHECK(figures.nonmonotonic_steps == 1);
    CHECK_NEAR(figures.step_max_ps, 20.0, 1e-3);
    CHECK(figures.step_max_code == 62);
    CHECK_NEAR(figures.min_ns, 0.45, 1e-6);
}

TEST_CASE(flat_step_counts_as_nonmonotonic) {
    auto delays = linear_delays(0.5e-9, 10e-12, 8);
    delays[5] = delays[4];
    delays[2] = delays[3] + 1e-12;
    auto figures = delay_figures(delays);
    CHECK(figures.nonmonotonic_steps == 2);
    CHECK(figures.step_max_code == 1);
}

TEST_CASE(lowest_and_highest_code_not_extremes) {
    // the figures name codes 0 and 127 even when another code is lower or higher
    auto delays = linear_delays(0.45e-9, 10e-12);
    delays[10] = 0.30e-9;
    delays[100] = 1.90e-9;
    auto figures = delay_figures(delays);
    CHECK_NEAR(figures.min_ns, 0.45, 1e-9);
    CHECK_NEAR(figures.max_ns, 1.72, 1e-9);
}

TEST_CASE(too_few_symbols_fail) {
    CHECK_THROWS(sampling_delays(delay_wave(linear_delays(0.45e-9, 10e-12, 127)), 128));
}

TEST_CASE(missing_latch_edge_fails) {
    auto delays = linear_delays(0.45e-9, 10e-12, 16);
    delays[7] = 2.5e-9;  // lands after the next symbol's rising crossing
    CHECK_THROWS(sampling_delays(delay_wave(delays), 16));
}

TEST_CASE(missing_column_fails) {
    Wave wave = delay_wave(linear_delays(0.45e-9, 10e-12, 4));
    wave.names.pop_back();
    wave.columns.pop_back();
    CHECK_THROWS(sampling_delays(wave, 4));

    auto run = run_tool("delay_table", "tests/cases/delay/three_columns.txt");
    CHECK(run.status != 0);
    CHECK(run.figures.empty());
    CHECK(run.err.find("columns") != std::string::npos);
}

TEST_CASE(garbled_or_missing_wave_fails) {
    auto run = run_tool("delay_table", "tests/cases/wave/garbled.txt");
    CHECK(run.status != 0);
    CHECK(run.err.find("bad number") != std::string::npos);

    run = run_tool("delay_table", "tests/cases/delay/no_such_wave.txt");
    CHECK(run.status != 0);
    CHECK(run.err.find("cannot open") != std::string::npos);
}

TEST_CASE(tool_figures_and_table) {
    auto delays = linear_delays(0.45e-9, 10e-12);
    std::swap(delays[63], delays[64]);
    std::string wave = scratch("delay_wave.txt");
    std::string table = scratch("delay_table.txt");
    write_wave(wave, delay_wave(delays));

    auto run = run_tool("delay_table", wave + " --table-out " + table);
    CHECK(run.status == 0);
    CHECK(run.figures.size() == 5);
    CHECK_NEAR(figure(run, "min_ns"), 0.45, 1e-5);
    CHECK_NEAR(figure(run, "max_ns"), 1.72, 1e-5);
    CHECK_NEAR(figure(run, "step_max_ps"), 20.0, 1e-3);
    CHECK_NEAR(figure(run, "step_max_code"), 62, 0);
    CHECK_NEAR(figure(run, "nonmonotonic_steps"), 1, 0);

    auto back = read_delay_table(table);
    CHECK(back.size() == 128);
    CHECK_NEAR(back[63], 1.09e-9, 2e-15);
    CHECK_NEAR(back[64], 1.08e-9, 2e-15);

    run = run_tool("delay_table", wave + " --codes 129");
    CHECK(run.status != 0);
}

TEST_CASE(nearest_codes) {
    auto table = read_delay_table("tests/cases/delay/table.txt");
    CHECK(table.size() == 21);

    auto choice = nearest_code(table, 0.75e-9, 0);
    CHECK(choice.code == 6);
    CHECK_NEAR(choice.error, 10e-12, 1e-15);
    choice = nearest_code(table, 1.25e-9, 0);
    CHECK(choice.code == 14);
    CHECK_NEAR(choice.error, -10e-12, 1e-15);

    // 30 ps aperture moves every choice down; 1.0 ns then falls midway and goes to the lower code
    choice = nearest_code(table, 0.75e-9, 30e-12);
    CHECK(choice.code == 5);
    CHECK_NEAR(choice.error, -20e-12, 1e-15);
    choice = nearest_code(table, 1.0e-9, 30e-12);
    CHECK(choice.code == 9);
    CHECK_NEAR(choice.error, -30e-12, 1e-15);
}

TEST_CASE(choose_codes_tool) {
    auto run = run_tool("choose_codes", "--table tests/cases/delay/table.txt --targets-ns 0.75,1.0,1.25");
    CHECK(run.status == 0);
    CHECK(run.figures.size() == 6);
    CHECK_NEAR(figure(run, "code_1"), 6, 0);
    CHECK_NEAR(figure(run, "code_2"), 10, 0);
    CHECK_NEAR(figure(run, "code_3"), 14, 0);
    CHECK_NEAR(figure(run, "target_error_ps_1"), 10, 1e-3);
    CHECK_NEAR(figure(run, "target_error_ps_2"), 0, 1e-3);
    CHECK_NEAR(figure(run, "target_error_ps_3"), -10, 1e-3);

    run = run_tool("choose_codes", "--table tests/cases/delay/table.txt --targets-ns 0.75,1.0,1.25 --aperture-ps 30");
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "code_1"), 5, 0);
    CHECK_NEAR(figure(run, "code_2"), 9, 0);
    CHECK_NEAR(figure(run, "code_3"), 14, 0);
    CHECK_NEAR(figure(run, "target_error_ps_3"), 20, 1e-3);

    run = run_tool("choose_codes", "--table tests/cases/delay/table.txt --targets-ns 0.75,1.0,1.25 --aperture-ps 30,0,0");
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "code_1"), 5, 0);
    CHECK_NEAR(figure(run, "code_2"), 10, 0);
    CHECK_NEAR(figure(run, "code_3"), 14, 0);
}

TEST_CASE(bad_tables_fail) {
    CHECK_THROWS(read_delay_table("tests/cases/delay/table_gap.txt"));
    CHECK_THROWS(read_delay_table("tests/cases/delay/no_such_table.txt"));
    CHECK_THROWS(read_delay_table("tests/cases/wave/garbled.txt"));

    auto run = run_tool("choose_codes", "--table tests/cases/delay/table_gap.txt --targets-ns 0.75");
    CHECK(run.status != 0);
    CHECK(run.err.find("expected code 2") != std::string::npos);

    run = run_tool("choose_codes", "--table tests/cases/delay/table.txt --targets-ns 0.75,x");
    CHECK(run.status != 0);

    run = run_tool("choose_codes", "--table tests/cases/delay/table.txt --targets-ns 0.75,1.0,1.25 --aperture-ps 1,2");
    CHECK(run.status != 0);
}

TEST_MAIN("delay")
