#include <cstdio>
#include <stdexcept>

#include "lira/delay.hpp"
#include "lira/options.hpp"

int main(int argc, char **argv) {
    try {
        lira::Options options(argc, argv, {"codes", "table-out", "period-wave", "settle", "last-ns"});
        if (options.positional().size() != 1)
            throw std::runtime_error("usage: delay_table WAVE [--codes 128] [--table-out FILE] "
                                     "[--period-wave FILE [--settle 3] [--last-ns 1.5]]");
        long codes = options.integer("codes", 128);
        if (codes < 2) throw std::runtime_error("--codes must be at least 2");

        auto wave = lira::read_wave(options.positional()[0]);
        auto delays = lira::sampling_delays(wave, static_cast<std::size_t>(codes));
        auto figures = lira::delay_figures(delays);

        // PERIOD RUN AGAINST THE SPACED EDGES
        double offset_ps = 0, spread_ps = 0, last_sampling_ns = 0;
        long period_codes = 0;
        if (options.has("period-wave")) {
            long settle = options.integer("settle", 3);
            if (settle < 0) throw std::runtime_error("--settle must not be negative");
            auto spaced = lira::line_delays(wave, static_cast<std::size_t>(codes));
            auto rows = lira::period_table(lira::symbol_timings(lira::read_wave(options.text("period-wave"))),
                                           static_cast<std::size_t>(settle), options.number("last-ns", 1.5) * 1e-9);
            offset_ps = lira::period_offset(rows, spaced) * 1e12;
            spread_ps = lira::period_spread(rows) * 1e12;
            period_codes = static_cast<long>(rows.size());
            last_sampling_ns = rows.back().sampling_mean * 1e9;
        }
        if (options.has("table-out")) lira::write_delay_table(options.text("table-out"), delays);

        lira::print_figure("min_ns", figures.min_ns);
        lira::print_figure("max_ns", figures.max_ns);
        lira::print_figure("step_max_ps", figures.step_max_ps);
        lira::print_figure("step_max_code", figures.step_max_code);
        lira::print_figure("nonmonotonic_steps", figures.nonmonotonic_steps);
        if (options.has("period-wave")) {
            lira::print_figure("period_offset_ps", offset_ps);
            lira::print_figure("period_spread_ps", spread_ps);
            lira::print_figure("period_codes", period_codes);
            lira::print_figure("period_last_sampling_ns", last_sampling_ns);
        }
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "delay_table: %s\n", error.what());
        return 1;
    }
}
