#include <cmath>
#include <functional>
#include <fstream>

#include "check.hpp"
#include "lira/latch.hpp"
#include "tool_run.hpp"

using namespace lira;

// One latch clock of a synthetic search record.
struct Cycle {
    int trim;
    int mode;         // 0 level, 1 falling edge, -1 rising edge
    double level;     // level searches: the differential input
    double crossing;  // edge searches: the zero crossing, seconds after the clock
    bool high;
};

// Search record with a clock every 2 ns from 2 ns: dly 40 ps ramps, t settling 150 ps after its clock,
// code, mode and level changing 1.5 ns after the clock before theirs, edges of 3 mV/ps between +-0.15 V.
// With a tail, the record stops that long after its last clock in place of clocking once more.
static Wave record(const std::vector<Cycle> &cycles, bool edges, double tail = 0) {
    const double period = 2e-9, start = 2e-9, slope = 3e9, swing = 0.15;
    std::vector<PwlPoint> dly{{0, 0}}, t{{0, 0}}, vin{{0, cycles.front().level}}, mode{{0, 1.0 * cycles.front().mode}};
    std::vector<std::vector<PwlPoint>> bit(5);
    auto bits = [](int trim) {
        int magnitude = std::abs(trim);
        return std::vector<double>{1.8 * (magnitude & 1), 1.8 * ((magnitude >> 1) & 1), 1.8 * ((magnitude >> 2) & 1),
                                   1.8 * ((magnitude >> 3) & 1), trim < 0 ? 1.8 : 0.0};
    };
    for (int b = 0; b < 5; ++b) bit[b].push_back({0, bits(cycles.front().trim)[b]});
    std::vector<PwlPoint> diff{{0, swing}};

    for (std::size_t k = 0; k <= cycles.size(); ++k) {
        double clock = start + period * static_cast<double>(k);
        if (k == cycles.size() && tail > 0) break;
        dly.push_back({clock - 20e-12, 0});
        dly.push_back({clock + 20e-12, 1.8});
        dly.push_back({clock + 1e-9, 1.8});
        dly.push_back({clock + 1.04e-9, 0});
        if (k == cycles.size()) break;
        const Cycle &c = cycles[k];
        t.push_back({clock + 130e-12, t.back().value});
        t.push_back({clock + 170e-12, c.high ? 1.8 : 0.0});
        if (k + 1 < cycles.size()) {
            const Cycle &next = cycles[k + 1];
            double change = clock + 1.5e-9;
            vin.push_back({change, c.level});
            vin.push_back({change + 50e-12, next.level});
            mode.push_back({change, 1.0 * c.mode});
            mode.push_back({change + 50e-12, 1.0 * next.mode});
            for (int b = 0; b < 5; ++b) {
                bit[b].push_back({change, bits(c.trim)[b]});
                bit[b].push_back({change + 50e-12, bits(next.trim)[b]});
            }
        }
        double sign = c.mode == -1 ? -1.0 : 1.0;
        double cross = clock + (c.mode == 0 ? 0.5e-9 : c.crossing);
        diff.push_back({clock - 0.5e-9, sign * swing});
        diff.push_back({cross - swing / slope, sign * swing});
        diff.push_back({cross + swing / slope, -sign * swing});
        diff.push_back({clock + 1.3e-9, -sign * swing});
        diff.push_back({clock + 1.6e-9, sign * swing});
    }

    Wave wave;
    std::vector<double> time;
    double stop = tail > 0 ? start + period * static_cast<double>(cycles.size() - 1) + tail
                           : start + period * static_cast<double>(cycles.size() + 1);
    for (long i = 0; i * 2e-12 <= stop; ++i) time.push_back(static_cast<double>(i) * 2e-12);
    wave.names = {"time", "v(vin)", "v(dly)", "v(t)", "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)"};
    wave.columns = {time, sample_pwl(vin, time), sample_pwl(dly, time), sample_pwl(t, time), sample_pwl(bit[4], time),
                    sample_pwl(bit[3], time), sample_pwl(bit[2], time), sample_pwl(bit[1], time), sample_pwl(bit[0], time)};
    if (edges) {
        auto d = sample_pwl(diff, time);
        std::vector<double> inp, inn;
        for (double v : d) {
            inp.push_back(1.3 + 0.5 * v);
            inn.push_back(1.3 - 0.5 * v);
        }
        wave.names.insert(wave.names.end(), {"v(mode)", "v(inp)", "v(inn)"});
        wave.columns.push_back(sample_pwl(mode, time));
        wave.columns.push_back(inp);
        wave.columns.push_back(inn);
    }
    return wave;
}

