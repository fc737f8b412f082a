#pragma once

#include <array>
#include <deque>
#include <functional>
#include <optional>
#include <string>

#include "model/params.hpp"

namespace model {

// Differential CTLE output after a rising transmitter edge whose 50 % point is at time 0, on a
// uniform grid. Before the first row it holds the low level, after the last the high level.
class StepResponse {
public:
    StepResponse() = default;
    StepResponse(const Table &table);

    double operator()(double t) const;
    double low() const { return values_.front(); }
    double high() const { return values_.back(); }
    double end() const { return first_ + step_ * static_cast<double>(values_.size() - 1); }
    double delay() const { return delay_; }  // rising zero crossing of a lone edge

private:
    double first_ = 0;
    double step_ = 0;
    std::vector<double> values_;
    double delay_ = 0;
};

struct Edge {
    double time;
    bool rising;
};

// v(t) = low + sum over edges of +-(s(t - t_edge) - low). Edges must be added in time order, and
// every edge older than the step response is folded into a settled level.
class Superposition {
public:
    explicit Superposition(const StepResponse &step) : step_(&step) {}

    void add(const Edge &edge);
    void forget_before(double t);
    double operator()(double t) const;

private:
    const StepResponse *step_;
    std::deque<Edge> edges_;
    double settled_ = 0;  // steps that have reached their end, in units of high - low
    double last_ = -1e300;
};

// First zero crossing of f in the given direction inside [begin, end]: found on a grid of
// `step`, refined by bisection and a last linear interpolation. Falls short of `end` silently.
std::optional<double> find_crossing(const std::function<double(double)> &f, double begin, double end, double step,
                                    bool rising);

// 40 mVpp at 125 MHz unless stated otherwise; phase in radians at t = 0.
struct Ripple {
    double amplitude = 0.02;
    double frequency = 125e6;
    double phase = 0;

    double operator()(double t) const;
};

struct LatchSetting {
    int code = 0;
    int trim = 0;  // signed, -15..15
    bool swap = false;
};

struct Settings {
    std::array<LatchSetting, 3> latch;
    int sel = 0;
};

// Timing of one symbol at the receiver, without noise.
struct SymbolTiming {
    double crossing = 0;  // rising zero crossing of v
    double launch = 0;
    std::array<double, 3> sample{};
    std::array<double, 3> level{};  // v at each sampling instant
    std::optional<double> falling;  // next falling zero crossing of v
    double falling_slope = 0;       // dv/dt there
};

// Comparator, delay lines and latches of one corner, from its parameter file.
class Receiver {
public:
    Receiver(const Params &params, const std::string &trace);

    const StepResponse &step() const { return step_; }

    double latency(double overdrive, double slope) const { return comparator_(overdrive, slope); }
    // The 2 ns run covers the band that training searches; the line is linear in code beyond it.
    double line_delay(int code) const { return line_.extrapolate(code); }
    double line_spread(int code) const { return line_spread_(code); }
    double aperture(int trim) const { return aperture_(trim); }
    double offset(int latch, int trim) const { return offset_[latch](trim) + extra_offset_[latch]; }

    void set_offset_table(const Curve &curve);
    void set_extra_offset(int latch, double volts) { extra_offset_[latch] = volts; }

    // Rising crossing and launch of the symbol whose transmitter rise is nominally at `rise`. No
    // value when v has no rising crossing near it.
    std::optional<SymbolTiming> launch(const std::function<double(double)> &v, double rise,
                                       const Ripple &ripple) const;

    // Sampling instants and levels with the settings in force at launch, and the falling crossing
    // when `fall` (the nominal transmitter fall) is a number.
    // `history` moves each latch's instant by a share (-1 to 1) of its code's spread over the symbol
    // history, measured in the 2 ns run.
    void sample(const std::function<double(double)> &v, SymbolTiming &timing, const Settings &settings,
                const Ripple &ripple, double fall, const std::array<double, 3> &history = {0, 0, 0}) const;

    // Latch i says high when v (negated with swap) plus its offset and the noise is positive; a
    // swapped output is inverted back.
    bool decide(int latch, double level, const LatchSetting &setting, double noise) const;

private:
    StepResponse step_;
    Surface comparator_;
    Curve line_;
    Curve line_spread_;
    Curve aperture_;
    std::array<Curve, 3> offset_;
    std::array<double, 3> extra_offset_{0, 0, 0};
    double line_supply_ = 0;
    double comparator_supply_ = 0;
};

// Thermometer decoder: ones count with sel 0, latch sel alone otherwise.
int decode(const std::array<bool, 3> &taps, int sel);

// Signed distance from latch i's sampling instant to the falling crossing, positive when the latch
// is on the correct side for the symbol sent.
double latch_margin(int latch, int symbol, double sample, double falling);

}  // namespace model
