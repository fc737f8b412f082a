#include <cstdio>
#include <stdexcept>
#include <string>
#include <vector>

#include "lira/delay.hpp"
#include "lira/options.hpp"

namespace {

// The sweep may be split over several decks. The waves are given in code order and each holds an
// equal run of consecutive codes. Every wave after the first opens with `lead` symbols that only
// set the line's history, and they are dropped.
struct Sweep {
    std::vector<double> sampling;
    std::vector<double> line;
};

Sweep read_sweep(const std::vector<std::string> &paths, long codes, std::size_t lead, bool with_line) {
    if (codes % static_cast<long>(paths.size()) != 0)
        throw std::runtime_error(std::to_string(codes) + " codes do not split evenly over " +
                                 std::to_string(paths.size()) + " waves");
    auto share = static_cast<std::size_t>(codes / static_cast<long>(paths.size()));
    if (share < 2) throw std::runtime_error("each wave must hold at least two codes");

    Sweep sweep;
    for (std::size_t i = 0; i < paths.size(); ++i) {
        std::size_t skip = i == 0 ? 0 : lead;
        auto wave = lira::read_wave(paths[i]);
        auto sampling = lira::sampling_delays(wave, share + skip);
        sweep.sampling.insert(sweep.sampling.end(), sampling.begin() + static_cast<long>(skip), sampling.end());
        if (with_line) {
            auto line = lira::line_delays(wave, share + skip);
            sweep.line.insert(sweep.line.end(), line.begin() + static_cast<long>(skip), line.end());
        }
    }
    return sweep;
}

int carries(const lira::Options &options) {
    if (!options.positional().empty()) throw std::runtime_error("--carries takes its one wave alone");
    auto wave = lira::read_wave(options.text("carries"));
    auto figures = lira::carry_figures(lira::sampling_delays(wave, lira::carry_run().size()));
    lira::print_figure("min_ns", figures.min_ns);
    lira::print_figure("max_ns", figures.max_ns);
    lira::print_figure("smallest_carry_step_ps", figures.smallest_step_ps);
    lira::print_figure("nonmonotonic_carries", figures.nonmonotonic_carries);
    return 0;
}

}  // namespace

int main(int argc, char **argv) {
    try {
        lira::Options options(argc, argv, {"codes", "lead", "table-out", "period-wave", "period-params", "settle",
                                           "last-ns", "carries"});
        if (options.has("carries")) return carries(options);
        if (options.positional().empty())
            throw std::runtime_error("usage: delay_table WAVE... [--codes 128] [--lead 0] [--table-out FILE] "
                                     "[--period-wave FILE [--settle 3] [--last-ns 1.5] | --period-params FILE] | "
                                     "--carries WAVE");
        long codes = options.integer("codes", 128);
        if (codes < 2) throw std::runtime_error("--codes must be at least 2");
        long lead = options.integer("lead", 0);
        if (lead < 0) throw std::runtime_error("--lead must not be negative");

        bool period = options.has("period-wave");
        bool period_params = options.has("period-params");
        if (period && period_params) throw std::runtime_error("give --period-wave or --period-params, not both");
        auto sweep = read_sweep(options.positional(), codes, static_cast<std::size_t>(lead), period || period_params);
        auto figures = lira::delay_figures(sweep.sampling);

        // PERIOD RUN AGAINST THE SPACED EDGES
        double offset_ps = 0, spread_ps = 0, last_sampling_ns = 0;
        long period_codes = 0;
        if (period) {
            long settle = options.integer("settle", 3);
            if (settle < 0) throw std::runtime_error("--settle must not be negative");
            auto rows = lira::period_table(lira::symbol_timings(lira::read_wave(options.text("period-wave"))),
                                           static_cast<std::size_t>(settle), options.number("last-ns", 1.5) * 1e-9);
            offset_ps = lira::period_offset(rows, sweep.line) * 1e12;
            spread_ps = lira::period_spread(rows) * 1e12;
            period_codes = static_cast<long>(rows.size());
            last_sampling_ns = rows.back().sampling_mean * 1e9;
        }
        // the line table of a parameter file, the 2 ns run's codes that the model reads
        long table_codes = 0;
        if (period_params) {
            auto rows = lira::read_line_table(options.text("period-params"));
            offset_ps = lira::period_offset(rows, sweep.line) * 1e12;
            table_codes = static_cast<long>(rows.size());
        }
        if (options.has("table-out")) lira::write_delay_table(options.text("table-out"), sweep.sampling);

        lira::print_figure("min_ns", figures.min_ns);
        lira::print_figure("max_ns", figures.max_ns);
        lira::print_figure("step_max_ps", figures.step_max_ps);
        lira::print_figure("step_max_code", figures.step_max_code);
        lira::print_figure("nonmonotonic_steps", figures.nonmonotonic_steps);
        if (period) {
            lira::print_figure("period_offset_ps", offset_ps);
            lira::print_figure("period_spread_ps", spread_ps);
            lira::print_figure("period_codes", period_codes);
            lira::print_figure("period_last_sampling_ns", last_sampling_ns);
        }
        if (period_params) {
            lira::print_figure("table_offset_ps", offset_ps);
            lira::print_figure("table_codes", table_codes);
        }
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "delay_table: %s\n", error.what());
        return 1;
    }
}
