#pragma once

#include <array>
#include <functional>
#include <random>
#include <string>
#include <vector>

#include "model/frontend.hpp"

namespace model {

// Error counts of each latch with its sampling instant moved alone by each offset of a fixed
// grid. A decision is wrong when it differs from the thermometer bit of the symbol sent.
class LatchSweep {
public:
    LatchSweep(double span, double step, double noise_rms, unsigned long seed);

    const std::vector<double> &offsets() const { return offsets_; }
    long errors(int latch, std::size_t point) const { return errors_[latch][point]; }
    long symbols() const { return symbols_; }
    long symbols_of_value(int value) const { return by_value_[value]; }

    // Every offset of every latch sees the same waveform and timing, with its own noise draw.
    void count(const Receiver &receiver, const std::function<double(double)> &v, const SymbolTiming &timing,
               const Settings &settings, int symbol);

    void write(const std::string &path) const;

private:
    std::vector<double> offsets_;  // seconds
    std::array<std::vector<long>, 3> errors_;
    std::array<long, 4> by_value_{};
    long symbols_ = 0;
    double noise_rms_;
    std::mt19937_64 random_;
    std::normal_distribution<double> gauss_{0.0, 1.0};
};

struct BathtubPoint {
    double offset = 0;  // seconds
    long errors = 0;
    long decisions = 0;
};

// Q with 0.5 erfc(Q / sqrt 2) = p, for 0 < p < 1.
double tail_quantile(double p);

// Straight line through Q = Phi^-1(1 - rate / share) against offset, weighted by the counting
// error of each point. The late side's rate rises with the offset, the early side's falls.
struct TailFit {
    double mean = 0;   // seconds, where the rate reaches half the share
    double sigma = 0;  // seconds
    double share = 0;  // decisions that can fail on this side, as a fraction
    double first = 0;  // offsets of the fitted points, seconds
    double last = 0;
    int points = 0;

    double offset_at(double rate, bool late) const;
};

// Points used: at least `min_errors` errors and a rate below `top` times the share, walking out
// from the eye's centre and stopping at the first point above that.
struct FitWindow {
    long min_errors = 10;
    double top = 0.1;
    int min_points = 3;
};

TailFit fit_tail(const std::vector<BathtubPoint> &points, double share, bool late, const FitWindow &window);

struct LatchBathtub {
    double centre = 0;          // offset of the error-free point nearest 0
    double counted_early = 0;   // outermost error-free offsets joined to the centre
    double counted_late = 0;
    TailFit early, late;

    double counted_opening() const { return counted_late - counted_early; }
    double opening_at(double rate) const { return late.offset_at(rate, true) - early.offset_at(rate, false); }
};

// Points in ascending offset on a uniform grid. Throws unless the grid is whole, the eye has an
// error-free point and each side rises far enough to be fitted.
LatchBathtub analyse_bathtub(const std::vector<BathtubPoint> &points, double early_share, double late_share,
                             const FitWindow &window = FitWindow{});

}  // namespace model
