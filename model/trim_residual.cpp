#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "lira/options.hpp"
#include "model/host.hpp"

namespace {

const char *usage =
    "usage: trim_residual --params FILE --offset-table FILE [--jitter-ps-rms J] [--noise-mv-rms N] [--seed S]\n"
    "\n"
    "Puts the latch_offset table of --offset-table (a file holding that table alone) in place of the\n"
    "parameter set's for all three latches, trains the logic on the 25 mm trace and prints\n"
    "trim_found (latch 2) and residual_v, the table's offset at that trim. Jitter and noise default\n"
    "to zero, so the trim found is the search's own; a calibration without done set exits 1.\n";

}  // namespace

int main(int argc, char **argv) {
    if (lira::print_help(argc, argv, usage)) return 0;
    try {
        lira::Options options(argc, argv, {"params", "offset-table", "seed", "noise-mv-rms", "jitter-ps-rms"});
        if (!options.positional().empty()) throw std::runtime_error("unexpected argument " + options.positional()[0]);
        auto params = model::read_params(options.text("params"));

        std::ifstream in(options.text("offset-table"));
        if (!in) throw std::runtime_error("cannot open offset table " + options.text("offset-table"));
        std::stringstream text;
        text << in.rdbuf();
        auto sample = model::parse_params(text.str(), options.text("offset-table"));
        const model::Table &table = sample.table("latch_offset");
        if (table.columns != std::vector<std::string>{"trim", "offset"})
            throw std::runtime_error(options.text("offset-table") + ": table latch_offset must have columns trim offset");
        if (sample.tables.size() != 1 || !sample.scalars.empty())
            throw std::runtime_error(options.text("offset-table") + ": expected the latch_offset table alone");
        model::Curve offset(table, "trim", "offset");
        if (offset.first_key() > -15 || offset.last_key() < 15)
            throw std::runtime_error(options.text("offset-table") + ": the table must span trims -15 to 15");

        model::LinkConfig config;
        config.trace = "25mm";
        config.jitter_rms = options.number("jitter-ps-rms", 0) * 1e-12;
        config.noise_rms = options.number("noise-mv-rms", 0) * 1e-3;
        config.seed = static_cast<unsigned long>(options.integer("seed", static_cast<long>(model::default_seed)));
        model::Link link(params, config);
        link.receiver().set_offset_table(offset);
        model::power_up(link);
        auto calibration = model::calibrate(link, static_cast<int>(params.scalar("boost")), false);
        if (!calibration.finished || !calibration.done || calibration.fail)
            throw std::runtime_error("calibration did not finish with done set (STATUS " +
                                     std::to_string(calibration.status) + ")");

        int trim = calibration.trim[1];
        lira::print_figure("trim_found", static_cast<long>(trim));
        lira::print_figure("residual_v", offset(trim));
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "trim_residual: %s\n", error.what());
        return 1;
    }
}
