#include "lira/netlist.hpp"

#include <cctype>
#include <map>
#include <sstream>
#include <stdexcept>
#include <vector>

#include "lira/options.hpp"

namespace lira {
namespace {

std::string lower(std::string text) {
    for (auto &c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::vector<std::string> words(const std::string &line) {
    std::istringstream in(line);
    std::vector<std::string> out;
    for (std::string word; in >> word;) out.push_back(word);
    return out;
}

bool is_kit_transistor(const std::vector<std::string> &fields) {
    if (fields.size() < 6 || std::tolower(static_cast<unsigned char>(fields[0][0])) != 'x') return false;
    std::string model = lower(fields[5]);
    return model.rfind("sky130_fd_pr__nfet", 0) == 0 || model.rfind("sky130_fd_pr__pfet", 0) == 0;
}

bool is_junction(const std::string &key) { return key == "ad" || key == "as" || key == "pd" || key == "ps"; }

struct Group {
    std::string name;
    std::string model;
    std::string first;  // the two channel nets, in the order they are written back
    std::string second;
    std::string gate;
    std::string bulk;
    std::vector<std::pair<std::string, std::string>> geometry;
    long count = 0;
    double first_area = 0, second_area = 0, first_perimeter = 0, second_perimeter = 0;
};

std::string format_number(double value) {
    std::ostringstream out;
    out.precision(9);
    out << value;
    return out.str();
}

// Joins continuation lines, so that a device written over several lines is read whole.
std::vector<std::string> logical_lines(const std::string &netlist) {
    std::vector<std::string> lines;
    std::istringstream in(netlist);
    for (std::string line; std::getline(in, line);) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (!line.empty() && line[0] == '+' && !lines.empty()) {
            lines.back() += " " + line.substr(1);
            continue;
        }
        lines.push_back(line);
    }
    return lines;
}

}  // namespace

FoldResult fold_parallel(const std::string &netlist) {
    FoldResult result;
    std::ostringstream out;
    std::vector<Group> groups;
    std::map<std::string, std::size_t> index;

    auto flush = [&]() {
        for (const auto &group : groups) {
            out << group.name << ' ' << group.first << ' ' << group.gate << ' ' << group.second << ' ' << group.bulk
                << ' ' << group.model;
            out << " ad=" << format_number(group.first_area) << " as=" << format_number(group.second_area)
                << " pd=" << format_number(group.first_perimeter) << " ps=" << format_number(group.second_perimeter);
            for (const auto &[key, value] : group.geometry) out << ' ' << key << '=' << value;
            if (group.count > 1) out << " m=" << group.count;
            out << '\n';
            ++result.devices_out;
        }
        groups.clear();
        index.clear();
    };

    for (const auto &line : logical_lines(netlist)) {
        auto fields = words(line);
        std::string head = fields.empty() ? "" : lower(fields[0]);
        if (head == ".subckt" || head == ".ends" || head == ".end") {
            flush();
            out << line << '\n';
            continue;
        }
        if (!is_kit_transistor(fields)) {
            out << line << '\n';
            continue;
        }
        ++result.devices_in;

        std::map<std::string, double> junction;
        std::vector<std::pair<std::string, std::string>> geometry;
        bool plain = true;
        for (std::size_t k = 6; k < fields.size(); ++k) {
            auto equals = fields[k].find('=');
            if (equals == std::string::npos || equals == 0) {
                plain = false;
                break;
            }
            std::string key = lower(fields[k].substr(0, equals));
            std::string value = fields[k].substr(equals + 1);
            if (is_junction(key)) {
                junction[key] = parse_number(value, key + " of " + fields[0]);
            } else {
                if (key == "m" || key == "mult") plain = false;
                geometry.emplace_back(key, value);
            }
        }
        const std::string &drain = fields[1], &gate = fields[2], &source = fields[3], &bulk = fields[4];
        // A multiplied, shorted or oddly written device is passed through as it is.
        if (!plain || drain == source) {
            out << line << '\n';
            ++result.devices_out;
            continue;
        }

        // A finger written source first is the same device with its junctions exchanged.
        bool swapped = source < drain;
        const std::string &first = swapped ? source : drain;
        const std::string &second = swapped ? drain : source;
        double first_area = junction[swapped ? "as" : "ad"], second_area = junction[swapped ? "ad" : "as"];
        double first_perimeter = junction[swapped ? "ps" : "pd"], second_perimeter = junction[swapped ? "pd" : "ps"];
        std::string key = lower(fields[5]) + ' ' + first + ' ' + second + ' ' + gate + ' ' + bulk;
        for (double value : {first_area, second_area, first_perimeter, second_perimeter}) key += ' ' + format_number(value);
        for (const auto &[name, value] : geometry) key += ' ' + name + '=' + value;

        auto found = index.find(key);
        if (found == index.end()) {
            Group group{fields[0], fields[5], first, second, gate, bulk, geometry, 0,
                        first_area, second_area, first_perimeter, second_perimeter};
            found = index.emplace(key, groups.size()).first;
            groups.push_back(group);
        }
        ++groups[found->second].count;
    }
    flush();
    result.text = out.str();
    return result;
}

bool header_has_mismatch(const std::string &header) {
    for (const auto &line : logical_lines(header)) {
        auto fields = words(lower(line));
        if (fields.empty() || fields[0] != ".param") continue;
        for (std::size_t k = 1; k < fields.size(); ++k) {
            std::string field = fields[k];
            // ".param mc_mm_switch = 1" and ".param mc_mm_switch=1" both occur
            if (field.rfind("mc_mm_switch", 0) != 0) continue;
            std::string value = field.size() > 12 && field[12] == '=' ? field.substr(13) : "";
            std::size_t next = k + 1;
            if (value.empty() && next < fields.size() && fields[next] == "=") ++next;
            if (value.empty() && next < fields.size()) value = fields[next];
            if (value.empty()) throw std::runtime_error("the header sets mc_mm_switch without a value");
            return parse_number(value, "mc_mm_switch") != 0.0;
        }
    }
    throw std::runtime_error("the header does not set mc_mm_switch, so the mismatch state is unknown");
}

}  // namespace lira
