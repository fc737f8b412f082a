#pragma once

#include <string>
#include <vector>

namespace lira {

// Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames; the scale
// (first column) is time or frequency.
struct Wave {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double> &column(const std::string &name) const;
    const std::vector<double> &time() const { return column("time"); }
    bool has(const std::string &name) const;
    std::size_t size() const { return columns.empty() ? 0 : columns.front().size(); }
};

Wave read_wave(const std::string &path);

struct Crossing {
    double time;
    bool rising;
};

// Linear interpolation between samples; a sample exactly on the level counts once.
std::vector<Crossing> crossings(const std::vector<double> &time, const std::vector<double> &value, double level);

std::vector<double> difference(const std::vector<double> &a, const std::vector<double> &b);

std::vector<double> rising_times(const std::vector<Crossing> &found);
std::vector<double> falling_times(const std::vector<Crossing> &found);

// Linear interpolation, throwing outside the record.
double value_at(const std::vector<double> &time, const std::vector<double> &value, double t);

// Time-weighted (trapezoidal) mean over [begin, end].
double mean_between(const std::vector<double> &time, const std::vector<double> &value, double begin, double end);

// Same layout as ngspice wrdata with wr_singlescale and wr_vecnames.
void write_wave(const std::string &path, const Wave &wave);

struct PwlPoint {
    double time;
    double value;
};

// Piecewise-linear signal held flat before its first and after its last point.
std::vector<double> sample_pwl(const std::vector<PwlPoint> &points, const std::vector<double> &time);

}  // namespace lira
