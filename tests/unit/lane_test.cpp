#include <fstream>
#include <map>

#include "check.hpp"
#include "lira/lane.hpp"
#include "lira/prbs.hpp"
#include "lira/transmitter.hpp"
#include "tool_run.hpp"

using namespace lira;

// A lane record built from its ideal edges, sampled every 5 ps.
struct Scenario {
    std::vector<int> bits = prbs7(144);
    double t0 = 4e-9;
    double channel = 0.3e-9;     // transmitter to latch input
    double comparator = 0.1e-9;  // input crossing to launch
    std::array<double, 3> delay{0.75e-9, 1.0e-9, 1.25e-9};
    std::map<std::pair<long, int>, double> planted;  // (symbol, latch 0..2) to delay
    double decode = 1.35e-9;                         // input crossing to sym1/sym0
    std::map<long, double> planted_decode;
    long latency = 2;
    bool inverted_words = false;
    long flipped_word = -1;
    int flipped_bit = 0;
    double vdd = 1.8;
    double current = -5e-3;
    // bias, ctle, comparator, tap1 to tap3, decoder, deserialiser, divider
    std::array<double, 9> block_current{0.2e-3, 1.0e-3, 0.6e-3, 0.5e-3, 0.55e-3, 0.6e-3, 0.3e-3, 0.7e-3, 0.4e-3};
    double vtt = 0.9;
    double vtt_current = 2e-4;  // into the vtt source, so vtt sinks it
    double tail = 4e-9;  // record beyond the last symbol
};

static std::vector<PwlPoint> steps(const std::vector<std::pair<double, double>> &changes, double initial,
                                   double edge = 20e-12) {
    std::vector<PwlPoint> points{{0.0, initial}};
    double level = initial;
    for (const auto &[at, value] : changes) {
        points.push_back({at - edge / 2, level});
        points.push_back({at + edge / 2, value});
        level = value;
    }
    return points;
}

