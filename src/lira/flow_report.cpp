#include "lira/flow_report.hpp"

#include <array>
#include <cmath>
#include <sstream>
#include <stdexcept>

#include "lira/options.hpp"

namespace lira {

namespace {

std::string trim(const std::string &text) {
    auto begin = text.find_first_not_of(" \t\r");
    if (begin == std::string::npos) return "";
    auto end = text.find_last_not_of(" \t\r");
    return text.substr(begin, end - begin + 1);
}

bool starts_with(const std::string &text, const std::string &head) { return text.compare(0, head.size(), head) == 0; }

bool ends_with(const std::string &text, const std::string &tail) {
    return text.size() >= tail.size() && text.compare(text.size() - tail.size(), tail.size(), tail) == 0;
}

}  // namespace

// CORNER SLACKS
// A table row ends in "REQUIRED ACTUAL SLACK (MET)" or "(VIOLATED)". The group headers name the
// check, so a hold table inside a setup section is an error, as is a status that disagrees with the
// slack's sign.
std::vector<CornerSlack> read_corner_slacks(const std::string &text) {
    std::vector<CornerSlack> slacks;
    std::istringstream in(text);
    std::string raw;
    int number = 0;
    auto where = [&number]() { return "corners report line " + std::to_string(number); };
    while (std::getline(in, raw)) {
        ++number;
        std::string line = trim(raw);
        if (line.empty() || starts_with(line, "----")) continue;
        if (starts_with(line, "corner ")) {
            auto parts = split_words(line);
            if (parts.size() != 3 || (parts[2] != "setup" && parts[2] != "hold"))
                throw std::runtime_error(where() + ": expected 'corner NAME setup|hold', read '" + line + "'");
            for (const auto &done : slacks)
                if (done.corner == parts[1] && done.check == parts[2])
                    throw std::runtime_error(where() + ": section '" + line + "' appears twice");
            slacks.push_back({parts[1], parts[2], 0, 0});
            continue;
        }
        if (slacks.empty()) throw std::runtime_error(where() + ": '" + line + "' comes before any corner section");
        CornerSlack &section = slacks.back();
        if (starts_with(line, "max_delay/setup group ") || starts_with(line, "min_delay/hold group ")) {
            bool setup = starts_with(line, "max_delay/setup");
            if (setup != (section.check == "setup"))
                throw std::runtime_error(where() + ": '" + line + "' in the " + section.check + " section of " +
                                         section.corner);
            continue;
        }
        if (starts_with(line, "Required") || starts_with(line, "Endpoint")) continue;
        bool met = ends_with(line, "(MET)");
        bool violated = ends_with(line, "(VIOLATED)");
        if (!met && !violated) throw std::runtime_error(where() + ": cannot read '" + line + "'");
        auto parts = split_words(line);
        if (parts.size() < 5) throw std::runtime_error(where() + ": too few fields in '" + line + "'");
        double slack = parse_number(parts[parts.size() - 2], where() + " slack");
        parse_number(parts[parts.size() - 3], where() + " actual delay");
        parse_number(parts[parts.size() - 4], where() + " required delay");
        if (met != (slack >= 0))
            throw std::runtime_error(where() + ": slack " + parts[parts.size() - 2] + " disagrees with its status");
        section.worst_ns = section.endpoints == 0 ? slack : std::min(section.worst_ns, slack);
        ++section.endpoints;
    }
    for (const auto &section : slacks)
        if (section.endpoints == 0)
            throw std::runtime_error("corners report: section 'corner " + section.corner + " " + section.check +
                                     "' holds no timed endpoint");
    if (slacks.empty()) throw std::runtime_error("corners report: no corner section");
    return slacks;
}

double corner_slack(const std::vector<CornerSlack> &slacks, const std::string &corner, const std::string &check) {
    for (const auto &section : slacks)
        if (section.corner == corner && section.check == check) return section.worst_ns;
    throw std::runtime_error("corners report: no section 'corner " + corner + " " + check + "'");
}

// DERATE
// Sixteen kinds of delay: early or late, cell or net, clock or data, rise or fall. A line without a
// kind's flags covers both of its values; the last line that covers a kind sets it. A line that
// names objects is not design wide, and a line of cell checks only does not derate a delay.
double derate_percent(const std::string &sdc) {
    std::array<double, 16> factor;
    factor.fill(NAN);
    std::istringstream in(sdc);
    std::string raw;
    int number = 0;
    while (std::getline(in, raw)) {
        ++number;
        auto parts = split_words(raw);
        if (parts.empty() || parts[0] != "set_timing_derate") continue;
        std::string where = "constraints line " + std::to_string(number);
        int late = -1;
        bool cell = false, net = false, check = false, clock = false, data = false, rise = false, fall = false;
        bool objects = false;
        double value = NAN;
        for (std::size_t k = 1; k < parts.size(); ++k) {
            const std::string &word = parts[k];
            if (word == "-early") late = 0;
            else if (word == "-late") late = 1;
            else if (word == "-cell_delay") cell = true;
            else if (word == "-net_delay") net = true;
            else if (word == "-cell_check") check = true;
            else if (word == "-clock") clock = true;
            else if (word == "-data") data = true;
            else if (word == "-rise") rise = true;
            else if (word == "-fall") fall = true;
            else if (word[0] == '-') throw std::runtime_error(where + ": unknown flag " + word);
            else if (std::isnan(value)) value = parse_number(word, where + " derate");
            else objects = true;
        }
        if (late < 0 || std::isnan(value)) throw std::runtime_error(where + ": needs -early or -late and a factor");
        if (objects || (check && !cell && !net)) continue;
        if (!cell && !net) cell = net = true;
        if (!clock && !data) clock = data = true;
        if (!rise && !fall) rise = fall = true;
        for (int kind = 0; kind < 16; ++kind) {
            bool is_late = kind & 1, is_net = kind & 2, is_data = kind & 4, is_fall = kind & 8;
            if (is_late != (late == 1)) continue;
            if (!(is_net ? net : cell) || !(is_data ? data : clock) || !(is_fall ? fall : rise)) continue;
            factor[kind] = value;
        }
    }
    double smallest = INFINITY;
    for (int kind = 0; kind < 16; ++kind) {
        if (std::isnan(factor[kind]))
            throw std::runtime_error(std::string("constraints: no design-wide ") + ((kind & 1) ? "late" : "early") +
                                     " derate of " + ((kind & 2) ? "net" : "cell") + " delays on " +
                                     ((kind & 4) ? "data" : "clock") + " paths, " + ((kind & 8) ? "falling" : "rising"));
        double margin = (kind & 1) ? factor[kind] - 1 : 1 - factor[kind];
        smallest = std::min(smallest, margin * 100);
    }
    return smallest;
}

// CHECK_SETUP
long check_setup_warnings(const std::string &text) {
    std::istringstream in(text);
    long warnings = 0;
    for (std::string line; std::getline(in, line);)
        if (starts_with(trim(line), "Warning")) ++warnings;
    return warnings;
}

// METRICS
namespace {

double metric_value_at(const std::string &json, const std::string &key, std::size_t at) {
    std::string quoted = "\"" + key + "\"";
    auto colon = json.find_first_not_of(" \t\r\n", at + quoted.size());
    if (colon == std::string::npos || json[colon] != ':') throw std::runtime_error("metrics: no value for " + key);
    auto begin = json.find_first_not_of(" \t\r\n", colon + 1);
    auto end = json.find_first_of(",}\n", begin);
    if (begin == std::string::npos || end == std::string::npos)
        throw std::runtime_error("metrics: no value for " + key);
    return parse_number(trim(json.substr(begin, end - begin)), "metric " + key);
}

long as_count(double value, const std::string &key) {
    if (value != std::floor(value) || value < 0) throw std::runtime_error("metrics: " + key + " is not a count");
    return static_cast<long>(value);
}

}  // namespace

double metric_number(const std::string &json, const std::string &key) {
    std::string quoted = "\"" + key + "\"";
    auto at = json.find(quoted);
    if (at == std::string::npos) throw std::runtime_error("metrics: no key " + key);
    if (json.find(quoted, at + quoted.size()) != std::string::npos)
        throw std::runtime_error("metrics: key " + key + " appears twice");
    return metric_value_at(json, key, at);
}

long last_metric_integer(const std::string &json, const std::string &key) {
    std::string quoted = "\"" + key + "\"";
    auto at = json.rfind(quoted);
    if (at == std::string::npos) throw std::runtime_error("metrics: no key " + key);
    return as_count(metric_value_at(json, key, at), key);
}

long metric_integer(const std::string &json, const std::string &key) { return as_count(metric_number(json, key), key); }

// REPORT SECTIONS
namespace {

long parse_count(const std::string &text, const std::string &what) {
    if (text.empty() || text.size() > 12 || text.find_first_not_of("0123456789") != std::string::npos)
        throw std::runtime_error(what + ": '" + text + "' is not a count");
    return std::stol(text);
}

std::vector<std::string> text_lines(const std::string &text) {
    std::vector<std::string> lines;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);) lines.push_back(trim(line));
    return lines;
}

}  // namespace

