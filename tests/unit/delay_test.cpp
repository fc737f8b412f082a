#include <fstream>
#include <algorithm>
#include <cmath>

#include "check.hpp"
#include "lira/delay.hpp"
#include "lira/prbs.hpp"
#include "lira/transmitter.hpp"
#include "tool_run.hpp"

using namespace lira;

// Delay bench record: one symbol a code from 2 ns; launch 0.2 ns after each crossing and the latch
// clock, both 40 ps ramps to 1.8 V. An overshoot peaks 40 ps after the top of each edge and is gone
// 40 ps later.
static Wave delay_wave(const std::vector<double> &delays, double overshoot = 0) {
    PwmSettings settings;
    settings.t0 = 2e-9;
    settings.amplitude = 0.2;
    auto inp = pwm_points(training_symbols(delays.size()), settings);
    for (auto &p : inp) p.value += 1.3;

    auto pulse = [&](std::vector<PwlPoint> &points, double edge, double width) {
        points.insert(points.end(), {{edge - 20e-12, 0.0}, {edge + 20e-12, 1.8}, {edge + 60e-12, 1.8 + overshoot},
                                     {edge + 100e-12, 1.8}, {edge + width - 20e-12, 1.8}, {edge + width + 20e-12, 0.0}});
    };
    std::vector<PwlPoint> launch{{0.0, 0.0}}, dly{{0.0, 0.0}};
    for (std::size_t k = 0; k < delays.size(); ++k) {
        double crossing = settings.t0 + symbol_period * static_cast<double>(k);
        pulse(launch, crossing + 0.2e-9, 0.22e-9);
        pulse(dly, crossing + delays[k], 0.22e-9);
    }

    Wave wave;
    wave.names = {"time", "v(inp)", "v(inn)", "v(launch)", "v(dly)"};
    std::vector<double> time;
    double stop = settings.t0 + symbol_period * static_cast<double>(delays.size() + 1);
    for (long i = 0; i * 5e-12 <= stop; ++i) time.push_back(static_cast<double>(i) * 5e-12);
    wave.columns = {time, sample_pwl(inp, time), std::vector<double>(time.size(), 1.3), sample_pwl(launch, time),
                    sample_pwl(dly, time)};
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

TEST_CASE(settled_high_ignores_overshoot_and_spikes) {
    // 1.8 V for 2.4 ns after a 0.15 V overshoot, with a one-sample spike to 2.6 V in it
    std::vector<double> time;
    for (long i = 0; i <= 1000; ++i) time.push_back(static_cast<double>(i) * 5e-12);
    auto signal = sample_pwl({{0, 0}, {1e-9, 0}, {1.04e-9, 1.8}, {1.08e-9, 1.95}, {1.12e-9, 1.8}, {2.5e-9, 1.8},
                              {2.505e-9, 2.6}, {2.51e-9, 1.8}, {3.5e-9, 1.8}, {3.54e-9, 0}},
                             time);
    CHECK_NEAR(settled_high(time, signal, "launch"), 1.8, 1e-12);
    for (double &v : signal) v *= 0.9;
    CHECK_NEAR(settled_high(time, signal, "launch"), 1.62, 1e-12);

    CHECK_THROWS(settled_high(time, std::vector<double>(time.size(), 0.0), "launch"));
    CHECK_THROWS(settled_high(time, std::vector<double>(3, 1.8), "launch"));
}

TEST_CASE(overshoot_does_not_move_the_crossings) {
    // Half the 1.95 V peaks, 0.975 V, would read every edge 1.7 ps late on these ramps.
    auto wave = delay_wave(linear_delays(0.45e-9, 10e-12, 8), 0.15);
    CHECK_NEAR(logic_threshold(wave.columns[0], wave.columns[3], "launch", wave.columns[4]), 0.9, 1e-12);
    CHECK_NEAR(sampling_delays(wave, 8)[3], 0.48e-9, 1e-15);
    auto line = line_delays(wave, 8);
    CHECK_NEAR(line[0], 0.25e-9, 1e-15);
    CHECK_NEAR(line[7], 0.32e-9, 1e-15);

    std::string path = scratch("ringing_delay_wave.txt");
    write_wave(path, delay_wave(linear_delays(0.45e-9, 10e-12), 0.15));
    auto run = run_tool("delay_table", path);
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "min_ns"), 0.45, 1e-6);
    CHECK_NEAR(figure(run, "max_ns"), 1.72, 1e-6);
}

