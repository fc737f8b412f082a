#include <tuple>

#include "check.hpp"
#include "lira/prbs.hpp"
#include "lira/transmitter.hpp"
#include "tool_run.hpp"

using namespace lira;

static std::vector<Crossing> read_back(const std::string &text) {
    auto points = parse_pwl_source(text);
    std::vector<double> time, value;
    for (const auto &p : points) {
        time.push_back(p.time);
        value.push_back(p.value);
    }
    return crossings(time, value, 0.0);
}

TEST_CASE(symbol_two_falls_at_1125_ps) {
    PwmSettings settings;
    settings.t0 = 3e-9;
    auto found = read_back(pwl_source(pwm_points({0, 2, 3}, settings), "a", "b"));
    CHECK(found.size() == 6);
    CHECK(found[2].rising);
    CHECK(!found[3].rising);
    CHECK_NEAR(found[2].time, 5e-9, 1e-16);
    CHECK_NEAR(found[3].time - found[2].time, 1.125e-9, 1e-16);
    CHECK_NEAR(found[1].time - found[0].time, 0.625e-9, 1e-16);
    CHECK_NEAR(found[5].time - found[4].time, 1.375e-9, 1e-16);
}

TEST_CASE(levels_and_edges) {
    PwmSettings settings;
    settings.t0 = 1e-9;
    settings.amplitude = 0.25;
    auto points = pwm_points({1}, settings);
    CHECK(points.size() == 5);
    CHECK_NEAR(points[0].value, -0.25, 1e-15);
    CHECK_NEAR(points[1].time, 0.95e-9, 1e-18);
    CHECK_NEAR(points[2].time, 1.05e-9, 1e-18);
    CHECK_NEAR(points[2].value, 0.25, 1e-15);
    CHECK_NEAR(points[4].time - points[3].time, 100e-12, 1e-18);
    CHECK_NEAR(points[4].value, -0.25, 1e-15);
    settings.t0 = 40e-12;
    CHECK_THROWS(pwm_points({1}, settings));
    CHECK_THROWS(pwm_points({4}, PwmSettings{}));
    settings = PwmSettings{};
    settings.edge = 130e-12;
    CHECK_THROWS(pwm_points({1}, settings));
}

// 20 % to 80 % of the swing on the rising edge and 80 % to 20 % on the falling one.
static std::pair<double, double> edge_times(const std::vector<PwlPoint> &points, double amplitude) {
    std::vector<double> time, value;
    for (const auto &p : points) {
        time.push_back(p.time);
        value.push_back(p.value);
    }
    auto low = crossings(time, value, -0.6 * amplitude);
    auto high = crossings(time, value, 0.6 * amplitude);
    CHECK(low.size() == 2 && high.size() == 2);
    CHECK(low[0].rising && high[0].rising && !low[1].rising && !high[1].rising);
    return {high[0].time - low[0].time, low[1].time - high[1].time};
}

TEST_CASE(edge_is_60_ps_from_20_to_80_percent) {
    PwmSettings settings;
    settings.t0 = 2e-9;
    auto [rise, fall] = edge_times(pwm_points({2}, settings), settings.amplitude);
    CHECK_NEAR(rise, 60e-12, 1e-16);
    CHECK_NEAR(fall, 60e-12, 1e-16);
    CHECK_NEAR(ramp_time(settings), 100e-12, 1e-18);

    // rail to rail
    auto points = pwm_points({2}, settings);
    CHECK_NEAR(points[2].time - points[1].time, 100e-12, 1e-18);
    CHECK_NEAR(points[4].time - points[3].time, 100e-12, 1e-18);

    settings.edge = 30e-12;
    std::tie(rise, fall) = edge_times(pwm_points({0}, settings), settings.amplitude);
    CHECK_NEAR(rise, 30e-12, 1e-16);
    CHECK_NEAR(fall, 30e-12, 1e-16);
}

TEST_CASE(step_is_one_rising_edge) {
    PwmSettings settings;
    settings.t0 = 1e-9;
    auto points = step_points(settings);
    CHECK(points.size() == 3);
    CHECK_NEAR(points[0].value, -0.4, 1e-15);
    CHECK_NEAR(points[1].time, 0.95e-9, 1e-18);
    CHECK_NEAR(points[2].time, 1.05e-9, 1e-18);
    CHECK_NEAR(points[2].value, 0.4, 1e-15);
    settings.t0 = 40e-12;
    CHECK_THROWS(step_points(settings));
}

