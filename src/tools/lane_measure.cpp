#include <cstdio>
#include <stdexcept>

#include "lira/lane.hpp"
#include "lira/options.hpp"
#include "lira/prbs.hpp"

int main(int argc, char **argv) {
    try {
        lira::Options options(argc, argv,
                              {"wave", "bits", "t0-ns", "settle-symbols", "aperture-ps", "iref-ua", "bit-rate"});
        if (!options.positional().empty()) throw std::runtime_error("unexpected argument " + options.positional()[0]);

        lira::LaneSettings settings;
        settings.t0 = options.number("t0-ns") * 1e-9;
        settings.settle = options.integer("settle-symbols");
        if (options.has("aperture-ps")) {
            auto apertures = options.numbers("aperture-ps");
            if (apertures.size() != 1 && apertures.size() != 3)
                throw std::runtime_error("--aperture-ps needs one value or three");
            for (std::size_t i = 0; i < 3; ++i) settings.aperture[i] = apertures[apertures.size() == 1 ? 0 : i] * 1e-12;
        }
        settings.iref = options.number("iref-ua", 20) * 1e-6;
        settings.bit_rate = options.number("bit-rate", 1e9);

        auto bits = lira::read_bits(options.text("bits"));
        auto wave = lira::read_wave(options.text("wave"));
        auto report = lira::measure_lane(wave, bits, settings);

        for (const auto &figure : report.figures) {
            if (figure.count)
                lira::print_figure(figure.name, static_cast<long>(figure.value));
            else
                lira::print_figure(figure.name, figure.value);
        }
        for (const auto &note : report.notes) std::fprintf(stderr, "lane_measure: %s\n", note.c_str());
        for (const auto &failure : report.failures) std::fprintf(stderr, "lane_measure: failed, %s\n", failure.c_str());
        return report.failures.empty() ? 0 : 1;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "lane_measure: %s\n", error.what());
        return 1;
    }
}