TEST_CASE(dly_off_the_launch_level_fails) {
    // dly that stops below the level launch settles at, or launch at half the swing of dly
    auto low = delay_wave(linear_delays(0.45e-9, 10e-12, 8));
    for (double &v : low.columns[4]) v *= 0.8;
    CHECK_THROWS(sampling_delays(low, 8));
    auto weak = delay_wave(linear_delays(0.45e-9, 10e-12, 8));
    for (double &v : weak.columns[3]) v *= 0.5;
    CHECK_THROWS(sampling_delays(weak, 8));
    CHECK_THROWS(line_delays(weak, 8));
    auto flat = delay_wave(linear_delays(0.45e-9, 10e-12, 8));
    for (double &v : flat.columns[3]) v = 0;
    CHECK_THROWS(sampling_delays(flat, 8));

    std::string path = scratch("low_delay_wave.txt");
    write_wave(path, low);
    auto run = run_tool("delay_table", path + " --codes 8");
    CHECK(run.status != 0);
    CHECK(run.figures.empty());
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

// PERIOD RUNS

struct TestSymbol {
    long code;
    double width;    // high time of the input, seconds
    double latency;  // input crossing to launch
    double line;     // launch to dly; NaN for no dly edge
};

// A record at the 2 ns period sampled at its breakpoints only; the input crosses zero at
// 2 ns + k * 2 ns and every signal ramps in 40 ps.
static Wave period_wave(const std::vector<TestSymbol> &symbols, bool with_code = true) {
    const double period = 2e-9, ramp = 20e-12, start = 2e-9;
    std::vector<PwlPoint> inp{{0, 1.1}}, launch{{0, 0}}, dly{{0, 0}};
    std::vector<std::vector<PwlPoint>> bits(7);
    for (int bit = 0; bit < 7; ++bit) bits[bit].push_back({0, (symbols[0].code >> bit) & 1 ? 1.8 : 0.0});

    for (std::size_t k = 0; k < symbols.size(); ++k) {
        const auto &s = symbols[k];
        double rise = start + period * static_cast<double>(k);
        inp.insert(inp.end(), {{rise - ramp, 1.1}, {rise + ramp, 1.5}, {rise + s.width - ramp, 1.5},
                               {rise + s.width + ramp, 1.1}});
        double go = rise + s.latency;
        launch.insert(launch.end(), {{go - ramp, 0}, {go + ramp, 1.8}, {go + s.width - ramp, 1.8},
                                     {go + s.width + ramp, 0}});
        if (std::isfinite(s.line)) {
            double edge = go + s.line;
            dly.insert(dly.end(), {{edge - ramp, 0}, {edge + ramp, 1.8}, {edge + 200e-12, 1.8}, {edge + 240e-12, 0}});
        }
        if (k > 0)
            for (int bit = 0; bit < 7; ++bit) {
                double before = (symbols[k - 1].code >> bit) & 1 ? 1.8 : 0.0;
                double after = (s.code >> bit) & 1 ? 1.8 : 0.0;
                bits[bit].insert(bits[bit].end(), {{rise - 0.35e-9, before}, {rise - 0.3e-9, after}});
            }
    }
    // one more launch closes the window of the last symbol
    double last = start + period * static_cast<double>(symbols.size());
    inp.insert(inp.end(), {{last - ramp, 1.1}, {last + ramp, 1.5}});
    launch.insert(launch.end(), {{last + 0.2e-9 - ramp, 0}, {last + 0.2e-9 + ramp, 1.8}});

    std::vector<double> time{0};
    for (const auto *points : {&inp, &launch, &dly})
        for (const auto &p : *points) time.push_back(p.time);
    for (const auto &b : bits)
        for (const auto &p : b) time.push_back(p.time);
    time.push_back(last + 1e-9);
    std::sort(time.begin(), time.end());
    time.erase(std::unique(time.begin(), time.end()), time.end());

    Wave wave;
    wave.names = {"time", "v(inp)", "v(inn)", "v(launch)", "v(dly)"};
    wave.columns = {time, sample_pwl(inp, time), std::vector<double>(time.size(), 1.3), sample_pwl(launch, time),
                    sample_pwl(dly, time)};
    if (with_code)
        for (int bit = 0; bit < 7; ++bit) {
            wave.names.push_back("v(code" + std::to_string(bit) + ")");
            wave.columns.push_back(sample_pwl(bits[bit], time));
        }
    return wave;
}

// Ten symbols a code with widths 0.625 to 1.375 ns; the line delay of code c is base + c * 10 ps
// plus the history term, which depends on the symbol before.
static std::vector<TestSymbol> training_run(const std::vector<long> &codes, double history) {
    const double widths[5] = {0.625e-9, 0.875e-9, 1.125e-9, 1.375e-9, 1.375e-9};
    std::vector<TestSymbol> symbols;
    for (long code : codes)
        for (int k = 0; k < 10; ++k) {
            double before = widths[(k + 4) % 5];
            symbols.push_back({code, widths[k % 5], 0.2e-9,
                               0.3e-9 + 10e-12 * static_cast<double>(code) + history * (before - 1e-9) / 0.375e-9});
        }
    return symbols;
}

TEST_CASE(symbol_timings_known_answer) {
    auto symbols = symbol_timings(period_wave(training_run({0, 8}, 0)));
    CHECK(symbols.size() == 20);
    CHECK(symbols[0].code == 0);
    CHECK(symbols[12].code == 8);
    CHECK_NEAR(symbols[12].line, 0.38e-9, 1e-15);
    CHECK_NEAR(symbols[12].sampling, 0.58e-9, 1e-15);
    CHECK_NEAR(symbols[3].launch, 8.2e-9, 1e-15);

    auto plain = symbol_timings(period_wave(training_run({0, 8}, 0), false));
    CHECK(plain[12].code == -1);
    CHECK_NEAR(plain[12].line, 0.38e-9, 1e-15);
}

TEST_CASE(period_table_mean_and_spread) {
    // history of +-4 ps around the mean: symbol 1 follows 0 (-4 ps), symbols 3 and 0 follow 3 (+4 ps)
    auto rows = period_table(symbol_timings(period_wave(training_run({0, 8, 16}, 4e-12))), 5, 1.5e-9);
    CHECK(rows.size() == 3);
    CHECK(rows[1].code == 8);
    CHECK(rows[1].symbols == 5);
    CHECK_NEAR(rows[1].line_spread, 4e-12, 1e-16);
    CHECK_NEAR(rows[1].line_mean, 0.38e-9 + 4e-12 * (-1 - 1.0 / 3 + 1.0 / 3 + 1 + 1) / 5, 1e-16);
    CHECK_NEAR(rows[2].sampling_mean - rows[2].line_mean, 0.2e-9, 1e-15);
    CHECK_NEAR(period_spread(rows), 4e-12, 1e-16);

    // twice the history doubles the spread
    rows = period_table(symbol_timings(period_wave(training_run({0, 8}, 8e-12))), 5, 1.5e-9);
    CHECK_NEAR(period_spread(rows), 8e-12, 1e-16);
}

TEST_CASE(period_table_stops_after_last_code) {
    // code 100 has a 1.3 ns line, 1.5 ns sampling delay: the table ends there and drops code 120
    auto run = training_run({0, 8, 100, 120}, 0);
    for (auto &s : run)
        if (s.code == 120) s.line = NAN;
    auto rows = period_table(symbol_timings(period_wave(run)), 5, 1.5e-9);
    CHECK(rows.size() == 3);
    CHECK(rows.back().code == 100);

    // a missed launch ends the table before that code, below the last sampling delay too
    run = training_run({0, 8, 16}, 0);
    run[27].line = NAN;
    rows = period_table(symbol_timings(period_wave(run)), 5, 1.5e-9);
    CHECK(rows.size() == 2);
    CHECK(rows.back().code == 8);
    CHECK_NEAR(rows.back().sampling_mean, 0.58e-9, 1e-15);
    // and fails when it leaves fewer than two codes
    run = training_run({0, 8, 16}, 0);
    run[17].line = NAN;
    CHECK_THROWS(period_table(symbol_timings(period_wave(run)), 5, 1.5e-9));

    // settling drops every symbol of a code
    CHECK_THROWS(period_table(symbol_timings(period_wave(training_run({0, 8}, 0))), 10, 1.5e-9));
    // no code bits
    CHECK_THROWS(period_table(symbol_timings(period_wave(training_run({0, 8}, 0), false)), 5, 1.5e-9));
}

TEST_CASE(reset_rows_end_before_a_wide_spread) {
    auto rows = period_table(symbol_timings(period_wave(training_run({0, 8, 16, 24}, 1e-12))), 5, 1.5e-9);
    rows[2].line_spread = 36e-12;
    auto kept = reset_rows(rows, 5e-12);
    CHECK(kept.size() == 2);
    CHECK(kept.back().code == 8);
    CHECK(reset_rows(rows, 40e-12).size() == 4);

    // a wide row after the first two still ends the table there
    rows[2].line_spread = 1e-12;
    rows[3].line_spread = 6e-12;
    CHECK(reset_rows(rows, 5e-12).back().code == 16);
    rows[1].line_spread = 6e-12;
    CHECK_THROWS(reset_rows(rows, 5e-12));
}

TEST_CASE(period_offset_sign) {
    auto rows = period_table(symbol_timings(period_wave(training_run({0, 8}, 0))), 5, 1.5e-9);
    auto spaced = linear_delays(0.3e-9, 10e-12);
    CHECK_NEAR(period_offset(rows, spaced), 0, 1e-16);
    spaced = linear_delays(0.29e-9, 10e-12);
    CHECK_NEAR(period_offset(rows, spaced), 10e-12, 1e-16);
    spaced[8] += 20e-12;
    CHECK_NEAR(period_offset(rows, spaced), 0, 1e-16);
    CHECK_THROWS(period_offset(rows, linear_delays(0.3e-9, 10e-12, 8)));
}

TEST_CASE(line_table_reads_back) {
    std::vector<PeriodRow> rows = {{0, 0.30e-9, 0.2e-12, 0, 0}, {8, 0.38e-9, 0.4e-12, 0, 0}};
    std::string path = scratch("params_with_line.txt");
    write_line_table(path, rows);
    auto back = read_line_table(path);
    CHECK(back.size() == 2);
    CHECK(back[1].code == 8);
    CHECK_NEAR(back[1].line_mean, 0.38e-9, 1e-15);
    CHECK_NEAR(back[0].line_spread, 0.2e-12, 1e-17);

    std::string garbled = scratch("params_line_garbled.txt");
    std::ofstream(garbled) << "corner tt\ntable line code delay spread\n0 0.3e-9\nend\n";
    CHECK_THROWS(read_line_table(garbled));
    std::string unended = scratch("params_line_unended.txt");
    std::ofstream(unended) << "table line code delay spread\n0 0.3e-9 1e-13\n";
    CHECK_THROWS(read_line_table(unended));
    std::string other = scratch("params_no_line.txt");
    std::ofstream(other) << "table aperture trim aperture\n0 1e-12\nend\n";
    CHECK_THROWS(read_line_table(other));
    CHECK_THROWS(read_line_table("tests/cases/delay/absent.txt"));
}

TEST_CASE(tool_offset_against_a_parameter_file) {
    // spaced line delays 0.25 ns + 10 ps a code; the table's rows read 10 ps and 30 ps longer
    std::string wave = scratch("delay_wave_params.txt");
    write_wave(wave, delay_wave(linear_delays(0.45e-9, 10e-12)));
    std::string params = scratch("params_line_offset.txt");
    write_line_table(params, {{0, 0.26e-9, 0, 0, 0}, {8, 0.36e-9, 0, 0, 0}});
    auto run = run_tool("delay_table", wave + " --period-params " + params);
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "table_offset_ps"), 20.0, 1e-3);
    CHECK_NEAR(figure(run, "table_codes"), 2, 0);
    // shorter in the table than spaced: the sign turns
    write_line_table(params, {{0, 0.23e-9, 0, 0, 0}, {8, 0.31e-9, 0, 0, 0}});
    run = run_tool("delay_table", wave + " --period-params " + params);
    CHECK_NEAR(figure(run, "table_offset_ps"), -20.0, 1e-3);
    CHECK(run_tool("delay_table", wave + " --period-params tests/cases/delay/absent.txt").status != 0);
    CHECK(run_tool("delay_table", wave + " --period-params " + params + " --period-wave " + wave).status != 0);
}

