#include <cstdio>
#include <stdexcept>

#include "lira/delay.hpp"
#include "lira/options.hpp"

int main(int argc, char **argv) {
    try {
        lira::Options options(argc, argv, {"settle", "last-ns", "table-out"});
        if (options.positional().size() != 1)
            throw std::runtime_error("usage: delay_spread PERIOD_WAVE [--settle 3] [--last-ns 1.5] [--table-out FILE]");
        long settle = options.integer("settle", 3);
        if (settle < 0) throw std::runtime_error("--settle must not be negative");

        auto symbols = lira::symbol_timings(lira::read_wave(options.positional()[0]));
        auto rows = lira::period_table(symbols, static_cast<std::size_t>(settle), options.number("last-ns", 1.5) * 1e-9);
        if (options.has("table-out")) lira::write_line_table(options.text("table-out"), rows);

        lira::print_figure("period_spread_ps", lira::period_spread(rows) * 1e12);
        lira::print_figure("period_codes", static_cast<long>(rows.size()));
        lira::print_figure("period_last_code", rows.back().code);
        lira::print_figure("period_first_ns", rows.front().line_mean * 1e9);
        lira::print_figure("period_last_ns", rows.back().line_mean * 1e9);
        lira::print_figure("period_last_sampling_ns", rows.back().sampling_mean * 1e9);
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "delay_spread: %s\n", error.what());
        return 1;
    }
}