static Wave lane_wave(const Scenario &s) {
    const auto symbols = symbols_from_bits(s.bits);
    const long count = static_cast<long>(symbols.size());
    const double end = s.t0 + symbol_period * static_cast<double>(count) + s.tail;
    auto input_crossing = [&](long k) { return s.t0 + symbol_period * static_cast<double>(k) + s.channel; };

    std::vector<double> time;
    for (long i = 0; i * 5e-12 <= end + 1e-15; ++i) time.push_back(static_cast<double>(i) * 5e-12);

    // INPUT AND LAUNCH
    PwmSettings pwm;
    pwm.t0 = s.t0 + s.channel;
    pwm.amplitude = 0.1;
    pwm.edge = 40e-12;
    auto half_swing = sample_pwl(pwm_points(symbols, pwm), time);
    std::vector<double> outp(time.size()), outn(time.size());
    for (std::size_t i = 0; i < time.size(); ++i) {
        outp[i] = 1.3 + half_swing[i];
        outn[i] = 1.3 - half_swing[i];
    }
    pwm.t0 += s.comparator;
    pwm.amplitude = s.vdd / 2;
    auto launch = sample_pwl(pwm_points(symbols, pwm), time);
    for (auto &v : launch) v += s.vdd / 2;

    // LATCH CLOCKS
    std::array<std::vector<double>, 3> dly;
    for (int i = 0; i < 3; ++i) {
        std::vector<std::pair<double, double>> changes;
        for (long k = 0; k < count; ++k) {
            auto found = s.planted.find({k, i});
            double rise = input_crossing(k) + (found != s.planted.end() ? found->second : s.delay[i]);
            changes.push_back({rise, s.vdd});
            changes.push_back({rise + 0.3e-9, 0.0});
        }
        dly[i] = sample_pwl(steps(changes, 0.0), time);
    }

    // DECODED SYMBOL
    std::vector<std::pair<double, double>> sym1_changes, sym0_changes;
    for (long k = 0; k < count; ++k) {
        auto found = s.planted_decode.find(k);
        double at = input_crossing(k) + (found != s.planted_decode.end() ? found->second : s.decode);
        sym1_changes.push_back({at, (symbols[k] >> 1) * s.vdd});
        sym0_changes.push_back({at, (symbols[k] & 1) * s.vdd});
    }

    // WORDS, CLOCKED AT T0 + 8n + 5.5 ns
    std::vector<std::pair<double, double>> clock_changes;
    std::array<std::vector<std::pair<double, double>>, 8> word_changes;
    for (long n = 0; s.t0 + 8e-9 * static_cast<double>(n) + 5.5e-9 < end; ++n) {
        double at = s.t0 + 8e-9 * static_cast<double>(n) + 5.5e-9;
        clock_changes.push_back({at, s.vdd});
        clock_changes.push_back({at + 4e-9, 0.0});
        long last = 4 * n + 2 - s.latency;
        for (long m = 0; m < 4; ++m) {
            long k = last - 3 + m;
            int value = k >= 0 && k < count ? symbols[k] : 0;
            if (s.inverted_words) value = 3 - value;
            int msb = value >> 1, lsb = value & 1;
            if (n == s.flipped_word && s.flipped_bit == 7 - 2 * m) msb ^= 1;
            if (n == s.flipped_word && s.flipped_bit == 6 - 2 * m) lsb ^= 1;
            word_changes[2 * m].push_back({at - 4e-9, msb * s.vdd});
            word_changes[2 * m + 1].push_back({at - 4e-9, lsb * s.vdd});
        }
    }

    Wave wave;
    wave.names = lane_columns();
    wave.columns = {time, outp, outn, launch, dly[0], dly[1], dly[2],
                    sample_pwl(steps(sym1_changes, 0.0), time), sample_pwl(steps(sym0_changes, 0.0), time),
                    std::vector<double>(time.size(), 0.0), sample_pwl(steps(clock_changes, 0.0), time)};
    for (const auto &changes : word_changes) wave.columns.push_back(sample_pwl(steps(changes, 0.0), time));
    wave.columns.push_back(std::vector<double>(time.size(), s.vdd));
    wave.columns.push_back(std::vector<double>(time.size(), s.current));
    for (double current : s.block_current) wave.columns.push_back(std::vector<double>(time.size(), current));
    wave.columns.push_back(std::vector<double>(time.size(), s.vtt));
    wave.columns.push_back(std::vector<double>(time.size(), s.vtt_current));
    return wave;
}

static LaneSettings settings_for(const Scenario &s) {
    LaneSettings settings;
    settings.t0 = s.t0;
    settings.settle = 4;
    return settings;
}

static LaneReport measure(const Scenario &s) { return measure_lane(lane_wave(s), s.bits, settings_for(s)); }

static long first_symbol_of(const Scenario &s, std::function<bool(int)> wanted, long from) {
    auto symbols = symbols_from_bits(s.bits);
    for (long k = from; k < static_cast<long>(symbols.size()); ++k)
        if (wanted(symbols[k])) return k;
    throw std::runtime_error("no such symbol");
}

TEST_CASE(clean_lane) {
    Scenario s;
    auto report = measure(s);
    CHECK(report.failures.empty());
    CHECK(report.value("sent_prbs7_ok") == 1);
    CHECK(report.value("symbols_sent") == 68);
    CHECK(report.value("launch_edges") == 68);
    CHECK(report.value("bit_errors") == 0);
    CHECK(report.value("word_latency_symbols") == 2);
    CHECK(report.value("bits_compared") >= 8 * 15);
    CHECK_NEAR(report.value("margin_ps"), 125, 1e-3);
    for (int i = 1; i <= 3; ++i) CHECK_NEAR(report.value("margin_ps_latch" + std::to_string(i)), 125, 1e-3);
    CHECK(report.value("margin_wrong_side") == 0);
    CHECK_NEAR(report.value("energy_pj_per_bit"), 9.036, 1e-6);
    CHECK_NEAR(report.value("capture_setup_ps"), 750, 1e-3);
    CHECK_NEAR(report.value("capture_hold_ps"), 1250, 1e-3);
}

