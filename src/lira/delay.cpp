#include "lira/delay.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iterator>
#include <sstream>
#include <stdexcept>
#include <utility>

#include "lira/options.hpp"

namespace lira {

double settled_high(const std::vector<double> &time, const std::vector<double> &signal, const std::string &name) {
    if (signal.size() != time.size() || signal.empty()) throw std::runtime_error(name + " has no samples");
    double peak = *std::max_element(signal.begin(), signal.end());
    if (!(peak > 0)) throw std::runtime_error(name + " never rises above 0 V");

    std::vector<std::pair<double, double>> high;  // value, time it holds
    for (std::size_t i = 0; i + 1 < signal.size(); ++i)
        if (signal[i] > 0.5 * peak && time[i + 1] > time[i]) high.push_back({signal[i], time[i + 1] - time[i]});
    if (high.empty()) throw std::runtime_error(name + " never holds a level above half its peak");

    std::sort(high.begin(), high.end());
    double total = 0;
    for (const auto &sample : high) total += sample.second;
    double held = 0;
    for (const auto &[value, span] : high) {
        held += span;
        if (held >= 0.5 * total) return value;
    }
    return high.back().first;
}

double logic_threshold(const std::vector<double> &time, const std::vector<double> &reference,
                       const std::string &reference_name, const std::vector<double> &dly) {
    double level = settled_high(time, reference, reference_name);
    if (dly.empty()) throw std::runtime_error("dly has no samples");
    double dly_peak = *std::max_element(dly.begin(), dly.end());
    if (!(dly_peak >= level) || !(dly_peak < 1.5 * level)) {
        char text[160];
        std::snprintf(text, sizeof text, "dly peaks at %.4f V, not between the %.4f V that %s settles at and 1.5 times it",
                      dly_peak, level, reference_name.c_str());
        throw std::runtime_error(text);
    }
    return 0.5 * level;
}

std::vector<double> sampling_delays(const Wave &wave, std::size_t codes) {
    if (wave.names.size() != 5 || wave.names.front() != "time")
        throw std::runtime_error("delay wave needs the columns time, inp, inn, launch, dly; found " +
                                 std::to_string(wave.names.size()) + " columns");
    const auto &time = wave.columns[0];
    const auto &dly = wave.columns[4];

    auto symbols = rising_times(crossings(time, difference(wave.columns[1], wave.columns[2]), 0.0));
    if (symbols.size() < codes)
        throw std::runtime_error("found " + std::to_string(symbols.size()) + " rising crossings of inp - inn, " +
                                 "expected " + std::to_string(codes));

    auto edges = rising_times(crossings(time, dly, logic_threshold(time, wave.columns[3], "launch", dly)));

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

std::vector<double> line_delays(const Wave &wave, std::size_t codes) {
    auto sampling = sampling_delays(wave, codes);
    const auto &time = wave.columns[0];
    auto symbols = rising_times(crossings(time, difference(wave.columns[1], wave.columns[2]), 0.0));
    double level = logic_threshold(time, wave.columns[3], "launch", wave.columns[4]);
    auto launches = rising_times(crossings(time, wave.columns[3], level));

    std::vector<double> delays;
    for (std::size_t k = 0; k < codes; ++k) {
        double edge = symbols[k] + sampling[k];
        auto launch = std::upper_bound(launches.begin(), launches.end(), symbols[k]);
        if (launch == launches.end() || *launch >= edge)
            throw std::runtime_error("symbol " + std::to_string(k) + " has no launch edge before its dly edge");
        delays.push_back(edge - *launch);
    }
    return delays;
}

std::vector<SymbolTiming> symbol_timings(const Wave &wave) {
    std::size_t columns = wave.names.size();
    if ((columns != 5 && columns != 12) || wave.names.front() != "time")
        throw std::runtime_error("period wave needs the columns time, inp, inn, launch, dly and optionally code0 to code6; "
                                 "found " + std::to_string(columns) + " columns");
    const auto &time = wave.columns[0];
    double logic = logic_threshold(time, wave.columns[3], "launch", wave.columns[4]);
    auto launches = rising_times(crossings(time, wave.columns[3], logic));
    auto edges = rising_times(crossings(time, wave.columns[4], logic));
    auto inputs = rising_times(crossings(time, difference(wave.columns[1], wave.columns[2]), 0.0));
    if (launches.size() < 2) throw std::runtime_error("fewer than two launch edges in the record");

    std::vector<SymbolTiming> symbols;
    for (std::size_t i = 0; i + 1 < launches.size(); ++i) {
        SymbolTiming symbol{launches[i], NAN, NAN, -1};
        double before = i > 0 ? launches[i - 1] : time.front();
        auto input = std::upper_bound(inputs.begin(), inputs.end(), launches[i]);
        if (input == inputs.begin() || *std::prev(input) <= before)
            throw std::runtime_error("launch at " + std::to_string(launches[i] * 1e9) +
                                     " ns has no rising crossing of inp - inn before it");
        auto edge = std::upper_bound(edges.begin(), edges.end(), launches[i]);
        if (edge != edges.end() && *edge < launches[i + 1]) {
            symbol.line = *edge - launches[i];
            symbol.sampling = *edge - *std::prev(input);
        }
        if (columns == 12) {
            symbol.code = 0;
            for (int bit = 0; bit < 7; ++bit)
                if (value_at(time, wave.columns[5 + bit], launches[i]) > logic) symbol.code |= 1L << bit;
        }
        symbols.push_back(symbol);
    }
    return symbols;
}

std::vector<PeriodRow> period_table(const std::vector<SymbolTiming> &symbols, std::size_t settle,
                                    double last_sampling) {
    std::vector<PeriodRow> rows;
    bool reached = false;  // a code at or beyond last_sampling is in the table
    for (std::size_t first = 0; first < symbols.size() && !reached;) {
        std::size_t end = first;
        while (end < symbols.size() && symbols[end].code == symbols[first].code) ++end;
        long code = symbols[first].code;
        if (code < 0) throw std::runtime_error("period wave holds no code bits");
        if (end - first <= settle)
            throw std::runtime_error("code " + std::to_string(code) + " has " + std::to_string(end - first) +
                                     " symbols, no more than the " + std::to_string(settle) + " dropped to settle");

        PeriodRow row{code, 0, 0, 0, 0};
        double low = INFINITY, high = -INFINITY;
        bool missed = false;
        for (std::size_t k = first + settle; k < end; ++k) {
            if (!std::isfinite(symbols[k].line)) {
                missed = true;
                break;
            }
            row.line_mean += symbols[k].line;
            row.sampling_mean += symbols[k].sampling;
            low = std::min(low, symbols[k].line);
            high = std::max(high, symbols[k].line);
            ++row.symbols;
        }
        if (missed) break;
        row.line_mean /= static_cast<double>(row.symbols);
        row.sampling_mean /= static_cast<double>(row.symbols);
        row.line_spread = 0.5 * (high - low);
        rows.push_back(row);
        reached = row.sampling_mean >= last_sampling;
        first = end;
    }
    if (rows.size() < 2) throw std::runtime_error("period run gives fewer than two codes");
    return rows;
}

double period_spread(const std::vector<PeriodRow> &rows) {
    if (rows.empty()) throw std::runtime_error("no period rows");
    double spread = 0;
    for (const auto &row : rows) spread = std::max(spread, row.line_spread);
    return spread;
}

std::vector<PeriodRow> reset_rows(const std::vector<PeriodRow> &rows, double spread_limit) {
    std::vector<PeriodRow> kept;
    for (const auto &row : rows) {
        if (row.line_spread > spread_limit) break;
        kept.push_back(row);
    }
    if (kept.size() < 2)
        throw std::runtime_error("fewer than two codes of the period run keep their spread within the limit");
    return kept;
}

double period_offset(const std::vector<PeriodRow> &rows, const std::vector<double> &spaced_line_delays) {
    if (rows.empty()) throw std::runtime_error("no period rows");
    double sum = 0;
    for (const auto &row : rows) {
        if (row.code < 0 || static_cast<std::size_t>(row.code) >= spaced_line_delays.size())
            throw std::runtime_error("code " + std::to_string(row.code) + " is not in the spaced-edge table");
        sum += row.line_mean - spaced_line_delays[static_cast<std::size_t>(row.code)];
    }
    return sum / static_cast<double>(rows.size());
}

void write_line_table(const std::string &path, const std::vector<PeriodRow> &rows) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write line table " + path);
    char line[96];
    out << "table line code delay spread\n";
    for (const auto &row : rows) {
        std::snprintf(line, sizeof line, "%ld %.6e %.6e\n", row.code, row.line_mean, row.line_spread);
        out << line;
    }
    out << "end\n";
    if (!out) throw std::runtime_error("write failed on " + path);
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

std::vector<long> carry_run() {
    std::vector<long> codes{0};
    for (long k = 1; k <= 6; ++k) codes.insert(codes.end(), {(1L << k) - 1, (1L << k) - 1, 1L << k});
    codes.insert(codes.end(), {0, 127});
    return codes;
}

CarryFigures carry_figures(const std::vector<double> &delays) {
    std::size_t expected = carry_run().size();
    if (delays.size() != expected)
        throw std::runtime_error("carries run needs " + std::to_string(expected) + " delays, found " +
                                 std::to_string(delays.size()));
    for (double delay : delays)
        if (!std::isfinite(delay)) throw std::runtime_error("carries run holds a delay that is not finite");

    CarryFigures figures{};
    figures.min_ns = delays.front() * 1e9;
    figures.max_ns = delays.back() * 1e9;
    figures.smallest_step_ps = INFINITY;
    for (std::size_t k = 1; k <= 6; ++k) {
        double step = delays[3 * k] - delays[3 * k - 1];
        figures.smallest_step_ps = std::min(figures.smallest_step_ps, step * 1e12);
        if (step <= 0) ++figures.nonmonotonic_carries;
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

namespace {

std::vector<SymbolTiming> kept(const std::vector<SymbolTiming> &symbols, std::size_t skip, const char *run) {
    if (symbols.size() <= skip)
        throw std::runtime_error(std::string(run) + " run has " + std::to_string(symbols.size()) + " symbols, " +
                                 std::to_string(skip) + " are dropped");
    std::vector<SymbolTiming> rest(symbols.begin() + static_cast<long>(skip), symbols.end());
    for (const auto &symbol : rest)
        if (!std::isfinite(symbol.line))
            throw std::runtime_error(std::string(run) + " run: dly misses the launch at " +
                                     std::to_string(symbol.launch * 1e9) + " ns");
    return rest;
}

double mean_of(const std::vector<SymbolTiming> &symbols, double SymbolTiming::*field) {
    double sum = 0;
    for (const auto &symbol : symbols) sum += symbol.*field;
    return sum / static_cast<double>(symbols.size());
}

}  // namespace

SupplySensitivity supply_sensitivity(const std::vector<SymbolTiming> &nominal, const std::vector<SymbolTiming> &low,
                                     const std::vector<SymbolTiming> &high, const std::vector<SymbolTiming> &ripple,
                                     double step, double ripple_peak, std::size_t skip) {
    if (!(step > 0) || !(ripple_peak > 0)) throw std::runtime_error("supply step and ripple must be positive");
    auto base = kept(nominal, skip, "nominal");
    auto down = kept(low, skip, "low");
    auto up = kept(high, skip, "high");
    auto rippled = kept(ripple, skip, "ripple");
    if (rippled.size() != base.size())
        throw std::runtime_error("ripple run has " + std::to_string(rippled.size()) + " symbols, nominal " +
                                 std::to_string(base.size()));

    SupplySensitivity result{};
    result.static_ps_per_mv = (mean_of(up, &SymbolTiming::sampling) - mean_of(down, &SymbolTiming::sampling)) /
                              (2 * step) * 1e12 * 1e-3;
    result.line_s_per_v = (mean_of(up, &SymbolTiming::line) - mean_of(down, &SymbolTiming::line)) / (2 * step);
    result.worst_ps_per_mv = std::fabs(result.static_ps_per_mv);
    for (std::size_t k = 0; k < base.size(); ++k) {
        if (std::fabs(rippled[k].launch - base[k].launch) > 0.5e-9)
            throw std::runtime_error("ripple and nominal runs launch at different times");
        double sensitivity = (rippled[k].sampling - base[k].sampling) / ripple_peak * 1e12 * 1e-3;
        result.ripple_ps_per_mv.push_back(sensitivity);
        result.worst_ps_per_mv = std::max(result.worst_ps_per_mv, std::fabs(sensitivity));
    }
    return result;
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