std::string report_section(const std::string &text, const std::string &title) {
    auto lines = text_lines(text);
    std::string body;
    bool found = false;
    for (std::size_t k = 0; k < lines.size(); ++k) {
        if (lines[k] != title) continue;
        if (found) throw std::runtime_error("report: section '" + title + "' appears twice");
        if (k + 1 >= lines.size() || !starts_with(lines[k + 1], "---"))
            throw std::runtime_error("report: section '" + title + "' has no rule under its title");
        found = true;
        for (std::size_t at = k + 2; at < lines.size() && !starts_with(lines[at], "==="); ++at) body += lines[at] + "\n";
    }
    if (!found) throw std::runtime_error("report: no section '" + title + "'");
    return body;
}

long finish_violation_count(const std::string &report, const std::string &check) {
    if (check != "slew" && check != "cap" && check != "fanout")
        throw std::runtime_error("finish report: no electrical check '" + check + "'");
    std::string title = "finish max_" + check + "_violation_count";
    std::string head = "max " + check + " violation count ";
    long count = -1;
    for (const auto &line : text_lines(report_section(report, title))) {
        if (line.empty()) continue;
        if (count >= 0 || !starts_with(line, head))
            throw std::runtime_error("finish report: cannot read '" + line + "' in section '" + title + "'");
        count = parse_count(line.substr(head.size()), title);
    }
    if (count < 0) throw std::runtime_error("finish report: section '" + title + "' is empty");
    return count;
}