TEST_CASE(smallest_margin_in_both_orders) {
    Scenario s;
    long a = first_symbol_of(s, [](int v) { return v >= 2; }, 10);
    long b = first_symbol_of(s, [](int v) { return v >= 1; }, a + 5);

    s.planted[{a, 1}] = falling_offset(symbols_from_bits(s.bits)[a]) - 40e-12;
    s.planted[{b, 0}] = falling_offset(symbols_from_bits(s.bits)[b]) - 30e-12;
    auto report = measure(s);
    CHECK(report.failures.empty());
    CHECK_NEAR(report.value("margin_ps_latch1"), 30, 1e-3);
    CHECK_NEAR(report.value("margin_ps_latch2"), 40, 1e-3);
    CHECK_NEAR(report.value("margin_ps_latch3"), 125, 1e-3);
    CHECK_NEAR(report.value("margin_ps"), 30, 1e-3);
    CHECK(report.value("margin_wrong_side") == 0);

    s.planted.clear();
    s.planted[{a, 1}] = falling_offset(symbols_from_bits(s.bits)[a]) - 30e-12;
    s.planted[{b, 0}] = falling_offset(symbols_from_bits(s.bits)[b]) - 40e-12;
    report = measure(s);
    CHECK_NEAR(report.value("margin_ps_latch1"), 40, 1e-3);
    CHECK_NEAR(report.value("margin_ps_latch2"), 30, 1e-3);
    CHECK_NEAR(report.value("margin_ps"), 30, 1e-3);

    // latch 3 early in the record, latch 2 late
    long c = first_symbol_of(s, [](int v) { return v == 3; }, 5);
    long d = first_symbol_of(s, [](int v) { return v >= 2; }, 60);
    s.planted.clear();
    s.planted[{d, 1}] = falling_offset(symbols_from_bits(s.bits)[d]) - 35e-12;
    s.planted[{c, 2}] = falling_offset(3) - 25e-12;
    report = measure(s);
    CHECK_NEAR(report.value("margin_ps_latch2"), 35, 1e-3);
    CHECK_NEAR(report.value("margin_ps_latch3"), 25, 1e-3);
    CHECK_NEAR(report.value("margin_ps"), 25, 1e-3);
    CHECK(report.value("margin_wrong_side") == 0);
}

TEST_CASE(aperture_is_added) {
    Scenario s;
    long b = first_symbol_of(s, [](int v) { return v >= 1; }, 10);
    s.planted[{b, 0}] = falling_offset(symbols_from_bits(s.bits)[b]) - 50e-12;
    auto settings = settings_for(s);
    settings.aperture = {20e-12, 0, 0};
    auto report = measure_lane(lane_wave(s), s.bits, settings);
    CHECK_NEAR(report.value("margin_ps_latch1"), 30, 1e-3);
    CHECK(report.value("margin_wrong_side") == 0);
}

TEST_CASE(sample_after_the_fall_is_wrong_side) {
    Scenario s;
    long a = first_symbol_of(s, [](int v) { return v == 2; }, 10);
    s.planted[{a, 1}] = falling_offset(2) + 20e-12;
    auto report = measure(s);
    CHECK(report.failures.empty());
    CHECK(report.value("margin_wrong_side") == 1);
    CHECK_NEAR(report.value("margin_ps_latch2"), -20, 1e-3);
    CHECK_NEAR(report.value("margin_ps"), -20, 1e-3);

    // latch 2 on a symbol 1 must sample after the fall
    Scenario early;
    long b = first_symbol_of(early, [](int v) { return v == 1; }, 10);
    early.planted[{b, 1}] = falling_offset(1) - 15e-12;
    report = measure(early);
    CHECK(report.value("margin_wrong_side") == 1);
    CHECK_NEAR(report.value("margin_ps_latch2"), -15, 1e-3);
}

TEST_CASE(swapped_input_polarity_caught) {
    Scenario s;
    Wave wave = lane_wave(s);
    std::swap(wave.columns[1], wave.columns[2]);
    auto report = measure_lane(wave, s.bits, settings_for(s));
    CHECK(!report.failures.empty() || report.value("margin_wrong_side") > 0);
    CHECK(!report.has("margin_ps") || report.value("margin_wrong_side") > 0);
}

TEST_CASE(inverted_decisions_give_errors) {
    Scenario s;
    s.inverted_words = true;
    auto report = measure(s);
    CHECK(report.value("bit_errors") > 0);
}

