#pragma once

#include <string>
#include <vector>

namespace lira {

// READING THE LOGIC FLOW'S OWN REPORTS
// Every reader takes a report's text and throws on a missing section or a line it cannot place.

// One section of flow/final_corners.tcl's report: "corner NAME setup|hold", then OpenSTA's
// "report_checks -format end" tables, one for each path group.
struct CornerSlack {
    std::string corner;
    std::string check;  // "setup" or "hold"
    double worst_ns = 0;
    int endpoints = 0;  // table rows read
};

std::vector<CornerSlack> read_corner_slacks(const std::string &text);

// The worst slack of one corner and check; throws if the report has no such section.
double corner_slack(const std::vector<CornerSlack> &slacks, const std::string &corner, const std::string &check);

// The on-chip-variation derate that the timer holds, from the constraints that it writes back
// (write_sdc): the smallest of (late - 1) and (1 - early), in percent, over cell and net delays,
// clock and data paths, rising and falling. A kind of delay with no design-wide derate throws.
double derate_percent(const std::string &sdc);

// Warnings of OpenSTA's check_setup (unclocked registers, unconstrained endpoints, loops and the
// like): one "Warning:" line each. A clean check writes nothing, so an empty report reads 0.
long check_setup_warnings(const std::string &text);

// A whole-number metric of the flow's JSON metrics file, such as "detailedroute__route__drc_errors".
// A key that appears twice throws.
long metric_integer(const std::string &json, const std::string &key);
double metric_number(const std::string &json, const std::string &key);

// The last value of a count that the file holds once for each pass of a step, as the detailed-route
// metrics hold the violations once for the first pass and again for the pass after antenna repair.
long last_metric_integer(const std::string &json, const std::string &key);

// The body of one section of a stock-flow metrics report (report_metrics): a title line such as
// "finish max_slew_violation_count", a rule of '-', and the lines up to the next rule of '='. A missing
// or repeated title throws.
std::string report_section(const std::string &text, const std::string &title);

// The count of one electrical check in the finish report (6_finish.rpt), check being "slew", "cap" or
// "fanout": the section "finish max_CHECK_violation_count", which holds the single line
// "max CHECK violation count N".
long finish_violation_count(const std::string &report, const std::string &check);

// Cells and area of the synthesised netlist from Yosys's stat report (synth_stat.txt) of a flat design.
struct SynthStat {
    long cells = 0;
    double area_um2 = 0;
};

SynthStat read_synth_stat(const std::string &text);

// The antenna checker's last verdict in a stage log: the last "Found N net violations" (ANT-0002) and
// the last "Found N pin violations" (ANT-0001), which check_antennas writes together.
struct AntennaCount {
    long nets = 0;
    long pins = 0;
};

AntennaCount last_antenna_check(const std::string &log);

}  // namespace lira
