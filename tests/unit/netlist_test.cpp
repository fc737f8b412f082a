#include <fstream>
#include <sstream>

#include "check.hpp"
#include "lira/netlist.hpp"
#include "tool_run.hpp"

using namespace lira;

namespace {

std::string fingers() { return slurp("tests/cases/netlist/fingers.spice"); }

// The folded line of a device, found by its name at the start of a line.
std::string device(const std::string &text, const std::string &name) {
    std::istringstream lines(text);
    std::string found;
    for (std::string line; std::getline(lines, line);) {
        if (line.rfind(name + " ", 0) == 0) {
            if (!found.empty()) throw std::runtime_error(name + " written twice");
            found = line;
        }
    }
    return found;
}

bool has(const std::string &line, const std::string &word) {
    std::istringstream words(line);
    for (std::string w; words >> w;)
        if (w == word) return true;
    return false;
}

}  // namespace

TEST_CASE(parallel_fingers_become_one_device) {
    auto result = fold_parallel(fingers());
    auto line = device(result.text, "x1");
    CHECK(!line.empty());
    CHECK(device(result.text, "x2").empty());
    CHECK(has(line, "m=2"));
    // each finger keeps its own junctions; m multiplies them
    CHECK(has(line, "ad=1"));
    CHECK(has(line, "pd=4"));
    CHECK(has(line, "as=0.5"));
    CHECK(has(line, "ps=3"));
}

TEST_CASE(swapped_pair_keeps_each_net_junction) {
    auto result = fold_parallel(fingers());
    auto line = device(result.text, "x3");
    CHECK(device(result.text, "x4").empty());
    CHECK(line.rfind("x3 b g vdd vdd ", 0) == 0);
    CHECK(has(line, "m=2"));
    // b is x3's drain and x4's source, with 2 um2 and 6 um on it in both
    CHECK(has(line, "ad=2"));
    CHECK(has(line, "pd=6"));
    CHECK(has(line, "as=1"));
    CHECK(has(line, "ps=5"));
}

TEST_CASE(unequal_junctions_stay_apart) {
    auto result = fold_parallel(fingers());
    CHECK(!device(result.text, "x13").empty());
    CHECK(!device(result.text, "x14").empty());
    CHECK(has(device(result.text, "x14"), "ad=3"));  // written a first, so its source junction leads
    CHECK(!has(device(result.text, "x13"), "m=2"));
}

TEST_CASE(different_devices_stay_apart) {
    auto result = fold_parallel(fingers());
    for (const char *name : {"x5", "x6", "x7", "x8", "x9"}) CHECK(!device(result.text, name).empty());
    CHECK(!has(device(result.text, "x5"), "m=2"));
    CHECK(has(device(result.text, "x8"), "m=4"));
    CHECK(has(device(result.text, "x6"), "w=0.42"));
}

TEST_CASE(continuation_line_is_read_whole) {
    auto result = fold_parallel(fingers());
    auto line = device(result.text, "x10");
    CHECK(device(result.text, "x11").empty());
    CHECK(has(line, "nf=2"));
    CHECK(has(line, "m=2"));
}

TEST_CASE(groups_end_at_their_subcircuit) {
    auto result = fold_parallel(fingers());
    CHECK(result.devices_in == 14);
    CHECK(result.devices_out == 11);
    CHECK(result.text.find(".subckt other") < result.text.find("x20 a g vss vss"));
    CHECK(result.text.find("c1 a b 1f") != std::string::npos);
    CHECK(result.text.find("x12 a b sky130_fd_pr__cap_mim_m3_1") != std::string::npos);
}

TEST_CASE(alike_units_join_on_the_first_plate) {
    auto result = fold_units(slurp("tests/cases/netlist/units.spice"));
    CHECK(has(device(result.text, "xcap1"), "m=3"));
    CHECK(has(device(result.text, "xsw1"), "m=3"));
    for (const char *name : {"xcap2", "xsw2", "xcap3", "xsw3"}) CHECK(device(result.text, name).empty());
    // three alike and one on its own gate; plate5 and the port are no units
    CHECK(result.units_in == 4);
    CHECK(result.units_out == 2);
}