TEST_CASE(one_flipped_word_bit) {
    for (int bit : {7, 0, 4}) {
        Scenario s;
        s.flipped_word = 6;
        s.flipped_bit = bit;
        auto report = measure(s);
        CHECK(report.value("bit_errors") == 1);
        CHECK(report.value("word_latency_symbols") == 2);
    }
}

TEST_CASE(latency_search) {
    for (long latency : {0L, 5L, 9L}) {
        Scenario s;
        s.latency = latency;
        auto report = measure(s);
        CHECK(report.value("word_latency_symbols") == latency);
        CHECK(report.value("bit_errors") == 0);
    }
}

TEST_CASE(training_pattern_is_not_prbs7) {
    Scenario s;
    s.bits = bits_from_symbols(training_symbols(72));
    auto report = measure(s);
    CHECK(report.failures.empty());
    CHECK(report.value("sent_prbs7_ok") == 0);
    CHECK(report.value("bit_errors") == 0);
    CHECK(report.value("word_latency_symbols") == 2);
}

TEST_CASE(energy_of_known_current) {
    Scenario s;
    auto settings = settings_for(s);
    settings.bit_rate = 2e9;
    CHECK_NEAR(measure_lane(lane_wave(s), s.bits, settings).value("energy_pj_per_bit"), 4.518, 1e-6);

    settings.bit_rate = 1e9;
    settings.iref = 0;
    CHECK_NEAR(measure_lane(lane_wave(s), s.bits, settings).value("energy_pj_per_bit"), 9.0, 1e-6);
}

TEST_CASE(block_energy_of_known_currents) {
    Scenario s;
    auto report = measure(s);
    CHECK(report.failures.empty());
    // 1.8 V times each block's current at 1 Gb/s, and 20 uA more in the bias
    const std::map<std::string, double> expected{
        {"bias", 0.396},   {"ctle", 1.8},     {"comparator", 1.08},   {"tap1", 0.9},   {"tap2", 0.99},
        {"tap3", 1.08},    {"decoder", 0.54}, {"deserialiser", 1.26}, {"divider", 0.72}};
    CHECK(expected.size() == lane_blocks().size());
    for (const auto &block : lane_blocks()) CHECK_NEAR(report.value("energy_pj_per_bit_" + block), expected.at(block), 1e-6);
    CHECK_NEAR(report.value("energy_pj_per_bit_blocks"), 8.766, 1e-6);
    CHECK_NEAR(report.value("energy_pj_per_bit"), 9.036, 1e-6);
    CHECK_NEAR(report.value("vtt_current_ua"), -200, 1e-6);
    CHECK_NEAR(report.value("vtt_power_uw"), -180, 1e-6);

    s.vtt_current = -3e-4;
    s.vdd = 1.7;
    s.block_current[4] = 1.1e-3;
    report = measure(s);
    CHECK_NEAR(report.value("vtt_current_ua"), 300, 1e-6);
    CHECK_NEAR(report.value("vtt_power_uw"), 270, 1e-6);
    CHECK_NEAR(report.value("energy_pj_per_bit_tap2"), 1.87, 1e-6);
    CHECK_NEAR(report.value("energy_pj_per_bit_bias"), 0.374, 1e-6);
    CHECK_NEAR(report.value("energy_pj_per_bit_blocks"), 1.7 * 5.4 + 0.034, 1e-6);
}

TEST_CASE(block_current_of_wrong_sign_fails) {
    Scenario s;
    s.block_current[7] = -0.7e-3;
    auto report = measure(s);
    CHECK(report.failures.size() == 1);
    CHECK(report.failures[0].find("block energy") == 0);
    CHECK(report.failures[0].find("deserialiser") != std::string::npos);
    CHECK(!report.has("energy_pj_per_bit_blocks"));
    CHECK(!report.has("energy_pj_per_bit_bias"));
    CHECK(report.has("energy_pj_per_bit"));

    s.block_current[7] = 0;
    CHECK(!measure(s).failures.empty());
}

