#include <cmath>
#include <limits>
#include <vector>

#include "check.hpp"
#include "model/bathtub.hpp"

namespace {

constexpr double ps = 1e-12;
constexpr double decisions = 1e10;

double below(double z) { return 0.5 * std::erfc(z / std::sqrt(2.0)); }

// Expected counts of a bathtub whose early edge is at early_mean and late edge at late_mean,
// each Gaussian, on a 1 ps grid from -200 to 200 ps.
std::vector<model::BathtubPoint> gaussian_bathtub(double early_mean, double early_sigma, double late_mean,
                                                  double late_sigma, double share = 0.25) {
    std::vector<model::BathtubPoint> points;
    for (int k = -200; k <= 200; ++k) {
        double x = k * ps;
        double rate = share * below((x - early_mean) / early_sigma) + share * below((late_mean - x) / late_sigma);
        points.push_back({x, std::llround(decisions * rate), static_cast<long>(decisions)});
    }
    return points;
}

}  // namespace

// TAIL QUANTILE
TEST_CASE(tail_quantile_known_values) {
    CHECK_NEAR(model::tail_quantile(0.5), 0.0, 1e-9);
    CHECK_NEAR(model::tail_quantile(0.158655253931457), 1.0, 1e-9);
    CHECK_NEAR(model::tail_quantile(1e-12), 7.034483825, 1e-8);
    CHECK_NEAR(model::tail_quantile(0.841344746068543), -1.0, 1e-9);
    CHECK_THROWS(model::tail_quantile(0));
    CHECK_THROWS(model::tail_quantile(1));
    CHECK_THROWS(model::tail_quantile(std::numeric_limits<double>::quiet_NaN()));
}

// KNOWN GAUSSIAN TAILS
TEST_CASE(bathtub_gives_back_its_edges) {
    auto points = gaussian_bathtub(-110 * ps, 4 * ps, 120 * ps, 5 * ps);
    auto tub = model::analyse_bathtub(points, 0.25, 0.25);
    CHECK_NEAR(tub.early.mean / ps, -110, 0.05);
    CHECK_NEAR(tub.early.sigma / ps, 4, 0.02);
    CHECK_NEAR(tub.late.mean / ps, 120, 0.05);
    CHECK_NEAR(tub.late.sigma / ps, 5, 0.025);
    CHECK(tub.early.points >= 3 && tub.late.points >= 3);
    // fitted from 10 errors to a tenth of the share, 1.28 to 5.77 sigma from each edge
    CHECK_NEAR(tub.early.first / ps, -104, 1e-9);
    CHECK_NEAR(tub.early.last / ps, -87, 1e-9);
    CHECK_NEAR(tub.late.first / ps, 92, 1e-9);
    CHECK_NEAR(tub.late.last / ps, 113, 1e-9);

    // zero counts from -84 to 88 ps; 1e-12 at 6.8385 sigma of a quarter share
    CHECK_NEAR(tub.centre / ps, 0, 1e-9);
    CHECK_NEAR(tub.counted_early / ps, -84, 1e-9);
    CHECK_NEAR(tub.counted_late / ps, 88, 1e-9);
    CHECK_NEAR(tub.counted_opening() / ps, 172, 1e-9);
    CHECK_NEAR(tub.opening_at(1e-12) / ps, 168.453, 0.3);
    CHECK_NEAR(tub.late.offset_at(1e-12, true) / ps, 120 - 5 * 6.838548, 0.2);
    CHECK_NEAR(tub.early.offset_at(1e-12, false) / ps, -110 + 4 * 6.838548, 0.2);
}

TEST_CASE(bathtub_off_centre_and_wide) {
    // unequal sides in the other order, and a sigma twice the first case's
    auto points = gaussian_bathtub(-60 * ps, 10 * ps, 90 * ps, 3 * ps, 0.125);
    auto tub = model::analyse_bathtub(points, 0.125, 0.125);
    CHECK_NEAR(tub.early.mean / ps, -60, 0.1);
    CHECK_NEAR(tub.early.sigma / ps, 10, 0.05);
    CHECK_NEAR(tub.late.mean / ps, 90, 0.05);
    CHECK_NEAR(tub.late.sigma / ps, 3, 0.015);
    CHECK(tub.opening_at(1e-12) < tub.counted_opening());
}

