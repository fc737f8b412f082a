#include <fstream>
#include <sstream>

#include "check.hpp"
#include "model/params.hpp"

using namespace model;

#define CHECK_NOTHROW_PARAMS(text) require_link_params(parse_params(text, "good"))

namespace {

const std::string cases = "tests/cases/model/";

const std::string small =
    "# comment line\n"
    "corner ss   # trailing comment\n"
    "vdd 1.71\n"
    "table line code delay spread\n"
    "0 3e-10 1e-12\n"
    "127 1.6e-9 2e-12\n"
    "end\n";

}  // namespace

// COMPARISON WITH THE COMMITTED SET
TEST_CASE(equal_sets_have_no_differences) {
    auto params = parse_params(small, "small");
    CHECK(param_differences(params, params, 1e-5).empty());
}

TEST_CASE(a_changed_number_is_named_in_either_order) {
    auto base = parse_params(small, "base");
    auto doubled = parse_params(
        "corner ss\nvdd 1.71\ntable line code delay spread\n0 3e-10 1e-12\n127 1.6e-9 4e-12\nend\n", "doubled");
    auto forward = param_differences(doubled, base, 1e-5);
    auto backward = param_differences(base, doubled, 1e-5);
    CHECK(forward.size() == 1);
    CHECK(backward.size() == 1);
    CHECK(forward[0].find("spread") != std::string::npos);
    CHECK(forward[0].find("row 2") != std::string::npos);
}

TEST_CASE(a_change_below_the_tolerance_is_no_difference) {
    auto base = parse_params(small, "base");
    // 1e-12 is the column's largest magnitude, so 1e-19 is 1e-7 of it; the first row's spread moves
    auto near = parse_params(
        "corner ss\nvdd 1.71\ntable line code delay spread\n0 3e-10 1.0000001e-12\n127 1.6e-9 2e-12\nend\n", "near");
    CHECK(param_differences(near, base, 1e-5).empty());
    CHECK(param_differences(near, base, 1e-8).size() == 1);
}

TEST_CASE(swapped_rows_differ) {
    auto base = parse_params(small, "base");
    auto swapped = parse_params(
        "corner ss\nvdd 1.71\ntable line code delay spread\n127 1.6e-9 2e-12\n0 3e-10 1e-12\nend\n", "swapped");
    CHECK(param_differences(swapped, base, 1e-5).size() == 6);
}

TEST_CASE(missing_parts_and_corner_are_named) {
    auto base = parse_params(small, "base");
    auto lacking = parse_params("corner ss\nvtt 0.9\n", "lacking");
    auto forward = param_differences(lacking, base, 1e-5);
    auto backward = param_differences(base, lacking, 1e-5);
    // vtt new, vdd gone, line gone; and the mirror
    CHECK(forward.size() == 3);
    CHECK(backward.size() == 3);
    auto corner = parse_params("corner tt\nvdd 1.71\ntable line code delay spread\n0 3e-10 1e-12\n127 1.6e-9 2e-12\nend\n",
                               "corner");
    CHECK(param_differences(corner, base, 1e-5).size() == 1);
}

// READER
TEST_CASE(reads_scalars_and_tables) {
    auto params = parse_params(small, "small");
    CHECK(params.corner == "ss");
    CHECK_NEAR(params.scalar("vdd"), 1.71, 1e-12);
    const Table &line = params.table("line");
    CHECK(line.columns == (std::vector<std::string>{"code", "delay", "spread"}));
    CHECK(line.rows.size() == 2);
    CHECK_NEAR(line.rows[1][1], 1.6e-9, 1e-21);
    CHECK_THROWS(params.scalar("vtt"));
    CHECK_THROWS(params.table("aperture"));
}

TEST_CASE(complete_file_passes) {
    auto params = read_params(cases + "ideal.txt");
    CHECK(params.corner == "tt");
    CHECK(params.table("step_25mm").rows.size() == 161);
}

TEST_CASE(missing_table_fails) {
    CHECK_THROWS(read_params(cases + "missing_table.txt"));
    CHECK_THROWS(read_params(cases + "no_such_file.txt"));
}

TEST_CASE(garbled_lines_fail) {
    CHECK_THROWS(read_params(cases + "garbled_number.txt"));
    CHECK_THROWS(parse_params("vdd 1.8 extra\n", "x"));
    CHECK_THROWS(parse_params("vdd\n", "x"));
    CHECK_THROWS(parse_params("vdd 1.8\nvdd 1.9\n", "x"));
    CHECK_THROWS(parse_params("table line code delay spread\n0 1e-10\nend\n", "x"));
    CHECK_THROWS(parse_params("table line code delay spread\n0 1e-10 0\n", "x"));
    CHECK_THROWS(parse_params("table line code delay spread\nend\n", "x"));
    CHECK_THROWS(parse_params("end\n", "x"));
    CHECK_THROWS(parse_params("table line\n", "x"));
}

TEST_CASE(wrong_columns_fail) {
    CHECK_THROWS(require_link_params(parse_params(small, "small")));

    std::ifstream in(cases + "ideal.txt");
    std::stringstream text;
    text << in.rdbuf();
    std::string good = text.str();
    CHECK_NOTHROW_PARAMS(good);
    std::string swapped = good;
    swapped.replace(swapped.find("table aperture trim aperture"), 28, "table aperture aperture trim");
    CHECK_THROWS(require_link_params(parse_params(swapped, "swapped")));
    std::string short_line = good;
    short_line.replace(short_line.find("0 2.5000e-10 0"), 14, "8 3.3000e-10 0");
    CHECK_THROWS(require_link_params(parse_params(short_line, "short line")));
}