// Offset 12 mV at trim 0, rising 5 mV a code as a positive trim favours high: the latch says high
// above a level of -offset. A bump raises one code's offset to make a reversed step after it.
static int bumped_trim = 99;
static double trim_slope = 5e-3;
static double known_offset(int trim) { return 12e-3 + trim_slope * trim + (trim == bumped_trim ? 8e-3 : 0); }

// Level searches as the deck runs them: wide from zero for the first code, then 3 decisions from 8 mV.
static std::vector<Cycle> level_searches(const std::vector<int> &trims) {
    std::vector<Cycle> cycles;
    double level = 0;
    for (std::size_t i = 0; i < trims.size(); ++i) {
        double step = i == 0 ? 0.128 : 0.008;
        int count = i == 0 ? 9 : 3;
        for (int j = 0; j < count; ++j) {
            bool high = level > -known_offset(trims[i]);
            cycles.push_back({trims[i], 0, level, 0, high});
            level += high ? -step : step;
            step *= 0.5;
        }
    }
    return cycles;
}

static std::vector<int> every_code() {
    std::vector<int> trims;
    for (int trim = -15; trim <= 15; ++trim) trims.push_back(trim);
    return trims;
}

TEST_CASE(level_search_gives_known_offsets) {
    auto points = offsets_from_trims(latch_decisions(record(level_searches(every_code()), false)));
    CHECK(points.size() == 31);
    // the narrow searches end on a 4 mV bracket, the wide one on 0.5 mV
    for (const auto &point : points) CHECK_NEAR(point.offset * 1e3, known_offset(point.trim) * 1e3, 2.0);
    CHECK_NEAR(points.front().offset * 1e3, -63.0, 0.5);
    CHECK_NEAR(points.back().offset * 1e3, 87.0, 2.0);
}

TEST_CASE(dly_overshoot_does_not_move_the_clocks) {
    auto wave = record(level_searches({-15, -14}), false);
    auto clean = latch_decisions(wave);

    // dly rings to 2.2 V for 40 ps after each rise, as the receiver's dly overshoots vdd
    auto &dly = wave.columns[2];
    const auto &time = wave.columns[0];
    for (std::size_t i = 1; i < time.size(); ++i) {
        double into = std::fmod(time[i] - 2e-9 + 1e-13, 2e-9);
        if (time[i] > 2e-9 && into > 20e-12 && into < 60e-12) dly[i] = 2.2;
    }
    auto rung = latch_decisions(wave);
    CHECK(rung.size() == clean.size());
    for (std::size_t k = 0; k < clean.size() && k < rung.size(); ++k) CHECK_NEAR(rung[k].clock, clean[k].clock, 1e-14);
    CHECK_NEAR(clean[1].clock, 4e-9, 1e-14);
}

TEST_CASE(stray_decision_before_the_search_is_ignored) {
    // A clock before the first launch edge reads high at zero, far from a threshold of +63 mV.
    auto cycles = level_searches({-15, -14});
    cycles.insert(cycles.begin(), Cycle{-15, 0, 0.0, 0, true});
    auto points = offsets_from_levels(latch_decisions(record(cycles, false)));
    CHECK_NEAR(points.front().offset * 1e3, -63.0, 1.0);
}

// Trim 0 reads low at -8 mV after reading high at -10 mV, as when a late t turns part of a step the
// wrong way. The latest pair alone would give a tidy 2 mV bracket.
static std::vector<Cycle> contradicting_searches(bool contradiction_first) {
    auto cycles = level_searches(every_code());
    std::vector<Cycle> zero{{0, 0, -0.020, 0, false}, {0, 0, -0.005, 0, true}, {0, 0, -0.010, 0, true},
                            {0, 0, -0.008, 0, false}};
    if (contradiction_first) std::swap(zero[0], zero[3]);
    std::vector<Cycle> out;
    for (const auto &cycle : cycles)
        if (cycle.trim != 0) out.push_back(cycle);
        else if (out.back().trim != 0) out.insert(out.end(), zero.begin(), zero.end());
    return out;
}

