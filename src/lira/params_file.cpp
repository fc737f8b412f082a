#include "lira/params_file.hpp"

#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "lira/options.hpp"

namespace lira {

namespace {

const std::map<std::string, std::vector<std::string>> &known_tables() {
    static const std::map<std::string, std::vector<std::string>> tables{
        {"step_8mm", {"time", "v"}},          {"step_25mm", {"time", "v"}},
        {"comparator", {"overdrive", "slope", "latency"}}, {"line", {"code", "delay", "spread"}},
        {"aperture", {"trim", "aperture"}},   {"latch_offset", {"trim", "offset"}}};
    return tables;
}

const std::set<std::string> required_scalars{"line_supply_s_per_v", "comparator_supply_s_per_v"};
const std::set<std::string> optional_scalars{"line_offset_s"};

std::vector<double> column(const ParamTable &table, std::size_t index) {
    std::vector<double> out;
    for (const auto &row : table.rows) out.push_back(row[index]);
    return out;
}

void check_ascending(const std::vector<double> &keys, const std::string &what) {
    for (std::size_t i = 1; i < keys.size(); ++i)
        if (!(keys[i] > keys[i - 1])) throw std::runtime_error(what + " is not in ascending order");
}

void check_step(const ParamTable &table) {
    auto time = column(table, 0);
    if (time.size() < 3) throw std::runtime_error("table " + table.name + " is too short");
    const double grid = time[1] - time[0];
    for (std::size_t i = 1; i < time.size(); ++i)
        if (std::fabs(time[i] - time[i - 1] - grid) > 1e-3 * grid)
            throw std::runtime_error("table " + table.name + " is not on a uniform time grid");
    if (!(grid > 0) || time.front() > 0 || time.back() < 6e-9)
        throw std::runtime_error("table " + table.name + " must run from the edge to 6 ns after it at least");
}

void check_span(const ParamTable &table, double low, double high) {
    auto keys = column(table, 0);
    check_ascending(keys, "table " + table.name);
    if (keys.front() > low || keys.back() < high) {
        char text[96];
        std::snprintf(text, sizeof text, " must span %g to %g", low, high);
        throw std::runtime_error("table " + table.name + text);
    }
}

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

}  // namespace

ParamPart parse_param_part(const std::string &text, const std::string &where) {
    ParamPart part;
    ParamTable *open = nullptr;
    std::istringstream in(text);
    long number_of_line = 0;
    for (std::string line; std::getline(in, line);) {
        ++number_of_line;
        std::string at = where + ":" + std::to_string(number_of_line) + ": ";
        line = line.substr(0, line.find('#'));
        std::istringstream fields(line);
        std::vector<std::string> words;
        for (std::string word; fields >> word;) words.push_back(word);
        if (words.empty()) continue;

        // TABLE ROWS
        if (open) {
            if (words.size() == 1 && words[0] == "end") {
                if (open->rows.empty()) throw std::runtime_error(at + "table " + open->name + " has no rows");
                open = nullptr;
                continue;
            }
            if (words.size() != open->columns.size())
                throw std::runtime_error(at + "table " + open->name + " expects " +
                                         std::to_string(open->columns.size()) + " values");
            std::vector<double> row;
            for (const auto &word : words) row.push_back(parse_number(word, at + "table " + open->name));
            open->rows.push_back(row);
            continue;
        }

        // TABLE HEADS AND VALUES
        if (words[0] == "table") {
            if (words.size() < 3) throw std::runtime_error(at + "a table needs a name and two columns at least");
            part.tables.push_back({words[1], {words.begin() + 2, words.end()}, {}});
            open = &part.tables.back();
            continue;
        }
        if (words.size() != 2 || words[0] == "end") throw std::runtime_error(at + "expected 'name value'");
        part.scalars.push_back({words[0], parse_number(words[1], at + words[0])});
    }
    if (open) throw std::runtime_error(where + ": table " + open->name + " has no 'end'");
    return part;
}

std::string assemble_params(const ParamHeader &header, const std::vector<ParamPart> &parts) {
    if (header.corner.empty() || header.source.empty()) throw std::runtime_error("corner and source must be given");
    if (!(header.vdd > 0 && header.vtt > 0 && header.vtt < header.vdd))
        throw std::runtime_error("vdd and vtt must be positive, vtt below vdd");
    if (header.boost < 0 || header.boost > 3) throw std::runtime_error("boost must be 0 to 3");

    // ONCE EACH
    std::map<std::string, const ParamTable *> tables;
    std::map<std::string, double> scalars;
    for (const auto &part : parts) {
        for (const auto &table : part.tables) {
            auto known = known_tables().find(table.name);
            if (known == known_tables().end()) throw std::runtime_error("unknown table " + table.name);
            if (table.columns != known->second) throw std::runtime_error("table " + table.name + " has wrong columns");
            if (!tables.emplace(table.name, &table).second)
                throw std::runtime_error("table " + table.name + " given twice");
        }
        for (const auto &[name, value] : part.scalars) {
            if (!required_scalars.count(name) && !optional_scalars.count(name))
                throw std::runtime_error("unknown value " + name);
            if (!scalars.emplace(name, value).second) throw std::runtime_error(name + " given twice");
        }
    }
    for (const auto &[name, columns] : known_tables())
        if (!tables.count(name)) throw std::runtime_error("no table " + name);
    for (const auto &name : required_scalars)
        if (!scalars.count(name)) throw std::runtime_error("no value " + name);

    // RANGES
    check_step(*tables["step_8mm"]);
    check_step(*tables["step_25mm"]);
    // The 2 ns run stops at the first spaced code past E3, the top of the band that training searches.
    check_span(*tables["line"], 0, 16);
    check_span(*tables["aperture"], -15, 15);
    check_span(*tables["latch_offset"], -15, 15);

    // FILE
    std::ostringstream out;
    out << "# written by benches/lane.py characterisation at corner " << header.corner << ", " << header.source
        << "\n";
    out << "corner " << header.corner << "\nvdd " << number(header.vdd) << "\nvtt " << number(header.vtt)
        << "\nboost " << header.boost << "\n";
    for (const auto &[name, value] : scalars) out << name << ' ' << number(value) << '\n';
    for (const auto &[name, table] : tables) {
        out << "table " << name;
        for (const auto &column_name : table->columns) out << ' ' << column_name;
        out << '\n';
        for (const auto &row : table->rows) {
            for (std::size_t i = 0; i < row.size(); ++i) out << (i ? " " : "") << number(row[i]);
            out << '\n';
        }
        out << "end\n";
    }
    return out.str();
}

Wave parameter_table_columns(const std::string &text, const std::string &name) {
    std::istringstream lines(text);
    Wave table;
    bool inside = false, closed = false;
    for (std::string line; std::getline(lines, line);) {
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;) fields.push_back(word);
        if (fields.empty()) continue;
        if (!inside) {
            if (fields.size() > 2 && fields[0] == "table" && fields[1] == name) {
                if (closed) throw std::runtime_error("table " + name + " appears twice");
                table.names.assign(fields.begin() + 2, fields.end());
                table.columns.assign(table.names.size(), {});
                inside = true;
            }
            continue;
        }
        if (fields.size() == 1 && fields[0] == "end") {
            inside = false;
            closed = true;
            continue;
        }
        if (fields.size() != table.names.size())
            throw std::runtime_error("table " + name + ": row '" + line + "' has the wrong number of values");
        for (std::size_t i = 0; i < fields.size(); ++i)
            table.columns[i].push_back(parse_number(fields[i], "table " + name));
    }
    if (inside) throw std::runtime_error("table " + name + " has no end line");
    if (!closed) throw std::runtime_error("no table " + name);
    return table;
}

}  // namespace lira
