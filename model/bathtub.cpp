#include "model/bathtub.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <stdexcept>

namespace model {

namespace {

constexpr double pi = 3.14159265358979323846;

std::string picoseconds(double seconds) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.3f ps", seconds * 1e12);
    return buffer;
}

}  // namespace

// SWEEP
LatchSweep::LatchSweep(double span, double step, double noise_rms, unsigned long seed)
    : noise_rms_(noise_rms), random_(seed) {
    if (!(span > 0) || !(step > 0)) throw std::runtime_error("the offset span and step must be positive");
    double intervals = span / step;
    if (std::fabs(intervals - std::round(intervals)) > 1e-6)
        throw std::runtime_error("the offset span is not a whole number of steps");
    if (!(noise_rms >= 0)) throw std::runtime_error("input noise must not be negative");
    const long half = std::lround(intervals);
    for (long k = -half; k <= half; ++k) offsets_.push_back(step * static_cast<double>(k));
    for (auto &counts : errors_) counts.assign(offsets_.size(), 0);
}

void LatchSweep::count(const Receiver &receiver, const std::function<double(double)> &v, const SymbolTiming &timing,
                       const Settings &settings, int symbol) {
    if (symbol < 0 || symbol > 3) throw std::runtime_error("symbol out of 0..3");
    for (int i = 0; i < 3; ++i) {
        const bool high = symbol >= i + 1;
        for (std::size_t k = 0; k < offsets_.size(); ++k) {
            double level = v(timing.sample[i] + offsets_[k]);
            if (receiver.decide(i, level, settings.latch[i], noise_rms_ * gauss_(random_)) != high) ++errors_[i][k];
        }
    }
    ++by_value_[symbol];
    ++symbols_;
}

void LatchSweep::write(const std::string &path) const {
    std::ofstream out(path);
    out << "offset_ps latch errors decisions\n";
    char line[96];
    for (int i = 0; i < 3; ++i)
        for (std::size_t k = 0; k < offsets_.size(); ++k) {
            std::snprintf(line, sizeof line, "%.3f %d %ld %ld\n", offsets_[k] * 1e12, i + 1, errors_[i][k], symbols_);
            out << line;
        }
    out.close();
    if (!out) throw std::runtime_error("cannot write " + path);
}

// TAIL FIT
double tail_quantile(double p) {
    if (!(p > 0 && p < 1)) throw std::runtime_error("tail probability " + std::to_string(p) + " is outside 0..1");
    double low = -40, high = 40;
    for (int i = 0; i < 200; ++i) {
        double middle = 0.5 * (low + high);
        if (0.5 * std::erfc(middle / std::sqrt(2.0)) > p)
            low = middle;
        else
            high = middle;
    }
    return 0.5 * (low + high);
}

double TailFit::offset_at(double rate, bool late) const {
    double q = tail_quantile(rate / share);
    return late ? mean - sigma * q : mean + sigma * q;
}

TailFit fit_tail(const std::vector<BathtubPoint> &points, double share, bool late, const FitWindow &window) {
    const char *side = late ? "late" : "early";
    if (!(share > 0 && share <= 1)) throw std::runtime_error(std::string(side) + " side: share outside 0..1");

    // Weighted sums for Q = a + b x, x in picoseconds
    double sw = 0, sx = 0, sq = 0, sxx = 0, sxq = 0;
    bool reached = false;
    TailFit fit;
    fit.share = share;
    fit.first = INFINITY;
    fit.last = -INFINITY;
    for (const auto &point : points) {
        double rate = static_cast<double>(point.errors) / static_cast<double>(point.decisions);
        if (rate > window.top * share) {
            reached = true;
            break;
        }
        if (point.errors < window.min_errors) continue;

        double q = tail_quantile(rate / share);
        double density = std::exp(-0.5 * q * q) / std::sqrt(2 * pi);
        double variance = rate * (1 - rate) / static_cast<double>(point.decisions) / (share * share) / (density * density);
        double w = 1 / variance;
        double x = point.offset * 1e12;
        sw += w;
        sx += w * x;
        sq += w * q;
        sxx += w * x * x;
        sxq += w * x * q;
        fit.first = std::min(fit.first, point.offset);
        fit.last = std::max(fit.last, point.offset);
        ++fit.points;
    }
    if (!reached)
        throw std::runtime_error(std::string(side) + " side: the rate never passes " + std::to_string(window.top) +
                                 " of its share within the grid");
    if (fit.points < window.min_points)
        throw std::runtime_error(std::string(side) + " side: " + std::to_string(fit.points) + " points in the tail, " +
                                 std::to_string(window.min_points) + " needed");

    double determinant = sw * sxx - sx * sx;
    if (!(determinant > 0)) throw std::runtime_error(std::string(side) + " side: the tail points are degenerate");
    double slope = (sw * sxq - sx * sq) / determinant;  // per ps
    double intercept = (sq - slope * sx) / sw;
    // Q falls towards the edge on the late side and rises away from it on the early side.
    if (late ? !(slope < 0) : !(slope > 0))
        throw std::runtime_error(std::string(side) + " side: the rate does not rise away from the eye");
    fit.sigma = 1e-12 / std::fabs(slope);
    fit.mean = -intercept / slope * 1e-12;
    return fit;
}

// BATHTUB
LatchBathtub analyse_bathtub(const std::vector<BathtubPoint> &points, double early_share, double late_share,
                             const FitWindow &window) {
    if (points.size() < 3) throw std::runtime_error("bathtub: fewer than three points");
    const double step = points[1].offset - points[0].offset;
    for (std::size_t k = 0; k < points.size(); ++k) {
        const auto &point = points[k];
        if (!std::isfinite(point.offset)) throw std::runtime_error("bathtub: offset is not a number");
        if (point.decisions <= 0 || point.errors < 0 || point.errors > point.decisions)
            throw std::runtime_error("bathtub: counts at " + picoseconds(point.offset) + " are not a rate");
        if (k > 0 && !(std::fabs(point.offset - points[k - 1].offset - step) <= 1e-3 * step && step > 0))
            throw std::runtime_error("bathtub: offsets are not a rising uniform grid at " + picoseconds(point.offset));
    }

    std::size_t centre = points.size();
    for (std::size_t k = 0; k < points.size(); ++k)
        if (points[k].errors == 0 && (centre == points.size() || std::fabs(points[k].offset) < std::fabs(points[centre].offset)))
            centre = k;
    if (centre == points.size()) throw std::runtime_error("bathtub: no error-free offset, the eye is closed");

    LatchBathtub bathtub;
    bathtub.centre = points[centre].offset;
    std::size_t first = centre, last = centre;
    while (first > 0 && points[first - 1].errors == 0) --first;
    while (last + 1 < points.size() && points[last + 1].errors == 0) ++last;
    bathtub.counted_early = points[first].offset;
    bathtub.counted_late = points[last].offset;

    std::vector<BathtubPoint> early(points.rend() - static_cast<long>(centre) - 1, points.rend());
    std::vector<BathtubPoint> late(points.begin() + static_cast<long>(centre), points.end());
    bathtub.early = fit_tail(early, early_share, false, window);
    bathtub.late = fit_tail(late, late_share, true, window);
    if (!(bathtub.early.mean < bathtub.centre && bathtub.centre < bathtub.late.mean))
        throw std::runtime_error("bathtub: the fitted edges at " + picoseconds(bathtub.early.mean) + " and " +
                                 picoseconds(bathtub.late.mean) + " do not enclose the centre");
    return bathtub;
}

}  // namespace model