TEST_CASE(contradicting_decisions_fail) {
    for (bool first : {false, true}) {
        auto decisions = latch_decisions(record(contradicting_searches(first), false));
        CHECK_THROWS(offsets_from_trims(decisions));
        CHECK(offsets_from_levels(decisions).size() == 31);
    }
    auto clean = offsets_from_trims(latch_decisions(record(level_searches(every_code()), false)));
    CHECK(clean.size() == 31);
}

TEST_CASE(search_that_never_turns_fails) {
    std::vector<Cycle> cycles;
    for (int j = 0; j < 6; ++j) cycles.push_back({0, 0, 0.01 * j, 0, true});
    CHECK_THROWS(offsets_from_levels(latch_decisions(record(cycles, false))));
    CHECK_THROWS(offsets_from_trims(latch_decisions(record(cycles, false))));
}

TEST_CASE(code_coming_back_fails) {
    auto cycles = level_searches({-1, 0, -1});
    CHECK_THROWS(offsets_from_levels(latch_decisions(record(cycles, false))));
}

// DECK SEARCH
// The deck's 19 decisions: a sign search at zero input that ends on trims n and n+1, two levels at
// each of n, n-1, n+1, n+2 and n+3, and two at each of trims -15 and 15 from a prediction at 2.35 mV
// a code.
static std::vector<Cycle> deck_search(const std::function<double(int)> &offset) {
    std::vector<Cycle> cycles;
    auto decide = [&](int trim, double level) {
        bool high = level > -offset(trim);
        cycles.push_back({trim, 0, level, 0, high});
        return high;
    };
    int trial = 0;
    bool high = decide(trial, 0);
    for (int step : {8, 4, 2, 1}) {
        trial += high ? -step : step;
        high = decide(trial, 0);
    }
    int n = trial - (high ? 1 : 0);
    int less = std::max(n - 1, -15), at = std::max(n, -15), next = std::min(n + 1, 15), after = std::min(n + 2, 15);
    int third = std::min(n + 3, 15);

    // brackets at n and n+1, with a guessed far end where a search did not turn
    double n_low, n_high, next_low, next_high;
    if (decide(at, 4e-3)) {
        bool second = decide(at, 2e-3);
        n_low = second ? 0 : 2e-3;
        n_high = second ? 2e-3 : 4e-3;
    } else {
        bool second = decide(at, 8e-3);
        n_low = second ? 4e-3 : 8e-3;
        n_high = second ? 8e-3 : 12e-3;
    }
    double less_middle;
    if (decide(less, n_high + 2e-3)) {
        decide(less, n_low - 1e-3);
        less_middle = 0.5 * (n_low + n_high + 1e-3);
    } else {
        decide(less, n_high + 6e-3);
        less_middle = n_high + 4e-3;
    }
    if (decide(next, -4e-3)) {
        bool second = decide(next, -8e-3);
        next_low = second ? -12e-3 : -8e-3;
        next_high = second ? -8e-3 : -4e-3;
    } else {
        bool second = decide(next, -2e-3);
        next_low = second ? -4e-3 : -2e-3;
        next_high = second ? -2e-3 : 0;
    }
    double after_middle;
    if (decide(after, next_low - 2e-3)) {
        decide(after, next_low - 6e-3);
        after_middle = next_low - 4e-3;
    } else {
        decide(after, next_high + 1e-3);
        after_middle = 0.5 * (next_low - 1e-3 + next_high);
    }
    double third_level = after_middle - 2e-3;
    decide(third, decide(third, third_level) ? third_level - 4e-3 : third_level + 3e-3);

    const double nominal = 2.35e-3;
    double level = less_middle + nominal * (less + 15), step = 2e-3 + 0.35e-3 * (less + 15);
    decide(-15, decide(-15, level) ? level - step : level + step);
    level = after_middle - nominal * (15 - after);
    step = 2e-3 + 0.35e-3 * (15 - after);
    decide(15, decide(15, level) ? level - step : level + step);
    return cycles;
}

