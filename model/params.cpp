#include "model/params.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <numeric>
#include <sstream>
#include <stdexcept>

#include "lira/options.hpp"

namespace model {

std::size_t Table::index(const std::string &column) const {
    for (std::size_t i = 0; i < columns.size(); ++i)
        if (columns[i] == column) return i;
    throw std::runtime_error("table " + name + " has no column '" + column + "'");
}

std::vector<double> Table::column(const std::string &column) const {
    std::size_t i = index(column);
    std::vector<double> out;
    for (const auto &row : rows) out.push_back(row[i]);
    return out;
}

double Params::scalar(const std::string &name) const {
    auto found = scalars.find(name);
    if (found == scalars.end()) throw std::runtime_error(path + ": no value '" + name + "'");
    return found->second;
}

double Params::scalar(const std::string &name, double fallback) const {
    auto found = scalars.find(name);
    return found == scalars.end() ? fallback : found->second;
}

const Table &Params::table(const std::string &name) const {
    auto found = tables.find(name);
    if (found == tables.end()) throw std::runtime_error(path + ": no table '" + name + "'");
    return found->second;
}

// PARSER
Params parse_params(const std::string &text, const std::string &path) {
    Params params;
    params.path = path;
    std::istringstream in(text);
    std::string line;
    Table *open = nullptr;
    std::size_t number = 0;
    auto where = [&] { return path + ":" + std::to_string(number) + ": "; };

    while (std::getline(in, line)) {
        ++number;
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        auto words = lira::split_words(line);
        if (words.empty()) continue;

        if (open) {
            if (words.size() == 1 && words[0] == "end") {
                if (open->rows.empty()) throw std::runtime_error(where() + "table " + open->name + " has no rows");
                open = nullptr;
                continue;
            }
            if (words.size() != open->columns.size())
                throw std::runtime_error(where() + "table " + open->name + " expects " +
                                         std::to_string(open->columns.size()) + " values, found " +
                                         std::to_string(words.size()));
            std::vector<double> row;
            for (const auto &word : words) row.push_back(lira::parse_number(word, where() + "table " + open->name));
            open->rows.push_back(row);
            continue;
        }

        if (words[0] == "table") {
            if (words.size() < 3) throw std::runtime_error(where() + "a table needs a name and at least two columns");
            if (params.tables.count(words[1])) throw std::runtime_error(where() + "table " + words[1] + " given twice");
            Table &table = params.tables[words[1]];
            table.name = words[1];
            table.columns.assign(words.begin() + 2, words.end());
            open = &table;
            continue;
        }
        if (words.size() != 2) throw std::runtime_error(where() + "expected 'name value', found '" + line + "'");
        if (words[0] == "end") throw std::runtime_error(where() + "'end' outside a table");
        if (words[0] == "corner") {
            if (!params.corner.empty()) throw std::runtime_error(where() + "corner given twice");
            params.corner = words[1];
            continue;
        }
        if (params.scalars.count(words[0])) throw std::runtime_error(where() + words[0] + " given twice");
        params.scalars[words[0]] = lira::parse_number(words[1], where() + words[0]);
    }
    if (open) throw std::runtime_error(path + ": table " + open->name + " has no 'end'");
    return params;
}

std::vector<std::string> param_differences(const Params &fresh, const Params &committed, double tolerance) {
    std::vector<std::string> out;
    auto differs = [tolerance](double a, double b, double scale) {
        return std::fabs(a - b) > tolerance * std::max({std::fabs(a), std::fabs(b), scale});
    };
    auto number = [](double value) {
        std::ostringstream text;
        text.precision(9);
        text << value;
        return text.str();
    };
    if (fresh.corner != committed.corner)
        out.push_back("corner " + fresh.corner + " against " + committed.corner);

    for (const auto &[name, value] : fresh.scalars) {
        auto found = committed.scalars.find(name);
        if (found == committed.scalars.end())
            out.push_back("scalar " + name + " is new");
        else if (differs(value, found->second, 0))
            out.push_back("scalar " + name + " " + number(value) + " against " + number(found->second));
    }
    for (const auto &[name, value] : committed.scalars)
        if (!fresh.scalars.count(name)) out.push_back("scalar " + name + " is gone");

    for (const auto &[name, table] : fresh.tables) {
        auto found = committed.tables.find(name);
        if (found == committed.tables.end()) {
            out.push_back("table " + name + " is new");
            continue;
        }
        const Table &old = found->second;
        if (table.columns != old.columns || table.rows.size() != old.rows.size()) {
            out.push_back("table " + name + " has other columns or " + std::to_string(table.rows.size()) +
                          " rows against " + std::to_string(old.rows.size()));
            continue;
        }
        for (std::size_t column = 0; column < table.columns.size(); ++column) {
            double scale = 0;
            for (const auto &row : old.rows) scale = std::max(scale, std::fabs(row[column]));
            for (std::size_t row = 0; row < table.rows.size(); ++row)
                if (differs(table.rows[row][column], old.rows[row][column], scale))
                    out.push_back("table " + name + " row " + std::to_string(row + 1) + " " + table.columns[column] +
                                  " " + number(table.rows[row][column]) + " against " + number(old.rows[row][column]));
        }
    }
    for (const auto &[name, table] : committed.tables)
        if (!fresh.tables.count(name)) out.push_back("table " + name + " is gone");
    return out;
}

Params read_params(const std::string &path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open parameter file " + path);
    std::stringstream text;
    text << in.rdbuf();
    Params params = parse_params(text.str(), path);
    require_link_params(params);
    return params;
}

void require_link_params(const Params &params) {
    const std::vector<std::pair<std::string, std::vector<std::string>>> tables{
        {"step_8mm", {"time", "v"}},
        {"step_25mm", {"time", "v"}},
        {"comparator", {"overdrive", "slope", "latency"}},
        {"line", {"code", "delay", "spread"}},
        {"aperture", {"trim", "aperture"}},
        {"latch_offset", {"trim", "offset"}},
    };
    for (const auto &[name, columns] : tables) {
        const Table &table = params.table(name);
        if (table.columns != columns) {
            std::string expected;
            for (const auto &column : columns) expected += " " + column;
            throw std::runtime_error(params.path + ": table " + name + " must have columns" + expected);
        }
    }
    for (const char *name : {"vdd", "boost", "line_supply_s_per_v", "comparator_supply_s_per_v"}) params.scalar(name);
    if (params.corner.empty()) throw std::runtime_error(params.path + ": no corner");

    const Table &line = params.table("line");
    auto codes = line.column("code");
    // The 2 ns run covers code 0 up to the first spaced code past E3; beyond it the line is extrapolated.
    if (*std::min_element(codes.begin(), codes.end()) > 0 || *std::max_element(codes.begin(), codes.end()) < 16)
        throw std::runtime_error(params.path + ": table line must run from code 0 to code 16 at least");
    for (const char *name : {"aperture", "latch_offset"}) {
        auto trims = params.table(name).column("trim");
        if (*std::min_element(trims.begin(), trims.end()) > -15 || *std::max_element(trims.begin(), trims.end()) < 15)
            throw std::runtime_error(params.path + ": table " + std::string(name) + " must span trims -15 to 15");
    }
}

// INTERPOLATION
Curve::Curve(std::vector<double> keys, std::vector<double> values, const std::string &what) {
    if (keys.size() != values.size()) throw std::runtime_error(what + ": keys and values differ in length");
    if (keys.size() < 2) throw std::runtime_error(what + ": fewer than two points");
    if (keys.front() > keys.back()) {
        std::reverse(keys.begin(), keys.end());
        std::reverse(values.begin(), values.end());
    }
    for (std::size_t i = 1; i < keys.size(); ++i)
        if (!(keys[i] > keys[i - 1])) throw std::runtime_error(what + ": keys are not strictly monotonic");
    keys_ = std::move(keys);
    values_ = std::move(values);
}

Curve::Curve(const Table &table, const std::string &key, const std::string &value)
    : Curve(table.column(key), table.column(value), "table " + table.name) {}

double Curve::operator()(double key) const {
    if (keys_.empty()) throw std::runtime_error("interpolation in an empty curve");
    if (key <= keys_.front()) return values_.front();
    if (key >= keys_.back()) return values_.back();
    auto upper = std::upper_bound(keys_.begin(), keys_.end(), key);
    std::size_t i = static_cast<std::size_t>(upper - keys_.begin());
    double fraction = (key - keys_[i - 1]) / (keys_[i] - keys_[i - 1]);
    return values_[i - 1] + fraction * (values_[i] - values_[i - 1]);
}

double Curve::extrapolate(double key) const {
    if (keys_.empty()) throw std::runtime_error("extrapolation in an empty curve");
    std::size_t n = keys_.size();
    if (key < keys_.front())
        return values_[0] + (key - keys_[0]) * (values_[1] - values_[0]) / (keys_[1] - keys_[0]);
    if (key > keys_.back())
        return values_[n - 1] + (key - keys_[n - 1]) * (values_[n - 1] - values_[n - 2]) / (keys_[n - 1] - keys_[n - 2]);
    return (*this)(key);
}

Surface::Surface(const Table &table, const std::string &first, const std::string &second, const std::string &value) {
    auto a = table.column(first);
    auto b = table.column(second);
    auto v = table.column(value);
    first_ = a;
    std::sort(first_.begin(), first_.end());
    first_.erase(std::unique(first_.begin(), first_.end()), first_.end());
    for (double key : first_) {
        std::vector<double> keys, values;
        for (std::size_t r = 0; r < a.size(); ++r)
            if (a[r] == key) {
                keys.push_back(b[r]);
                values.push_back(v[r]);
            }
        std::vector<std::size_t> order(keys.size());
        std::iota(order.begin(), order.end(), 0);
        std::sort(order.begin(), order.end(), [&](std::size_t i, std::size_t j) { return keys[i] < keys[j]; });
        std::vector<double> sorted_keys, sorted_values;
        for (std::size_t i : order) {
            sorted_keys.push_back(keys[i]);
            sorted_values.push_back(values[i]);
        }
        // a row of one point is flat in the second key
        if (sorted_keys.size() == 1) {
            sorted_keys.push_back(sorted_keys[0] + 1);
            sorted_values.push_back(sorted_values[0]);
        }
        rows_.emplace_back(sorted_keys, sorted_values, "table " + table.name + " at " + first + " " + std::to_string(key));
    }
    if (rows_.empty()) throw std::runtime_error("table " + table.name + " has no rows");
}

double Surface::operator()(double first, double second) const {
    if (rows_.empty()) throw std::runtime_error("interpolation in an empty surface");
    if (first <= first_.front()) return rows_.front()(second);
    if (first >= first_.back()) return rows_.back()(second);
    std::size_t i = static_cast<std::size_t>(std::upper_bound(first_.begin(), first_.end(), first) - first_.begin());
    double fraction = (first - first_[i - 1]) / (first_[i] - first_[i - 1]);
    double low = rows_[i - 1](second);
    return low + fraction * (rows_[i](second) - low);
}

}  // namespace model