TEST_CASE(missing_sense_column_fails) {
    Scenario s;
    for (const std::string name : {"i(vsense_divider)", "i(vsense_bias)", "i(vvtt)", "v(vtt)"}) {
        Wave wave = lane_wave(s);
        std::size_t column = 0;
        while (wave.names[column] != name) ++column;
        wave.names.erase(wave.names.begin() + static_cast<long>(column));
        wave.columns.erase(wave.columns.begin() + static_cast<long>(column));
        CHECK_THROWS(measure_lane(wave, s.bits, settings_for(s)));
    }
}

TEST_CASE(supply_absorbing_power_fails) {
    Scenario s;
    s.current = 5e-3;
    auto report = measure(s);
    CHECK(!report.has("energy_pj_per_bit"));
    CHECK(report.failures.size() == 1);
    CHECK(report.failures[0].find("energy") == 0);
}

TEST_CASE(capture_window_in_both_orders) {
    Scenario s;
    auto symbols = symbols_from_bits(s.bits);
    long a = first_symbol_of(s, [&](int) { return true; }, 10);
    while (symbols[a] == symbols[a - 1]) ++a;
    long b = a + 12;
    while (symbols[b] == symbols[b - 1]) ++b;

    // a late decision shortens the next edge's setup, an early one the hold of its own edge
    s.planted_decode[a] = 1.55e-9;
    s.planted_decode[b] = 1.2e-9;
    auto report = measure(s);
    CHECK_NEAR(report.value("capture_setup_ps"), 550, 1e-3);
    CHECK_NEAR(report.value("capture_hold_ps"), 1100, 1e-3);

    s.planted_decode.clear();
    s.planted_decode[a] = 1.2e-9;
    s.planted_decode[b] = 1.6e-9;
    report = measure(s);
    CHECK_NEAR(report.value("capture_setup_ps"), 500, 1e-3);
    CHECK_NEAR(report.value("capture_hold_ps"), 1100, 1e-3);
}

TEST_CASE(capture_window_edges_without_transitions) {
    auto window = capture_window({10e-9, 20e-9}, {9.2e-9, 10.9e-9, 25e-9}, 2e-9);
    CHECK_NEAR(window.setup, 0.8e-9, 1e-18);
    CHECK_NEAR(window.hold, 0.9e-9, 1e-18);
    window = capture_window({10e-9}, {5e-9, 15e-9}, 2e-9);
    CHECK(std::isnan(window.setup));
    CHECK(std::isnan(window.hold));
}

TEST_CASE(phase_across_the_period_boundary) {
    std::vector<double> edges{1.95e-9, 4.05e-9, 5.98e-9, 8.02e-9};
    double phase = edge_phase(edges, 0, 2e-9);
    CHECK_NEAR(phase, 0.02e-9, 1e-13);
    auto aligned = align_edges(edges, 0, 2e-9, phase, 1, 5);
    CHECK_NEAR(aligned[0], 1.95e-9, 1e-18);
    CHECK_NEAR(aligned[3], 8.02e-9, 1e-18);
    CHECK(std::isnan(aligned[4]));
}

TEST_CASE(missing_launch_edge_counted) {
    Scenario s;
    Wave wave = lane_wave(s);
    // hold launch low through symbol 30
    const auto &time = wave.time();
    for (std::size_t i = 0; i < time.size(); ++i)
        if (time[i] > s.t0 + 60e-9 && time[i] < s.t0 + 62e-9) wave.columns[3][i] = 0;
    auto report = measure_lane(wave, s.bits, settings_for(s));
    CHECK(report.value("launch_edges") == 67);
    CHECK(report.value("symbols_sent") == 68);
}

TEST_CASE(late_lane_in_a_short_record) {
    // the last symbol's launch edge falls after the end of the measured window
    Scenario s;
    s.channel = 0.8e-9;
    s.tail = 0.5e-9;
    auto report = measure(s);
    CHECK(report.failures.empty());
    CHECK(report.value("symbols_sent") == 68);
    CHECK(report.value("launch_edges") == 68);
    CHECK_NEAR(report.value("margin_ps"), 125, 1e-3);
}

