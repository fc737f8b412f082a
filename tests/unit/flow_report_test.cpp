#include <filesystem>
#include <fstream>
#include <string>

#include "check.hpp"
#include "lira/flow_report.hpp"
#include "tool_run.hpp"

namespace {

// Two corners, two groups in each table. The worst setup slack at slow is the second group's, the
// worst hold slack at slow the first group's, so either order of groups is read.
const std::string corners =
    "corner slow setup\n"
    "max_delay/setup group clk_host\n"
    "\n"
    "                                     Required  Actual\n"
    "Endpoint                               Delay   Delay   Slack\n"
    "------------------------------------------------------------\n"
    "boost[0] (output)                       5.00    1.09    3.91 (MET)\n"
    "\n"
    "max_delay/setup group clk_word\n"
    "\n"
    "Endpoint                               Delay   Delay   Slack\n"
    "sequencer.state[5]$_DFFE_PN0P_/D (sky130_fd_sc_hd__dfrtp_2)    8.40    8.65    -0.25 (VIOLATED)\n"
    "corner slow hold\n"
    "min_delay/hold group clk_host\n"
    "registers.override$_DFFE_PN0P_/D (sky130_fd_sc_hd__dfrtp_2)    0.38    0.40    0.02 (MET)\n"
    "min_delay/hold group clk_word\n"
    "cdc.start_sync[1]$_DFF_PN0_/D (sky130_fd_sc_hd__dfrtp_1)    0.46    0.67    0.21 (MET)\n"
    "corner fast setup\n"
    "max_delay/setup group clk_word\n"
    "sequencer.state[5]$_DFFE_PN0P_/D (sky130_fd_sc_hd__dfrtp_2)    8.40    5.19    3.21 (MET)\n"
    "corner fast hold\n"
    "min_delay/hold group clk_word\n"
    "cdc.start_sync[1]$_DFF_PN0_/D (sky130_fd_sc_hd__dfrtp_1)    0.46    0.58    0.12 (MET)\n";

std::string replaced(std::string text, const std::string &from, const std::string &to) {
    auto at = text.find(from);
    if (at == std::string::npos) throw std::runtime_error("test text lacks " + from);
    return text.replace(at, from.size(), to);
}

void write(const std::string &path, const std::string &text) {
    std::ofstream out(path);
    out << text;
}

}  // namespace

// CORNER SLACKS
TEST_CASE(worst_slack_of_each_section) {
    auto slacks = lira::read_corner_slacks(corners);
    CHECK(slacks.size() == 4);
    CHECK_NEAR(lira::corner_slack(slacks, "slow", "setup"), -0.25, 1e-9);
    CHECK_NEAR(lira::corner_slack(slacks, "slow", "hold"), 0.02, 1e-9);
    CHECK_NEAR(lira::corner_slack(slacks, "fast", "setup"), 3.21, 1e-9);
    CHECK_NEAR(lira::corner_slack(slacks, "fast", "hold"), 0.12, 1e-9);
    CHECK(slacks[0].endpoints == 2);
}

TEST_CASE(worst_slack_in_either_order) {
    std::string swapped = replaced(replaced(corners, "5.00    1.09    3.91 (MET)", "5.00    5.30    -0.30 (VIOLATED)"),
                                   "8.40    8.65    -0.25 (VIOLATED)", "8.40    4.49    3.91 (MET)");
    CHECK_NEAR(lira::corner_slack(lira::read_corner_slacks(swapped), "slow", "setup"), -0.30, 1e-9);
}

TEST_CASE(missing_section_throws) {
    auto slacks = lira::read_corner_slacks(corners);
    CHECK_THROWS(lira::corner_slack(slacks, "typical", "setup"));
    std::string no_fast_hold = corners.substr(0, corners.find("corner fast hold"));
    CHECK_THROWS(lira::corner_slack(lira::read_corner_slacks(no_fast_hold), "fast", "hold"));
}

