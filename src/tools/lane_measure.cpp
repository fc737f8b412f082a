#include <cstdio>
#include <stdexcept>
#include <string>
#include <vector>

#include "lira/lane.hpp"
#include "lira/options.hpp"
#include "lira/prbs.hpp"

namespace {

std::vector<std::string> split(const std::string &list) {
    std::vector<std::string> parts;
    std::size_t start = 0;
    while (true) {
        auto comma = list.find(',', start);
        std::string part = list.substr(start, comma == std::string::npos ? std::string::npos : comma - start);
        if (part.empty()) throw std::runtime_error("empty file name in '" + list + "'");
        parts.push_back(part);
        if (comma == std::string::npos) return parts;
        start = comma + 1;
    }
}

}  // namespace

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

        // SEGMENTS
        // A lane run in segments gives one wave and one bits file per segment, in the same order.
        auto waves = split(options.text("wave"));
        auto bit_files = split(options.text("bits"));
        if (waves.size() != bit_files.size())
            throw std::runtime_error(std::to_string(waves.size()) + " waves for " + std::to_string(bit_files.size()) +
                                     " bits files");
        std::vector<lira::LaneReport> segments;
        for (std::size_t s = 0; s < waves.size(); ++s)
            segments.push_back(lira::measure_lane(lira::read_wave(waves[s]), lira::read_bits(bit_files[s]), settings));
        auto report = segments.size() == 1 ? segments.front() : lira::combine_lane_reports(segments);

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
