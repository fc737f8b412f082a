#include <cstdio>
#include <fstream>
#include <stdexcept>

#include "lira/netlist.hpp"
#include "lira/options.hpp"

int main(int argc, char **argv) {
    try {
        lira::Options options(argc, argv, {"header", "out"});
        if (options.positional().size() != 1)
            throw std::runtime_error("usage: fold_netlist NETLIST --header HEADER --out FOLDED");
        std::string netlist = lira::read_file(options.positional()[0]);
        std::string header = lira::read_file(options.text("header"));

        lira::FoldResult result;
        lira::UnitResult units;
        if (lira::header_has_mismatch(header)) {
            std::fprintf(stderr, "fold_netlist: mismatch is on, so the netlist is copied unfolded\n");
            units.text = netlist;
        } else {
            result = lira::fold_parallel(netlist);
            units = lira::fold_units(result.text);
        }

        std::ofstream out(options.text("out"));
        out << units.text;
        if (!out) throw std::runtime_error("cannot write " + options.text("out"));
        lira::print_figure("devices_in", result.devices_in);
        lira::print_figure("devices_out", result.devices_out);
        lira::print_figure("units_in", units.units_in);
        lira::print_figure("units_out", units.units_out);
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "fold_netlist: %s\n", error.what());
        return 1;
    }
}
