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
// constraints written back by flow/final_corners.tcl, and the flow's own metrics of detailed routing
// and of the final design.
int main(int argc, char **argv) {
    const char *usage =
        "usage: flow_figures --reports DIR --logs DIR\n"
        "  DIR holds 6_corners.rpt, 6_constraints.sdc and 6_check_setup.rpt (reports) and 5_2_route.json and 6_report.json (logs)";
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

        lira::print_figure("derate_pct", derate);
        for (const char *corner : {"slow", "fast"})
            for (const char *check : {"setup", "hold"})
                lira::print_figure(std::string(check) + "_slack_" + corner + "_ns",
                                   lira::corner_slack(slacks, corner, check));
        lira::print_figure("route_violations", violations);
        lira::print_figure("constraint_warnings", lira::check_setup_warnings(lira::read_file(reports + "/6_check_setup.rpt")));
        lira::print_figure("cell_count", cells);
        lira::print_figure("cell_area_um2", area);
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "flow_figures: %s\n", error.what());
        return 1;
    }
}