TEST_CASE(hold_table_in_setup_section_throws) {
    CHECK_THROWS(lira::read_corner_slacks(replaced(corners, "max_delay/setup group clk_host", "min_delay/hold group clk_host")));
}

TEST_CASE(status_against_sign_throws) {
    CHECK_THROWS(lira::read_corner_slacks(replaced(corners, "-0.25 (VIOLATED)", "-0.25 (MET)")));
    CHECK_THROWS(lira::read_corner_slacks(replaced(corners, "3.91 (MET)", "3.91 (VIOLATED)")));
}

TEST_CASE(garbled_reports_throw) {
    CHECK_THROWS(lira::read_corner_slacks(""));
    CHECK_THROWS(lira::read_corner_slacks(replaced(corners, "3.91 (MET)", "3.9x (MET)")));
    CHECK_THROWS(lira::read_corner_slacks(replaced(corners, "boost[0] (output)", "No paths found.\nboost[0] (output)")));
    CHECK_THROWS(lira::read_corner_slacks(replaced(corners, "corner fast setup", "corner fast setup\ncorner fast setup")));
    CHECK_THROWS(lira::read_corner_slacks("corner slow setup\nmax_delay/setup group clk_word\n"));
    CHECK_THROWS(lira::read_corner_slacks(replaced(corners, "corner slow hold", "corner slow")));
}

// DERATE
TEST_CASE(derate_of_plain_lines) {
    CHECK_NEAR(lira::derate_percent("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"), 5.0, 1e-9);
}

TEST_CASE(derate_takes_the_smaller_side_in_either_order) {
    CHECK_NEAR(lira::derate_percent("set_timing_derate -early 0.9500\nset_timing_derate -late 1.1000\n"), 5.0, 1e-9);
    CHECK_NEAR(lira::derate_percent("set_timing_derate -early 0.9000\nset_timing_derate -late 1.0500\n"), 5.0, 1e-9);
    CHECK_NEAR(lira::derate_percent("set_timing_derate -late 1.0200\nset_timing_derate -early 0.9000\n"), 2.0, 1e-9);
}

TEST_CASE(derate_per_kind) {
    std::string sdc = "set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n"
                      "set_timing_derate -late -net_delay -clock 1.03\n";
    CHECK_NEAR(lira::derate_percent(sdc), 3.0, 1e-9);
    // a factor below 1 on late paths is a negative derate, not a 5 % one
    CHECK_NEAR(lira::derate_percent("set_timing_derate -early 1.05\nset_timing_derate -late 0.95\n"), -5.0, 1e-9);
}

TEST_CASE(derate_not_design_wide_throws) {
    CHECK_THROWS(lira::derate_percent("set_timing_derate -early 0.95\n"));
    CHECK_THROWS(lira::derate_percent("set_timing_derate -early 0.95\nset_timing_derate -late -cell_delay 1.05\n"));
    CHECK_THROWS(lira::derate_percent(
        "set_timing_derate -early 0.95\nset_timing_derate -late 1.05 [get_cells {u1}]\n"));
    CHECK_THROWS(lira::derate_percent("set_timing_derate -early 0.95\nset_timing_derate -late -cell_check 1.05\n"));
    CHECK_THROWS(lira::derate_percent(""));
    CHECK_THROWS(lira::derate_percent("set_timing_derate -early 0.95\nset_timing_derate -late 1.o5\n"));
    CHECK_THROWS(lira::derate_percent("set_timing_derate -early 0.95\nset_timing_derate -lat 1.05\n"));
}

// METRICS
TEST_CASE(metrics_are_read_by_key) {
    std::string json = "{\n  \"detailedroute__route__wirelength\": 150713,\n"
                       "  \"detailedroute__route__drc_errors\": 3,\n  \"x\": 1.5\n}\n";
    CHECK(lira::metric_integer(json, "detailedroute__route__drc_errors") == 3);
    CHECK_NEAR(lira::metric_number(json, "x"), 1.5, 1e-12);
    CHECK_THROWS(lira::metric_integer(json, "x"));
    CHECK_THROWS(lira::metric_integer(json, "detailedroute__route__drc"));
    CHECK_THROWS(lira::metric_integer("{\"detailedroute__route__drc_errors\": \"N/A\"}", "detailedroute__route__drc_errors"));
    CHECK_THROWS(lira::metric_integer("{\"a\": 1, \"a\": 2}", "a"));
}