// -7 mV at trim 0 and 2.4 mV a code: the null lies between trims 2 and 3.
static double deck_offset(int trim) { return -7e-3 + 2.4e-3 * trim; }

TEST_CASE(deck_search_gives_known_rows) {
    auto rows = offsets_from_trims(latch_decisions(record(deck_search(deck_offset), false, 1.6e-9), true));
    std::vector<int> trims;
    for (const auto &row : rows) {
        trims.push_back(row.trim);
        CHECK(std::fabs(row.offset - deck_offset(row.trim)) <= 0.5 * row.bracket + 1e-6);
    }
    CHECK((trims == std::vector<int>{-15, 1, 2, 3, 4, 5, 15}));
    // trim 2 read low at 2 mV and high at 4 mV, trim 3 high at zero and low at -2 mV
    CHECK_NEAR(rows[2].offset * 1e3, -3.0, 1e-3);
    CHECK_NEAR(rows[2].bracket * 1e3, 2.0, 1e-3);
    CHECK_NEAR(rows[3].offset * 1e3, 1.0, 1e-3);
    CHECK_NEAR(rows[3].bracket * 1e3, 2.0, 1e-3);
    CHECK_NEAR(rows[0].offset * 1e3, -43.0, 4.0);
    // trim 5 read high at -3.5 mV and low at -7.5 mV
    CHECK_NEAR(rows[5].offset * 1e3, 5.5, 1e-3);
    CHECK_NEAR(rows[6].offset * 1e3, 29.0, 4.0);
    CHECK_NEAR(offset_at(rows, 0) * 1e3, -7.0, 1.5);
}

TEST_CASE(last_decision_read_at_the_end) {
    auto cycles = deck_search(deck_offset);
    auto ended = latch_decisions(record(cycles, false, 1.6e-9), true);
    CHECK(ended.size() == cycles.size());
    for (std::size_t k = 0; k < ended.size() && k < cycles.size(); ++k) CHECK(ended[k].high == cycles[k].high);
    CHECK(latch_decisions(record(cycles, false, 1.6e-9)).size() == cycles.size() - 1);
    CHECK_THROWS(latch_decisions(record(cycles, false, 0.8e-9), true));
}

TEST_CASE(sign_against_the_rows_fails) {
    // trim -8 reads high at zero input, where the rows give an offset of about -28 mV
    auto cycles = deck_search(deck_offset);
    cycles.insert(cycles.begin() + 2, Cycle{-8, 0, 0.0, 0, true});
    CHECK_THROWS(offsets_from_trims(latch_decisions(record(cycles, false, 1.6e-9), true)));
    cycles[2].high = false;
    CHECK(offsets_from_trims(latch_decisions(record(cycles, false, 1.6e-9), true)).size() == 7);
}

TEST_CASE(near_trim_that_never_turns_fails) {
    // a step of 9 mV from trim 1 to 2 leaves trim 1 past the reach of its two decisions
    auto cycles = deck_search([](int trim) { return deck_offset(trim) - (trim <= 1 ? 9e-3 : 0); });
    auto decisions = latch_decisions(record(cycles, false, 1.6e-9), true);
    int at_one = 0;
    for (const auto &decision : decisions) at_one += decision.trim == 1;
    CHECK(at_one == 2);
    CHECK_THROWS(offsets_from_trims(decisions));
}

TEST_CASE(far_trim_that_never_turns_fails) {
    // 30 mV above the line, trim 15 lies past the 8 mV reach of its two decisions
    auto cycles = deck_search([](int trim) { return -7e-3 + 2.4e-3 * trim + (trim == 15 ? 30e-3 : 0); });
    CHECK_THROWS(offsets_from_trims(latch_decisions(record(cycles, false, 1.6e-9), true)));
    cycles.resize(cycles.size() - 2);
    CHECK_THROWS(offsets_from_trims(latch_decisions(record(cycles, false, 1.6e-9), true)));
}

