#include "model/measure.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <stdexcept>

#include "lira/prbs.hpp"
#include "lira/transmitter.hpp"
#include "model/source.hpp"

namespace model {

void Margins::add(const SymbolTiming &timing, int symbol) {
    if (!timing.falling) {
        ++no_falling_crossing;
        return;
    }
    for (int i = 0; i < 3; ++i) latch[i] = std::min(latch[i], latch_margin(i, symbol, timing.sample[i], *timing.falling));
    ++symbols;
}

double Margins::worst() const { return std::min({latch[0], latch[1], latch[2]}); }

std::vector<int> read_symbols(const std::string &path, bool bits) {
    if (bits) return lira::symbols_from_bits(lira::read_bits(path));

    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open symbol file " + path);
    std::vector<int> symbols;
    std::string line;
    for (std::size_t number = 1; std::getline(in, line); ++number) {
        auto first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos) continue;
        auto last = line.find_last_not_of(" \t\r");
        std::string field = line.substr(first, last - first + 1);
        if (field.size() != 1 || field[0] < '0' || field[0] > '3')
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected a symbol 0..3, found '" + field + "'");
        symbols.push_back(field[0] - '0');
    }
    if (symbols.empty()) throw std::runtime_error(path + ": no symbols");
    return symbols;
}

namespace {

struct Timed {
    SentSymbol sent;
    SymbolTiming timing;
};

// Noise-free, jitter-free pass over the symbols with fixed settings.
std::vector<Timed> time_symbols(const Receiver &receiver, const std::vector<int> &symbols, const Settings &settings,
                                double t0, const Ripple &ripple) {
    PwmSource source(t0, 0.0, 1);
    source.set_replay(symbols);
    std::vector<SentSymbol> sent;
    Superposition line(receiver.step());
    while (!source.exhausted()) {
        sent.push_back(source.next());
        line.add({sent.back().rise_ideal, true});
        line.add({sent.back().fall_ideal, false});
    }

    auto v = [&line](double t) { return line(t); };
    std::vector<Timed> out;
    for (const auto &symbol : sent) {
        line.forget_before(symbol.rise_ideal - 4e-9);
        auto timing = receiver.launch(v, symbol.rise_ideal, ripple);
        if (!timing) throw std::runtime_error("no rising crossing of v for symbol " + std::to_string(symbol.index));
        receiver.sample(v, *timing, settings, ripple, symbol.fall_ideal);
        out.push_back({symbol, *timing});
    }
    return out;
}

}  // namespace

Margins replay_margins(const Params &params, const std::vector<int> &symbols, const ReplaySettings &replay) {
    if (replay.settle < 0 || static_cast<std::size_t>(replay.settle) >= symbols.size())
        throw std::runtime_error("the replay leaves no symbol after settling");
    Receiver receiver(params, replay.trace);
    Ripple ripple{0.02, 125e6, replay.ripple_phase};
    Margins margins;
    for (const auto &timed : time_symbols(receiver, symbols, replay.settings, replay.t0, ripple))
        if (timed.sent.index >= replay.settle) margins.add(timed.timing, timed.sent.value);
    if (margins.no_falling_crossing > 0)
        throw std::runtime_error(std::to_string(margins.no_falling_crossing) + " symbols have no falling crossing");
    return margins;
}

FallingEdges falling_edges(const Params &params, const std::string &trace, double ripple_phase, long symbols) {
    Receiver receiver(params, trace);
    Ripple ripple{0.02, 125e6, ripple_phase};
    auto pattern = lira::training_symbols(static_cast<std::size_t>(symbols));
    const long settle = 10;

    FallingEdges edges;
    std::array<long, 4> count{};
    for (const auto &timed : time_symbols(receiver, pattern, Settings{}, 10e-9, ripple)) {
        if (timed.sent.index < settle) continue;
        if (!timed.timing.falling) throw std::runtime_error("training symbol without a falling crossing");
        int value = timed.sent.value;
        edges.delay[value] += *timed.timing.falling - timed.timing.launch;
        edges.slope[value] += std::fabs(timed.timing.falling_slope);
        ++count[value];
    }
    for (int value = 0; value < 4; ++value) {
        if (count[value] == 0) throw std::runtime_error("no training symbol of value " + std::to_string(value));
        edges.delay[value] /= static_cast<double>(count[value]);
        edges.slope[value] /= static_cast<double>(count[value]);
    }
    return edges;
}

}  // namespace model