TEST_CASE(tool_writes_source_and_bits) {
    std::string source = scratch("tx_source.sp");
    std::string bits = scratch("tx_bits.txt");
    auto run = run_tool("tx_pwl", "--pattern prbs7 --symbols 20 --t0-ns 2 --out-source " + source +
                                      " --out-bits " + bits + " --node-plus p --node-minus m");
    CHECK(run.status == 0);
    CHECK(run.figures.empty());

    auto sent = read_bits(bits);
    CHECK(sent.size() == 40);
    CHECK(sent == prbs7(40));

    std::string text = slurp(source);
    CHECK(text.rfind("vtx p m pwl(", 0) == 0);
    auto found = read_back(text);
    auto symbols = symbols_from_bits(sent);
    CHECK(found.size() == 40);
    for (std::size_t k = 0; k < symbols.size(); ++k) {
        CHECK_NEAR(found[2 * k].time, 2e-9 + 2e-9 * static_cast<double>(k), 1e-15);
        CHECK_NEAR(found[2 * k + 1].time - found[2 * k].time, falling_offset(symbols[k]), 1e-15);
    }
}

TEST_CASE(tool_starts_at_a_later_symbol) {
    std::string bits = scratch("tx_later_bits.txt");
    auto run = run_tool("tx_pwl", "--pattern prbs7 --symbols 13 --first-symbol 7 --t0-ns 2 --out-source " +
                                      scratch("tx_later.sp") + " --out-bits " + bits);
    CHECK(run.status == 0);
    auto whole = prbs7(40);
    CHECK(read_bits(bits) == std::vector<int>(whole.begin() + 14, whole.end()));

    run = run_tool("tx_pwl", "--pattern training --symbols 6 --first-symbol 2 --t0-ns 1 --out-source " +
                                 scratch("tx_later_training.sp") + " --out-bits " + bits);
    CHECK(run.status != 0);
    run = run_tool("tx_pwl", "--pattern prbs7 --symbols 6 --first-symbol -2 --t0-ns 1 --out-source " +
                                 scratch("tx_later_negative.sp") + " --out-bits " + bits);
    CHECK(run.status != 0);
}

TEST_CASE(tool_training_pattern) {
    std::string bits = scratch("tx_training_bits.txt");
    auto run = run_tool("tx_pwl", "--pattern training --symbols 6 --t0-ns 1 --out-source " +
                                      scratch("tx_training.sp") + " --out-bits " + bits);
    CHECK(run.status == 0);
    CHECK(read_bits(bits) == (std::vector<int>{0, 0, 0, 1, 1, 0, 1, 1, 1, 1, 0, 0}));
}

TEST_CASE(tool_alternating_pattern) {
    std::string source = scratch("tx_alternate.sp");
    std::string bits = scratch("tx_alternate_bits.txt");
    auto run = run_tool("tx_pwl", "--pattern alternate --symbols 4 --t0-ns 1 --out-source " + source +
                                      " --out-bits " + bits);
    CHECK(run.status == 0);
    CHECK(read_bits(bits) == (std::vector<int>{0, 0, 1, 1, 0, 0, 1, 1}));
    auto found = read_back(slurp(source));
    CHECK(found.size() == 8);
    CHECK_NEAR(found[1].time - found[0].time, 0.625e-9, 1e-15);
    CHECK_NEAR(found[3].time - found[2].time, 1.375e-9, 1e-15);
}

TEST_CASE(tool_step) {
    std::string source = scratch("tx_step.sp");
    auto run = run_tool("tx_pwl", "--pattern step --t0-ns 1 --out-source " + source);
    CHECK(run.status == 0);
    auto points = parse_pwl_source(slurp(source));
    CHECK(points.size() == 3);
    CHECK_NEAR(points[2].time - points[1].time, 100e-12, 1e-18);
    CHECK_NEAR(0.5 * (points[1].time + points[2].time), 1e-9, 1e-18);

    run = run_tool("tx_pwl", "--pattern step --t0-ns 1 --symbols 4 --out-source " + source);
    CHECK(run.status != 0);
}

TEST_CASE(tool_rejects_bad_arguments) {
    auto run = run_tool("tx_pwl", "--pattern prbs9 --symbols 6 --t0-ns 1 --out-source " + scratch("x.sp") +
                                      " --out-bits " + scratch("x.txt"));
    CHECK(run.status != 0);
    CHECK(run.err.find("prbs9") != std::string::npos);

    run = run_tool("tx_pwl", "--pattern prbs7 --symbols six --t0-ns 1 --out-source " + scratch("x.sp") +
                                 " --out-bits " + scratch("x.txt"));
    CHECK(run.status != 0);
    CHECK(run.err.find("--symbols") != std::string::npos);

    run = run_tool("tx_pwl", "--pattern prbs7 --symbols 6 --t0-ns 1 --out-bits " + scratch("x.txt"));
    CHECK(run.status != 0);
    CHECK(run.err.find("--out-source") != std::string::npos);
}

TEST_MAIN("transmitter")