TEST_CASE(reversed_trim_is_not_read_as_a_null) {
    // A trim wired with the wrong sign: every trial reads high, the pair shrinks to trim -15, and
    // neither far trim turns at the levels the nominal step predicts.
    auto cycles = deck_search([](int trim) { return 12e-3 - 2.4e-3 * trim; });
    auto decisions = latch_decisions(record(cycles, false, 1.6e-9), true);
    for (int k = 0; k < 5; ++k) CHECK(decisions[k].high);
    CHECK(decisions[4].trim == -15);
    CHECK_THROWS(offsets_from_trims(decisions));
}

TEST_CASE(missing_column_fails) {
    auto wave = record(level_searches({0, 1}), false);
    wave.names.erase(wave.names.begin() + 3);
    wave.columns.erase(wave.columns.begin() + 3);
    CHECK_THROWS(latch_decisions(wave));
}

// Edge searches around a sampling instant 20 ps after the clock and a threshold of +30 mV, which moves
// the falling flip to 30 ps and the rising one to 10 ps.
static std::vector<Cycle> edge_sweeps(int trim) {
    std::vector<Cycle> cycles;
    for (int mode : {1, -1}) {
        double crossing = 0, step = 64e-12;
        for (int k = 0; k < 10; ++k) {
            bool high = mode == 1 ? crossing > 30e-12 : crossing < 10e-12;
            cycles.push_back({trim, mode, 0, crossing, high});
            crossing += (mode == 1) == high ? -step : step;
            step *= 0.5;
        }
    }
    return cycles;
}

TEST_CASE(edge_searches_give_aperture_and_offset) {
    auto cycles = level_searches({3});
    auto edges = edge_sweeps(3);
    cycles.insert(cycles.end(), edges.begin(), edges.end());
    auto points = apertures_from_edges(latch_decisions(record(cycles, true)), 3e9);
    CHECK(points.size() == 1);
    CHECK(points[0].trim == 3);
    CHECK_NEAR(points[0].aperture * 1e12, 20.0, 1.0);
    CHECK_NEAR(points[0].offset * 1e3, -30.0, 3.0);
}

TEST_CASE(edge_search_without_rising_partner_fails) {
    auto cycles = edge_sweeps(0);
    cycles.resize(10);
    CHECK_THROWS(apertures_from_edges(latch_decisions(record(cycles, true)), 3e9));
}

TEST_CASE(step_slope_of_known_ramp) {
    Wave step;
    step.names = {"time", "v"};
    for (int i = 0; i <= 400; ++i) {
        double t = i * 5e-12;
        step.columns.resize(2);
        step.columns[0].push_back(t);
        step.columns[1].push_back(std::min(0.2, std::max(-0.2, 3e9 * (t - 1e-9))));
    }
    CHECK_NEAR(step_slope(step) * 1e-9, 3.0, 0.03);

    for (double &v : step.columns[1]) v = -v;
    CHECK_THROWS(step_slope(step));
}

TEST_CASE(parameter_tables_read_and_write) {
    std::string text = "# set\ncorner ss\ntable step_25mm time v  # comment\n0 -0.2\n1e-10 0.2\nend\n"
                       "table other a b\n1 2\nend\n";
    auto table = parameter_table_columns(text, "step_25mm");
    CHECK(table.names.size() == 2);
    CHECK_NEAR(table.columns[1][1], 0.2, 1e-12);
    CHECK_THROWS(parameter_table_columns(text, "missing"));
    CHECK_THROWS(parameter_table_columns("table step_25mm time v\n0 1 2\nend\n", "step_25mm"));
    CHECK_THROWS(parameter_table_columns("table step_25mm time v\n0 1\n", "step_25mm"));

    auto written = parameter_table("latch_offset", {"trim", "offset"}, {{-1, 2.5e-3}, {0, -1e-3}});
    CHECK(written == "table latch_offset trim offset\n-1 2.500000e-03\n0 -1.000000e-03\nend\n");
}

TEST_CASE(trim_search_output_parsed) {
    auto result = parse_trim_residual("trim_found = -4\nresidual_v = -0.0021\n");
    CHECK(result.trim_found == -4);
    CHECK_NEAR(result.residual, -0.0021, 1e-12);
    CHECK_THROWS(parse_trim_residual("trim_found = 3\n"));
    CHECK_THROWS(parse_trim_residual("trim_found = 3\nresidual_v = 1x\n"));
}