TEST_CASE(line_delays_from_launch) {
    // launch 0.2 ns after each crossing: the line delay is the sampling delay less 0.2 ns
    auto wave = delay_wave(linear_delays(0.45e-9, 10e-12, 8));
    auto line = line_delays(wave, 8);
    CHECK_NEAR(line[0], 0.25e-9, 1e-15);
    CHECK_NEAR(line[7], 0.32e-9, 1e-15);
    CHECK_NEAR(sampling_delays(wave, 8)[7], 0.52e-9, 1e-15);

    wave.names.erase(wave.names.begin() + 3);
    wave.columns.erase(wave.columns.begin() + 3);
    CHECK_THROWS(line_delays(wave, 8));
    CHECK_THROWS(sampling_delays(wave, 8));
}

TEST_CASE(delay_spread_tool) {
    std::string wave = scratch("period_wave.txt");
    std::string table = scratch("line_table.txt");
    write_wave(wave, period_wave(training_run({0, 8, 16}, 3e-12)));
    auto run = run_tool("delay_spread", wave + " --table-out " + table);
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "period_spread_ps"), 3, 1e-3);
    CHECK_NEAR(figure(run, "period_codes"), 3, 0);
    CHECK_NEAR(figure(run, "period_last_code"), 16, 0);
    // latency 0.2 ns, line 0.46 ns, and the mean history term over the seven symbols kept, 1 ps
    CHECK_NEAR(figure(run, "period_last_sampling_ns"), 0.661, 1e-5);
    auto text = slurp(table);
    CHECK(text.rfind("table line code delay spread\n", 0) == 0);
    CHECK(text.find("\n8 3.8") != std::string::npos);
    CHECK(text.find("e-12\nend\n") != std::string::npos);

    run = run_tool("delay_spread", "tests/cases/delay/period_short.txt");
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "period_codes"), 2, 0);
    CHECK_NEAR(figure(run, "period_spread_ps"), 5, 1e-3);

    run = run_tool("delay_spread", "tests/cases/delay/three_columns.txt");
    CHECK(run.status != 0);
    CHECK(run.figures.empty());
    run = run_tool("delay_spread", "tests/cases/wave/garbled.txt");
    CHECK(run.status != 0);
    CHECK(run.figures.empty());
    run = run_tool("delay_spread", "tests/cases/delay/no_such_wave.txt");
    CHECK(run.status != 0);
}

