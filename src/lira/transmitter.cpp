#include "lira/transmitter.hpp"

#include <cstdio>
#include <sstream>
#include <stdexcept>

#include "lira/options.hpp"

namespace lira {

double falling_offset(int symbol) {
    if (symbol < 0 || symbol > 3) throw std::runtime_error("symbol out of range: " + std::to_string(symbol));
    return 0.625e-9 + 0.25e-9 * symbol;
}

double ramp_time(const PwmSettings &settings) { return settings.edge * ramp_per_edge; }

std::vector<PwlPoint> pwm_points(const std::vector<int> &symbols, const PwmSettings &settings) {
    const double half = 0.5 * ramp_time(settings);
    const double high = settings.amplitude;
    const double low = -settings.amplitude;
    if (!(settings.edge > 0 && ramp_time(settings) < 0.2e-9)) throw std::runtime_error("edge time out of range");
    if (!(settings.amplitude > 0)) throw std::runtime_error("amplitude must be positive");
    if (!(settings.t0 > half)) throw std::runtime_error("t0 must leave room for half an edge after time zero");

    std::vector<PwlPoint> points{{0.0, low}};
    for (std::size_t k = 0; k < symbols.size(); ++k) {
        double rise = settings.t0 + symbol_period * static_cast<double>(k);
        double fall = rise + falling_offset(symbols[k]);
        points.push_back({rise - half, low});
        points.push_back({rise + half, high});
        points.push_back({fall - half, high});
        points.push_back({fall + half, low});
    }
    return points;
}

std::vector<PwlPoint> step_points(const PwmSettings &settings) {
    const double half = 0.5 * ramp_time(settings);
    if (!(settings.edge > 0 && ramp_time(settings) < 0.2e-9)) throw std::runtime_error("edge time out of range");
    if (!(settings.amplitude > 0)) throw std::runtime_error("amplitude must be positive");
    if (!(settings.t0 > half)) throw std::runtime_error("t0 must leave room for half an edge after time zero");
    return {{0.0, -settings.amplitude}, {settings.t0 - half, -settings.amplitude},
            {settings.t0 + half, settings.amplitude}};
}

std::string pwl_source(const std::vector<PwlPoint> &points, const std::string &plus, const std::string &minus) {
    std::ostringstream out;
    out << "vtx " << plus << ' ' << minus << " pwl(\n";
    char pair[64];
    for (std::size_t i = 0; i < points.size(); ++i) {
        if (i % 4 == 0) out << (i == 0 ? "+" : "\n+");
        std::snprintf(pair, sizeof pair, " %.12g %.6g", points[i].time, points[i].value);
        out << pair;
    }
    out << " )\n";
    return out.str();
}

std::vector<PwlPoint> parse_pwl_source(const std::string &text) {
    auto open = text.find("pwl(");
    auto close = text.rfind(')');
    if (open == std::string::npos || close == std::string::npos || close < open)
        throw std::runtime_error("no pwl( ... ) in source text");

    std::istringstream fields(text.substr(open + 4, close - open - 4));
    std::vector<double> numbers;
    for (std::string field; fields >> field;)
        if (field != "+") numbers.push_back(parse_number(field, "pwl value"));
    if (numbers.size() % 2 != 0) throw std::runtime_error("pwl has an odd number of values");

    std::vector<PwlPoint> points;
    for (std::size_t i = 0; i < numbers.size(); i += 2) points.push_back({numbers[i], numbers[i + 1]});
    return points;
}

}  // namespace lira
