#include <cmath>
#include <fstream>
#include <sstream>

#include "check.hpp"
#include "lira/prbs.hpp"
#include "lira/transmitter.hpp"
#include "model/frontend.hpp"
#include "model/measure.hpp"

using namespace model;

namespace {

const std::string ideal_path = "tests/cases/model/ideal.txt";

std::string ideal_text() {
    std::ifstream in(ideal_path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string replace(std::string text, const std::string &from, const std::string &to) {
    auto at = text.find(from);
    if (at == std::string::npos) throw std::runtime_error("no '" + from + "' in the test input");
    return text.replace(at, from.size(), to);
}

Params ideal_with(const std::string &from = "", const std::string &to = "") {
    std::string text = ideal_text();
    if (!from.empty()) text = replace(text, from, to);
    Params params = parse_params(text, "ideal");
    require_link_params(params);
    return params;
}

std::vector<int> prbs_symbols() { return lira::symbols_from_bits(lira::prbs7(2 * 135)); }

ReplaySettings codes(int a, int b, int c) {
    ReplaySettings replay;
    replay.settings.latch[0].code = a;
    replay.settings.latch[1].code = b;
    replay.settings.latch[2].code = c;
    return replay;
}

// s(t) = -0.2 + 0.4 (1 - exp(-t / 100 ps)) from t = 0, on a 1 ps grid to 7 ns
Table exponential_step() {
    Table table;
    table.name = "step_25mm";
    table.columns = {"time", "v"};
    for (int k = 0; k <= 8000; ++k) {
        double t = -1e-9 + k * 1e-12;
        table.rows.push_back({t, t <= 0 ? -0.2 : -0.2 + 0.4 * (1 - std::exp(-t / 100e-12))});
    }
    return table;
}

double exponential(double t) { return t <= 0 ? 0.0 : 0.4 * (1 - std::exp(-t / 100e-12)); }

}  // namespace

// CROSSINGS
TEST_CASE(crossing_of_a_ramp) {
    auto up = [](double t) { return t - 3.3e-9; };
    auto down = [](double t) { return 3.3e-9 - t; };
    auto found = find_crossing(up, 0, 10e-9, 10e-12, true);
    CHECK(found.has_value());
    CHECK_NEAR(*found, 3.3e-9, 1e-15);
    CHECK(!find_crossing(up, 0, 10e-9, 10e-12, false).has_value());
    CHECK(!find_crossing(down, 0, 10e-9, 10e-12, true).has_value());
    CHECK_NEAR(*find_crossing(down, 0, 10e-9, 10e-12, false), 3.3e-9, 1e-15);
    CHECK(!find_crossing(up, 0, 3e-9, 10e-12, true).has_value());
}

TEST_CASE(first_crossing_of_a_sine) {
    // 500 MHz, rising zero crossings at 0, 2, 4 ns and falling ones at 1, 3 ns
    auto wave = [](double t) { return std::sin(2 * 3.14159265358979323846 * 500e6 * t); };
    CHECK_NEAR(*find_crossing(wave, 0.3e-9, 10e-9, 10e-12, true), 2e-9, 1e-14);
    CHECK_NEAR(*find_crossing(wave, 0.3e-9, 10e-9, 10e-12, false), 1e-9, 1e-14);
    CHECK_NEAR(*find_crossing(wave, 2.5e-9, 10e-9, 10e-12, false), 3e-9, 1e-14);
}

// STEP AND SUPERPOSITION
TEST_CASE(step_response_reads_its_table) {
    StepResponse step(ideal_with().table("step_25mm"));
    CHECK_NEAR(step.delay(), 0.0, 1e-15);
    CHECK_NEAR(step(-25e-12), -0.1, 1e-12);
    CHECK_NEAR(step(-5e-9), -0.2, 1e-12);
    CHECK_NEAR(step(20e-9), 0.2, 1e-12);
    CHECK_NEAR(step.end(), 7e-9, 1e-15);

    Table table = exponential_step();
    table.rows[10][0] += 0.3e-12;
    CHECK_THROWS(StepResponse{table});
    table = exponential_step();
    table.rows.resize(5000);
    CHECK_THROWS(StepResponse{table});
}

TEST_CASE(superposition_against_a_known_step) {
    StepResponse step(exponential_step());
    CHECK_NEAR(step.delay(), 100e-12 * std::log(2.0), 0.05e-12);

    Superposition line(step);
    line.add({1e-9, true});
    line.add({1.625e-9, false});
    line.add({3e-9, true});
    line.add({4.375e-9, false});
    for (double t : {0.5e-9, 1.05e-9, 1.4e-9, 1.7e-9, 2.9e-9, 3.2e-9, 4.5e-9, 6e-9}) {
        double expected = -0.2 + exponential(t - 1e-9) - exponential(t - 1.625e-9) + exponential(t - 3e-9) -
                          exponential(t - 4.375e-9);
        CHECK_NEAR(line(t), expected, 1e-4);
    }

    // folding old edges into the settled level changes nothing later on
    double before = line(12e-9);
    line.forget_before(12e-9);
    CHECK_NEAR(line(12e-9), before, 1e-12);
    CHECK_NEAR(line(12e-9), -0.2, 1e-9);
    CHECK_THROWS(line.add({2e-9, true}));
}

// LATCH AND DECODER
TEST_CASE(margin_sign_per_symbol) {
    // latch 1 must say high for symbols 1..3 and low for symbol 0
    CHECK_NEAR(latch_margin(0, 1, 0.75e-9, 0.875e-9), 125e-12, 1e-18);
    CHECK_NEAR(latch_margin(0, 0, 0.75e-9, 0.625e-9), 125e-12, 1e-18);
    CHECK_NEAR(latch_margin(0, 0, 0.70e-9, 0.625e-9), 75e-12, 1e-18);
    CHECK_NEAR(latch_margin(2, 2, 1.25e-9, 1.125e-9), 125e-12, 1e-18);
    CHECK_NEAR(latch_margin(2, 3, 1.30e-9, 1.375e-9), 75e-12, 1e-18);
    CHECK_NEAR(latch_margin(2, 3, 1.40e-9, 1.375e-9), -25e-12, 1e-18);
}

TEST_CASE(worst_margin_either_order) {
    Margins first, second;
    first.latch = {80e-12, 60e-12, 70e-12};
    second.latch = {60e-12, 80e-12, 70e-12};
    CHECK_NEAR(first.worst(), 60e-12, 1e-18);
    CHECK_NEAR(second.worst(), 60e-12, 1e-18);

    SymbolTiming early, late;
    early.sample = {0.70e-9, 1.0e-9, 1.25e-9};
    early.falling = 0.875e-9;
    late = early;
    late.sample[0] = 0.80e-9;
    Margins a, b;
    a.add(early, 1);
    a.add(late, 1);
    b.add(late, 1);
    b.add(early, 1);
    CHECK_NEAR(a.latch[0], 75e-12, 1e-18);
    CHECK_NEAR(b.latch[0], 75e-12, 1e-18);
}

TEST_CASE(offset_changes_sign_with_swap) {
    Receiver receiver(ideal_with(), "25mm");
    receiver.set_extra_offset(1, 5e-3);
    LatchSetting plain, swapped;
    swapped.swap = true;
    // without swap the latch says high above -5 mV, with swap above +5 mV
    CHECK(receiver.decide(1, -3e-3, plain, 0));
    CHECK(!receiver.decide(1, -6e-3, plain, 0));
    CHECK(!receiver.decide(1, 3e-3, swapped, 0));
    CHECK(receiver.decide(1, 7e-3, swapped, 0));
    CHECK(!receiver.decide(0, -3e-3, plain, 0));

    // trim +4 adds 4 mV towards high
    plain.trim = 4;
    CHECK(receiver.decide(0, -3e-3, plain, 0));
    CHECK(!receiver.decide(0, -3e-3, plain, -2e-3));
}

TEST_CASE(decoder_counts_ones) {
    for (int bits = 0; bits < 8; ++bits) {
        std::array<bool, 3> taps{bool(bits & 1), bool(bits & 2), bool(bits & 4)};
        int ones = taps[0] + taps[1] + taps[2];
        int expected = ones;  // a bubble costs one step, never more
        CHECK(decode(taps, 0) == expected);
        for (int sel = 1; sel <= 3; ++sel) CHECK(decode(taps, sel) == (taps[sel - 1] ? 3 : 0));
    }
}

// REPLAY, KNOWN ANSWERS
TEST_CASE(centred_codes_give_125_ps) {
    auto margins = replay_margins(ideal_with(), prbs_symbols(), codes(50, 75, 100));
    for (int i = 0; i < 3; ++i) CHECK_NEAR(margins.latch[i] * 1e12, 125.0, 0.1);
    CHECK(margins.symbols == 127);

    margins = replay_margins(ideal_with(), prbs_symbols(), codes(48, 79, 100));
    CHECK_NEAR(margins.latch[0] * 1e12, 105.0, 0.1);
    CHECK_NEAR(margins.latch[1] * 1e12, 85.0, 0.1);
    CHECK_NEAR(margins.latch[2] * 1e12, 125.0, 0.1);
}

TEST_CASE(latency_and_aperture_move_the_sample_later) {
    auto params = ideal_with("0.05 1e9 0\n0.05 4e9 0\n0.3 1e9 0\n0.3 4e9 0",
                             "0.05 1e9 50e-12\n0.05 4e9 50e-12\n0.3 1e9 50e-12\n0.3 4e9 50e-12");
    auto margins = replay_margins(params, prbs_symbols(), codes(45, 70, 95));
    for (int i = 0; i < 3; ++i) CHECK_NEAR(margins.latch[i] * 1e12, 125.0, 0.1);

    params = ideal_with("-15 0\n0 0\n15 0", "-15 20e-12\n0 20e-12\n15 20e-12");
    margins = replay_margins(params, prbs_symbols(), codes(48, 73, 98));
    for (int i = 0; i < 3; ++i) CHECK_NEAR(margins.latch[i] * 1e12, 125.0, 0.1);
}

TEST_CASE(ripple_moves_the_line_delay) {
    // 1 ns/V on 20 mV of ripple amplitude is +-20 ps; launches fall at 90 degree steps of the
    // ripple from t0 = 10 ns, so with phase 0 they meet both peaks.
    auto params = ideal_with("line_supply_s_per_v 0", "line_supply_s_per_v 1e-9");
    auto replay = codes(50, 75, 100);
    auto margins = replay_margins(params, prbs_symbols(), replay);
    for (int i = 0; i < 3; ++i) CHECK_NEAR(margins.latch[i] * 1e12, 105.0, 0.1);

    replay.ripple_phase = 3.14159265358979323846 / 4;
    margins = replay_margins(params, prbs_symbols(), replay);
    for (int i = 0; i < 3; ++i) CHECK_NEAR(margins.latch[i] * 1e12, 125.0 - 20.0 * std::sqrt(0.5), 0.1);

    params = ideal_with("comparator_supply_s_per_v 0", "comparator_supply_s_per_v 0.5e-9");
    margins = replay_margins(params, prbs_symbols(), codes(50, 75, 100));
    for (int i = 0; i < 3; ++i) CHECK_NEAR(margins.latch[i] * 1e12, 115.0, 0.1);
}

TEST_CASE(falling_edges_of_the_ideal_front_end) {
    auto edges = falling_edges(ideal_with(), "25mm", 0);
    for (int value = 0; value < 4; ++value) {
        CHECK_NEAR(edges.delay[value], lira::falling_offset(value), 0.01e-12);
        CHECK_NEAR(edges.slope[value], 4e9, 1e6);
    }
}

TEST_CASE(symbol_files) {
    CHECK_THROWS(read_symbols("tests/cases/model/no_such_file.txt", false));
    CHECK_THROWS(read_symbols("tests/cases/model/ideal.txt", false));
    CHECK_THROWS(replay_margins(ideal_with(), {0, 1, 2}, codes(50, 75, 100)));
}

TEST_MAIN("model_frontend")
