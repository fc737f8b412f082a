#include "lira/latch.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <stdexcept>

#include "lira/delay.hpp"
#include "lira/options.hpp"

namespace lira {

namespace {

int decode_trim(const Wave &wave, double t, double threshold) {
    int magnitude = 0;
    for (int bit = 3; bit >= 0; --bit) {
        const auto &column = wave.column("v(trim" + std::to_string(bit) + ")");
        magnitude = 2 * magnitude + (value_at(wave.time(), column, t) > threshold ? 1 : 0);
    }
    bool negative = value_at(wave.time(), wave.column("v(trim4)"), t) > threshold;
    return negative ? -magnitude : magnitude;
}

SearchMode decode_mode(double level) {
    long rounded = std::lround(level);
    if (std::fabs(level - static_cast<double>(rounded)) > 0.25 || rounded < -1 || rounded > 1)
        throw std::runtime_error("v(mode) is " + std::to_string(level) + ", not -1, 0 or 1");
    return static_cast<SearchMode>(rounded);
}

// Consecutive decisions with the same code and mode. A key that comes back after another window is
// an error, because the post would mix two searches.
std::vector<std::vector<LatchDecision>> windows(const std::vector<LatchDecision> &decisions) {
    std::vector<std::vector<LatchDecision>> found;
    std::map<std::pair<int, int>, bool> seen;
    for (const auto &decision : decisions) {
        auto key = std::make_pair(decision.trim, static_cast<int>(decision.mode));
        if (found.empty() || found.back().front().trim != decision.trim || found.back().front().mode != decision.mode) {
            if (seen.count(key))
                throw std::runtime_error("trim " + std::to_string(decision.trim) + " comes back after another window");
            seen[key] = true;
            found.emplace_back();
        }
        found.back().push_back(decision);
    }
    return found;
}

// Midpoint between the latest value decided on each side of the threshold; with the roles swapped when
// a larger value makes the latch say low. In a halving search the latest pair is the tightest, and a
// stray decision at the start of a window (a clock before the first launch edge) drops out.
double boundary(const std::vector<LatchDecision> &window, bool high_above, double LatchDecision::*value,
                double *bracket) {
    double above = NAN;
    double below = NAN;
    for (const auto &decision : window)
        (decision.high == high_above ? above : below) = decision.*value;
    if (std::isnan(above) || std::isnan(below))
        throw std::runtime_error("the search at trim " + std::to_string(window.front().trim) +
                                 " never crossed the latch's threshold (all decisions alike)");
    if (bracket) *bracket = std::fabs(above - below);
    return 0.5 * (above + below);
}

}  // namespace

std::vector<LatchDecision> latch_decisions(const Wave &wave, bool last_at_end) {
    for (const char *name : {"v(vin)", "v(dly)", "v(t)", "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)"})
        if (!wave.has(name)) throw std::runtime_error(std::string("latch wave has no column ") + name);
    const auto &time = wave.time();
    const auto &dly = wave.column("v(dly)");
    const auto &decision = wave.column("v(t)");

    double peak = *std::max_element(dly.begin(), dly.end());
    if (!(peak > 0.5)) throw std::runtime_error("dly never rises above 0.5 V");
    // vdd/2, as the line table and the lane cross dly; its overshoot must not move the clocks
    double half = 0.5 * settled_high(time, dly, "dly");
    auto clocks = rising_times(crossings(time, dly, half));
    if (clocks.size() < 3) throw std::runtime_error("fewer than three latch clocks in the wave");

    bool edges = wave.has("v(mode)");
    std::vector<Crossing> input_crossings;
    if (edges) {
        if (!wave.has("v(inp)") || !wave.has("v(inn)"))
            throw std::runtime_error("an edge search needs the columns v(inp) and v(inn)");
        input_crossings = crossings(time, difference(wave.column("v(inp)"), wave.column("v(inn)")), 0.0);
    }

    // t settles 1.06 ns after the clock at the latest at tt
    const double settle = 1.2e-9;
    if (last_at_end && time.back() - clocks.back() < settle)
        throw std::runtime_error("the wave stops " + std::to_string((time.back() - clocks.back()) * 1e9) +
                                 " ns after its last clock, before t has settled");

    std::vector<LatchDecision> decisions;
    std::size_t count = last_at_end ? clocks.size() : clocks.size() - 1;
    for (std::size_t k = 0; k < count; ++k) {
        LatchDecision d{};
        d.clock = clocks[k];
        d.input = value_at(time, wave.column("v(vin)"), d.clock);
        d.trim = decode_trim(wave, d.clock, half);
        d.mode = edges ? decode_mode(value_at(time, wave.column("v(mode)"), d.clock)) : SearchMode::level;
        d.high = (k + 1 < clocks.size() ? value_at(time, decision, clocks[k + 1]) : decision.back()) > half;
        d.crossing = NAN;
        if (d.mode != SearchMode::level) {
            bool want_rising = d.mode == SearchMode::rising_edge;
            double begin = k == 0 ? time.front() : clocks[k - 1];
            double end = k + 1 < clocks.size() ? clocks[k + 1] : time.back();
            double best = INFINITY;
            for (const auto &crossing : input_crossings)
                if (crossing.rising == want_rising && crossing.time > begin && crossing.time < end &&
                    std::fabs(crossing.time - d.clock) < std::fabs(best - d.clock))
                    best = crossing.time;
            if (!std::isfinite(best))
                throw std::runtime_error("no input edge of the searched direction near the clock at " +
                                         std::to_string(d.clock * 1e9) + " ns");
            d.crossing = best;
        }
        decisions.push_back(d);
    }
    return decisions;
}

namespace {

// Every level read low must lie below every level read high.
void check_level_search(const std::vector<LatchDecision> &decisions) {
    double lowest_high = INFINITY, highest_low = -INFINITY;
    for (const auto &decision : decisions)
        if (decision.high)
            lowest_high = std::min(lowest_high, decision.input);
        else
            highest_low = std::max(highest_low, decision.input);
    if (highest_low >= lowest_high)
        throw std::runtime_error("the search at trim " + std::to_string(decisions.front().trim) + " read low at " +
                                 std::to_string(highest_low * 1e3) + " mV and high at " +
                                 std::to_string(lowest_high * 1e3) + " mV");
}

}  // namespace

std::vector<OffsetPoint> offsets_from_levels(const std::vector<LatchDecision> &decisions) {
    std::vector<OffsetPoint> points;
    for (const auto &window : windows(decisions)) {
        if (window.front().mode != SearchMode::level) continue;
        OffsetPoint point{};
        point.trim = window.front().trim;
        double threshold = boundary(window, true, &LatchDecision::input, &point.bracket);
        point.offset = -threshold;
        point.decisions = static_cast<long>(window.size());
        points.push_back(point);
    }
    if (points.empty()) throw std::runtime_error("no level search in the wave");
    std::sort(points.begin(), points.end(), [](const OffsetPoint &a, const OffsetPoint &b) { return a.trim < b.trim; });
    return points;
}

std::vector<OffsetPoint> offsets_from_trims(const std::vector<LatchDecision> &decisions) {
    std::map<int, std::vector<LatchDecision>> by_trim;
    for (const auto &decision : decisions) {
        if (decision.mode != SearchMode::level) throw std::runtime_error("an edge search in a trim table's wave");
        by_trim[decision.trim].push_back(decision);
    }
    if (by_trim.empty()) throw std::runtime_error("no level search in the wave");

    std::vector<OffsetPoint> rows;
    for (const auto &[trim, visits] : by_trim) {
        check_level_search(visits);
        double highest_low = -INFINITY, lowest_high = INFINITY;
        for (const auto &visit : visits)
            if (visit.high)
                lowest_high = std::min(lowest_high, visit.input);
            else
                highest_low = std::max(highest_low, visit.input);
        if (std::isinf(highest_low) || std::isinf(lowest_high)) {
            if (visits.size() > 1)
                throw std::runtime_error("the search at trim " + std::to_string(trim) +
                                         " never crossed the latch's threshold (all decisions alike)");
            continue;
        }
        rows.push_back({trim, -0.5 * (highest_low + lowest_high), lowest_high - highest_low,
                        static_cast<long>(visits.size())});
    }
    if (rows.empty() || rows.front().trim != -15 || rows.back().trim != 15)
        throw std::runtime_error("the trims read both ways must include -15 and 15");

    // A one-sided trim has no row, so its decisions are held to the rows around it.
    for (const auto &[trim, visits] : by_trim)
        for (const auto &visit : visits) {
            double threshold = -offset_at(rows, trim);
            if (visit.high != (visit.input > threshold))
                throw std::runtime_error("trim " + std::to_string(trim) + " read " + (visit.high ? "high" : "low") +
                                         " at " + std::to_string(visit.input * 1e3) +
                                         " mV against a threshold of " + std::to_string(threshold * 1e3) +
                                         " mV from the rows");
        }
    return rows;
}

double offset_at(const std::vector<OffsetPoint> &rows, double trim) {
    for (std::size_t i = 0; i < rows.size(); ++i) {
        if (rows[i].trim == trim) return rows[i].offset;
        if (i > 0 && rows[i - 1].trim < trim && trim < rows[i].trim) {
            double fraction = (trim - rows[i - 1].trim) / (rows[i].trim - rows[i - 1].trim);
            return rows[i - 1].offset + fraction * (rows[i].offset - rows[i - 1].offset);
        }
    }
    throw std::runtime_error("no rows around trim " + std::to_string(trim));
}

std::vector<AperturePoint> apertures_from_edges(const std::vector<LatchDecision> &decisions, double slope) {
    if (!(slope > 0)) throw std::runtime_error("the edge slope must be positive");
    std::map<int, double> falling, rising;
    for (auto window : windows(decisions)) {
        if (window.front().mode == SearchMode::level) continue;
        for (auto &decision : window) decision.crossing -= decision.clock;
        bool fall = window.front().mode == SearchMode::falling_edge;
        // A falling edge reads high when it crosses after the sampling instant, a rising one when before.
        double instant = boundary(window, fall, &LatchDecision::crossing, nullptr);
        (fall ? falling : rising)[window.front().trim] = instant;
    }
    if (falling.empty()) throw std::runtime_error("no edge search in the wave");
    std::vector<AperturePoint> points;
    for (const auto &[trim, fall] : falling) {
        auto rise = rising.find(trim);
        if (rise == rising.end()) throw std::runtime_error("trim " + std::to_string(trim) + " has no rising-edge search");
        // A threshold v_th moves the falling flip to t_s + v_th/slope and the rising one to t_s - v_th/slope.
        points.push_back({trim, 0.5 * (fall + rise->second), -0.5 * (fall - rise->second) * slope});
    }
    if (points.size() != rising.size()) throw std::runtime_error("a rising-edge search has no falling partner");
    return points;
}

double step_slope(const Wave &step) {
    if (step.names.size() != 2 || step.names[0] != "time" || step.names[1] != "v")
        throw std::runtime_error("a step table needs the columns time v");
    const auto &time = step.columns[0];
    const auto &v = step.columns[1];
    if (time.size() < 4) throw std::runtime_error("the step table has fewer than four rows");
    for (std::size_t i = 1; i < time.size(); ++i)
        if (!(time[i] > time[i - 1])) throw std::runtime_error("the step table's time does not increase");
    auto rises = rising_times(crossings(time, v, 0.0));
    if (rises.empty()) throw std::runtime_error("the step never crosses zero upwards");
    const double half_window = 20e-12;
    double t = rises.front();
    if (t - half_window < time.front() || t + half_window > time.back())
        throw std::runtime_error("the step's crossing lies at the edge of the table");
    double slope = (value_at(time, v, t + half_window) - value_at(time, v, t - half_window)) / (2 * half_window);
    if (!(slope > 0)) throw std::runtime_error("the step's slope at its crossing is not positive");
    return slope;
}

std::string parameter_table(const std::string &name, const std::vector<std::string> &columns,
                            const std::vector<std::vector<double>> &rows) {
    std::ostringstream text;
    text << "table " << name;
    for (const auto &column : columns) text << ' ' << column;
    text << '\n';
    for (const auto &row : rows) {
        if (row.size() != columns.size()) throw std::runtime_error("table " + name + ": row width differs from the header");
        for (std::size_t i = 0; i < row.size(); ++i) {
            char cell[32];
            std::snprintf(cell, sizeof cell, "%.6e", row[i]);
            text << (i ? " " : "") << (i == 0 && columns[0] == "trim" ? std::to_string(std::lround(row[i])) : cell);
        }
        text << '\n';
    }
    text << "end\n";
    return text.str();
}

TrimResidual parse_trim_residual(const std::string &output) {
    bool have_trim = false, have_residual = false;
    TrimResidual result{};
    std::istringstream lines(output);
    for (std::string line; std::getline(lines, line);) {
        auto equals = line.find(" = ");
        if (equals == std::string::npos) continue;
        std::string name = line.substr(0, equals);
        std::string value = line.substr(equals + 3);
        if (name == "trim_found") {
            result.trim_found = parse_integer(value, "trim_found");
            have_trim = true;
        } else if (name == "residual_v") {
            result.residual = parse_number(value, "residual_v");
            have_residual = true;
        }
    }
    if (!have_trim || !have_residual) throw std::runtime_error("the trim search printed no trim_found or residual_v");
    return result;
}

}  // namespace lira
