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

static std::vector<SymbolTiming> supply_run(std::vector<double> lines, double latency = 0.25e-9) {
    std::vector<SymbolTiming> symbols;
    for (std::size_t k = 0; k < lines.size(); ++k)
        symbols.push_back({2e-9 + 10e-9 * static_cast<double>(k), lines[k], lines[k] + latency, -1});
    return symbols;
}

TEST_CASE(supply_known_answer) {
    // +-20 mV moves the delay by -+4 ps: -0.2 ps/mV; ripple phases move it by 1, -6, 2 and 0 ps
    auto nominal = supply_run({1e-9, 1e-9, 1e-9, 1e-9, 1e-9});
    auto low = supply_run({0, 1.004e-9, 1.004e-9, 1.004e-9, 1.004e-9});
    auto high = supply_run({0, 0.996e-9, 0.996e-9, 0.996e-9, 0.996e-9});
    auto ripple = supply_run({0, 1.001e-9, 0.994e-9, 1.002e-9, 1e-9});
    auto result = supply_sensitivity(nominal, low, high, ripple, 0.02, 0.02, 1);
    CHECK_NEAR(result.static_ps_per_mv, -0.2, 1e-9);
    CHECK_NEAR(result.line_s_per_v, -0.2e-9, 1e-18);
    CHECK(result.ripple_ps_per_mv.size() == 4);
    CHECK_NEAR(result.ripple_ps_per_mv[1], -0.3, 1e-9);
    CHECK_NEAR(result.worst_ps_per_mv, 0.3, 1e-9);

    // the static term wins when it is the larger, in either sign
    result = supply_sensitivity(nominal, high, low, supply_run({0, 1e-9, 1e-9, 1e-9, 1e-9}), 0.02, 0.02, 1);
    CHECK_NEAR(result.static_ps_per_mv, 0.2, 1e-9);
    CHECK_NEAR(result.worst_ps_per_mv, 0.2, 1e-9);
    // half the step doubles the figure
    result = supply_sensitivity(nominal, high, low, nominal, 0.01, 0.02, 1);
    CHECK_NEAR(result.worst_ps_per_mv, 0.4, 1e-9);
}

TEST_CASE(supply_bad_runs_fail) {
    auto nominal = supply_run({1e-9, 1e-9, 1e-9});
    auto missed = supply_run({1e-9, NAN, 1e-9});
    CHECK_THROWS(supply_sensitivity(nominal, missed, nominal, nominal, 0.02, 0.02, 1));
    CHECK_THROWS(supply_sensitivity(nominal, nominal, nominal, supply_run({1e-9, 1e-9}), 0.02, 0.02, 1));
    CHECK_THROWS(supply_sensitivity(nominal, nominal, nominal, nominal, 0.02, 0.02, 3));
    CHECK_THROWS(supply_sensitivity(nominal, nominal, nominal, nominal, 0, 0.02, 1));

    auto run = run_tool("supply_post", "tests/cases/delay/period_short.txt tests/cases/delay/period_short.txt "
                                       "tests/cases/delay/period_short.txt tests/cases/delay/no_such_wave.txt");
    CHECK(run.status != 0);
    CHECK(run.figures.empty());
    run = run_tool("supply_post", "tests/cases/delay/period_short.txt");
    CHECK(run.status != 0);
}

TEST_CASE(supply_post_tool) {
    // the same record four times: no sensitivity at all
    std::string path = "tests/cases/delay/period_short.txt";
    auto run = run_tool("supply_post", path + " " + path + " " + path + " " + path);
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "sensitivity_ps_per_mv"), 0, 1e-9);
    CHECK_NEAR(figure(run, "line_supply_s_per_v"), 0, 1e-18);

    // a record 4 ps later as the low step gives -0.1 ps/mV
    std::string late = scratch("supply_late.txt");
    auto symbols = training_run({0, 8}, 0);
    auto later = symbols;
    for (auto &s : later) s.line += 4e-12;
    write_wave(late, period_wave(later));
    std::string base = scratch("supply_base.txt");
    write_wave(base, period_wave(symbols));
    run = run_tool("supply_post", base + " " + late + " " + base + " " + base);
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "static_ps_per_mv"), -0.1, 1e-6);
    CHECK_NEAR(figure(run, "sensitivity_ps_per_mv"), 0.1, 1e-6);
    CHECK_NEAR(figure(run, "line_supply_s_per_v"), -0.1e-9, 1e-15);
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

TEST_CASE(supply_post_ignores_overshoot) {
    // The low run carries a spike on dly that would put half its peak at 1.2 V and read every dly
    // edge 6.7 ps late. Crossed at vdd/2, the four runs are alike.
    auto symbols = training_run({0, 8}, 0);
    auto spiked = period_wave(symbols);
    add_spike(spiked, 4, 1.8, 30e-9, 2.4);
    std::string base = scratch("supply_base2.txt"), low = scratch("supply_spiked.txt");
    write_wave(base, period_wave(symbols));
    write_wave(low, spiked);
    auto run = run_tool("supply_post", base + " " + low + " " + base + " " + base);
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "static_ps_per_mv"), 0, 1e-9);
    CHECK_NEAR(figure(run, "line_supply_s_per_v"), 0, 1e-18);

    auto weak = period_wave(symbols);
    for (double &v : weak.columns[4]) v *= 0.8;
    write_wave(low, weak);
    run = run_tool("supply_post", base + " " + low + " " + base + " " + base);
    CHECK(run.status != 0);
    CHECK(run.figures.empty());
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
