#pragma once

#include <array>
#include <string>
#include <vector>

#include "model/frontend.hpp"
#include "model/params.hpp"

namespace model {

struct Margins {
    std::array<double, 3> latch{1, 1, 1};  // seconds, smallest over the symbols seen
    long symbols = 0;
    long no_falling_crossing = 0;

    void add(const SymbolTiming &timing, int symbol);
    double worst() const;
};

// Symbol values 0..3 one a line, or, with `bits`, the bit file of the transmitter tool (two bits a
// symbol, first bit the MSB).
std::vector<int> read_symbols(const std::string &path, bool bits);

struct ReplaySettings {
    std::string trace = "25mm";
    Settings settings;
    double t0 = 10e-9;
    double ripple_phase = 0;  // radians at t = 0
    long settle = 8;          // symbols left out at the start
};

// Noise-free, jitter-free margins of exactly these symbols, with no logic.
Margins replay_margins(const Params &params, const std::vector<int> &symbols, const ReplaySettings &replay);

// Mean over the training pattern (noise-free, no jitter) of the falling crossing after launch and
// of the falling slope there, for each symbol value.
struct FallingEdges {
    std::array<double, 4> delay{};  // seconds after launch
    std::array<double, 4> slope{};  // V/s, magnitude
};

FallingEdges falling_edges(const Params &params, const std::string &trace, double ripple_phase, long symbols = 400);

}  // namespace model
