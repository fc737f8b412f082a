#include "lira/wave.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace lira {

const std::vector<double> &Wave::column(const std::string &name) const {
    for (std::size_t i = 0; i < names.size(); ++i)
        if (names[i] == name) return columns[i];
    throw std::runtime_error("wave has no column '" + name + "'");
}

bool Wave::has(const std::string &name) const {
    for (const auto &n : names)
        if (n == name) return true;
    return false;
}

Wave read_wave(const std::string &path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open wave file " + path);

    Wave wave;
    std::string line;
    if (!std::getline(in, line)) throw std::runtime_error(path + ": empty wave file");
    std::istringstream header(line);
    for (std::string name; header >> name;) wave.names.push_back(name);
    if (wave.names.empty() || (wave.names.front() != "time" && wave.names.front() != "frequency"))
        throw std::runtime_error(path + ": header must start with 'time' or 'frequency'");
    wave.columns.resize(wave.names.size());

    // ROWS
    std::size_t line_number = 1;
    while (std::getline(in, line)) {
        ++line_number;
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream row(line);
        std::size_t count = 0;
        for (std::string field; row >> field; ++count) {
            if (count >= wave.names.size())
                throw std::runtime_error(path + ":" + std::to_string(line_number) + ": too many fields");
            char *end = nullptr;
            double value = std::strtod(field.c_str(), &end);
            if (end == field.c_str() || *end != '\0' || !std::isfinite(value))
                throw std::runtime_error(path + ":" + std::to_string(line_number) + ": bad number '" + field + "'");
            wave.columns[count].push_back(value);
        }
        if (count != wave.names.size())
            throw std::runtime_error(path + ":" + std::to_string(line_number) + ": expected " +
                                     std::to_string(wave.names.size()) + " fields, found " + std::to_string(count));
    }
    if (wave.size() < 2) throw std::runtime_error(path + ": fewer than two rows");

    const auto &t = wave.columns.front();
    for (std::size_t i = 1; i < t.size(); ++i)
        if (!(t[i] >= t[i - 1]))
            throw std::runtime_error(path + ": " + wave.names.front() + " goes backwards at row " + std::to_string(i + 1));
    return wave;
}

std::vector<Crossing> crossings(const std::vector<double> &time, const std::vector<double> &value, double level) {
    if (time.size() != value.size()) throw std::runtime_error("crossings: time and value differ in length");
    std::vector<Crossing> found;
    int side = 0;
    for (std::size_t i = 0; i < value.size(); ++i) {
        int now = value[i] > level ? 1 : (value[i] < level ? -1 : 0);
        if (now == 0) continue;
        if (side != 0 && now != side) {
            std::size_t j = i - 1;
            while (value[j] == level && j > 0) --j;
            double fraction = (level - value[j]) / (value[i] - value[j]);
            found.push_back({time[j] + fraction * (time[i] - time[j]), now > 0});
        }
        side = now;
    }
    return found;
}

std::vector<double> difference(const std::vector<double> &a, const std::vector<double> &b) {
    if (a.size() != b.size()) throw std::runtime_error("difference: lengths differ");
    std::vector<double> out(a.size());
    for (std::size_t i = 0; i < a.size(); ++i) out[i] = a[i] - b[i];
    return out;
}


std::vector<double> rising_times(const std::vector<Crossing> &found) {
    std::vector<double> out;
    for (const auto &c : found)
        if (c.rising) out.push_back(c.time);
    return out;
}

std::vector<double> falling_times(const std::vector<Crossing> &found) {
    std::vector<double> out;
    for (const auto &c : found)
        if (!c.rising) out.push_back(c.time);
    return out;
}

double value_at(const std::vector<double> &time, const std::vector<double> &value, double t) {
    if (time.size() != value.size() || time.empty()) throw std::runtime_error("value_at: bad columns");
    if (!(t >= time.front() && t <= time.back()))
        throw std::runtime_error("value_at: time " + std::to_string(t) + " s is outside the record");
    auto upper = std::upper_bound(time.begin(), time.end(), t);
    if (upper == time.end()) return value.back();
    std::size_t i = static_cast<std::size_t>(upper - time.begin());
    if (i == 0) return value.front();
    double span = time[i] - time[i - 1];
    if (span <= 0) return value[i];
    return value[i - 1] + (value[i] - value[i - 1]) * (t - time[i - 1]) / span;
}

double mean_between(const std::vector<double> &time, const std::vector<double> &value, double begin, double end) {
    if (!(end > begin)) throw std::runtime_error("mean_between: empty interval");
    if (!(begin >= time.front() && end <= time.back()))
        throw std::runtime_error("mean_between: interval runs outside the record");

    double area = 0;
    double previous_time = begin;
    double previous_value = value_at(time, value, begin);
    auto first = std::upper_bound(time.begin(), time.end(), begin);
    for (std::size_t i = static_cast<std::size_t>(first - time.begin()); i < time.size() && time[i] < end; ++i) {
        area += 0.5 * (value[i] + previous_value) * (time[i] - previous_time);
        previous_time = time[i];
        previous_value = value[i];
    }
    area += 0.5 * (value_at(time, value, end) + previous_value) * (end - previous_time);
    return area / (end - begin);
}

void write_wave(const std::string &path, const Wave &wave) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write wave file " + path);
    for (const auto &name : wave.names) out << ' ' << name;
    out << '\n';
    char field[32];
    for (std::size_t row = 0; row < wave.size(); ++row) {
        for (const auto &column : wave.columns) {
            std::snprintf(field, sizeof field, " %.15e", column[row]);
            out << field;
        }
        out << '\n';
    }
    if (!out) throw std::runtime_error("write failed on " + path);
}

std::vector<double> sample_pwl(const std::vector<PwlPoint> &points, const std::vector<double> &time) {
    if (points.empty()) throw std::runtime_error("sample_pwl: no points");
    std::vector<double> out(time.size());
    std::size_t segment = 0;
    for (std::size_t i = 0; i < time.size(); ++i) {
        double t = time[i];
        if (t <= points.front().time) {
            out[i] = points.front().value;
            continue;
        }
        if (t >= points.back().time) {
            out[i] = points.back().value;
            continue;
        }
        if (i > 0 && t < time[i - 1]) segment = 0;
        while (points[segment + 1].time < t) ++segment;
        const auto &a = points[segment];
        const auto &b = points[segment + 1];
        out[i] = b.time > a.time ? a.value + (b.value - a.value) * (t - a.time) / (b.time - a.time) : b.value;
    }
    return out;
}

}  // namespace lira
