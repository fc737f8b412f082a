#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>

#include "lira/delay.hpp"
#include "lira/options.hpp"

namespace {

const char *usage =
    "usage: lane_delay --wave-8mm WAVE --wave-25mm WAVE --t0-ns T --symbols N --settle S\n"
    "Each wave holds time, v(outp), v(outn), v(launch), v(dly1), v(dly2), v(dly3) of a run of symbols 0 and 3\n"
    "in turn, every latch at code 0. Prints the largest sampling delay of each trace and history, over the\n"
    "three latches, and the largest of all as code0_ns.";

// The worst of the three latches, each timed alone on its own dly.
lira::HistoryDelays trace_delays(const std::string &path, double t0, std::size_t symbols, std::size_t settle) {
    auto wave = lira::read_wave(path);
    const char *inputs[] = {"time", "v(outp)", "v(outn)", "v(launch)"};
    lira::HistoryDelays worst{-INFINITY, -INFINITY, -INFINITY, -INFINITY};
    for (int latch = 1; latch <= 3; ++latch) {
        lira::Wave one;
        for (const char *name : inputs) {
            one.names.push_back(name);
            one.columns.push_back(wave.column(name));
        }
        std::string dly = "v(dly" + std::to_string(latch) + ")";
        one.names.push_back(dly);
        one.columns.push_back(wave.column(dly));
        auto delays = lira::alternating_delays(one, t0, symbols, settle);
        worst.after_symbol0 = std::max(worst.after_symbol0, delays.after_symbol0);
        worst.after_symbol3 = std::max(worst.after_symbol3, delays.after_symbol3);
        worst.comparator = std::max(worst.comparator, delays.comparator);
        worst.line = std::max(worst.line, delays.line);
    }
    return worst;
}

}  // namespace

int main(int argc, char **argv) {
    if (lira::print_help(argc, argv, usage)) return 0;
    try {
        lira::Options options(argc, argv, {"wave-8mm", "wave-25mm", "t0-ns", "symbols", "settle"});
        if (!options.positional().empty()) throw std::runtime_error(usage);
        double t0 = options.number("t0-ns") * 1e-9;
        long symbols = options.integer("symbols");
        long settle = options.integer("settle");
        if (symbols < 1 || settle < 0) throw std::runtime_error("--symbols and --settle must be positive");

        double worst = -INFINITY;
        for (const char *trace : {"8mm", "25mm"}) {
            auto delays = trace_delays(options.text(std::string("wave-") + trace), t0,
                                       static_cast<std::size_t>(symbols), static_cast<std::size_t>(settle));
            double both = std::max(delays.after_symbol0, delays.after_symbol3);
            worst = std::max(worst, both);
            std::string suffix = std::string("_") + trace;
            lira::print_figure("code0_ns" + suffix, both * 1e9);
            lira::print_figure("code0_after_symbol0_ns" + suffix, delays.after_symbol0 * 1e9);
            lira::print_figure("code0_after_symbol3_ns" + suffix, delays.after_symbol3 * 1e9);
            lira::print_figure("comparator_ns" + suffix, delays.comparator * 1e9);
            lira::print_figure("line_ns" + suffix, delays.line * 1e9);
        }
        lira::print_figure("code0_ns", worst * 1e9);
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "lane_delay: %s\n", error.what());
        return 1;
    }
}
