#include "lira/delay.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "lira/options.hpp"

namespace lira {

std::vector<double> sampling_delays(const Wave &wave, std::size_t codes) {
    if (wave.names.size() != 4 || wave.names.front() != "time")
        throw std::runtime_error("delay wave needs exactly the columns time, inp, inn, dly; found " +
                                 std::to_string(wave.names.size()));
    const auto &time = wave.columns[0];
    const auto &dly = wave.columns[3];

    auto symbols = rising_times(crossings(time, difference(wave.columns[1], wave.columns[2]), 0.0));
    if (symbols.size() < codes)
        throw std::runtime_error("found " + std::to_string(symbols.size()) + " rising crossings of inp - inn, " +
                                 "expected " + std::to_string(codes));

    double peak = *std::max_element(dly.begin(), dly.end());
    if (!(peak > 0)) throw std::runtime_error("dly never rises above 0 V");
    auto edges = rising_times(crossings(time, dly, 0.5 * peak));

    // DELAY PER CODE
    std::vector<double> delays;
    auto edge = edges.begin();
    for (std::size_t k = 0; k < codes; ++k) {
        double start = symbols[k];
        double limit = k + 1 < symbols.size() ? symbols[k + 1] : time.back();
        edge = std::upper_bound(edges.begin(), edges.end(), start);
        if (edge == edges.end() || *edge >= limit) {
            char text[160];
            std::snprintf(text, sizeof text, "symbol %zu at %.4f ns has no rising dly edge before %s", k,
                          start * 1e9, k + 1 < symbols.size() ? "the next symbol" : "the end of the record");
            throw std::runtime_error(text);
        }
        delays.push_back(*edge - start);
    }
    return delays;
}

DelayFigures delay_figures(const std::vector<double> &delays) {
    if (delays.size() < 2) throw std::runtime_error("need at least two codes for delay figures");
    for (double delay : delays)
        if (!std::isfinite(delay)) throw std::runtime_error("delay table holds a value that is not finite");
    DelayFigures figures{};
    figures.min_ns = delays.front() * 1e9;
    figures.max_ns = delays.back() * 1e9;
    figures.step_max_ps = -INFINITY;
    for (std::size_t k = 0; k + 1 < delays.size(); ++k) {
        double step = delays[k + 1] - delays[k];
        if (step * 1e12 > figures.step_max_ps) {
            figures.step_max_ps = step * 1e12;
            figures.step_max_code = static_cast<long>(k);
        }
        if (delays[k + 1] <= delays[k]) ++figures.nonmonotonic_steps;
    }
    return figures;
}

void write_delay_table(const std::string &path, const std::vector<double> &delays) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write delay table " + path);
    char line[64];
    for (std::size_t k = 0; k < delays.size(); ++k) {
        std::snprintf(line, sizeof line, "%zu %.6f\n", k, delays[k] * 1e9);
        out << line;
    }
    if (!out) throw std::runtime_error("write failed on " + path);
}

std::vector<double> read_delay_table(const std::string &path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open delay table " + path);
    std::vector<double> delays;
    std::string line;
    for (std::size_t number = 1; std::getline(in, line); ++number) {
        std::istringstream fields(line);
        std::string code, delay, extra;
        if (!(fields >> code)) continue;
        std::string where = path + ":" + std::to_string(number);
        if (!(fields >> delay) || (fields >> extra)) throw std::runtime_error(where + ": expected 'code delay_ns'");
        if (parse_integer(code, where + " code") != static_cast<long>(delays.size()))
            throw std::runtime_error(where + ": expected code " + std::to_string(delays.size()) + ", found " + code);
        delays.push_back(parse_number(delay, where + " delay") * 1e-9);
    }
    if (delays.empty()) throw std::runtime_error(path + ": no codes");
    return delays;
}

CodeChoice nearest_code(const std::vector<double> &delays, double target, double aperture) {
    if (delays.empty()) throw std::runtime_error("empty delay table");
    CodeChoice best{-1, INFINITY};
    for (std::size_t k = 0; k < delays.size(); ++k) {
        // Errors within 1 fs count as a tie, because rounding would otherwise decide between two codes
        // that sit equally far from the target.
        double error = delays[k] + aperture - target;
        if (std::fabs(error) < std::fabs(best.error) - 1e-15) best = {static_cast<long>(k), error};
    }
    if (best.code < 0) throw std::runtime_error("no finite delay in the table");
    return best;
}

}  // namespace lira
