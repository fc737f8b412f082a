#include <cstdio>
#include <stdexcept>

#include "lira/delay.hpp"
#include "lira/options.hpp"

int main(int argc, char **argv) {
    try {
        lira::Options options(argc, argv, {"table", "targets-ns", "aperture-ps"});
        if (!options.positional().empty()) throw std::runtime_error("unexpected argument " + options.positional()[0]);

        auto delays = lira::read_delay_table(options.text("table"));
        auto targets = options.numbers("targets-ns");
        auto apertures = options.has("aperture-ps") ? options.numbers("aperture-ps") : std::vector<double>{0.0};
        if (apertures.size() != 1 && apertures.size() != targets.size())
            throw std::runtime_error("--aperture-ps needs one value or one per target");

        for (std::size_t i = 0; i < targets.size(); ++i) {
            double aperture = apertures[apertures.size() == 1 ? 0 : i] * 1e-12;
            auto choice = lira::nearest_code(delays, targets[i] * 1e-9, aperture);
            std::string index = std::to_string(i + 1);
            lira::print_figure("code_" + index, choice.code);
            lira::print_figure("target_error_ps_" + index, choice.error * 1e12);
        }
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "choose_codes: %s\n", error.what());
        return 1;
    }
}
