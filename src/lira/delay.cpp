#include "lira/delay.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iterator>
#include <sstream>
#include <stdexcept>
#include <tuple>
#include <utility>

#include "lira/options.hpp"
#include "lira/params_file.hpp"
#include "lira/prbs.hpp"
#include "lira/transmitter.hpp"

namespace lira {

namespace {

constexpr double pi = 3.14159265358979323846;

// The timings of a run that sent `symbols` symbols from t0, one launch a symbol but the last, each
// within its own symbol's period.
std::vector<SymbolTiming> run_timings(const Wave &wave, double t0, std::size_t symbols) {
    auto timings = symbol_timings(wave);
    if (timings.size() + 1 != symbols)
        throw std::runtime_error(std::to_string(timings.size() + 1) + " launch edges for " + std::to_string(symbols) +
                                 " symbols sent");
    for (std::size_t k = 0; k < timings.size(); ++k) {
        double start = t0 + symbol_period * static_cast<double>(k);
        if (!(timings[k].launch > start && timings[k].launch < start + symbol_period))
            throw std::runtime_error("launch " + std::to_string(k) + " at " + std::to_string(timings[k].launch * 1e9) +
                                     " ns lies outside its symbol's period");
    }
    return timings;
}

}  // namespace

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

HistoryDelays alternating_delays(const Wave &wave, double t0, std::size_t symbols, std::size_t settle) {
    if (settle < 1 || settle + 3 > symbols)
        throw std::runtime_error("an alternating run of " + std::to_string(symbols) + " symbols cannot time both "
                                 "histories after " + std::to_string(settle) + " settling symbols");
    auto timings = run_timings(wave, t0, symbols);
    auto sent = alternating_symbols(symbols);

    HistoryDelays worst{-INFINITY, -INFINITY, -INFINITY, -INFINITY};
    for (std::size_t k = 0; k < timings.size(); ++k) {
        if (k < settle) continue;
        if (!std::isfinite(timings[k].sampling))
            throw std::runtime_error("dly did not rise between launch " + std::to_string(k) + " and the next");
        double &history = sent[k - 1] == 0 ? worst.after_symbol0 : worst.after_symbol3;
        history = std::max(history, timings[k].sampling);
        worst.comparator = std::max(worst.comparator, timings[k].sampling - timings[k].line);
        worst.line = std::max(worst.line, timings[k].line);
    }
    return worst;
}

std::vector<HeldCode> held_code_delays(const Wave &wave, double t0, const std::vector<long> &codes,
                                       std::size_t settle, std::size_t timed) {
    if (settle < 1 || timed < 1 || codes.empty())
        throw std::runtime_error("a held-code run needs at least one code, one settling and one timed symbol a block");
    std::size_t block = settle + timed;
    auto timings = run_timings(wave, t0, codes.size() * block + 1);

    std::vector<HeldCode> rows;
    for (long code : codes) rows.push_back({code, NAN, NAN, timed, 0});
    for (std::size_t k = 0; k < timings.size(); ++k) {
        if (k % block < settle) continue;

        HeldCode &row = rows[k / block];
        double sampling = timings[k].sampling;
        if (!std::isfinite(sampling)) {
            ++row.missed;
            continue;
        }
        row.low = std::isfinite(row.low) ? std::min(row.low, sampling) : sampling;
        row.high = std::isfinite(row.high) ? std::max(row.high, sampling) : sampling;
    }
    return rows;
}

double held_range(const std::vector<HeldCode> &rows, long &code) {
    double range = 0;
    code = -1;
    for (const auto &row : rows) {
        if (row.missed > 0 || !std::isfinite(row.low)) continue;
        if (code < 0 || row.low > range) {
            range = row.low;
            code = row.code;
        }
    }
    return range;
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

std::vector<PeriodRow> read_line_table(const std::string &path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open parameter file " + path);
    std::stringstream text;
    text << in.rdbuf();
    Wave table = parameter_table_columns(text.str(), "line");
    if (table.names != std::vector<std::string>{"code", "delay", "spread"})
        throw std::runtime_error(path + ": table line must have columns code delay spread");
    if (table.columns[0].empty()) throw std::runtime_error(path + ": table line has no rows");
    std::vector<PeriodRow> rows;
    for (std::size_t i = 0; i < table.columns[0].size(); ++i) {
        double code = table.columns[0][i];
        if (code != std::floor(code) || code < 0)
            throw std::runtime_error(path + ": table line holds no code " + std::to_string(code));
        PeriodRow row{};
        row.code = static_cast<long>(code);
        row.line_mean = table.columns[1][i];
        row.line_spread = table.columns[2][i];
        rows.push_back(row);
    }
    return rows;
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

std::vector<SupplySymbol> supply_symbols(const Wave &wave) {
    if (wave.names.size() != 6 || wave.names.front() != "time")
        throw std::runtime_error("supply wave needs the columns time, inp, inn, launch, dly, vdd; found " +
                                 std::to_string(wave.names.size()) + " columns");
    const auto &time = wave.columns[0];
    const auto &vdd = wave.columns[5];
    std::vector<double> half(vdd.size());
    for (std::size_t i = 0; i < vdd.size(); ++i) half[i] = 0.5 * vdd[i];

    auto inputs = rising_times(crossings(time, difference(wave.columns[1], wave.columns[2]), 0.0));
    auto launches = rising_times(crossings(time, difference(wave.columns[3], half), 0.0));
    auto edges = rising_times(crossings(time, difference(wave.columns[4], half), 0.0));
    if (inputs.empty()) throw std::runtime_error("no rising crossing of inp - inn in the supply record");

    std::vector<SupplySymbol> symbols;
    for (std::size_t k = 0; k < inputs.size(); ++k) {
        double limit = k + 1 < inputs.size() ? inputs[k + 1] : time.back();
        auto launch = std::upper_bound(launches.begin(), launches.end(), inputs[k]);
        auto edge = launch == launches.end() ? edges.end() : std::upper_bound(edges.begin(), edges.end(), *launch);
        if (launch == launches.end() || edge == edges.end() || *edge >= limit) {
            char text[160];
            std::snprintf(text, sizeof text, "symbol %zu at %.4f ns has no launch and dly edge before %s", k,
                          inputs[k] * 1e9, k + 1 < inputs.size() ? "the next symbol" : "the end of the record");
            throw std::runtime_error(text);
        }
        symbols.push_back({inputs[k], *edge - *launch, *edge - inputs[k], value_at(time, vdd, inputs[k])});
    }
    return symbols;
}

RippleFit fit_ripple(const std::vector<double> &time, const std::vector<double> &vdd, double begin, double end,
                     double hz) {
    if (time.size() != vdd.size() || time.size() < 2) throw std::runtime_error("ripple fit: bad columns");
    if (!(hz > 0) || !(end - begin >= 1 / hz)) throw std::runtime_error("ripple fit needs at least one ripple period");
    if (begin < time.front() || end > time.back()) throw std::runtime_error("ripple fit runs outside the record");

    // NORMAL EQUATIONS
    double w = 2 * pi * hz;
    double a[3][4] = {};
    for (std::size_t i = 0; i + 1 < time.size(); ++i) {
        double t0 = std::max(time[i], begin), t1 = std::min(time[i + 1], end);
        if (!(t1 > t0)) continue;
        double t = 0.5 * (t0 + t1);
        double v = value_at(time, vdd, t);
        double basis[3] = {1, std::sin(w * t), std::cos(w * t)};
        for (int r = 0; r < 3; ++r) {
            for (int c = 0; c < 3; ++c) a[r][c] += basis[r] * basis[c] * (t1 - t0);
            a[r][3] += basis[r] * v * (t1 - t0);
        }
    }

    // GAUSS-JORDAN
    for (int p = 0; p < 3; ++p) {
        int pivot = p;
        for (int r = p + 1; r < 3; ++r)
            if (std::fabs(a[r][p]) > std::fabs(a[pivot][p])) pivot = r;
        if (!(std::fabs(a[pivot][p]) > 0)) throw std::runtime_error("ripple fit is singular");
        for (int c = 0; c < 4; ++c) std::swap(a[p][c], a[pivot][c]);
        for (int r = 0; r < 3; ++r) {
            if (r == p) continue;
            double factor = a[r][p] / a[p][p];
            for (int c = p; c < 4; ++c) a[r][c] -= factor * a[p][c];
        }
    }
    double mean = a[0][3] / a[0][0], in_phase = a[1][3] / a[1][1], quadrature = a[2][3] / a[2][2];
    return {mean, std::hypot(in_phase, quadrature), std::atan2(quadrature, in_phase), hz};
}

double ripple_phase_deg(const RippleFit &fit, double t) {
    double degrees = std::fmod((2 * pi * fit.hz * t + fit.phase) * 180 / pi, 360.0);
    return degrees < 0 ? degrees + 360 : degrees;
}

std::size_t supply_symbol_count(const SupplySchedule &schedule) {
    return schedule.wake + 3 + 3 * schedule.settle + schedule.phases;
}

SupplySensitivity supply_sensitivity(const std::vector<SupplySymbol> &symbols, const RippleFit &ripple,
                                     const SupplySchedule &schedule) {
    if (!(schedule.step > 0) || !(schedule.ripple_peak > 0)) throw std::runtime_error("supply step and ripple must be positive");
    if (schedule.phases < 2) throw std::runtime_error("the ripple needs two phases or more");
    if (symbols.size() != supply_symbol_count(schedule))
        throw std::runtime_error("supply record holds " + std::to_string(symbols.size()) + " symbols, the schedule " +
                                 std::to_string(supply_symbol_count(schedule)));
    for (const auto &symbol : symbols)
        if (!std::isfinite(symbol.sampling) || !std::isfinite(symbol.line) || !std::isfinite(symbol.vdd))
            throw std::runtime_error("supply record has a symbol without timing");

    // STATIC LEVELS
    const SupplySymbol &nominal = symbols[schedule.wake];
    const SupplySymbol &low = symbols[schedule.wake + 1 + schedule.settle];
    const SupplySymbol &high = symbols[schedule.wake + 2 + 2 * schedule.settle];
    if (schedule.wake < 1) throw std::runtime_error("the supply record needs a symbol to wake the line");
    double woken = symbols[schedule.wake - 1].sampling - nominal.sampling;
    if (!(std::fabs(woken) <= schedule.wake_window)) {
        char text[160];
        std::snprintf(text, sizeof text, "the last symbol before the nominal one reads %.2f ps from it, more than %.2f ps",
                      woken * 1e12, schedule.wake_window * 1e12);
        throw std::runtime_error(text);
    }
    for (const auto &[level, offset, name] : {std::tuple{&low, -schedule.step, "low"}, std::tuple{&high, schedule.step, "high"}}) {
        double found = level->vdd - nominal.vdd;
        if (!(std::fabs(found - offset) <= 0.05 * schedule.step)) {
            char text[160];
            std::snprintf(text, sizeof text, "%s level sits %.2f mV from nominal, expected %.2f mV", name, found * 1e3,
                          offset * 1e3);
            throw std::runtime_error(text);
        }
    }
    SupplySensitivity result{};
    result.nominal_sampling = nominal.sampling;
    result.static_ps_per_mv = (high.sampling - low.sampling) / (2 * schedule.step) * 1e9;
    result.line_s_per_v = (high.line - low.line) / (2 * schedule.step);
    result.worst_ps_per_mv = std::fabs(result.static_ps_per_mv);

    // RIPPLE PHASES
    // Each phase symbol goes to the nearest of the phases spaced evenly around the period, and
    // every one must be taken exactly once.
    if (!(std::fabs(ripple.amplitude - schedule.ripple_peak) <= 0.05 * schedule.ripple_peak)) {
        char text[160];
        std::snprintf(text, sizeof text, "ripple fits to %.2f mV peak, expected %.2f mV", ripple.amplitude * 1e3,
                      schedule.ripple_peak * 1e3);
        throw std::runtime_error(text);
    }
    double spacing = 360.0 / static_cast<double>(schedule.phases);
    result.ripple_ps_per_mv.assign(schedule.phases, NAN);
    for (std::size_t k = symbols.size() - schedule.phases; k < symbols.size(); ++k) {
        double phase = ripple_phase_deg(ripple, symbols[k].crossing);
        auto slot = static_cast<std::size_t>(std::lround(phase / spacing)) % schedule.phases;
        double error = std::remainder(phase - spacing * static_cast<double>(slot), 360.0);
        if (!(std::fabs(error) <= 0.25 * spacing) || std::isfinite(result.ripple_ps_per_mv[slot])) {
            char text[160];
            std::snprintf(text, sizeof text, "ripple symbol at %.3f ns sits at %.1f degrees, not on a free phase",
                          symbols[k].crossing * 1e9, phase);
            throw std::runtime_error(text);
        }
        double sensitivity = (symbols[k].sampling - nominal.sampling) / schedule.ripple_peak * 1e9;
        result.ripple_ps_per_mv[slot] = sensitivity;
        result.worst_ps_per_mv = std::max(result.worst_ps_per_mv, std::fabs(sensitivity));
    }
    return result;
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


double line_supply_term(const std::vector<SymbolTiming> &low, const std::vector<SymbolTiming> &high, double step,
                        std::size_t skip) {
    if (!(step > 0)) throw std::runtime_error("supply step must be positive");
    auto down = kept(low, skip, "low");
    auto up = kept(high, skip, "high");
    if (down.size() != up.size())
        throw std::runtime_error("low run has " + std::to_string(down.size()) + " symbols, high " +
                                 std::to_string(up.size()));
    for (std::size_t k = 0; k < down.size(); ++k)
        if (std::fabs(down[k].launch - up[k].launch) > 0.5e-9)
            throw std::runtime_error("low and high runs launch at different times");
    return (mean_of(up, &SymbolTiming::line) - mean_of(down, &SymbolTiming::line)) / (2 * step);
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
