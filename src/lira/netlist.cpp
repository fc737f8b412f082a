#include "lira/netlist.hpp"

#include <algorithm>
#include <cctype>
#include <map>
#include <set>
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
        auto fields = split_words(line);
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

namespace {

bool is_kit_mim(const std::vector<std::string> &fields) {
    return fields.size() >= 4 && std::tolower(static_cast<unsigned char>(fields[0][0])) == 'x' &&
           lower(fields[3]).rfind("sky130_fd_pr__cap_mim_m3_", 0) == 0;
}

bool is_two_terminal_capacitor(const std::vector<std::string> &fields) {
    return fields.size() == 4 && std::tolower(static_cast<unsigned char>(fields[0][0])) == 'c' &&
           fields[3].find('=') == std::string::npos;
}

// Parameters as written, sorted, with the multipliers that rule a device out reported.
std::vector<std::string> parameters(const std::vector<std::string> &fields, std::size_t from, bool &multiplied) {
    std::vector<std::string> out;
    for (std::size_t k = from; k < fields.size(); ++k) {
        auto equals = fields[k].find('=');
        if (equals == std::string::npos || equals == 0) {
            multiplied = true;
            continue;
        }
        std::string key = lower(fields[k].substr(0, equals));
        if (key == "m" || key == "mult" || key == "mf") multiplied = true;
        out.push_back(key + '=' + fields[k].substr(equals + 1));
    }
    std::sort(out.begin(), out.end());
    return out;
}

std::string junction_key(const std::vector<std::string> &params, const std::string &area, const std::string &perimeter) {
    std::string key;
    for (const auto &name : {area, perimeter})
        for (const auto &param : params)
            if (param.rfind(name + '=', 0) == 0) key += param.substr(name.size() + 1) + ' ';
    return key;
}

struct Unit {
    std::size_t capacitor;
    std::size_t transistor;
    std::string plate;
};

// One subcircuit body: lines are logical lines, ports the nets on its .subckt line.
void join_units(const std::vector<std::string> &lines, const std::set<std::string> &ports, std::ostringstream &out,
                UnitResult &result) {
    std::vector<std::vector<std::string>> fields;
    for (const auto &line : lines) fields.push_back(split_words(line));

    // every reference to a net, by line
    std::map<std::string, std::vector<std::size_t>> references;
    for (std::size_t i = 0; i < fields.size(); ++i) {
        const auto &f = fields[i];
        if (f.empty() || f[0][0] == '*' || f[0][0] == '.') continue;
        std::size_t last = f.size();
        if (is_kit_transistor(f)) last = 5;
        else if (is_kit_mim(f)) last = 3;
        else if (is_two_terminal_capacitor(f)) last = 3;
        for (std::size_t k = 1; k < last; ++k) references[f[k]].push_back(i);
    }

    std::map<std::string, std::vector<Unit>> groups;
    std::vector<std::string> order;
    for (std::size_t i = 0; i < fields.size(); ++i) {
        const auto &cap = fields[i];
        if (!is_kit_mim(cap)) continue;
        bool multiplied = false;
        auto cap_params = parameters(cap, 4, multiplied);
        const std::string &top = cap[1], &plate = cap[2];
        if (multiplied || top == plate || ports.count(plate)) continue;

        std::size_t switch_line = fields.size();
        bool foreign = false;
        for (std::size_t j : references[plate]) {
            if (j == i) continue;
            if (is_two_terminal_capacitor(fields[j])) continue;
            if (is_kit_transistor(fields[j]) && switch_line == fields.size()) {
                switch_line = j;
                continue;
            }
            foreign = true;
        }
        if (foreign || switch_line == fields.size()) continue;
        // the plate appears once in the capacitor and once in the switch, never twice in either
        if (std::count(references[plate].begin(), references[plate].end(), i) != 1 ||
            std::count(references[plate].begin(), references[plate].end(), switch_line) != 1)
            continue;

        const auto &sw = fields[switch_line];
        const std::string &drain = sw[1], &gate = sw[2], &source = sw[3], &bulk = sw[4];
        if (gate == plate || bulk == plate) continue;
        bool plate_is_drain = drain == plate;
        const std::string &other = plate_is_drain ? source : drain;
        auto sw_params = parameters(sw, 6, multiplied);
        if (multiplied) continue;

        std::string key = lower(cap[3]) + ' ' + top;
        for (const auto &param : cap_params) key += ' ' + param;
        key += " | " + lower(sw[5]) + ' ' + gate + ' ' + other + ' ' + bulk + " | ";
        key += junction_key(sw_params, plate_is_drain ? "ad" : "as", plate_is_drain ? "pd" : "ps") + "| ";
        key += junction_key(sw_params, plate_is_drain ? "as" : "ad", plate_is_drain ? "ps" : "pd") + "|";
        for (const auto &param : sw_params)
            if (!is_junction(param.substr(0, param.find('=')))) key += ' ' + param;

        if (!groups.count(key)) order.push_back(key);
        groups[key].push_back({i, switch_line, plate});
    }

    std::map<std::size_t, long> multiplier;
    std::set<std::size_t> dropped;
    std::map<std::string, std::string> renamed;
    for (const auto &key : order) {
        const auto &units = groups[key];
        result.units_in += static_cast<long>(units.size());
        ++result.units_out;
        if (units.size() < 2) continue;
        multiplier[units[0].capacitor] = multiplier[units[0].transistor] = static_cast<long>(units.size());
        for (std::size_t k = 1; k < units.size(); ++k) {
            dropped.insert(units[k].capacitor);
            dropped.insert(units[k].transistor);
            renamed[units[k].plate] = units[0].plate;
        }
    }

    for (std::size_t i = 0; i < lines.size(); ++i) {
        if (dropped.count(i)) continue;
        const auto &f = fields[i];
        if (multiplier.count(i)) {
            out << lines[i] << " m=" << multiplier[i] << '\n';
        } else if (is_two_terminal_capacitor(f) && (renamed.count(f[1]) || renamed.count(f[2]))) {
            std::string first = renamed.count(f[1]) ? renamed[f[1]] : f[1];
            std::string second = renamed.count(f[2]) ? renamed[f[2]] : f[2];
            if (first != second) out << f[0] << ' ' << first << ' ' << second << ' ' << f[3] << '\n';
        } else {
            out << lines[i] << '\n';
        }
    }
}

}  // namespace

UnitResult fold_units(const std::string &netlist) {
    UnitResult result;
    std::ostringstream out;
    std::vector<std::string> body;
    std::set<std::string> ports;
    bool inside = false;
    for (const auto &line : logical_lines(netlist)) {
        auto fields = split_words(line);
        std::string head = fields.empty() ? "" : lower(fields[0]);
        if (head == ".subckt") {
            if (inside) throw std::runtime_error("a .subckt inside another: " + line);
            inside = true;
            body.clear();
            ports.clear();
            for (std::size_t k = 2; k < fields.size() && fields[k].find('=') == std::string::npos; ++k)
                ports.insert(fields[k]);
            out << line << '\n';
        } else if (head == ".ends") {
            if (!inside) throw std::runtime_error(".ends without .subckt");
            join_units(body, ports, out, result);
            inside = false;
            out << line << '\n';
        } else if (inside) {
            body.push_back(line);
        } else {
            out << line << '\n';
        }
    }
    if (inside) throw std::runtime_error("the netlist ends inside a .subckt");
    result.text = out.str();
    return result;
}

bool header_has_mismatch(const std::string &header) {
    for (const auto &line : logical_lines(header)) {
        auto fields = split_words(lower(line));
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