// SYNTHESIS STATISTICS
// The design's line "N AREA cells" (older Yosys writes "Number of cells: N") and the line
// "Chip area for module 'NAME': AREA". A second module's figures would be ambiguous and throw.
SynthStat read_synth_stat(const std::string &text) {
    long cells = -1;
    double area = NAN;
    for (const auto &line : text_lines(text)) {
        auto parts = split_words(line);
        if (starts_with(line, "Chip area for module ")) {
            if (!std::isnan(area)) throw std::runtime_error("synthesis statistics: more than one module's chip area");
            area = parse_number(parts.back(), "synthesis statistics chip area");
            if (area <= 0) throw std::runtime_error("synthesis statistics: chip area " + parts.back());
        } else if (!parts.empty() && parts.back() == "cells" && (parts.size() == 2 || parts.size() == 3)) {
            if (cells >= 0) throw std::runtime_error("synthesis statistics: more than one cell count");
            cells = parse_count(parts[0], "synthesis statistics cell count");
            if (parts.size() == 3) parse_number(parts[1], "synthesis statistics cell area");
        } else if (starts_with(line, "Number of cells:")) {
            if (cells >= 0) throw std::runtime_error("synthesis statistics: more than one cell count");
            cells = parse_count(parts.back(), "synthesis statistics cell count");
        }
    }
    if (cells < 0) throw std::runtime_error("synthesis statistics: no cell count");
    if (std::isnan(area)) throw std::runtime_error("synthesis statistics: no chip area");
    return {cells, area};
}

// ANTENNA CHECK
// check_antennas logs "[INFO ANT-0002] Found N net violations." and "[INFO ANT-0001] Found N pin
// violations.". Each must appear, and the last of each is the final check's.
AntennaCount last_antenna_check(const std::string &log) {
    long nets = -1, pins = -1;
    for (const auto &line : text_lines(log)) {
        for (const char *code : {"ANT-0002", "ANT-0001"}) {
            if (line.find(std::string("[INFO ") + code + "]") == std::string::npos) continue;
            bool net = std::string(code) == "ANT-0002";
            auto parts = split_words(line);
            std::string tail = net ? "net" : "pin";
            if (parts.size() != 6 || parts[2] != "Found" || parts[4] != tail || parts[5] != "violations.")
                throw std::runtime_error("antenna check: cannot read '" + line + "'");
            (net ? nets : pins) = parse_count(parts[3], std::string("antenna check ") + tail + " violations");
        }
    }
    if (nets < 0 || pins < 0) throw std::runtime_error("antenna check: the log holds no antenna check");
    return {nets, pins};
}

}  // namespace lira