TEST_CASE(missing_column_fails) {
    Scenario s;
    Wave wave = lane_wave(s);
    wave.names.erase(wave.names.begin() + 5);
    wave.columns.erase(wave.columns.begin() + 5);
    CHECK_THROWS(measure_lane(wave, s.bits, settings_for(s)));
}

TEST_CASE(no_word_in_range_fails) {
    Scenario s;
    auto settings = settings_for(s);
    settings.settle = 69;
    auto report = measure_lane(lane_wave(s), s.bits, settings);
    CHECK(!report.has("bit_errors"));
    CHECK(!report.failures.empty());
}

TEST_CASE(tool_on_written_wave) {
    Scenario s;
    std::string wave = scratch("lane_wave.txt");
    std::string bits = scratch("lane_bits.txt");
    write_wave(wave, lane_wave(s));
    write_bits(bits, s.bits);

    auto run = run_tool("lane_measure", "--wave " + wave + " --bits " + bits + " --t0-ns 4 --settle-symbols 4");
    CHECK(run.status == 0);
    CHECK(run.figures.size() == 26);
    CHECK_NEAR(figure(run, "bit_errors"), 0, 0);
    CHECK_NEAR(figure(run, "margin_ps"), 125, 1e-3);
    CHECK_NEAR(figure(run, "energy_pj_per_bit"), 9.036, 1e-4);
    CHECK_NEAR(figure(run, "energy_pj_per_bit_blocks"), 8.766, 1e-4);
    CHECK_NEAR(figure(run, "energy_pj_per_bit_comparator"), 1.08, 1e-4);
    CHECK_NEAR(figure(run, "vtt_current_ua"), -200, 1e-3);
    CHECK(run.out.find("code_") == std::string::npos);

    run = run_tool("lane_measure", "--wave " + wave + " --bits " + bits + " --t0-ns 4 --settle-symbols 4 --aperture-ps 1,2");
    CHECK(run.status != 0);
}

TEST_CASE(tool_rejects_bad_inputs) {
    std::string bits = scratch("lane_bits_ok.txt");
    write_bits(bits, prbs7(144));
    auto run = run_tool("lane_measure", "--wave tests/cases/wave/garbled.txt --bits " + bits +
                                            " --t0-ns 4 --settle-symbols 4");
    CHECK(run.status != 0);
    CHECK(run.err.find("bad number") != std::string::npos);

    run = run_tool("lane_measure", "--wave tests/cases/wave/ramp.txt --bits " + bits + " --t0-ns 4 --settle-symbols 4");
    CHECK(run.status != 0);
    CHECK(run.err.find("v(outp)") != std::string::npos);
    CHECK(run.figures.empty());

    run = run_tool("lane_measure", "--wave tests/cases/wave/ramp.txt --bits tests/cases/lane/bits_garbled.txt "
                                   "--t0-ns 4 --settle-symbols 4");
    CHECK(run.status != 0);
    CHECK(run.err.find("expected 0 or 1") != std::string::npos);
}

TEST_CASE(tool_fails_on_wrong_current_sign) {
    Scenario s;
    s.current = 5e-3;
    std::string wave = scratch("lane_wave_sign.txt");
    std::string bits = scratch("lane_bits_sign.txt");
    write_wave(wave, lane_wave(s));
    write_bits(bits, s.bits);
    auto run = run_tool("lane_measure", "--wave " + wave + " --bits " + bits + " --t0-ns 4 --settle-symbols 4");
    CHECK(run.status != 0);
    CHECK(run.figures.count("energy_pj_per_bit") == 0);
    CHECK(run.err.find("absorbs power") != std::string::npos);
}

