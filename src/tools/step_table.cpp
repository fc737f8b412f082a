#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "lira/options.hpp"
#include "lira/step.hpp"
#include "lira/wave.hpp"

int main(int argc, char **argv) {
    try {
        lira::Options options(argc, argv, {"wave-8mm", "wave-25mm", "out", "length-ns", "grid-ps", "before-ns"});
        if (!options.positional().empty()) throw std::runtime_error("unexpected argument " + options.positional()[0]);

        lira::StepSettings settings;
        settings.length = options.number("length-ns", 8) * 1e-9;
        settings.grid = options.number("grid-ps", 2) * 1e-12;
        settings.before = options.number("before-ns", 0.2) * 1e-9;
        if (settings.length < 6e-9) throw std::runtime_error("--length-ns must be 6 or more");

        // BOTH TRACES
        std::ostringstream text;
        std::vector<std::pair<std::string, lira::StepTable>> tables;
        for (const std::string trace : {"8mm", "25mm"}) {
            auto wave = lira::read_wave(options.text("wave-" + trace));
            auto table = lira::step_table(wave.time(), wave.column("v(tx_open)"), wave.column("v(outp)"),
                                          wave.column("v(outn)"), settings);
            lira::write_step_table(text, "step_" + trace, table);
            tables.push_back({trace, table});
        }

        std::string path = options.text("out");
        std::ofstream out(path);
        if (!out) throw std::runtime_error("cannot write " + path);
        out << text.str();
        if (!out) throw std::runtime_error("write failed on " + path);

        for (const auto &[trace, table] : tables) {
            lira::print_figure("step_" + trace + "_low_mv", table.value.front() * 1e3);
            lira::print_figure("step_" + trace + "_high_mv", table.value.back() * 1e3);
            lira::print_figure("step_" + trace + "_delay_ps", lira::step_delay(table) * 1e12);
        }
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "step_table: %s\n", error.what());
        return 1;
    }
}
