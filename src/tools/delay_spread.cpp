#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "lira/delay.hpp"
#include "lira/options.hpp"

int main(int argc, char **argv) {
    try {
        lira::Options options(argc, argv, {"settle", "last-ns", "table-out", "spread-limit-ps", "supply-low",
                                           "supply-high", "supply-step-mv", "supply-skip"});
        if (options.positional().size() != 1)
            throw std::runtime_error("usage: delay_spread PERIOD_WAVE [--settle 3] [--last-ns 1.5] [--spread-limit-ps 5] "
                                     "[--table-out FILE] [--supply-low WAVE --supply-high WAVE [--supply-step-mv 20] "
                                     "[--supply-skip 1]]");
        if (options.has("supply-low") != options.has("supply-high"))
            throw std::runtime_error("--supply-low and --supply-high go together");
        long settle = options.integer("settle", 3);
        if (settle < 0) throw std::runtime_error("--settle must not be negative");

        // symbol_timings crosses launch and dly at vdd/2, the level printed here.
        auto wave = lira::read_wave(options.positional()[0]);
        auto symbols = lira::symbol_timings(wave);
        double level = lira::logic_threshold(wave.columns[0], wave.columns[3], "launch", wave.columns[4]);

        auto rows = lira::period_table(symbols, static_cast<std::size_t>(settle), options.number("last-ns", 1.5) * 1e-9);
        // The model's table ends before a code whose spread is over the line's budget, and the model
        // extrapolates past it. The spread printed below still covers every code run.
        auto table = lira::reset_rows(rows, options.number("spread-limit-ps", 5) * 1e-12);
        if (options.has("table-out")) lira::write_line_table(options.text("table-out"), table);

        // STATIC SUPPLY PAIR
        double supply_term = NAN;
        if (options.has("supply-low")) {
            long skip = options.integer("supply-skip", 1);
            if (skip < 0) throw std::runtime_error("--supply-skip must not be negative");
            supply_term = lira::line_supply_term(lira::symbol_timings(lira::read_wave(options.text("supply-low"))),
                                                 lira::symbol_timings(lira::read_wave(options.text("supply-high"))),
                                                 options.number("supply-step-mv", 20) * 1e-3,
                                                 static_cast<std::size_t>(skip));
        }

        lira::print_figure("period_level_v", level);
        lira::print_figure("period_spread_ps", lira::period_spread(rows) * 1e12);
        lira::print_figure("period_codes", static_cast<long>(rows.size()));
        lira::print_figure("period_last_code", rows.back().code);
        lira::print_figure("period_first_ns", rows.front().line_mean * 1e9);
        lira::print_figure("period_last_ns", rows.back().line_mean * 1e9);
        lira::print_figure("period_last_sampling_ns", rows.back().sampling_mean * 1e9);
        lira::print_figure("period_table_last_code", table.back().code);
        if (options.has("supply-low")) lira::print_figure("line_supply_s_per_v", supply_term);
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "delay_spread: %s\n", error.what());
        return 1;
    }
}