// INTERPOLATION
TEST_CASE(curve_rising_and_falling) {
    Curve rising({0, 8, 16}, {1.0, 2.0, 4.0}, "rising");
    CHECK_NEAR(rising(4), 1.5, 1e-12);
    CHECK_NEAR(rising(12), 3.0, 1e-12);
    CHECK_NEAR(rising(-5), 1.0, 1e-12);
    CHECK_NEAR(rising(20), 4.0, 1e-12);

    Curve falling({0, 8, 16}, {4.0, 2.0, 1.0}, "falling");
    CHECK_NEAR(falling(4), 3.0, 1e-12);
    CHECK_NEAR(falling(12), 1.5, 1e-12);
}

TEST_CASE(curve_extrapolates_both_ends) {
    Curve line({0, 8, 16}, {0.3e-9, 0.4e-9, 0.6e-9}, "line");
    CHECK_NEAR(line.extrapolate(24), 0.8e-9, 1e-18);
    CHECK_NEAR(line.extrapolate(-8), 0.2e-9, 1e-18);
    CHECK_NEAR(line.extrapolate(12), 0.5e-9, 1e-18);
    CHECK_NEAR(line(24), 0.6e-9, 1e-18);

    Curve falling({0, 8, 16}, {4.0, 2.0, 1.0}, "falling");
    CHECK_NEAR(falling.extrapolate(24), 0.0, 1e-12);
    CHECK_NEAR(falling.extrapolate(-8), 6.0, 1e-12);
}

TEST_CASE(curve_keys_in_either_order) {
    Curve up({-15, 0, 15}, {-0.015, 0.0, 0.03}, "up");
    Curve down({15, 0, -15}, {0.03, 0.0, -0.015}, "down");
    for (double key : {-20.0, -15.0, -7.5, -1.0, 0.0, 3.0, 7.5, 15.0, 18.0}) CHECK_NEAR(up(key), down(key), 1e-15);
    CHECK_NEAR(up(-7.5), -0.0075, 1e-15);
    CHECK_NEAR(up(7.5), 0.015, 1e-15);
    CHECK_THROWS(Curve({0, 1, 1}, {0, 1, 2}, "repeated"));
    CHECK_THROWS(Curve({0, 2, 1}, {0, 1, 2}, "unordered"));
    CHECK_THROWS(Curve(std::vector<double>{0}, std::vector<double>{0}, "single"));
}

TEST_CASE(each_table_interpolates) {
    auto params = read_params(cases + "ideal.txt");
    Curve line(params.table("line"), "code", "delay");
    CHECK_NEAR(line(48), 730e-12, 1e-18);
    CHECK_NEAR(line(100), 1250e-12, 1e-18);
    Curve offset(params.table("latch_offset"), "trim", "offset");
    CHECK_NEAR(offset(-4), -4e-3, 1e-12);
    CHECK_NEAR(offset(6), 6e-3, 1e-12);
    Curve aperture(params.table("aperture"), "trim", "aperture");
    CHECK_NEAR(aperture(5), 0.0, 1e-18);
}

TEST_CASE(surface_in_both_keys) {
    Table table;
    table.name = "comparator";
    table.columns = {"overdrive", "slope", "latency"};
    // latency = 100 ps + 200 ps * overdrive - 10 ps per 1e9 V/s, rows out of order
    for (double overdrive : {0.3, 0.05})
        for (double slope : {4e9, 1e9})
            table.rows.push_back({overdrive, slope, 100e-12 + 200e-12 * overdrive - 10e-12 * slope / 1e9});
    Surface surface(table, "overdrive", "slope", "latency");
    CHECK_NEAR(surface(0.1, 1e9), 100e-12 + 20e-12 - 10e-12, 1e-18);
    CHECK_NEAR(surface(0.3, 2.5e9), 100e-12 + 60e-12 - 25e-12, 1e-18);
    CHECK_NEAR(surface(0.175, 2.5e9), 100e-12 + 35e-12 - 25e-12, 1e-18);
    CHECK_NEAR(surface(1.0, 8e9), 100e-12 + 60e-12 - 40e-12, 1e-18);  // held at the grid's corner

    table.rows.push_back(table.rows.back());
    CHECK_THROWS(Surface(table, "overdrive", "slope", "latency"));
}

TEST_CASE(surface_with_measured_slopes) {
    // each overdrive row has its own measured slopes; latency falls with slope and with overdrive
    Table table;
    table.name = "comparator";
    table.columns = {"overdrive", "slope", "latency"};
    table.rows = {{0.05, 0.9e9, 260e-12}, {0.05, 2.1e9, 230e-12}, {0.2, 1.1e9, 200e-12}, {0.2, 3.1e9, 180e-12}};
    Surface surface(table, "overdrive", "slope", "latency");
    CHECK_NEAR(surface(0.05, 1.5e9), 245e-12, 1e-18);
    CHECK_NEAR(surface(0.2, 2.1e9), 190e-12, 1e-18);
    // halfway in overdrive at 2.1e9: 230 and 190 ps
    CHECK_NEAR(surface(0.125, 2.1e9), 210e-12, 1e-18);
    CHECK_NEAR(surface(0.01, 0.5e9), 260e-12, 1e-18);
    CHECK_NEAR(surface(0.5, 5e9), 180e-12, 1e-18);
}

TEST_MAIN("model_params")
