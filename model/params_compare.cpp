#include <cstdio>
#include <stdexcept>

#include "lira/options.hpp"
#include "model/params.hpp"

namespace {

const char *usage =
    "usage: params_compare FRESH COMMITTED [--tolerance 1e-5]\n"
    "\n"
    "Compares a parameter file written by a characterisation with the committed set of its corner.\n"
    "Prints params_changed, the count of numbers that differ by more than the tolerance times their\n"
    "column's largest magnitude, and of tables, columns, rows or scalars that one file lacks; each\n"
    "difference is named on stderr. A file that is missing, unreadable or lacks a table the link model\n"
    "reads exits 1.\n";

}  // namespace

int main(int argc, char **argv) {
    if (lira::print_help(argc, argv, usage)) return 0;
    try {
        lira::Options options(argc, argv, {"tolerance"});
        if (options.positional().size() != 2) throw std::runtime_error("expected two parameter files");
        double tolerance = options.number("tolerance", 1e-5);
        if (!(tolerance > 0 && tolerance < 1)) throw std::runtime_error("the tolerance must lie between 0 and 1");
        auto fresh = model::read_params(options.positional()[0]);
        auto committed = model::read_params(options.positional()[1]);
        auto differences = model::param_differences(fresh, committed, tolerance);
        for (const auto &difference : differences) std::fprintf(stderr, "params_compare: %s\n", difference.c_str());
        lira::print_figure("params_changed", static_cast<long>(differences.size()));
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "params_compare: %s\n", error.what());
        return 1;
    }
}
