#include <cstdio>
#include <stdexcept>
#include <string>

#include "lira/delay.hpp"
#include "lira/options.hpp"

int main(int argc, char **argv) {
    try {
        lira::Options options(argc, argv, {"step-mv", "ripple-mv", "skip"});
        if (options.positional().size() != 4)
            throw std::runtime_error("usage: supply_post NOMINAL LOW HIGH RIPPLE [--step-mv 20] [--ripple-mv 20] [--skip 1]");
        long skip = options.integer("skip", 1);
        if (skip < 0) throw std::runtime_error("--skip must not be negative");

        std::vector<std::vector<lira::SymbolTiming>> runs;
        for (const auto &path : options.positional()) runs.push_back(lira::symbol_timings(lira::read_wave(path)));
        auto result = lira::supply_sensitivity(runs[0], runs[1], runs[2], runs[3], options.number("step-mv", 20) * 1e-3,
                                               options.number("ripple-mv", 20) * 1e-3, static_cast<std::size_t>(skip));

        lira::print_figure("sensitivity_ps_per_mv", result.worst_ps_per_mv);
        lira::print_figure("static_ps_per_mv", result.static_ps_per_mv);
        for (std::size_t k = 0; k < result.ripple_ps_per_mv.size(); ++k)
            lira::print_figure("ripple_phase" + std::to_string(k + 1) + "_ps_per_mv", result.ripple_ps_per_mv[k]);
        lira::print_figure("line_supply_s_per_v", result.line_s_per_v);
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "supply_post: %s\n", error.what());
        return 1;
    }
}
