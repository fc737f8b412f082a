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
constexpr double comparator = 0.2e-9;
constexpr std::size_t settle = 2, timed = 4, block = settle + timed, symbols = 2 * block + 1;
const std::vector<long> codes{84, 92, 100, 108, 116, 124};

// Line delay of every symbol and latch, launch to dly. A NaN leaves that latch clock out, and a
// symbol with all three NaN has no launch either.
using Lines = std::vector<std::array<double, 3>>;

// Latch l and block b hold line[b][l] over the whole block, in ns.
Lines held(const std::array<std::array<double, 3>, 2> &line) {
    Lines lines(symbols);
    for (std::size_t k = 0; k < symbols; ++k)
        for (std::size_t latch = 0; latch < 3; ++latch) lines[k][latch] = line[k < block ? 0 : 1][latch] * 1e-9;
    return lines;
}

const Lines even = held({{{0.9, 1.2, 1.0}, {1.1, 1.3, 0.8}}});

// A PRBS7 run as the lane_range deck records it (lane_record).
Wave record(const Lines &lines) {
    return lane_record(symbols_from_bits(prbs7(2 * symbols)), lines, t0, arrival, comparator);
}

// Latch 1 alone, holding codes 84 and 108.
std::vector<HeldCode> latch1(const Lines &lines, double start = t0, std::size_t timed_symbols = timed) {
    const Wave whole = record(lines);
    Wave one;
    one.names = {"time", "v(inp)", "v(inn)", "v(launch)", "v(dly)"};
    one.columns = {whole.columns[0], whole.columns[1], whole.columns[2], whole.columns[3], whole.columns[4]};
    return held_code_delays(one, start, {84, 108}, settle, timed_symbols);
}

std::string saved(const std::string &name, const Lines &lines) {
    std::string path = scratch("lane_range_" + name + ".txt");
    write_wave(path, record(lines));
    return path;
}

ToolRun range_tool(const std::string &wave_8mm, const std::string &wave_25mm,
                   const std::string &code_list = "84,92,100,108,116,124", const std::string &more = "--settle 2 --timed 4") {
    return run_tool("lane_range", "--wave-8mm " + wave_8mm + " --wave-25mm " + wave_25mm + " --t0-ns 10 --codes " +
                                      code_list + " " + more);
}

}  // namespace

TEST_CASE(known_answer) {
    auto rows = latch1(even);
    CHECK(rows.size() == 2 && rows[0].code == 84 && rows[1].code == 108);
    CHECK(rows[0].timed == 4 && rows[0].missed == 0 && rows[1].missed == 0);
    CHECK_NEAR(rows[0].low, 1.1e-9, 1e-12);
    CHECK_NEAR(rows[1].high, 1.3e-9, 1e-12);

    std::string path = saved("even", even);
    auto run = range_tool(path, path);
    CHECK(run.status == 0);
    const double expected[] = {1.1, 1.4, 1.2, 1.3, 1.5, 1.0};
    for (std::size_t index = 0; index < codes.size(); ++index)
        for (const char *trace : {"_8mm", "_25mm"}) {
            std::string code = std::to_string(codes[index]);
            CHECK_NEAR(figure(run, "min_ns_code" + code + trace), expected[index], 1e-3);
            CHECK_NEAR(figure(run, "max_ns_code" + code + trace), expected[index], 1e-3);
            CHECK(figure(run, "missed_code" + code + trace) == 0);
        }
    CHECK_NEAR(figure(run, "range_ns_8mm"), 1.5, 1e-3);
    CHECK(figure(run, "range_code_25mm") == 116);
    CHECK_NEAR(figure(run, "range_ns"), 1.5, 1e-3);
}

TEST_CASE(worst_symbol_first_or_last) {
    for (auto [short_symbol, long_symbol] : {std::pair{2u, 5u}, std::pair{5u, 2u}}) {
        auto lines = even;
        lines[short_symbol][0] = 0.85e-9;
        lines[long_symbol][0] = 0.97e-9;
        auto rows = latch1(lines);
        CHECK_NEAR(rows[0].low, 1.05e-9, 1e-12);
        CHECK_NEAR(rows[0].high, 1.17e-9, 1e-12);
        CHECK_NEAR(rows[1].low, 1.3e-9, 1e-12);
    }
}