// Puts a 2 ps wide spike to peak volts on a column, in the middle of its first flat stretch at
// level that lasts more than 100 ps after from.
static void add_spike(Wave &wave, std::size_t column, double level, double from, double peak) {
    const auto &time = wave.columns[0];
    const auto &v = wave.columns[column];
    double at = NAN;
    for (std::size_t i = 0; i + 1 < time.size() && std::isnan(at); ++i)
        if (time[i] > from && v[i] == level && v[i + 1] == level && time[i + 1] - time[i] > 100e-12)
            at = 0.5 * (time[i] + time[i + 1]);
    if (std::isnan(at)) throw std::runtime_error("no flat stretch for the spike");

    Wave spiked = wave;
    for (auto &c : spiked.columns) c.clear();
    bool done = false;
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (!done && time[i] > at) {
            for (double t : {at - 1e-12, at, at + 1e-12}) {
                spiked.columns[0].push_back(t);
                for (std::size_t c = 1; c < wave.columns.size(); ++c)
                    spiked.columns[c].push_back(c == column && t == at ? peak : value_at(time, wave.columns[c], t));
            }
            done = true;
        }
        for (std::size_t c = 0; c < wave.columns.size(); ++c) spiked.columns[c].push_back(wave.columns[c][i]);
    }
    wave = spiked;
}

TEST_CASE(delay_spread_crosses_at_half_vdd) {
    // Half-peak levels of 1.1 V (launch) and 1.2 V (dly) would lengthen every line by 2.2 ps on
    // these 40 ps ramps; at half the 1.8 V that launch settles at, both are crossed at 0.9 V.
    auto clean = period_wave(training_run({0, 8, 16}, 0));
    auto spiked = clean;
    add_spike(spiked, 3, 1.8, 20e-9, 2.2);
    add_spike(spiked, 4, 1.8, 30e-9, 2.4);
    std::string clean_table = scratch("clean_line_table.txt"), spiked_table = scratch("spiked_line_table.txt");
    write_wave(scratch("clean_wave.txt"), clean);
    write_wave(scratch("spiked_wave.txt"), spiked);

    auto run = run_tool("delay_spread", scratch("clean_wave.txt") + " --table-out " + clean_table);
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "period_level_v"), 0.9, 1e-9);
    CHECK_NEAR(figure(run, "period_last_ns"), 0.46, 1e-6);
    run = run_tool("delay_spread", scratch("spiked_wave.txt") + " --table-out " + spiked_table);
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "period_level_v"), 0.9, 1e-9);
    CHECK_NEAR(figure(run, "period_last_ns"), 0.46, 1e-6);
    CHECK(slurp(spiked_table) == slurp(clean_table));
    CHECK(slurp(clean_table).find("\n8 3.800000e-10 ") != std::string::npos);

    // a dly that never reaches the level launch settles at has no crossing at vdd/2
    auto low = clean;
    for (double &v : low.columns[4]) v *= 0.8;
    write_wave(scratch("low_dly_wave.txt"), low);
    run = run_tool("delay_spread", scratch("low_dly_wave.txt"));
    CHECK(run.status != 0);
    CHECK(run.figures.empty());
}

TEST_CASE(delay_table_with_period_run) {
    // spaced edges with launch 0.2 ns after each crossing, line delay 0.3 ns + 10 ps a code
    auto sweep = delay_wave(linear_delays(0.5e-9, 10e-12));
    std::string spaced = scratch("spaced_wave.txt");
    std::string period = scratch("period_wave2.txt");
    write_wave(spaced, sweep);
    auto run_symbols = training_run({0, 8, 16}, 2e-12);
    for (auto &s : run_symbols) s.line -= 6e-12;
    write_wave(period, period_wave(run_symbols));

    auto run = run_tool("delay_table", spaced + " --period-wave " + period + " --settle 5");
    CHECK(run.status == 0);
    CHECK(run.figures.size() == 9);
    CHECK_NEAR(figure(run, "period_last_sampling_ns"), 0.2 + 0.46 - 0.006 + 0.0004, 1e-5);
    CHECK_NEAR(figure(run, "step_max_ps"), 10, 1e-3);
    CHECK_NEAR(figure(run, "period_spread_ps"), 2, 1e-3);
    // -6 ps shift plus the mean of the history term, 2 ps * (2/3) / 5 * ... over the five phases
    CHECK_NEAR(figure(run, "period_offset_ps"), -6 + 2 * (-1 - 1.0 / 3 + 1.0 / 3 + 1 + 1) / 5, 1e-3);

    run = run_tool("delay_table", spaced + " --period-wave tests/cases/delay/no_such_wave.txt");
    CHECK(run.status != 0);
    CHECK(run.figures.empty());
}

// SUPPLY SENSITIVITY

// The bench's record: one symbol every 5 ns from 1 ns. Two wake the line at nominal, the first far
// off as after power-up, and the third is judged there. vdd steps to -20 mV at 13 ns and to +20 mV
// at 23 ns, and each level is judged on its second symbol. At 33 ns vdd returns and a 125 MHz
// ripple starts at its zero; after one more symbol, eight follow, and the one at t ns sits at
// 45 * ((t - 33) mod 8) degrees. Delays are sampling delays; launch is 0.25 ns after each crossing.
// Symbols that are not judged read slightly off, as the bench's do.
struct SupplyCase {
    std::vector<double> levels{1.25e-9, 1.25e-9, 1.25e-9};  // nominal, low, high
    std::vector<double> phases = std::vector<double>(8, 1.25e-9);  // at 0, 45, ... 315 degrees
    double wake = 1.2505e-9;  // the second wake symbol
    double step = 0.02, ripple = 0.02;
    std::size_t ripple_symbols = 8;
    double first_phase_ns = 41;
};

static double case_vdd(const SupplyCase &c, double t) {
    double ns = t * 1e9;
    double level = ns < 13 ? 0 : ns < 23 ? -c.step : ns < 33 ? c.step : 0;
    double ripple = ns < 33 ? 0 : c.ripple * std::sin(2 * 3.14159265358979323846 * 125e6 * (t - 33e-9));
    return 1.8 + level + ripple;
}

static std::vector<double> case_crossings(const SupplyCase &c) {
    std::vector<double> times;
    for (int j = 0; j < 8; ++j) times.push_back((1 + 5 * j) * 1e-9);
    for (std::size_t k = 0; k < c.ripple_symbols; ++k) times.push_back(c.first_phase_ns * 1e-9 + 5e-9 * k);
    return times;
}