// TOOL
static ToolRun sample_run(const Wave &record, const std::string &search_tool) {
    std::string wave = scratch("latch_offset_wave.txt");
    write_wave(wave, record);
    return run_tool("latch_table", "--wave " + wave + " --out " + scratch("latch_offset_table.txt") +
                                       " --params tests/cases/latch/params.txt --residual-tool tests/cases/latch/" +
                                       search_tool);
}

TEST_CASE(tool_sample_mode_converts_residual_by_slope) {
    auto run = sample_run(record(deck_search(deck_offset), false, 1.6e-9), "trim_search_stub.sh");
    CHECK(run.status == 0);
    // The stub reports -3 mV at trim 2; the step table rises at 3 mV/ps.
    CHECK_NEAR(figure(run, "residual_ps"), 1.0, 0.02);
    CHECK_NEAR(figure(run, "residual_mv"), -3.0, 1e-6);
    CHECK_NEAR(figure(run, "residual_bracket_mv"), 2.0, 1e-3);
    CHECK(figure(run, "trim_found") == 2);
    CHECK_NEAR(figure(run, "offset_trim0_mv"), -7.0, 1.5);
    CHECK_NEAR(figure(run, "slope_mv_per_ps"), 3.0, 0.03);
    CHECK(figure(run, "trim_reversed_steps") == 0);
    // trim -15's bracket, 2 mV and 0.35 mV for each of the 16 codes from trim 1
    CHECK_NEAR(figure(run, "search_bracket_max_mv"), 7.6, 1e-3);
    // rows -15, 1, 2, 3, 4 and 15, with trim 2 to 3 the steepest at 4 mV
    CHECK_NEAR(figure(run, "trim_step_max_mv"), 4.0, 1e-3);
    std::string table = slurp(scratch("latch_offset_table.txt"));
    CHECK(table.rfind("table latch_offset trim offset\n-15 ", 0) == 0);
    CHECK(table.find("\n2 -3.000000e-03\n3 1.000000e-03\n") != std::string::npos);

    // the full sweep of the earlier deck reads the same way, a row at every trim
    auto sweep = sample_run(record(level_searches(every_code()), false), "trim_search_stub.sh");
    CHECK(sweep.status == 0);
    CHECK_NEAR(figure(sweep, "offset_trim0_mv"), 12.0, 2.0);
    CHECK(figure(sweep, "trim_reversed_steps") == 0);
}

TEST_CASE(tool_picks_the_widest_bracket_in_both_orders) {
    // One more decision inside a far row's bracket halves it, leaving the other far row the widest:
    // 5.85 mV at trim 15 (11 codes from trim 4) and 7.6 mV at trim -15 (16 codes from trim 1).
    for (auto [narrowed, widest] : {std::pair<int, double>{-15, 5.85}, {15, 7.6}}) {
        auto cycles = deck_search(deck_offset);
        double low = -INFINITY, high = INFINITY;
        for (const auto &cycle : cycles) {
            if (cycle.trim != narrowed) continue;
            if (cycle.high)
                high = std::min(high, cycle.level);
            else
                low = std::max(low, cycle.level);
        }
        double middle = 0.5 * (low + high);
        cycles.push_back({narrowed, 0, middle, 0, middle > -deck_offset(narrowed)});
        auto run = sample_run(record(cycles, false, 1.6e-9), "trim_search_stub.sh");
        CHECK(run.status == 0);
        CHECK_NEAR(figure(run, "search_bracket_max_mv"), widest, 1e-3);
    }
}

TEST_CASE(tool_picks_the_smaller_range_in_both_orders) {
    // -7 mV at trim 0, 2 mV a code on one side of it and 2.6 mV on the other: 30 mV against 39 mV
    for (bool shallow_below : {true, false}) {
        auto offset = [shallow_below](int trim) {
            double below = shallow_below ? 2e-3 : 2.6e-3, above = shallow_below ? 2.6e-3 : 2e-3;
            return -7e-3 + (trim < 0 ? below : above) * trim;
        };
        auto run = sample_run(record(deck_search(offset), false, 1.6e-9), "trim_search_stub.sh");
        CHECK(run.status == 0);
        CHECK_NEAR(figure(run, "trim_range_mv"), 30.0, 3.5);
    }
}