TEST_CASE(parasitics_follow_the_joined_plate) {
    auto result = fold_units(slurp("tests/cases/netlist/units.spice"));
    // between two plates of the group: gone; to other nets: moved to plate1
    CHECK(device(result.text, "c12").empty());
    CHECK(device(result.text, "c13").empty());
    CHECK(device(result.text, "c1n") == "c1n plate1 node 0.4f");
    CHECK(device(result.text, "c2n") == "c2n plate1 node 0.5f");
    CHECK(device(result.text, "c24") == "c24 plate1 plate4 0.3f");
    CHECK(device(result.text, "c3v") == "c3v vss plate1 0.6f");
}

TEST_CASE(units_unlike_or_reached_otherwise_stay) {
    auto result = fold_units(slurp("tests/cases/netlist/units.spice"));
    for (const char *name : {"xcap4", "xsw4", "xcap5", "xsw5", "xsense", "xcap6", "xsw6"}) {
        CHECK(!device(result.text, name).empty());
        CHECK(!has(device(result.text, name), "m=2"));
    }
}

TEST_CASE(units_outside_a_subcircuit_fail) {
    CHECK_THROWS(fold_units(".subckt a x\n.subckt b y\n.ends\n.ends\n"));
    CHECK_THROWS(fold_units(".subckt a x\nc1 x 0 1f\n"));
    CHECK_THROWS(fold_units(".ends\n"));
}

TEST_CASE(garbled_junction_fails) { CHECK_THROWS(fold_parallel(slurp("tests/cases/netlist/garbled.spice"))); }

TEST_CASE(mismatch_state_from_header) {
    CHECK(!header_has_mismatch(slurp("tests/cases/netlist/header_nominal.spice")));
    CHECK(header_has_mismatch(slurp("tests/cases/netlist/header_mismatch.spice")));
    CHECK_THROWS(header_has_mismatch(slurp("tests/cases/netlist/header_missing.spice")));
    CHECK_THROWS(header_has_mismatch(".param mc_mm_switch = on\n"));
    CHECK(!header_has_mismatch(".param mc_mm_switch = 0\n"));
}

TEST_CASE(tool_folds_without_mismatch_and_copies_with_it) {
    auto folded = scratch("folded.spice");
    auto run = run_tool("fold_netlist", "tests/cases/netlist/fingers.spice --header tests/cases/netlist/header_nominal.spice --out " + folded);
    CHECK(run.status == 0);
    CHECK(figure(run, "devices_in") == 14);
    CHECK(figure(run, "devices_out") == 11);
    CHECK(figure(run, "units_in") == 0);
    CHECK(has(device(slurp(folded), "x1"), "m=2"));

    auto units = scratch("units.spice");
    run = run_tool("fold_netlist", "tests/cases/netlist/units.spice --header tests/cases/netlist/header_nominal.spice --out " + units);
    CHECK(run.status == 0);
    CHECK(figure(run, "units_in") == 4);
    CHECK(figure(run, "units_out") == 2);
    CHECK(has(device(slurp(units), "xsw1"), "m=3"));

    auto copied = scratch("copied.spice");
    run = run_tool("fold_netlist", "tests/cases/netlist/fingers.spice --header tests/cases/netlist/header_mismatch.spice --out " + copied);
    CHECK(run.status == 0);
    CHECK(slurp(copied) == fingers());
}

TEST_CASE(tool_fails_on_missing_input) {
    auto out = scratch("never.spice");
    CHECK(run_tool("fold_netlist", "tests/cases/netlist/absent.spice --header tests/cases/netlist/header_nominal.spice --out " + out).status != 0);
    CHECK(run_tool("fold_netlist", "tests/cases/netlist/fingers.spice --header tests/cases/netlist/header_missing.spice --out " + out).status != 0);
    CHECK(run_tool("fold_netlist", "tests/cases/netlist/garbled.spice --header tests/cases/netlist/header_nominal.spice --out " + out).status != 0);
}

TEST_MAIN("netlist")
