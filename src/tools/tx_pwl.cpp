#include <cstdio>
#include <fstream>
#include <stdexcept>

#include "lira/options.hpp"
#include "lira/prbs.hpp"
#include "lira/transmitter.hpp"

int main(int argc, char **argv) {
    try {
        lira::Options options(argc, argv, {"pattern", "symbols", "t0-ns", "out-source", "out-bits", "amplitude-v",
                                           "edge-ps", "node-plus", "node-minus", "first-symbol"});
        if (!options.positional().empty()) throw std::runtime_error("unexpected argument " + options.positional()[0]);

        lira::PwmSettings settings;
        settings.t0 = options.number("t0-ns") * 1e-9;
        settings.amplitude = options.number("amplitude-v", 0.4);
        settings.edge = options.number("edge-ps", 60) * 1e-12;
        std::string pattern = options.text("pattern");
        std::string path = options.text("out-source");
        std::string plus = options.text("node-plus", "tx_open");
        std::string minus = options.text("node-minus", "vtt_tx");

        // STEP
        if (pattern == "step") {
            if (options.has("symbols") || options.has("out-bits"))
                throw std::runtime_error("a step has no symbols and no bits");
            std::ofstream source(path);
            if (!source) throw std::runtime_error("cannot write " + path);
            source << lira::pwl_source(lira::step_points(settings), plus, minus);
            if (!source) throw std::runtime_error("write failed on " + path);
            return 0;
        }

        // SYMBOLS
        long count = options.integer("symbols");
        if (count < 1) throw std::runtime_error("--symbols must be at least 1");
        // A lane run in segments starts each segment's PRBS7 at its own symbol of one sequence.
        long first = options.integer("first-symbol", 0);
        if (first < 0) throw std::runtime_error("--first-symbol must not be negative");
        if (first > 0 && pattern != "prbs7") throw std::runtime_error("--first-symbol applies to prbs7 alone");
        std::vector<int> symbols;
        if (pattern == "prbs7") {
            auto bits = lira::prbs7(2 * static_cast<std::size_t>(first + count));
            bits.erase(bits.begin(), bits.begin() + 2 * first);
            symbols = lira::symbols_from_bits(bits);
        } else if (pattern == "training") {
            symbols = lira::training_symbols(static_cast<std::size_t>(count));
        } else if (pattern == "alternate") {
            symbols = lira::alternating_symbols(static_cast<std::size_t>(count));
        } else {
            throw std::runtime_error("--pattern must be prbs7, training, alternate or step, not '" + pattern + "'");
        }
        auto points = lira::pwm_points(symbols, settings);

        std::ofstream source(path);
        if (!source) throw std::runtime_error("cannot write " + path);
        source << lira::pwl_source(points, plus, minus);
        if (!source) throw std::runtime_error("write failed on " + path);

        lira::write_bits(options.text("out-bits"), lira::bits_from_symbols(symbols));
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "tx_pwl: %s\n", error.what());
        return 1;
    }
}