TEST_CASE(share_enters_the_extrapolation) {
    auto points = gaussian_bathtub(-110 * ps, 4 * ps, 120 * ps, 5 * ps);
    auto right = model::analyse_bathtub(points, 0.25, 0.25);
    auto wrong = model::analyse_bathtub(points, 0.5, 0.5);
    CHECK(std::fabs(wrong.late.mean - right.late.mean) > 1 * ps);
}

// SWAPPED OR BROKEN BATHTUBS
TEST_CASE(swapped_sides_fail) {
    // each side's curve on the other side: the rate falls away from the middle
    std::vector<model::BathtubPoint> points;
    for (int k = -200; k <= 200; ++k) {
        double x = k * ps;
        double rate = x > 0 ? 0.25 * below((x - 60 * ps) / (5 * ps)) : 0.25 * below((-60 * ps - x) / (5 * ps));
        points.push_back({x, std::llround(decisions * rate), static_cast<long>(decisions)});
    }
    CHECK_THROWS(model::analyse_bathtub(points, 0.25, 0.25));

    // a late side handed over as an early one
    auto good = gaussian_bathtub(-110 * ps, 4 * ps, 120 * ps, 5 * ps);
    std::vector<model::BathtubPoint> late(good.begin() + 200, good.end());
    model::FitWindow window;
    CHECK_NEAR(model::fit_tail(late, 0.25, true, window).mean / ps, 120, 0.05);
    CHECK_THROWS(model::fit_tail(late, 0.25, false, window));
}

TEST_CASE(garbled_bathtubs_fail) {
    auto good = gaussian_bathtub(-110 * ps, 4 * ps, 120 * ps, 5 * ps);
    CHECK_THROWS(model::analyse_bathtub({}, 0.25, 0.25));

    auto bad = good;
    bad[150].errors = bad[150].decisions + 1;
    CHECK_THROWS(model::analyse_bathtub(bad, 0.25, 0.25));
    bad = good;
    bad[150].decisions = 0;
    CHECK_THROWS(model::analyse_bathtub(bad, 0.25, 0.25));
    bad = good;
    bad[150].errors = -1;
    CHECK_THROWS(model::analyse_bathtub(bad, 0.25, 0.25));
    bad = good;
    bad[150].offset = std::numeric_limits<double>::quiet_NaN();
    CHECK_THROWS(model::analyse_bathtub(bad, 0.25, 0.25));
    bad = good;
    std::swap(bad[10], bad[11]);
    CHECK_THROWS(model::analyse_bathtub(bad, 0.25, 0.25));
    bad = good;
    bad.erase(bad.begin() + 20);
    CHECK_THROWS(model::analyse_bathtub(bad, 0.25, 0.25));

    // a closed eye, a grid that stops short of an edge, and a share outside 0..1
    bad = good;
    for (auto &point : bad) point.errors += 1;
    CHECK_THROWS(model::analyse_bathtub(bad, 0.25, 0.25));
    std::vector<model::BathtubPoint> short_grid(good.begin() + 80, good.begin() + 300);
    CHECK_THROWS(model::analyse_bathtub(short_grid, 0.25, 0.25));
    CHECK_THROWS(model::analyse_bathtub(good, 0.25, 0));
    CHECK_THROWS(model::analyse_bathtub(good, 1.5, 0.25));
}

TEST_CASE(too_few_tail_points_fail) {
    // a 20 ps grid leaves one or two points in each tail
    auto good = gaussian_bathtub(-110 * ps, 4 * ps, 120 * ps, 5 * ps);
    std::vector<model::BathtubPoint> coarse;
    for (std::size_t k = 0; k < good.size(); k += 20) coarse.push_back(good[k]);
    CHECK_THROWS(model::analyse_bathtub(coarse, 0.25, 0.25));
}

// SWEEP GRID
TEST_CASE(sweep_grid) {
    model::LatchSweep sweep(200 * ps, 2.5 * ps, 1e-3, 1);
    CHECK(sweep.offsets().size() == 161);
    CHECK_NEAR(sweep.offsets().front() / ps, -200, 1e-9);
    CHECK_NEAR(sweep.offsets()[80] / ps, 0, 1e-9);
    CHECK_NEAR(sweep.offsets().back() / ps, 200, 1e-9);
    CHECK_THROWS(model::LatchSweep(200 * ps, 3 * ps, 1e-3, 1));
    CHECK_THROWS(model::LatchSweep(200 * ps, 0, 1e-3, 1));
    CHECK_THROWS(model::LatchSweep(200 * ps, 2.5 * ps, -1e-3, 1));
}

TEST_MAIN("model_bathtub")