TEST_CASE(tool_fails_on_sense_faults) {
    Scenario s;
    std::string bits = scratch("lane_bits_sense.txt");
    write_bits(bits, s.bits);

    s.block_current[2] = -0.6e-3;
    std::string wave = scratch("lane_wave_sense_sign.txt");
    write_wave(wave, lane_wave(s));
    auto run = run_tool("lane_measure", "--wave " + wave + " --bits " + bits + " --t0-ns 4 --settle-symbols 4");
    CHECK(run.status != 0);
    CHECK(run.figures.count("energy_pj_per_bit_blocks") == 0);
    CHECK(run.err.find("comparator") != std::string::npos);

    s.block_current[2] = 0.6e-3;
    Wave without = lane_wave(s);
    without.names.pop_back();
    without.columns.pop_back();
    wave = scratch("lane_wave_no_vtt.txt");
    write_wave(wave, without);
    run = run_tool("lane_measure", "--wave " + wave + " --bits " + bits + " --t0-ns 4 --settle-symbols 4");
    CHECK(run.status != 0);
    CHECK(run.err.find("i(vvtt)") != std::string::npos);
    CHECK(run.figures.empty());

    // one sample of a sense column garbled
    wave = scratch("lane_wave_sense_garbled.txt");
    write_wave(wave, lane_wave(s));
    std::string text = slurp(wave);
    std::size_t row = 0;
    for (int line = 0; line < 500; ++line) row = text.find('\n', row) + 1;
    std::size_t end = text.find('\n', row);
    std::size_t field = text.rfind(' ', text.rfind(' ', end - 1) - 1);
    field = text.rfind(' ', field - 1);
    text.replace(field + 1, 4, "1.x5");
    std::ofstream(wave) << text;
    run = run_tool("lane_measure", "--wave " + wave + " --bits " + bits + " --t0-ns 4 --settle-symbols 4");
    CHECK(run.status != 0);
    CHECK(run.err.find("bad number") != std::string::npos);
}

// COMBINED SEGMENTS
static LaneReport segment_report(double margin1, double margin2, double energy, double sent, long errors) {
    LaneReport report;
    report.figures = {{"sent_prbs7_ok", 1, true},          {"launch_edges", sent, true},
                      {"symbols_sent", sent, true},         {"bits_compared", 2 * sent - 8, true},
                      {"bit_errors", static_cast<double>(errors), true},
                      {"word_latency_symbols", 2, true},    {"margin_ps", std::min(margin1, margin2), false},
                      {"margin_ps_latch1", margin1, false}, {"margin_ps_latch2", margin2, false},
                      {"margin_wrong_side", 0, true},       {"energy_pj_per_bit", energy, false},
                      {"capture_setup_ps", 400 + margin1, false}, {"capture_hold_ps", 900, false}};
    return report;
}

TEST_CASE(segments_combine_in_both_orders) {
    auto a = segment_report(60, 90, 10, 60, 0);
    auto b = segment_report(80, 70, 16, 20, 3);
    for (const auto &order : {std::vector<LaneReport>{a, b}, std::vector<LaneReport>{b, a}}) {
        auto combined = combine_lane_reports(order);
        CHECK(combined.failures.empty());
        CHECK(combined.value("symbols_sent") == 80);
        CHECK(combined.value("launch_edges") == 80);
        CHECK(combined.value("bits_compared") == 112 + 32);
        CHECK(combined.value("bit_errors") == 3);
        CHECK(combined.value("sent_prbs7_ok") == 1);
        CHECK_NEAR(combined.value("margin_ps_latch1"), 60, 1e-12);
        CHECK_NEAR(combined.value("margin_ps_latch2"), 70, 1e-12);
        CHECK_NEAR(combined.value("margin_ps"), 60, 1e-12);
        CHECK_NEAR(combined.value("capture_setup_ps"), 460, 1e-12);
        // 60 symbols at 10 pJ and 20 at 16 pJ
        CHECK_NEAR(combined.value("energy_pj_per_bit"), 11.5, 1e-12);
        CHECK(combined.value("word_latency_symbols") == 2);
    }
}