// CHECK_SETUP
TEST_CASE(check_setup_warnings_are_counted) {
    CHECK(lira::check_setup_warnings("") == 0);
    CHECK(lira::check_setup_warnings("Warning: There is 1 input port missing set_input_delay.\n  rst_n\n"
                                     "Warning: There are 2 unconstrained endpoints.\n  a/D\n  b/D\n") == 2);
}

TEST_CASE(last_pass_of_a_repeated_count) {
    std::string two = "{\"detailedroute__route__drc_errors__iter:0\": 56,\n \"detailedroute__route__drc_errors\": 3,\n"
                      " \"detailedroute__route__drc_errors__iter:0\": 5,\n \"detailedroute__route__drc_errors\": 0\n}\n";
    CHECK(lira::last_metric_integer(two, "detailedroute__route__drc_errors") == 0);
    std::string reversed = "{\"detailedroute__route__drc_errors\": 0,\n \"detailedroute__route__drc_errors\": 3\n}\n";
    CHECK(lira::last_metric_integer(reversed, "detailedroute__route__drc_errors") == 3);
    CHECK_THROWS(lira::metric_integer(two, "detailedroute__route__drc_errors"));
    CHECK_THROWS(lira::last_metric_integer("{\"a\": 1}", "detailedroute__route__drc_errors"));
    CHECK_THROWS(lira::last_metric_integer("{\"detailedroute__route__drc_errors\": 2.5}", "detailedroute__route__drc_errors"));
}

// THE TOOL
TEST_CASE(tool_prints_every_figure_and_fails_on_a_missing_report) {
    std::string reports = scratch("flow_reports");
    std::string logs = scratch("flow_logs");
    std::filesystem::create_directories(reports);
    std::filesystem::create_directories(logs);
    write(reports + "/6_corners.rpt", corners);
    write(reports + "/6_constraints.sdc", "create_clock -name clk_word -period 8.0000\n"
                                          "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n");
    write(reports + "/6_check_setup.rpt", "");
    write(logs + "/5_2_route.json", "{\"detailedroute__route__drc_errors\": 0}\n");
    write(logs + "/6_report.json", "{\"finish__design__instance__count__stdcell\": 4321,\n"
                                   " \"finish__design__instance__area__stdcell\": 51234.5}\n");
    auto run = run_tool("flow_figures", "--reports " + reports + " --logs " + logs);
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "derate_pct"), 5.0, 1e-9);
    CHECK_NEAR(figure(run, "setup_slack_slow_ns"), -0.25, 1e-9);
    CHECK_NEAR(figure(run, "hold_slack_slow_ns"), 0.02, 1e-9);
    CHECK_NEAR(figure(run, "setup_slack_fast_ns"), 3.21, 1e-9);
    CHECK_NEAR(figure(run, "hold_slack_fast_ns"), 0.12, 1e-9);
    CHECK(figure(run, "route_violations") == 0);
    CHECK(figure(run, "cell_count") == 4321);
    CHECK(figure(run, "constraint_warnings") == 0);

    std::filesystem::remove(reports + "/6_check_setup.rpt");
    CHECK(run_tool("flow_figures", "--reports " + reports + " --logs " + logs).status == 1);
    write(reports + "/6_check_setup.rpt", "");
    std::filesystem::remove(logs + "/5_2_route.json");
    CHECK(run_tool("flow_figures", "--reports " + reports + " --logs " + logs).status == 1);
    write(logs + "/5_2_route.json", "");
    CHECK(run_tool("flow_figures", "--reports " + reports + " --logs " + logs).status == 1);
}

TEST_MAIN("flow_report")