static std::vector<SupplySymbol> case_symbols(const SupplyCase &c) {
    std::vector<SupplySymbol> symbols;
    auto times = case_crossings(c);
    const double before[8] = {1.04e-9,      c.wake,    c.levels[0], c.levels[1] + 1e-12, c.levels[1], c.levels[2] - 1e-12,
                              c.levels[2], 1.2505e-9};
    for (std::size_t j = 0; j < times.size(); ++j) {
        double sampling = j < 8 ? before[j] : c.phases[static_cast<long>(std::lround(times[j] * 1e9 - 33)) % 8];
        symbols.push_back({times[j], sampling - 0.25e-9, sampling, case_vdd(c, times[j])});
    }
    return symbols;
}

static const RippleFit case_fit{1.8, 0.02, -2 * 3.14159265358979323846 * 125e6 * 33e-9, 125e6};

static Wave case_wave(const SupplyCase &c) {
    auto times = case_crossings(c);
    auto symbols = case_symbols(c);
    std::vector<PwlPoint> input{{0, -0.2}}, launch{{0, 0}}, dly{{0, 0}};
    auto pulse = [](std::vector<PwlPoint> &points, double middle, double width, double low, double high) {
        points.insert(points.end(), {{middle - 20e-12, low}, {middle + 20e-12, high}, {middle + width - 20e-12, high},
                                     {middle + width + 20e-12, low}});
    };
    for (std::size_t j = 0; j < times.size(); ++j) {
        pulse(input, times[j], 0.95e-9, -0.2, 0.2);
        pulse(launch, times[j] + 0.25e-9, 0.9e-9, 0, 1);
        pulse(dly, times[j] + symbols[j].sampling, 0.3e-9, 0, 1);
    }

    Wave wave;
    wave.names = {"time", "v(inp)", "v(inn)", "v(launch)", "v(dly_under_test)", "v(vdd)"};
    std::vector<double> time;
    for (long i = 0; i * 5e-12 <= times.back() + 2e-9; ++i) time.push_back(static_cast<double>(i) * 5e-12);
    auto difference = sample_pwl(input, time);
    wave.columns.assign(6, std::vector<double>(time.size()));
    wave.columns[0] = time;
    auto launch_shape = sample_pwl(launch, time), dly_shape = sample_pwl(dly, time);
    for (std::size_t i = 0; i < time.size(); ++i) {
        double vdd = case_vdd(c, time[i]);
        wave.columns[1][i] = 1.3 + 0.5 * difference[i];
        wave.columns[2][i] = 1.3 - 0.5 * difference[i];
        wave.columns[3][i] = vdd * launch_shape[i];
        wave.columns[4][i] = vdd * dly_shape[i];
        wave.columns[5][i] = vdd;
    }
    return wave;
}

// +-20 mV moves the delay by -+4 ps: -0.2 ps/mV. The phases at 45 and 270 degrees move it by
// -6 and +2 ps: -0.3 and +0.1 ps/mV.
static SupplyCase known_case() {
    SupplyCase c;
    c.levels = {1.25e-9, 1.254e-9, 1.246e-9};
    c.phases = {1.251e-9, 1.244e-9, 1.25e-9, 1.25e-9, 1.25e-9, 1.25e-9, 1.252e-9, 1.25e-9};
    return c;
}

TEST_CASE(supply_known_answer) {
    auto result = supply_sensitivity(case_symbols(known_case()), case_fit, SupplySchedule{});
    CHECK_NEAR(result.static_ps_per_mv, -0.2, 1e-9);
    CHECK_NEAR(result.line_s_per_v, -0.2e-9, 1e-18);
    CHECK(result.ripple_ps_per_mv.size() == 8);
    CHECK_NEAR(result.ripple_ps_per_mv[0], 0.05, 1e-9);
    CHECK_NEAR(result.ripple_ps_per_mv[1], -0.3, 1e-9);
    CHECK_NEAR(result.ripple_ps_per_mv[6], 0.1, 1e-9);
    CHECK_NEAR(result.ripple_ps_per_mv[7], 0, 1e-9);
    CHECK_NEAR(result.worst_ps_per_mv, 0.3, 1e-9);
    CHECK_NEAR(result.nominal_sampling, 1.25e-9, 1e-18);

    // twice every change, twice every figure
    auto doubled = known_case();
    for (auto &d : doubled.levels) d = 1.25e-9 + 2 * (d - 1.25e-9);
    for (auto &d : doubled.phases) d = 1.25e-9 + 2 * (d - 1.25e-9);
    result = supply_sensitivity(case_symbols(doubled), case_fit, SupplySchedule{});
    CHECK_NEAR(result.static_ps_per_mv, -0.4, 1e-9);
    CHECK_NEAR(result.ripple_ps_per_mv[1], -0.6, 1e-9);
    CHECK_NEAR(result.worst_ps_per_mv, 0.6, 1e-9);
}

TEST_CASE(supply_sign_and_worst) {
    // low and high swapped: the static term changes sign
    auto c = known_case();
    std::swap(c.levels[1], c.levels[2]);
    auto result = supply_sensitivity(case_symbols(c), case_fit, SupplySchedule{});
    CHECK_NEAR(result.static_ps_per_mv, 0.2, 1e-9);
    CHECK_NEAR(result.line_s_per_v, 0.2e-9, 1e-18);

    // the static term wins when it is the larger, in either sign
    c.phases.assign(8, 1.25e-9);
    c.phases[3] = 1.253e-9;
    result = supply_sensitivity(case_symbols(c), case_fit, SupplySchedule{});
    CHECK_NEAR(result.worst_ps_per_mv, 0.2, 1e-9);
    CHECK_NEAR(result.ripple_ps_per_mv[3], 0.15, 1e-9);
    std::swap(c.levels[1], c.levels[2]);
    result = supply_sensitivity(case_symbols(c), case_fit, SupplySchedule{});
    CHECK_NEAR(result.worst_ps_per_mv, 0.2, 1e-9);

    // the worst phase wins wherever it sits, early or late in the record
    for (std::size_t phase : {std::size_t{0}, std::size_t{7}}) {
        c.phases.assign(8, 1.25e-9);
        c.phases[phase] = 1.242e-9;
        c.phases[(phase + 4) % 8] = 1.257e-9;
        result = supply_sensitivity(case_symbols(c), case_fit, SupplySchedule{});
        CHECK_NEAR(result.worst_ps_per_mv, 0.4, 1e-9);
        CHECK_NEAR(result.ripple_ps_per_mv[phase], -0.4, 1e-9);
        CHECK_NEAR(result.ripple_ps_per_mv[(phase + 4) % 8], 0.35, 1e-9);
    }
}

