#include <cstdio>
#include <stdexcept>
#include <string>

#include "lira/flow_report.hpp"
#include "lira/options.hpp"

namespace {

std::string read_report(const std::string &path) {
    std::string text = lira::read_file(path);
    if (text.empty()) throw std::runtime_error(path + " is empty");
    return text;
}

}  // namespace

// Figures of the logic's flow, read from the reports that the flow wrote: the corners report and the
// constraints written back by flow/final_corners.tcl, the flow's own metrics, synthesis statistics and
// finish report, and the antenna check at the end of detailed routing.
int main(int argc, char **argv) {
    const char *usage =
        "usage: flow_figures --reports DIR --logs DIR\n"
        "  DIR holds 6_corners.rpt, 6_constraints.sdc, 6_check_setup.rpt, 6_finish.rpt and synth_stat.txt (reports),\n"
        "  and 3_5_place_dp.json, 5_2_route.json, 5_2_route.log and 6_report.json (logs)";
    if (lira::print_help(argc, argv, usage)) return 0;
    try {
        lira::Options options(argc, argv, {"reports", "logs"});
        if (!options.positional().empty() || !options.has("reports") || !options.has("logs"))
            throw std::runtime_error(usage);
        std::string reports = options.text("reports");
        std::string logs = options.text("logs");

        auto slacks = lira::read_corner_slacks(read_report(reports + "/6_corners.rpt"));
        double derate = lira::derate_percent(read_report(reports + "/6_constraints.sdc"));
        long violations = lira::last_metric_integer(read_report(logs + "/5_2_route.json"),
                                                    "detailedroute__route__drc_errors");
        std::string final_metrics = read_report(logs + "/6_report.json");
        long cells = lira::metric_integer(final_metrics, "finish__design__instance__count__stdcell");
        double area = lira::metric_number(final_metrics, "finish__design__instance__area__stdcell");
        double core_area = lira::metric_number(final_metrics, "finish__design__core__area");
        double die_area = lira::metric_number(final_metrics, "finish__design__die__area");
        auto synth = lira::read_synth_stat(read_report(reports + "/synth_stat.txt"));
        long placed = lira::metric_integer(read_report(logs + "/3_5_place_dp.json"),
                                           "detailedplace__design__instance__count__stdcell");
        auto antennas = lira::last_antenna_check(read_report(logs + "/5_2_route.log"));
        std::string finish = read_report(reports + "/6_finish.rpt");
        long slew = lira::finish_violation_count(finish, "slew");
        long capacitance = lira::finish_violation_count(finish, "cap");
        long fanout = lira::finish_violation_count(finish, "fanout");

        lira::print_figure("derate_pct", derate);
        for (const char *corner : {"slow", "fast"})
            for (const char *check : {"setup", "hold"})
                lira::print_figure(std::string(check) + "_slack_" + corner + "_ns",
                                   lira::corner_slack(slacks, corner, check));
        lira::print_figure("route_violations", violations);
        lira::print_figure("constraint_warnings", lira::check_setup_warnings(lira::read_file(reports + "/6_check_setup.rpt")));
        lira::print_figure("cell_count", cells);
        lira::print_figure("cell_area_um2", area);
        lira::print_figure("synth_cell_count", synth.cells);
        lira::print_figure("synth_area_um2", synth.area_um2);
        lira::print_figure("placed_cell_count", placed);
        lira::print_figure("core_area_um2", core_area);
        lira::print_figure("die_area_um2", die_area);
        lira::print_figure("antenna_nets", antennas.nets);
        lira::print_figure("antenna_pins", antennas.pins);
        lira::print_figure("max_slew_violations", slew);
        lira::print_figure("max_capacitance_violations", capacitance);
        lira::print_figure("max_fanout_violations", fanout);
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "flow_figures: %s\n", error.what());
        return 1;
    }
}
