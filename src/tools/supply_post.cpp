#include <cstdio>
#include <stdexcept>
#include <string>

#include "lira/delay.hpp"
#include "lira/options.hpp"

int main(int argc, char **argv) {
    try {
        lira::Options options(argc, argv, {"step-mv", "ripple-mv", "ripple-mhz"});
        if (options.positional().size() != 1)
            throw std::runtime_error("usage: supply_post WAVE [--step-mv 20] [--ripple-mv 20] [--ripple-mhz 125]");
        lira::SupplySchedule schedule;
        schedule.step = options.number("step-mv", 20) * 1e-3;
        schedule.ripple_peak = options.number("ripple-mv", 20) * 1e-3;

        auto wave = lira::read_wave(options.positional()[0]);
        auto symbols = lira::supply_symbols(wave);
        if (symbols.size() != lira::supply_symbol_count(schedule))
            throw std::runtime_error("supply record holds " + std::to_string(symbols.size()) + " symbols, the schedule " +
                                     std::to_string(lira::supply_symbol_count(schedule)));

        // RIPPLE FIT
        // From the first phase symbol to the last, where the ripple runs at the nominal level.
        double begin = symbols[symbols.size() - schedule.phases].crossing;
        double end = symbols.back().crossing;
        auto ripple = lira::fit_ripple(wave.columns[0], wave.columns[5], begin, end,
                                       options.number("ripple-mhz", 125) * 1e6);
        auto result = lira::supply_sensitivity(symbols, ripple, schedule);

        lira::print_figure("sensitivity_ps_per_mv", result.worst_ps_per_mv);
        lira::print_figure("static_ps_per_mv", result.static_ps_per_mv);
        for (std::size_t k = 0; k < result.ripple_ps_per_mv.size(); ++k)
            lira::print_figure("ripple_phase" + std::to_string(k + 1) + "_ps_per_mv", result.ripple_ps_per_mv[k]);
        lira::print_figure("line_supply_s_per_v", result.line_s_per_v);
        lira::print_figure("nominal_sampling_ns", result.nominal_sampling * 1e9);
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "supply_post: %s\n", error.what());
        return 1;
    }
}
