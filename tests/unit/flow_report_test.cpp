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

// The tail of a finish report: each count in a section of its own, with other sections between.
const std::string finish =
    "\n==========================================================================\n"
    "finish max_slew_check_slack\n"
    "--------------------------------------------------------------------------\n"
    "0.312\n"
    "\n==========================================================================\n"
    "finish max_slew_violation_count\n"
    "--------------------------------------------------------------------------\n"
    "max slew violation count 7\n"
    "\n==========================================================================\n"
    "finish max_fanout_violation_count\n"
    "--------------------------------------------------------------------------\n"
    "max fanout violation count 2\n"
    "\n==========================================================================\n"
    "finish max_cap_violation_count\n"
    "--------------------------------------------------------------------------\n"
    "max cap violation count 13\n"
    "\n==========================================================================\n"
    "finish setup_violation_count\n"
    "--------------------------------------------------------------------------\n"
    "setup violation count 5\n";

const std::string synth_stat =
    "20. Printing statistics.\n"
    "\n"
    "=== lira_rx_logic ===\n"
    "\n"
    "        +----------Local Count, excluding submodules.\n"
    "        |        +-Local Area, excluding submodules.\n"
    "        | \n"
    "     5920        - wires\n"
    "       17        - ports\n"
    "     4537 4.90E+04 cells\n"
    "        5   43.792   sky130_fd_sc_hd__a2111oi_0\n"
    "       20  150.144   sky130_fd_sc_hd__a211oi_1\n"
    "\n"
    "   Chip area for module '\\lira_rx_logic': 48971.241600\n";

// The antenna checks of a detailed routing with one repair: two nets and three pins before the repair,
// one net and two pins after it.
const std::string route_log =
    "[INFO DRT-0198] Complete detail routing.\n"
    "[INFO ANT-0002] Found 2 net violations.\n"
    "[INFO ANT-0001] Found 3 pin violations.\n"
    "[INFO GRT-0012] Found 0 antenna violations.\n"
    "[INFO DRT-0198] Complete detail routing.\n"
    "[INFO ANT-0002] Found 1 net violations.\n"
    "[INFO ANT-0001] Found 2 pin violations.\n"
    "Design area 57007 um^2 46% utilization.\n";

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

// FINISH REPORT
TEST_CASE(finish_counts_by_check) {
    CHECK(lira::finish_violation_count(finish, "slew") == 7);
    CHECK(lira::finish_violation_count(finish, "fanout") == 2);
    CHECK(lira::finish_violation_count(finish, "cap") == 13);
    std::string clean = replaced(replaced(replaced(finish, "count 7", "count 0"), "count 2", "count 0"), "count 13", "count 0");
    CHECK(lira::finish_violation_count(clean, "slew") == 0);
    CHECK(lira::finish_violation_count(clean, "cap") == 0);
}

TEST_CASE(finish_count_missing_or_garbled_throws) {
    CHECK_THROWS(lira::finish_violation_count(finish, "setup"));
    CHECK_THROWS(lira::finish_violation_count("", "slew"));
    CHECK_THROWS(lira::finish_violation_count(replaced(finish, "finish max_cap_violation_count", "finish max_cap_violations"), "cap"));
    CHECK_THROWS(lira::finish_violation_count(replaced(finish, "max slew violation count 7", "max slew violation count"), "slew"));
    CHECK_THROWS(lira::finish_violation_count(replaced(finish, "max slew violation count 7", "max slew violation count 7x"), "slew"));
    CHECK_THROWS(lira::finish_violation_count(replaced(finish, "max slew violation count 7", "max slew violation count -1"), "slew"));
    CHECK_THROWS(lira::finish_violation_count(replaced(finish, "max slew violation count 7", "max fanout violation count 7"), "slew"));
    CHECK_THROWS(lira::finish_violation_count(replaced(finish, "max slew violation count 7", ""), "slew"));
    CHECK_THROWS(lira::finish_violation_count(replaced(finish, "count 7\n", "count 7\nmax slew violation count 0\n"), "slew"));
    CHECK_THROWS(lira::finish_violation_count(finish + "\n====\nfinish max_slew_violation_count\n----\nmax slew violation count 0\n", "slew"));
    CHECK_THROWS(lira::finish_violation_count(replaced(finish, "finish max_fanout_violation_count\n---", "finish max_fanout_violation_count\nmax"), "fanout"));
}

// SYNTHESIS STATISTICS
TEST_CASE(synthesis_cells_and_area) {
    auto stat = lira::read_synth_stat(synth_stat);
    CHECK(stat.cells == 4537);
    CHECK_NEAR(stat.area_um2, 48971.2416, 1e-6);
    CHECK(lira::read_synth_stat("   Number of cells:               3356\n   Chip area for module '\\top': 1234.5\n").cells == 3356);
}

