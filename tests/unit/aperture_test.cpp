#include <cmath>

#include "check.hpp"
#include "lira/aperture.hpp"
#include "tool_run.hpp"

using namespace lira;

// Sweep of 41 symbols at 4 ns: dly rises 1 ns after each symbol, the input falls offset_k after
// dly, and t goes high 150 ps after dly when the input was still high at dly + aperture. dly
// overshoots 1.8 V by `overshoot` 40 ps after the top of its edge.
static Wave sweep(double aperture, double first_offset = -40e-12, double step = 2e-12, bool inverted = false,
                  double overshoot = 0) {
    const double period = 4e-9;
    const double start = 2e-9;
    const int symbols = 41;
    std::vector<PwlPoint> inp{{0.0, 1.1}}, dly{{0.0, 0.0}}, decision{{0.0, 0.0}};
    for (int k = 0; k < symbols; ++k) {
        double rise = start + period * k;
        double clock = rise + 1e-9;
        double fall = clock + first_offset + step * k;
        inp.push_back({rise - 50e-12, 1.1});
        inp.push_back({rise + 50e-12, 1.5});
        inp.push_back({fall - 50e-12, 1.5});
        inp.push_back({fall + 50e-12, 1.1});
        dly.push_back({clock - 20e-12, 0.0});
        dly.push_back({clock + 20e-12, 1.8});
        dly.push_back({clock + 60e-12, 1.8 + overshoot});
        dly.push_back({clock + 100e-12, 1.8});
        dly.push_back({clock + 500e-12, 1.8});
        dly.push_back({clock + 540e-12, 0.0});
        bool high = (fall > clock + aperture) != inverted;
        decision.push_back({clock + 130e-12, decision.back().value});
        decision.push_back({clock + 170e-12, high ? 1.8 : 0.0});
    }
    Wave wave;
    wave.names = {"time", "v(inp)", "v(inn)", "v(dly)", "v(t)"};
    std::vector<double> time;
    for (long i = 0; i * 5e-12 <= start + period * (symbols + 1); ++i) time.push_back(i * 5e-12);
    wave.columns = {time, sample_pwl(inp, time), std::vector<double>(time.size(), 1.3), sample_pwl(dly, time),
                    sample_pwl(decision, time)};
    return wave;
}

TEST_CASE(known_positive_aperture) {
    auto figures = aperture_figures(aperture_samples(sweep(13e-12)));
    CHECK_NEAR(figures.aperture * 1e12, 13.0, 1.01);
    CHECK(figures.out_of_order == 0);
}

TEST_CASE(known_negative_aperture) {
    auto figures = aperture_figures(aperture_samples(sweep(-25e-12)));
    CHECK_NEAR(figures.aperture * 1e12, -25.0, 1.01);
}

TEST_CASE(inverted_decision_is_out_of_order) {
    auto figures = aperture_figures(aperture_samples(sweep(5e-12, -40e-12, 2e-12, true)));
    CHECK(figures.out_of_order > 30);
}

TEST_CASE(sweep_that_never_flips_fails) {
    CHECK_THROWS(aperture_figures(aperture_samples(sweep(60e-12))));
    CHECK_THROWS(aperture_figures(aperture_samples(sweep(-60e-12))));
}

TEST_CASE(overshoot_does_not_move_the_aperture) {
    // Half the 2.6 V peak of dly would read every clock 8.9 ps late.
    auto figures = aperture_figures(aperture_samples(sweep(13e-12, -40e-12, 2e-12, false, 0.8)));
    CHECK_NEAR(figures.aperture * 1e12, 13.0, 1.01);
    CHECK(figures.out_of_order == 0);
}

TEST_CASE(decision_off_the_clock_level_fails) {
    // t at half the swing of dly, or dly below the level t settles at
    auto weak = sweep(13e-12);
    for (double &v : weak.columns[4]) v *= 0.5;
    CHECK_THROWS(aperture_samples(weak));
    auto low = sweep(13e-12);
    for (double &v : low.columns[3]) v *= 0.8;
    CHECK_THROWS(aperture_samples(low));
}

TEST_CASE(wrong_columns_fail) {
    auto wave = sweep(0.0);
    wave.names.pop_back();
    wave.columns.pop_back();
    CHECK_THROWS(aperture_samples(wave));
}

TEST_CASE(tool_prints_and_fails_on_garbled_file) {
    std::string path = scratch("aperture_wave.txt");
    write_wave(path, sweep(-7e-12));
    auto good = run_tool("aperture", path);
    CHECK(good.status == 0);
    CHECK_NEAR(figure(good, "aperture_ps"), -7.0, 1.01);

    auto missing = run_tool("aperture", scratch("no_such_wave.txt"));
    CHECK(missing.status != 0);
    auto garbled = run_tool("aperture", "tests/cases/wave/garbled.txt");
    CHECK(garbled.status != 0);
}

TEST_MAIN("aperture")
