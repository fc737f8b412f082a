#include <algorithm>
#include <cstdio>
#include <numeric>
#include <stdexcept>

#include "lira/delay.hpp"
#include "lira/options.hpp"

namespace {

// Level that launch spends most of its high time at, which is vdd: the time-weighted median of
// the samples above half its peak.
double settled_high(const std::vector<double> &time, const std::vector<double> &launch) {
    double half = 0.5 * *std::max_element(launch.begin(), launch.end());
    std::vector<std::pair<double, double>> high;  // value, time it holds
    for (std::size_t i = 0; i + 1 < launch.size(); ++i)
        if (launch[i] > half && time[i + 1] > time[i]) high.push_back({launch[i], time[i + 1] - time[i]});
    if (high.empty()) throw std::runtime_error("launch never rises above half its peak");

    std::sort(high.begin(), high.end());
    double total = std::accumulate(high.begin(), high.end(), 0.0,
                                   [](double sum, const std::pair<double, double> &p) { return sum + p.second; });
    double held = 0;
    for (const auto &[value, span] : high) {
        held += span;
        if (held >= 0.5 * total) return value;
    }
    return high.back().first;
}

}  // namespace

int main(int argc, char **argv) {
    try {
        lira::Options options(argc, argv, {"settle", "last-ns", "table-out", "spread-limit-ps"});
        if (options.positional().size() != 1)
            throw std::runtime_error("usage: delay_spread PERIOD_WAVE [--settle 3] [--last-ns 1.5] [--spread-limit-ps 5] "
                                     "[--table-out FILE]");
        long settle = options.integer("settle", 3);
        if (settle < 0) throw std::runtime_error("--settle must not be negative");

        // LOGIC LEVEL
        // launch and dly overshoot vdd after their edges, dly by up to 0.1 V, and symbol_timings
        // crosses each at half its peak. Both are clipped at launch's settled level first, so they
        // are crossed at vdd/2, the level of the comparator table and of the lane measurement.
        auto wave = lira::read_wave(options.positional()[0]);
        if (wave.columns.size() < 5) throw std::runtime_error("period wave needs launch and dly in columns 4 and 5");
        auto &launch = wave.columns[3];
        auto &dly = wave.columns[4];
        double level = settled_high(wave.columns[0], launch);
        double dly_peak = *std::max_element(dly.begin(), dly.end());
        if (dly_peak < level) {
            char text[128];
            std::snprintf(text, sizeof text, "dly peaks at %.4f V, below the %.4f V launch settles at", dly_peak, level);
            throw std::runtime_error(text);
        }
        for (auto *signal : {&launch, &dly})
            for (double &v : *signal) v = std::min(v, level);

        auto symbols = lira::symbol_timings(wave);
        auto rows = lira::period_table(symbols, static_cast<std::size_t>(settle), options.number("last-ns", 1.5) * 1e-9);
        // The model's table ends before a code whose spread is over the line's budget, and the model
        // extrapolates past it. The spread printed below still covers every code run.
        auto table = lira::reset_rows(rows, options.number("spread-limit-ps", 5) * 1e-12);
        if (options.has("table-out")) lira::write_line_table(options.text("table-out"), table);

        lira::print_figure("period_level_v", 0.5 * level);
        lira::print_figure("period_spread_ps", lira::period_spread(rows) * 1e12);
        lira::print_figure("period_codes", static_cast<long>(rows.size()));
        lira::print_figure("period_last_code", rows.back().code);
        lira::print_figure("period_first_ns", rows.front().line_mean * 1e9);
        lira::print_figure("period_last_ns", rows.back().line_mean * 1e9);
        lira::print_figure("period_last_sampling_ns", rows.back().sampling_mean * 1e9);
        lira::print_figure("period_table_last_code", table.back().code);
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "delay_spread: %s\n", error.what());
        return 1;
    }
}