TEST_CASE(supply_bad_records_fail) {
    auto symbols = case_symbols(known_case());
    CHECK_THROWS(supply_sensitivity(std::vector<SupplySymbol>(symbols.begin(), symbols.end() - 1), case_fit,
                                    SupplySchedule{}));
    auto missed = symbols;
    missed[4].sampling = NAN;
    CHECK_THROWS(supply_sensitivity(missed, case_fit, SupplySchedule{}));

    // a step of the wrong size or sign, and a ripple of the wrong size
    SupplySchedule schedule;
    schedule.step = 0.01;
    CHECK_THROWS(supply_sensitivity(symbols, case_fit, schedule));
    auto swapped = symbols;
    std::swap(swapped[4].vdd, swapped[6].vdd);
    CHECK_THROWS(supply_sensitivity(swapped, case_fit, SupplySchedule{}));

    // a line not yet woken when the nominal symbol comes
    auto slow = known_case();
    slow.wake = 1.275e-9;
    CHECK_THROWS(supply_sensitivity(case_symbols(slow), case_fit, SupplySchedule{}));
    slow.wake = 1.235e-9;
    CHECK(supply_sensitivity(case_symbols(slow), case_fit, SupplySchedule{}).worst_ps_per_mv > 0);

    auto weak = case_fit;
    weak.amplitude = 0.01;
    CHECK_THROWS(supply_sensitivity(symbols, weak, SupplySchedule{}));
}

TEST_CASE(supply_needs_eight_phases) {
    // seven ripple symbols leave a phase unmeasured
    auto c = known_case();
    c.ripple_symbols = 7;
    CHECK(case_symbols(c).size() == 15);
    CHECK_THROWS(supply_sensitivity(case_symbols(c), case_fit, SupplySchedule{}));
    SupplySchedule seven;
    seven.phases = 7;
    CHECK_THROWS(supply_sensitivity(case_symbols(c), case_fit, seven));

    // eight symbols on seven phases, the last at the first one's phase a period later
    auto symbols = case_symbols(known_case());
    auto repeated = symbols;
    repeated.back().crossing = repeated[8].crossing + 40e-9;
    CHECK_THROWS(supply_sensitivity(repeated, case_fit, SupplySchedule{}));

    // symbols 4 ns apart see two phases only, and 22.5 degrees off lands between two phases
    auto twice = symbols;
    for (std::size_t k = 8; k < twice.size(); ++k) twice[k].crossing = 41e-9 + 4e-9 * static_cast<double>(k - 8);
    CHECK_THROWS(supply_sensitivity(twice, case_fit, SupplySchedule{}));
    auto between = symbols;
    for (std::size_t k = 8; k < between.size(); ++k) between[k].crossing += 0.5e-9;
    CHECK_THROWS(supply_sensitivity(between, case_fit, SupplySchedule{}));
}

TEST_CASE(ripple_fit_known_answer) {
    auto wave = case_wave(SupplyCase{});
    auto fit = fit_ripple(wave.columns[0], wave.columns[5], 41e-9, 76e-9, 125e6);
    CHECK_NEAR(fit.mean, 1.8, 1e-6);
    CHECK_NEAR(fit.amplitude, 0.02, 1e-6);
    CHECK_NEAR(ripple_phase_deg(fit, 42e-9), 45, 0.01);
    CHECK_NEAR(ripple_phase_deg(fit, 43e-9), 90, 0.01);
    CHECK_NEAR(ripple_phase_deg(fit, 46e-9), 225, 0.01);
    CHECK_THROWS(fit_ripple(wave.columns[0], wave.columns[5], 41e-9, 45e-9, 125e6));
    CHECK_THROWS(fit_ripple(wave.columns[0], wave.columns[5], 41e-9, 95e-9, 125e6));
}

TEST_CASE(supply_symbols_cross_at_half_vdd) {
    auto symbols = supply_symbols(case_wave(known_case()));
    CHECK(symbols.size() == 16);
    CHECK_NEAR(symbols[4].sampling, 1.254e-9, 1e-15);
    CHECK_NEAR(symbols[4].line, 1.004e-9, 1e-15);
    CHECK_NEAR(symbols[4].vdd, 1.78, 1e-9);
    CHECK_NEAR(symbols[8].crossing, 41e-9, 1e-15);

    // no dly edge for the low symbol
    auto wave = case_wave(known_case());
    for (std::size_t i = 0; i < wave.size(); ++i)
        if (wave.columns[0][i] > 22e-9 && wave.columns[0][i] < 23e-9) wave.columns[4][i] = 0;
    CHECK_THROWS(supply_symbols(wave));
    wave.names.pop_back();
    wave.columns.pop_back();
    CHECK_THROWS(supply_symbols(wave));
}

TEST_CASE(supply_post_tool) {
    std::string path = scratch("supply_wave.txt");
    write_wave(path, case_wave(known_case()));
    auto run = run_tool("supply_post", path);
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "sensitivity_ps_per_mv"), 0.3, 1e-5);
    CHECK_NEAR(figure(run, "static_ps_per_mv"), -0.2, 1e-5);
    CHECK_NEAR(figure(run, "ripple_phase2_ps_per_mv"), -0.3, 1e-5);
    CHECK_NEAR(figure(run, "ripple_phase7_ps_per_mv"), 0.1, 1e-5);
    CHECK_NEAR(figure(run, "line_supply_s_per_v"), -0.2e-9, 1e-14);
    CHECK_NEAR(figure(run, "nominal_sampling_ns"), 1.25, 1e-6);
    for (int k = 1; k <= 8; ++k) figure(run, "ripple_phase" + std::to_string(k) + "_ps_per_mv");
    CHECK(run.figures.count("ripple_phase9_ps_per_mv") == 0);

    // seven ripple symbols, a record without vdd, a garbled record and a missing one all fail
    auto seven = known_case();
    seven.ripple_symbols = 7;
    write_wave(path, case_wave(seven));
    run = run_tool("supply_post", path);
    CHECK(run.status != 0);
    CHECK(run.figures.empty());
    run = run_tool("supply_post", "tests/cases/delay/period_short.txt");
    CHECK(run.status != 0);
    CHECK(run.figures.empty());
    run = run_tool("supply_post", "tests/cases/wave/garbled.txt");
    CHECK(run.status != 0);
    CHECK(run.figures.empty());
    run = run_tool("supply_post", "tests/cases/delay/no_such_wave.txt");
    CHECK(run.status != 0);
    CHECK(run.figures.empty());
}