TEST_CASE(block_and_vtt_figures_combine_by_symbols) {
    auto a = segment_report(60, 90, 10, 60, 0);
    auto b = segment_report(80, 70, 16, 20, 0);
    a.figures.push_back({"energy_pj_per_bit_ctle", 2, false});
    b.figures.push_back({"energy_pj_per_bit_ctle", 6, false});
    a.figures.push_back({"energy_pj_per_bit_blocks", 9, false});
    b.figures.push_back({"energy_pj_per_bit_blocks", 13, false});
    a.figures.push_back({"vtt_current_ua", -100, false});
    b.figures.push_back({"vtt_current_ua", 300, false});
    for (const auto &order : {std::vector<LaneReport>{a, b}, std::vector<LaneReport>{b, a}}) {
        auto combined = combine_lane_reports(order);
        CHECK(combined.failures.empty());
        CHECK_NEAR(combined.value("energy_pj_per_bit_ctle"), 3, 1e-12);
        CHECK_NEAR(combined.value("energy_pj_per_bit_blocks"), 10, 1e-12);
        CHECK_NEAR(combined.value("vtt_current_ua"), 0, 1e-12);
    }

    b.figures.pop_back();
    auto combined = combine_lane_reports({a, b});
    CHECK(!combined.failures.empty());
    CHECK(!combined.has("vtt_current_ua"));
}

TEST_CASE(segments_with_a_gap_fail) {
    auto a = segment_report(60, 90, 10, 60, 0);
    auto b = segment_report(80, 70, 16, 20, 0);
    b.figures.erase(b.figures.begin() + 10);  // no energy
    auto combined = combine_lane_reports({a, b});
    CHECK(!combined.failures.empty());
    CHECK(!combined.has("energy_pj_per_bit"));
    CHECK(combined.has("margin_ps"));

    b = segment_report(80, 70, 16, 20, 0);
    b.failures.push_back("margin: no crossing");
    combined = combine_lane_reports({a, b});
    CHECK(combined.failures.size() == 1);
    CHECK(combined.failures[0].find("segment 2") == 0);

    b.failures.clear();
    b.figures.push_back({"unknown_ps", 1, false});
    CHECK(!combine_lane_reports({a, b}).failures.empty());
    CHECK_THROWS(combine_lane_reports({}));
}

TEST_CASE(tool_combines_segments) {
    Scenario first;
    Scenario second;
    auto whole = prbs7(288);
    second.bits = std::vector<int>(whole.begin() + 144, whole.end());
    long a = first_symbol_of(second, [](int v) { return v >= 2; }, 10);
    second.planted[{a, 1}] = falling_offset(symbols_from_bits(second.bits)[a]) - 40e-12;
    std::string waves = scratch("lane_wave_first.txt") + "," + scratch("lane_wave_second.txt");
    std::string bits = scratch("lane_bits_first.txt") + "," + scratch("lane_bits_second.txt");
    write_wave(scratch("lane_wave_first.txt"), lane_wave(first));
    write_wave(scratch("lane_wave_second.txt"), lane_wave(second));
    write_bits(scratch("lane_bits_first.txt"), first.bits);
    write_bits(scratch("lane_bits_second.txt"), second.bits);

    auto single = run_tool("lane_measure", "--wave " + scratch("lane_wave_first.txt") + " --bits " +
                                               scratch("lane_bits_first.txt") + " --t0-ns 4 --settle-symbols 4");
    auto run = run_tool("lane_measure", "--wave " + waves + " --bits " + bits + " --t0-ns 4 --settle-symbols 4");
    CHECK(run.status == 0);
    CHECK(run.figures.size() == 26);
    CHECK_NEAR(figure(run, "symbols_sent"), 2 * figure(single, "symbols_sent"), 0);
    CHECK_NEAR(figure(run, "bits_compared"), 2 * figure(single, "bits_compared"), 0);
    CHECK_NEAR(figure(run, "margin_ps"), 40, 1e-3);
    CHECK_NEAR(figure(run, "margin_ps_latch2"), 40, 1e-3);
    CHECK_NEAR(figure(run, "margin_ps_latch1"), 125, 1e-3);
    CHECK_NEAR(figure(run, "energy_pj_per_bit"), 9.036, 1e-4);
    CHECK_NEAR(figure(run, "energy_pj_per_bit_blocks"), 8.766, 1e-4);

    run = run_tool("lane_measure", "--wave " + waves + " --bits " + scratch("lane_bits_first.txt") +
                                       " --t0-ns 4 --settle-symbols 4");
    CHECK(run.status != 0);
    run = run_tool("lane_measure", "--wave " + waves + ", --bits " + bits + ", --t0-ns 4 --settle-symbols 4");
    CHECK(run.status != 0);
}

TEST_MAIN("lane")