TEST_CASE(synthesis_statistics_missing_or_garbled_throw) {
    CHECK_THROWS(lira::read_synth_stat(""));
    CHECK_THROWS(lira::read_synth_stat(replaced(synth_stat, "     4537 4.90E+04 cells\n", "")));
    CHECK_THROWS(lira::read_synth_stat(replaced(synth_stat, "Chip area for module '\\lira_rx_logic': 48971.241600", "")));
    CHECK_THROWS(lira::read_synth_stat(replaced(synth_stat, "4537 4.90E+04 cells", "45x7 4.90E+04 cells")));
    CHECK_THROWS(lira::read_synth_stat(replaced(synth_stat, "48971.241600", "4897I.2")));
    CHECK_THROWS(lira::read_synth_stat(synth_stat + "=== other ===\n     12 1.0E+02 cells\n"));
}

// ANTENNA CHECK
TEST_CASE(last_antenna_check_is_read) {
    auto last = lira::last_antenna_check(route_log);
    CHECK(last.nets == 1);
    CHECK(last.pins == 2);
    auto first = lira::last_antenna_check(route_log.substr(0, route_log.find("[INFO GRT-0012]")));
    CHECK(first.nets == 2);
    CHECK(first.pins == 3);
    auto clean = lira::last_antenna_check(replaced(replaced(route_log, "Found 1 net", "Found 0 net"), "Found 2 pin", "Found 0 pin"));
    CHECK(clean.nets == 0);
    CHECK(clean.pins == 0);
}

TEST_CASE(antenna_check_missing_or_garbled_throws) {
    CHECK_THROWS(lira::last_antenna_check(""));
    CHECK_THROWS(lira::last_antenna_check("[INFO DRT-0198] Complete detail routing.\n[INFO GRT-0012] Found 0 antenna violations.\n"));
    CHECK_THROWS(lira::last_antenna_check("[INFO ANT-0002] Found 0 net violations.\n"));
    CHECK_THROWS(lira::last_antenna_check("[INFO ANT-0001] Found 0 pin violations.\n"));
    CHECK_THROWS(lira::last_antenna_check(replaced(route_log, "Found 1 net violations.", "Found one net violations.")));
    CHECK_THROWS(lira::last_antenna_check(replaced(route_log, "Found 2 pin violations.", "Found 2 net violations.")));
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
                                   " \"finish__design__instance__area__stdcell\": 51234.5,\n"
                                   " \"finish__design__core__area\": 97135.7,\n"
                                   " \"finish__design__die__area\": 99852.8}\n");
    write(logs + "/3_5_place_dp.json", "{\"detailedplace__design__core__area\": 97135.7,\n"
                                       " \"detailedplace__design__instance__count__stdcell\": 7078}\n");
    write(logs + "/5_2_route.log", route_log);
    write(reports + "/6_finish.rpt", finish);
    write(reports + "/synth_stat.txt", synth_stat);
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
    CHECK(figure(run, "synth_cell_count") == 4537);
    CHECK_NEAR(figure(run, "synth_area_um2"), 48971.2, 0.05);
    CHECK(figure(run, "placed_cell_count") == 7078);
    CHECK_NEAR(figure(run, "core_area_um2"), 97135.7, 1e-6);
    CHECK_NEAR(figure(run, "die_area_um2"), 99852.8, 1e-6);
    CHECK(figure(run, "antenna_nets") == 1);
    CHECK(figure(run, "antenna_pins") == 2);
    CHECK(figure(run, "max_slew_violations") == 7);
    CHECK(figure(run, "max_capacitance_violations") == 13);
    CHECK(figure(run, "max_fanout_violations") == 2);

    for (const char *name : {"/6_finish.rpt", "/synth_stat.txt"}) {
        std::filesystem::remove(reports + name);
        CHECK(run_tool("flow_figures", "--reports " + reports + " --logs " + logs).status == 1);
    }
    write(reports + "/synth_stat.txt", synth_stat);
    write(reports + "/6_finish.rpt", replaced(finish, "max cap violation count 13", "max cap violation count"));
    CHECK(run_tool("flow_figures", "--reports " + reports + " --logs " + logs).status == 1);
    write(reports + "/6_finish.rpt", finish);
    write(logs + "/5_2_route.log", "[INFO DRT-0198] Complete detail routing.\n");
    CHECK(run_tool("flow_figures", "--reports " + reports + " --logs " + logs).status == 1);
    write(logs + "/5_2_route.log", route_log);
    std::filesystem::remove(logs + "/3_5_place_dp.json");
    CHECK(run_tool("flow_figures", "--reports " + reports + " --logs " + logs).status == 1);
    write(logs + "/3_5_place_dp.json", "{\"detailedplace__design__instance__count__stdcell\": 7078}\n");
    CHECK(run_tool("flow_figures", "--reports " + reports + " --logs " + logs).status == 0);

    std::filesystem::remove(reports + "/6_check_setup.rpt");
    CHECK(run_tool("flow_figures", "--reports " + reports + " --logs " + logs).status == 1);
    write(reports + "/6_check_setup.rpt", "");
    std::filesystem::remove(logs + "/5_2_route.json");
    CHECK(run_tool("flow_figures", "--reports " + reports + " --logs " + logs).status == 1);
    write(logs + "/5_2_route.json", "");
    CHECK(run_tool("flow_figures", "--reports " + reports + " --logs " + logs).status == 1);
}

TEST_MAIN("flow_report")