TEST_CASE(tool_picks_the_steepest_step_in_both_orders) {
    // 2 mV a code as on the extracted latch, so an 8 mV bump stays within the narrow search's reach
    trim_slope = 2e-3;
    for (int bump : {-10, 4}) {
        bumped_trim = bump;
        auto bumped = sample_run(record(level_searches(every_code()), false), "trim_search_stub.sh");
        CHECK(bumped.status == 0);
        CHECK(figure(bumped, "trim_reversed_steps") == 1);
        CHECK_NEAR(figure(bumped, "trim_step_max_mv"), 10.0, 2.0);
    }
    bumped_trim = 99;

    // A trim wired with the wrong sign makes every step reversed, at 9 mV a code to clear the 4 mV brackets.
    trim_slope = -9e-3;
    auto swapped = sample_run(record(level_searches(every_code()), false), "trim_search_stub.sh");
    trim_slope = 5e-3;
    CHECK(swapped.status == 0);
    CHECK(figure(swapped, "trim_reversed_steps") == 30);
}

TEST_CASE(tool_sample_mode_fails_without_a_result) {
    auto deck = record(deck_search(deck_offset), false, 1.6e-9);
    auto failing = sample_run(deck, "trim_search_fails.sh");
    CHECK(failing.status != 0);
    CHECK(failing.figures.count("residual_ps") == 0);

    // trim 7 is interpolated, never measured
    auto unmeasured = sample_run(deck, "trim_search_unmeasured.sh");
    CHECK(unmeasured.status != 0);
    CHECK(unmeasured.figures.count("residual_ps") == 0);

    std::string wave = scratch("latch_offset_wave.txt");
    auto no_params = run_tool("latch_table", "--wave " + wave + " --out " + scratch("latch_offset_table.txt") +
                                                 " --params " + scratch("no_such_params.txt") +
                                                 " --residual-tool tests/cases/latch/trim_search_stub.sh");
    CHECK(no_params.status != 0);
    auto no_wave = run_tool("latch_table", "--wave " + scratch("no_such_wave.txt") +
                                               " --params tests/cases/latch/params.txt"
                                               " --residual-tool tests/cases/latch/trim_search_stub.sh");
    CHECK(no_wave.status != 0);
    CHECK(no_wave.figures.empty());
    auto garbled = run_tool("latch_table", "--wave tests/cases/wave/garbled.txt --params tests/cases/latch/params.txt"
                                           " --residual-tool tests/cases/latch/trim_search_stub.sh");
    CHECK(garbled.status != 0);
    CHECK(garbled.figures.empty());
}

TEST_CASE(tool_characterisation_writes_both_tables) {
    std::vector<Cycle> cycles;
    for (int trim : {-15, -8, 0, 8, 15}) {
        auto levels = level_searches({trim});
        auto edges = edge_sweeps(trim);
        cycles.insert(cycles.end(), levels.begin(), levels.end());
        cycles.insert(cycles.end(), edges.begin(), edges.end());
    }
    std::string wave = scratch("latch_char_wave.txt");
    write_wave(wave, record(cycles, true));
    std::string out = scratch("latch_table.txt");
    auto run = run_tool("latch_table", "--wave " + wave + " --out " + out);
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "aperture_trim0_ps"), 20.0, 1.0);
    CHECK_NEAR(figure(run, "offset_trim0_mv"), 12.0, 1.0);
    CHECK_NEAR(figure(run, "trim_step_mv"), 5.0, 0.1);
    std::string text = slurp(out);
    CHECK(text.find("table aperture trim aperture\n-15 ") != std::string::npos);
    CHECK(text.find("table latch_offset trim offset\n-15 ") != std::string::npos);

    auto missing = run_tool("latch_table", "--wave " + scratch("no_such_wave.txt") + " --out " + out);
    CHECK(missing.status != 0);
}

TEST_MAIN("latch")
