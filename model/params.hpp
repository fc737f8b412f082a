#pragma once

#include <map>
#include <string>
#include <vector>

namespace model {

struct Table {
    std::string name;
    std::vector<std::string> columns;
    std::vector<std::vector<double>> rows;

    std::size_t index(const std::string &column) const;
    std::vector<double> column(const std::string &column) const;
};

struct Params {
    std::string path;
    std::string corner;
    std::map<std::string, double> scalars;
    std::map<std::string, Table> tables;

    double scalar(const std::string &name) const;
    double scalar(const std::string &name, double fallback) const;
    const Table &table(const std::string &name) const;
    bool has_table(const std::string &name) const { return tables.count(name) != 0; }
};

// Parses the text alone; the path only names the source in messages.
Params parse_params(const std::string &text, const std::string &path);
Params read_params(const std::string &path);

// Every number of `fresh` that differs from `committed` by more than `tolerance` times the
// largest magnitude of its own column (or of the scalar itself), and every table, column, row or
// scalar that one file has and the other lacks, one line each. The corners must match.
std::vector<std::string> param_differences(const Params &fresh, const Params &committed, double tolerance);

// Throws unless every table and scalar that the link model uses is present, with its columns in order.
void require_link_params(const Params &params);

// Linear interpolation in one column against another. The key column may run up or down but
// must be strictly monotonic; outside its range the end value is held.
class Curve {
public:
    Curve() = default;
    Curve(std::vector<double> keys, std::vector<double> values, const std::string &what);
    Curve(const Table &table, const std::string &key, const std::string &value);

    double operator()(double key) const;
    // Linear beyond either end, from the two outermost points.
    double extrapolate(double key) const;
    double first_key() const { return keys_.front(); }
    double last_key() const { return keys_.back(); }
    bool empty() const { return keys_.empty(); }

private:
    std::vector<double> keys_;    // ascending
    std::vector<double> values_;
};

// Rows of equal first key, each interpolated in the second key, then linearly between the two
// rows that bracket the first key. The second keys may differ from row to row (a measured slope),
// and every value is held at the edges.
class Surface {
public:
    Surface() = default;
    Surface(const Table &table, const std::string &first, const std::string &second, const std::string &value);

    double operator()(double first, double second) const;

private:
    std::vector<double> first_;  // ascending
    std::vector<Curve> rows_;
};

}  // namespace model