TEST_CASE(settling_symbols_are_dropped) {
    auto lines = even;
    lines[1][0] = 1.5e-9;  // long, block 0
    lines[6][0] = 0.2e-9;  // short, block 1
    lines[7][0] = NAN;     // no clock, block 1
    auto rows = latch1(lines);
    CHECK(rows[0].missed == 0 && rows[1].missed == 0);
    CHECK_NEAR(rows[0].high, 1.1e-9, 1e-12);
    CHECK_NEAR(rows[1].low, 1.3e-9, 1e-12);
}

TEST_CASE(missed_clock_drops_its_code) {
    auto lines = held({{{1.3, 1.0, 0.9}, {1.1, 1.2, 0.8}}});
    lines[3][0] = NAN;
    auto rows = latch1(lines);
    CHECK(rows[0].missed == 1 && rows[0].timed == 4 && rows[1].missed == 0);
    CHECK_NEAR(rows[0].low, 1.5e-9, 1e-12);

    std::string path = saved("missed", lines);
    auto run = range_tool(path, path);
    CHECK(run.status == 0);
    CHECK(figure(run, "missed_code84_8mm") == 1);
    CHECK(figure(run, "min_ns_code84_8mm") == 0);
    CHECK_NEAR(figure(run, "max_ns_code84_8mm"), 1.5, 1e-3);
    CHECK_NEAR(figure(run, "range_ns_8mm"), 1.4, 1e-3);
    CHECK(figure(run, "range_code_8mm") == 116);
}

TEST_CASE(held_range_in_both_orders) {
    HeldCode shorter{10, 1.0e-9, 1.1e-9, 4, 0}, longer{20, 1.2e-9, 1.3e-9, 4, 0};
    long code = 0;
    CHECK_NEAR(held_range({shorter, longer}, code), 1.2e-9, 1e-15);
    CHECK(code == 20);
    CHECK_NEAR(held_range({longer, shorter}, code), 1.2e-9, 1e-15);
    CHECK(code == 20);

    longer.missed = shorter.missed = 1;
    CHECK(held_range({shorter, longer}, code) == 0);
    CHECK(code == -1);
}

TEST_CASE(tool_takes_the_smaller_trace) {
    std::string even_path = saved("even", even);
    std::string short_path = saved("short", held({{{0.9, 1.2, 1.0}, {1.1, 1.15, 0.8}}}));

    auto run = range_tool(short_path, even_path);
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "range_ns_8mm"), 1.4, 1e-3);
    CHECK_NEAR(figure(run, "range_ns_25mm"), 1.5, 1e-3);
    CHECK(figure(run, "range_code_8mm") == 92);
    CHECK_NEAR(figure(run, "range_ns"), 1.4, 1e-3);

    run = range_tool(even_path, short_path);
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "range_ns_8mm"), 1.5, 1e-3);
    CHECK_NEAR(figure(run, "range_ns"), 1.4, 1e-3);
}

TEST_CASE(bad_inputs_fail) {
    CHECK_THROWS(latch1(even, t0, 0));
    CHECK_THROWS(latch1(even, t0, 5));                   // more symbols sent than launched
    CHECK_THROWS(latch1(even, t0 + symbol_period));      // launches a period early
    CHECK_THROWS(latch1(even, t0 - symbol_period));      // a period late
    auto lines = even;
    lines[5] = {NAN, NAN, NAN};
    CHECK_THROWS(latch1(lines));                         // a launch missing
    CHECK_THROWS(held_code_delays(record(even), t0, {84, 108}, settle, timed));  // seven columns

    std::string good = saved("even", even);
    CHECK(range_tool(good, good).status == 0);
    CHECK(range_tool(good, scratch("lane_range_absent.txt")).status != 0);
    CHECK(range_tool(good, saved("no_launch", lines)).status != 0);
    CHECK(run_tool("lane_range", "--wave-8mm " + good + " --wave-25mm " + good + " --t0-ns 12 --codes "
                                 "84,92,100,108,116,124 --settle 2 --timed 4").status != 0);

    std::string garbled = scratch("lane_range_garbled.txt");
    std::ofstream(garbled) << " time v(outp) v(outn) v(launch) v(dly1) v(dly2) v(dly3)\n 0 1.1 1.3 0 0 0 zero\n";
    CHECK(range_tool(good, garbled).status != 0);

    CHECK(range_tool(good, good, "84,92,100,108,116").status != 0);
    CHECK(range_tool(good, good, "84,92,100,108,116,84").status != 0);
    CHECK(range_tool(good, good, "84,92,100,108,116,128").status != 0);
    CHECK(range_tool(good, good, "84,92,100,108,116,124", "--settle 2 --timed 0").status != 0);
}

TEST_MAIN("lane_range")
