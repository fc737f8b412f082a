#include <cstdio>
#include <stdexcept>

#include "lira/aperture.hpp"
#include "lira/options.hpp"

int main(int argc, char **argv) {
    try {
        lira::Options options(argc, argv, {});
        if (options.positional().size() != 1) throw std::runtime_error("usage: aperture WAVE");

        auto samples = lira::aperture_samples(lira::read_wave(options.positional()[0]));
        auto figures = lira::aperture_figures(samples);
        lira::print_figure("aperture_ps", figures.aperture * 1e12);
        lira::print_figure("aperture_out_of_order", figures.out_of_order);
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "aperture: %s\n", error.what());
        return 1;
    }
}