// A static supply run: one symbol every 10 ns with the given line delays.
static std::vector<SymbolTiming> supply_run(std::vector<double> lines, double latency = 0.25e-9) {
    std::vector<SymbolTiming> symbols;
    for (std::size_t k = 0; k < lines.size(); ++k)
        symbols.push_back({2e-9 + 10e-9 * static_cast<double>(k), lines[k], lines[k] + latency, -1});
    return symbols;
}

TEST_CASE(line_supply_term_known_answer) {
    // the line is 3 ps shorter 20 mV up and 3 ps longer 20 mV down: -0.15 ns/V
    auto low = supply_run({0, 1.003e-9, 1.003e-9});
    auto high = supply_run({0, 0.997e-9, 0.997e-9});
    CHECK_NEAR(line_supply_term(low, high, 0.02, 1), -0.15e-9, 1e-18);
    CHECK_NEAR(line_supply_term(high, low, 0.02, 1), 0.15e-9, 1e-18);
    CHECK_NEAR(line_supply_term(low, high, 0.01, 1), -0.3e-9, 1e-18);
    // the first symbol follows the operating point and is dropped
    CHECK_NEAR(line_supply_term(supply_run({2e-9, 1.003e-9, 1.003e-9}), high, 0.02, 1), -0.15e-9, 1e-18);

    CHECK_THROWS(line_supply_term(supply_run({0, NAN, 1.003e-9}), high, 0.02, 1));
    CHECK_THROWS(line_supply_term(low, supply_run({0, 0.997e-9}), 0.02, 1));
    CHECK_THROWS(line_supply_term(low, high, 0.02, 3));
    CHECK_THROWS(line_supply_term(low, high, 0, 1));
}

TEST_CASE(delay_spread_supply_pair) {
    // a low run 4 ps later than the high run gives -0.1 ns/V
    auto symbols = training_run({0, 8}, 0);
    auto later = symbols;
    for (auto &s : later) s.line += 4e-12;
    std::string period = scratch("pair_period.txt"), high = scratch("pair_high.txt"), low = scratch("pair_low.txt");
    write_wave(period, period_wave(training_run({0, 8, 16}, 0)));
    write_wave(high, period_wave(symbols));
    write_wave(low, period_wave(later));
    auto run = run_tool("delay_spread", period + " --supply-low " + low + " --supply-high " + high);
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "line_supply_s_per_v"), -0.1e-9, 1e-15);
    CHECK_NEAR(figure(run, "period_codes"), 3, 0);
    run = run_tool("delay_spread", period + " --supply-low " + high + " --supply-high " + low + " --supply-step-mv 10");
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "line_supply_s_per_v"), 0.2e-9, 1e-15);

    // no pair, no figure; half a pair, a missing or a garbled record fails
    run = run_tool("delay_spread", period);
    CHECK(run.status == 0);
    CHECK(run.figures.count("line_supply_s_per_v") == 0);
    run = run_tool("delay_spread", period + " --supply-low " + low);
    CHECK(run.status != 0);
    CHECK(run.figures.empty());
    run = run_tool("delay_spread", period + " --supply-low " + low + " --supply-high tests/cases/delay/no_such_wave.txt");
    CHECK(run.status != 0);
    CHECK(run.figures.empty());
    run = run_tool("delay_spread", period + " --supply-low tests/cases/wave/garbled.txt --supply-high " + high);
    CHECK(run.status != 0);
    CHECK(run.figures.empty());
}

TEST_CASE(symbol_timings_ignore_spikes) {
    // spikes to 2.2 V on launch and 2.4 V on dly move neither crossing
    auto wave = period_wave(training_run({0, 8}, 0));
    add_spike(wave, 3, 1.8, 20e-9, 2.2);
    add_spike(wave, 4, 1.8, 30e-9, 2.4);
    auto symbols = symbol_timings(wave);
    CHECK(symbols.size() == 20);
    CHECK(symbols[12].code == 8);
    CHECK_NEAR(symbols[12].line, 0.38e-9, 1e-15);
    CHECK_NEAR(symbols[12].sampling, 0.58e-9, 1e-15);

    auto low = period_wave(training_run({0, 8}, 0));
    for (double &v : low.columns[4]) v *= 0.8;
    CHECK_THROWS(symbol_timings(low));
}

// SWEEP SPLIT OVER DECKS

static std::vector<double> codes_from(std::size_t first, std::size_t count) {
    std::vector<double> delays;
    for (std::size_t k = first; k < first + count; ++k) delays.push_back(0.45e-9 + 10e-12 * static_cast<double>(k));
    return delays;
}

// Codes 64 to 127 after one lead symbol at 0.3 ns, which must never reach the figures.
static std::vector<double> upper_half() {
    auto delays = codes_from(64, 64);
    delays.insert(delays.begin(), 0.3e-9);
    return delays;
}

TEST_CASE(split_sweep_joins_in_code_order) {
    std::string low = scratch("split_low_wave.txt"), high = scratch("split_high_wave.txt");
    write_wave(low, delay_wave(codes_from(0, 64)));
    auto upper = upper_half();
    upper[1] += 15e-12;  // code 64 alone is 15 ps late, so the steps into and out of it are 25 and -5 ps
    write_wave(high, delay_wave(upper));

    auto run = run_tool("delay_table", low + " " + high + " --lead 1");
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "min_ns"), 0.45, 1e-6);
    CHECK_NEAR(figure(run, "max_ns"), 1.72, 1e-6);
    CHECK_NEAR(figure(run, "step_max_ps"), 25.0, 1e-3);
    CHECK_NEAR(figure(run, "step_max_code"), 63, 0);
    CHECK_NEAR(figure(run, "nonmonotonic_steps"), 1, 0);

    // without --lead the lead symbol reads as code 64
    run = run_tool("delay_table", low + " " + high);
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "max_ns"), 1.71, 1e-6);
    CHECK_NEAR(figure(run, "nonmonotonic_steps"), 2, 0);

    // waves given out of order read as a fall at the join
    write_wave(low, delay_wave(codes_from(0, 65)));
    run = run_tool("delay_table", high + " " + low + " --lead 1");
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "min_ns"), 0.3, 1e-6);
    CHECK_NEAR(figure(run, "max_ns"), 1.09, 1e-6);
    CHECK_NEAR(figure(run, "nonmonotonic_steps"), 2, 0);
}

