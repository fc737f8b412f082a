#include <cstdio>
#include <stdexcept>

#include "lira/delay.hpp"
#include "lira/options.hpp"

int main(int argc, char **argv) {
    try {
        lira::Options options(argc, argv, {"codes", "table-out"});
        if (options.positional().size() != 1) throw std::runtime_error("usage: delay_table WAVE [--codes 128] [--table-out FILE]");
        long codes = options.integer("codes", 128);
        if (codes < 2) throw std::runtime_error("--codes must be at least 2");

        auto wave = lira::read_wave(options.positional()[0]);
        auto delays = lira::sampling_delays(wave, static_cast<std::size_t>(codes));
        auto figures = lira::delay_figures(delays);
        if (options.has("table-out")) lira::write_delay_table(options.text("table-out"), delays);

        lira::print_figure("min_ns", figures.min_ns);
        lira::print_figure("max_ns", figures.max_ns);
        lira::print_figure("step_max_ps", figures.step_max_ps);
        lira::print_figure("step_max_code", figures.step_max_code);
        lira::print_figure("nonmonotonic_steps", figures.nonmonotonic_steps);
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "delay_table: %s\n", error.what());
        return 1;
    }
}
