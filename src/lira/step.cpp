#include "lira/step.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace lira {

double source_edge(const std::vector<double> &time, const std::vector<double> &source) {
    if (time.size() != source.size() || time.size() < 2) throw std::runtime_error("source record too short");
    double low = source.front();
    double high = source.back();
    if (!(high > low)) throw std::runtime_error("the source does not end above its first level");

    auto found = crossings(time, source, 0.5 * (low + high));
    if (found.size() != 1 || !found[0].rising)
        throw std::runtime_error("the source crosses its midpoint " + std::to_string(found.size()) +
                                 " times, not once rising");
    return found[0].time;
}

StepTable step_table(const std::vector<double> &time, const std::vector<double> &source,
                     const std::vector<double> &outp, const std::vector<double> &outn, const StepSettings &settings) {
    if (!(settings.grid > 0 && settings.length > 0 && settings.before >= 0))
        throw std::runtime_error("step grid, length and lead must be positive");
    const double edge = source_edge(time, source);
    const double begin = edge - settings.before;
    const double end = edge + settings.length;
    if (time.front() > begin)
        throw std::runtime_error("the record starts less than " + std::to_string(settings.before * 1e9) +
                                 " ns before the edge");
    if (time.back() < end - 1e-15)
        throw std::runtime_error("the record ends " + std::to_string((time.back() - edge) * 1e9) +
                                 " ns after the edge, short of " + std::to_string(settings.length * 1e9) + " ns");

    const auto output = difference(outp, outn);
    const double first = output.front();
    const double last = value_at(time, output, end);
    const double step = last - first;
    if (!(step > 0)) throw std::runtime_error("outp - outn does not rise after the rising edge");

    // The first row must be the settled low level, so the record may not drift before the edge.
    for (std::size_t i = 0; i < time.size() && time[i] <= edge; ++i)
        if (std::fabs(output[i] - first) > settings.settled * step)
            throw std::runtime_error("outp - outn moves before the edge, at " + std::to_string(time[i] * 1e9) + " ns");

    StepTable table;
    const long rows = std::lround((settings.before + settings.length) / settings.grid);
    for (long k = 0; k <= rows; ++k) {
        double t = -settings.before + settings.grid * static_cast<double>(k);
        table.time.push_back(t);
        table.value.push_back(value_at(time, output, std::min(edge + t, time.back())));
    }
    return table;
}

double step_delay(const StepTable &table) {
    if (table.value.size() < 2) throw std::runtime_error("step table too short");
    auto found = crossings(table.time, table.value, 0.5 * (table.value.front() + table.value.back()));
    if (found.empty() || !found.front().rising) throw std::runtime_error("step never rises through its midpoint");
    return found.front().time;
}

void write_step_table(std::ostream &out, const std::string &name, const StepTable &table) {
    if (table.time.size() != table.value.size() || table.time.empty())
        throw std::runtime_error("empty step table " + name);
    out << "table " << name << " time v\n";
    char row[64];
    for (std::size_t i = 0; i < table.time.size(); ++i) {
        std::snprintf(row, sizeof row, "%.6e %.9e\n", table.time[i], table.value[i]);
        out << row;
    }
    out << "end\n";
}

}  // namespace lira