TEST_CASE(split_sweep_with_period_run) {
    std::string low = scratch("split_low_wave2.txt"), high = scratch("split_high_wave2.txt");
    std::string period = scratch("split_period_wave.txt");
    write_wave(low, delay_wave(codes_from(0, 64)));
    write_wave(high, delay_wave(upper_half()));
    auto symbols = training_run({0, 8, 16, 80}, 0);
    for (auto &s : symbols) s.line -= 6e-12;
    write_wave(period, period_wave(symbols));

    // spaced line delay 0.25 ns + 10 ps a code; code 80 is in the second wave, so an offset taken
    // one code off would read 10 ps wrong
    auto run = run_tool("delay_table", low + " " + high + " --lead 1 --period-wave " + period + " --settle 5");
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "period_codes"), 4, 0);
    CHECK_NEAR(figure(run, "period_offset_ps"), 50 - 6, 1e-3);
    CHECK_NEAR(figure(run, "max_ns"), 1.72, 1e-6);
}

TEST_CASE(split_sweep_bad_inputs_fail) {
    std::string low = scratch("split_low_wave3.txt"), high = scratch("split_high_wave3.txt");
    write_wave(low, delay_wave(codes_from(0, 64)));
    write_wave(high, delay_wave(codes_from(63, 64)));

    // one symbol short once the lead is dropped
    auto run = run_tool("delay_table", low + " " + high + " --lead 1");
    CHECK(run.status != 0);
    CHECK(run.figures.empty());
    CHECK(run.err.find("rising crossings") != std::string::npos);

    run = run_tool("delay_table", low + " " + low + " " + low);
    CHECK(run.status != 0);
    CHECK(run.err.find("split evenly") != std::string::npos);

    run = run_tool("delay_table", low + " " + low + " --lead -1");
    CHECK(run.status != 0);

    run = run_tool("delay_table", low + " tests/cases/delay/no_such_wave.txt");
    CHECK(run.status != 0);
    CHECK(run.figures.empty());

    run = run_tool("delay_table", low + " tests/cases/wave/garbled.txt");
    CHECK(run.status != 0);
    CHECK(run.figures.empty());
}

// CARRIES

TEST_CASE(carry_run_order) {
    std::vector<long> expected{0, 1, 1, 2, 3, 3, 4, 7, 7, 8, 15, 15, 16, 31, 31, 32, 63, 63, 64, 0, 127};
    CHECK(carry_run() == expected);
}

// 0.5 ns + 10 ps a code; the untimed first symbol of each carry reads 40 ps late
static std::vector<double> carry_delays(double step = 10e-12) {
    std::vector<double> delays;
    for (long code : carry_run()) delays.push_back(0.5e-9 + step * static_cast<double>(code));
    for (std::size_t k = 1; k <= 6; ++k) delays[3 * k - 2] += 40e-12;
    return delays;
}

TEST_CASE(carries_known_answer) {
    auto figures = carry_figures(carry_delays());
    CHECK_NEAR(figures.min_ns, 0.5, 1e-9);
    CHECK_NEAR(figures.max_ns, 1.77, 1e-9);
    CHECK_NEAR(figures.smallest_step_ps, 10.0, 1e-6);
    CHECK(figures.nonmonotonic_carries == 0);

    figures = carry_figures(carry_delays(20e-12));
    CHECK_NEAR(figures.max_ns, 3.04, 1e-9);
    CHECK_NEAR(figures.smallest_step_ps, 20.0, 1e-6);
}

TEST_CASE(falling_or_flat_carry_counts) {
    // code 64 below the timed code 63 by 30 ps, code 8 equal to the timed code 7, code 16 lifted
    auto delays = carry_delays();
    delays[18] = delays[17] - 30e-12;
    delays[9] = delays[8];
    delays[12] += 100e-12;
    auto figures = carry_figures(delays);
    CHECK(figures.nonmonotonic_carries == 2);
    CHECK_NEAR(figures.smallest_step_ps, -30.0, 1e-6);
    CHECK_NEAR(figures.max_ns, 1.77, 1e-9);

    // only the second 2^k - 1 is timed: a fall from the untimed one, or from 2^k to the next code,
    // is no carry
    delays = carry_delays();
    delays[16] = delays[18] + 50e-12;
    delays[13] = delays[12] - 5e-12;
    CHECK(carry_figures(delays).nonmonotonic_carries == 0);
    delays[17] = delays[18] + 1e-12;
    CHECK(carry_figures(delays).nonmonotonic_carries == 1);
}

TEST_CASE(carries_highest_code_is_the_last) {
    // max_ns is code 127 even when another code is later
    auto delays = carry_delays();
    delays[18] = 2.0e-9;
    auto figures = carry_figures(delays);
    CHECK_NEAR(figures.max_ns, 1.77, 1e-9);
    delays.back() = 1.2e-9;
    CHECK_NEAR(carry_figures(delays).max_ns, 1.2, 1e-9);
    CHECK_NEAR(carry_figures(delays).min_ns, 0.5, 1e-9);
}

TEST_CASE(carries_bad_delays_fail) {
    auto delays = carry_delays();
    delays.pop_back();
    CHECK_THROWS(carry_figures(delays));
    delays = carry_delays();
    delays.push_back(1.8e-9);
    CHECK_THROWS(carry_figures(delays));
    delays = carry_delays();
    delays[7] = NAN;
    CHECK_THROWS(carry_figures(delays));
}

TEST_CASE(carries_tool) {
    auto delays = carry_delays();
    std::swap(delays[17], delays[18]);
    std::string path = scratch("carries_wave.txt");
    write_wave(path, delay_wave(delays));

    auto run = run_tool("delay_table", "--carries " + path);
    CHECK(run.status == 0);
    CHECK(run.figures.size() == 4);
    CHECK_NEAR(figure(run, "min_ns"), 0.5, 1e-5);
    CHECK_NEAR(figure(run, "max_ns"), 1.77, 1e-5);
    CHECK_NEAR(figure(run, "smallest_carry_step_ps"), -10.0, 1e-3);
    CHECK_NEAR(figure(run, "nonmonotonic_carries"), 1, 0);

    run = run_tool("delay_table", "--carries " + path + " " + path);
    CHECK(run.status != 0);
    CHECK(run.figures.empty());

    std::string short_path = scratch("carries_short_wave.txt");
    write_wave(short_path, delay_wave(std::vector<double>(delays.begin(), delays.end() - 1)));
    run = run_tool("delay_table", "--carries " + short_path);
    CHECK(run.status != 0);
    CHECK(run.figures.empty());

    run = run_tool("delay_table", "--carries tests/cases/delay/no_such_wave.txt");
    CHECK(run.status != 0);
    run = run_tool("delay_table", "--carries tests/cases/wave/garbled.txt");
    CHECK(run.status != 0);
    CHECK(run.figures.empty());
}
