#include "model/frontend.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace model {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double search_step = 10e-12;
constexpr double rise_window = 0.6e-9;       // either side of the expected rising crossing
constexpr double fall_window = 0.6e-9;       // beyond the expected falling crossing
constexpr double overdrive_delay = 0.2e-9;   // v here stands for the table's overdrive
constexpr double slope_half_span = 5e-12;

}  // namespace

// STEP RESPONSE
StepResponse::StepResponse(const Table &table) {
    auto time = table.column("time");
    values_ = table.column("v");
    if (time.size() < 3) throw std::runtime_error("table " + table.name + ": fewer than three rows");
    first_ = time.front();
    step_ = (time.back() - time.front()) / static_cast<double>(time.size() - 1);
    if (!(step_ > 0)) throw std::runtime_error("table " + table.name + ": time does not increase");
    for (std::size_t i = 0; i < time.size(); ++i)
        if (std::fabs(time[i] - (first_ + step_ * static_cast<double>(i))) > 1e-3 * step_)
            throw std::runtime_error("table " + table.name + ": time grid is not uniform at row " + std::to_string(i + 1));
    if (end() < 6e-9) throw std::runtime_error("table " + table.name + ": shorter than 6 ns");
    if (!(low() < 0 && high() > 0))
        throw std::runtime_error("table " + table.name + ": the step must start below zero and settle above it");

    auto self = [this](double t) { return (*this)(t); };
    auto found = find_crossing(self, first_, end(), step_, true);
    if (!found) throw std::runtime_error("table " + table.name + ": no rising zero crossing");
    delay_ = *found;
}

double StepResponse::operator()(double t) const {
    double position = (t - first_) / step_;
    if (position <= 0) return values_.front();
    std::size_t i = static_cast<std::size_t>(position);
    if (i + 1 >= values_.size()) return values_.back();
    double fraction = position - static_cast<double>(i);
    return values_[i] + fraction * (values_[i + 1] - values_[i]);
}

// SUPERPOSITION
void Superposition::add(const Edge &edge) {
    if (edge.time < last_) throw std::runtime_error("edges added out of order");
    last_ = edge.time;
    edges_.push_back(edge);
}

void Superposition::forget_before(double t) {
    while (!edges_.empty() && edges_.front().time + step_->end() < t) {
        settled_ += edges_.front().rising ? 1.0 : -1.0;
        edges_.pop_front();
    }
}

double Superposition::operator()(double t) const {
    const double low = step_->low();
    double v = low + settled_ * (step_->high() - low);
    for (const auto &edge : edges_) {
        double part = (*step_)(t - edge.time) - low;
        v += edge.rising ? part : -part;
    }
    return v;
}

// CROSSINGS
std::optional<double> find_crossing(const std::function<double(double)> &f, double begin, double end, double step,
                                    bool rising) {
    if (!(step > 0) || !(end > begin)) return std::nullopt;
    auto before = [rising](double v) { return rising ? v < 0 : v > 0; };

    double t_previous = begin;
    double v_previous = f(begin);
    for (double t = begin + step;; t += step) {
        t = std::min(t, end);
        double v = f(t);
        if (before(v_previous) && !before(v)) {
            double low = t_previous, high = t;
            double v_low = v_previous, v_high = v;
            for (int i = 0; i < 12; ++i) {
                double middle = 0.5 * (low + high);
                double v_middle = f(middle);
                if (before(v_middle)) {
                    low = middle;
                    v_low = v_middle;
                } else {
                    high = middle;
                    v_high = v_middle;
                }
            }
            if (v_high == v_low) return high;
            return low + (0 - v_low) / (v_high - v_low) * (high - low);
        }
        if (t >= end) return std::nullopt;
        t_previous = t;
        v_previous = v;
    }
}

double Ripple::operator()(double t) const { return amplitude * std::sin(2 * pi * frequency * t + phase); }

// RECEIVER
Receiver::Receiver(const Params &params, const std::string &trace)
    : step_(params.table("step_" + trace)),
      comparator_(params.table("comparator"), "overdrive", "slope", "latency"),
      line_(params.table("line"), "code", "delay"),
      line_spread_(params.table("line"), "code", "spread"),
      aperture_(params.table("aperture"), "trim", "aperture"),
      line_supply_(params.scalar("line_supply_s_per_v")),
      comparator_supply_(params.scalar("comparator_supply_s_per_v")) {
    Curve offset(params.table("latch_offset"), "trim", "offset");
    offset_ = {offset, offset, offset};
}

void Receiver::set_offset_table(const Curve &curve) { offset_ = {curve, curve, curve}; }

std::optional<SymbolTiming> Receiver::launch(const std::function<double(double)> &v, double rise,
                                             const Ripple &ripple) const {
    const double expected = rise + step_.delay();
    auto crossing = find_crossing(v, expected - rise_window, expected + rise_window, search_step, true);
    if (!crossing) return std::nullopt;

    SymbolTiming timing;
    timing.crossing = *crossing;
    double overdrive = v(*crossing + overdrive_delay);
    double slope = (v(*crossing + slope_half_span) - v(*crossing - slope_half_span)) / (2 * slope_half_span);
    timing.launch = *crossing + latency(overdrive, slope) + comparator_supply_ * ripple(*crossing);
    return timing;
}

void Receiver::sample(const std::function<double(double)> &v, SymbolTiming &timing, const Settings &settings,
                      const Ripple &ripple, double fall, const std::array<double, 3> &history) const {
    const double line_ripple = line_supply_ * ripple(timing.launch);
    for (int i = 0; i < 3; ++i) {
        const LatchSetting &latch = settings.latch[i];
        timing.sample[i] = timing.launch + line_delay(latch.code) + line_ripple + aperture(latch.trim) +
                           history[i] * line_spread(latch.code);
        timing.level[i] = v(timing.sample[i]);
    }

    if (!std::isnan(fall))
        timing.falling =
            find_crossing(v, timing.crossing + search_step, fall + step_.delay() + fall_window, search_step, false);
    if (timing.falling)
        timing.falling_slope =
            (v(*timing.falling + slope_half_span) - v(*timing.falling - slope_half_span)) / (2 * slope_half_span);
}

bool Receiver::decide(int latch, double level, const LatchSetting &setting, double noise) const {
    double input = setting.swap ? -level : level;
    bool high = input + offset(latch, setting.trim) + noise > 0;
    return setting.swap ? !high : high;
}

int decode(const std::array<bool, 3> &taps, int sel) {
    if (sel >= 1 && sel <= 3) return taps[sel - 1] ? 3 : 0;
    int ones = taps[0] + taps[1] + taps[2];
    int majority = ones >= 2;
    int parity = ones & 1;
    return 2 * majority + parity;
}

double latch_margin(int latch, int symbol, double sample, double falling) {
    bool high = symbol >= latch + 1;
    return high ? falling - sample : sample - falling;
}

}  // namespace model
