#include <cmath>
#include <complex>
#include <filesystem>

#include "check.hpp"
#include "lira/spectrum.hpp"
#include "lira/wave.hpp"
#include "tool_run.hpp"

using namespace lira;

namespace {

constexpr double pi = 3.141592653589793;

// 500 ps at half height, 60 ps edges, as in the bench
constexpr double pulse_delay = 200e-12;
constexpr double pulse_edge = 60e-12;
constexpr double pulse_top = 440e-12;

double trapezoid(double t) {
    double rise = (t - pulse_delay) / pulse_edge;
    double fall = (pulse_delay + 2 * pulse_edge + pulse_top - t) / pulse_edge;
    return std::max(0.0, std::min({1.0, rise, fall}));
}

// Trapezoid through a single pole at pole_hz, from the responses to its four ramps.
double filtered_trapezoid(double t, double pole_hz) {
    double tau = 1 / (2 * pi * pole_hz);
    auto ramp = [&](double start) {
        double u = t - start;
        return u <= 0 ? 0.0 : (u - tau * (1 - std::exp(-u / tau))) / pulse_edge;
    };
    return ramp(pulse_delay) - ramp(pulse_delay + pulse_edge) - ramp(pulse_delay + pulse_edge + pulse_top) +
           ramp(pulse_delay + 2 * pulse_edge + pulse_top);
}

std::vector<double> grid(double step, std::size_t points) {
    std::vector<double> out;
    for (std::size_t k = 0; k < points; ++k) out.push_back(step * static_cast<double>(k));
    return out;
}

std::complex<double> delayed_pole(double f, double gain, double delay, double pole_hz) {
    return gain * std::polar(1.0, -2 * pi * f * delay) / std::complex<double>(1, f / pole_hz);
}

Spectrum sampled(const std::vector<double> &frequency, double gain, double delay, double pole_hz) {
    Spectrum out{frequency, {}};
    for (double f : frequency) out.value.push_back(delayed_pole(f, gain, delay, pole_hz));
    return out;
}

// Run folder in the bench's format. The 25 mm column is a delayed single pole, the 8 mm one a delayed gain.
std::string write_case(const std::string &name, double gain, double delay, double pole_hz, bool swap, bool conjugate) {
    std::string folder = scratch("channel_" + name);
    std::filesystem::create_directories(folder);

    Wave ac;
    ac.names = {"frequency", "real(s21_8mm)", "imag(s21_8mm)", "real(s21_25mm)", "imag(s21_25mm)"};
    ac.columns.resize(5);
    for (double f : grid(20e6, 2501)) {
        auto s8 = std::polar(0.8, -2 * pi * f * 50e-12);
        auto s25 = delayed_pole(f, gain, delay, pole_hz);
        if (conjugate) s25 = std::conj(s25);
        ac.columns[0].push_back(f);
        ac.columns[1].push_back(s8.real());
        ac.columns[2].push_back(s8.imag());
        ac.columns[3].push_back(swap ? s25.imag() : s25.real());
        ac.columns[4].push_back(swap ? s25.real() : s25.imag());
    }
    write_wave(folder + "/channel_ac.txt", ac);

    Wave pulse;
    pulse.names = {"time", "v(pulse_src)", "v(pulse_far)"};
    pulse.columns.resize(3);
    for (double t : grid(1e-12, 3001)) {
        pulse.columns[0].push_back(t);
        pulse.columns[1].push_back(trapezoid(t));
        pulse.columns[2].push_back(gain / 2 * filtered_trapezoid(t - delay, pole_hz));
    }
    write_wave(folder + "/channel_pulse.txt", pulse);
    return folder;
}

}  // namespace

// LOSS

TEST_CASE(delay_and_gain_give_their_loss) {
    double gain = std::pow(10, -6.15 / 20);
    auto s21 = sampled(grid(20e6, 2501), gain, 160e-12, 1e15);
    CHECK_NEAR(loss_db(s21, 2e9), 6.15, 1e-6);
    CHECK_NEAR(loss_db(s21, 2.013e9), 6.15, 1e-6);
    CHECK_THROWS(loss_db(s21, 60e9));
}

TEST_CASE(loss_interpolates_in_db) {
    Spectrum s21{{0, 1e9, 2e9, 3e9}, {}};
    for (double f : s21.frequency) s21.value.push_back(std::pow(10, -3 * f / 1e9 / 20));
    CHECK_NEAR(loss_db(s21, 2e9), 6.0, 1e-12);
    CHECK_NEAR(loss_db(s21, 2.5e9), 7.5, 1e-12);
}

// TRANSFORMS

TEST_CASE(trapezoid_transform_is_exact) {
    auto time = grid(1e-12, 1201);
    std::vector<double> value;
    for (double t : time) value.push_back(trapezoid(t));
    double width = pulse_edge + pulse_top;
    double centre = pulse_delay + pulse_edge + pulse_top / 2;
    for (double f : {0.0, 1e8, 2e9, 7.3e9, 40e9}) {
        auto sinc = [](double x) { return x == 0 ? 1.0 : std::sin(x) / x; };
        auto expected = width * sinc(pi * f * width) * sinc(pi * f * pulse_edge) * std::polar(1.0, -2 * pi * f * centre);
        CHECK_NEAR(std::abs(pwl_transform(time, value, f) - expected), 0, 1e-9 * width);
    }
}

TEST_CASE(single_pole_pulse_response) {
    double pole = 2e9;
    auto s21 = sampled(grid(25e6, 4001), 1, 0, pole);
    auto time = grid(1e-12, 2001);
    std::vector<double> source;
    for (double t : time) source.push_back(trapezoid(t));
    auto spectrum = pwl_transform(time, source, s21.frequency);
    for (std::size_t k = 0; k < spectrum.size(); ++k) s21.value[k] *= spectrum[k];
    auto response = inverse_transform(s21, time);
    for (std::size_t i = 0; i < time.size(); i += 10) CHECK_NEAR(response[i], filtered_trapezoid(time[i], pole), 2e-3);
}

TEST_CASE(delay_moves_pulse_later) {
    auto s21 = sampled(grid(25e6, 4001), 1, 300e-12, 1e15);
    auto time = grid(1e-12, 2001);
    std::vector<double> source;
    for (double t : time) source.push_back(trapezoid(t));
    auto spectrum = pwl_transform(time, source, s21.frequency);
    for (std::size_t k = 0; k < spectrum.size(); ++k) s21.value[k] *= spectrum[k];
    auto response = inverse_transform(s21, time);
    CHECK_NEAR(response[500], 0.0, 0.02);
    CHECK_NEAR(response[530], 0.5, 0.02);
    CHECK_NEAR(response[800], 1.0, 0.02);
    CHECK_NEAR(response[1030], 0.5, 0.02);
}

TEST_CASE(grid_must_be_uniform_from_dc) {
    CHECK_NEAR(uniform_step(grid(20e6, 11)), 20e6, 1e-3);
    CHECK_THROWS(uniform_step({1e6, 2e6, 3e6}));
    CHECK_THROWS(uniform_step({0, 1e6, 2.5e6, 3e6}));
}

TEST_CASE(record_longer_than_period_is_refused) {
    auto s21 = sampled(grid(1e9, 51), 1, 0, 1e15);
    auto time = grid(10e-12, 201);
    std::vector<double> source, far(time.size(), 0.0);
    for (double t : time) source.push_back(trapezoid(t));
    CHECK_THROWS(compare_pulse(s21, time, source, far));
}

// TOOL

TEST_CASE(matched_files_agree) {
    double gain = 0.5;
    auto run = run_tool("channel_post", write_case("matched", gain, 170e-12, 5e9, false, false));
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "loss_8mm_db"), -20 * std::log10(0.8), 1e-4);
    CHECK_NEAR(figure(run, "loss_25mm_db"), -20 * std::log10(gain / std::abs(std::complex<double>(1, 0.4))), 1e-4);
    CHECK(figure(run, "pulse_error_pct") < 0.5);
}

TEST_CASE(swapped_columns_are_caught) {
    auto run = run_tool("channel_post", write_case("swapped", 0.5, 170e-12, 5e9, true, false));
    CHECK(run.status == 0);
    CHECK(figure(run, "pulse_error_pct") > 20);
}

TEST_CASE(conjugated_s21_is_caught) {
    auto run = run_tool("channel_post", write_case("conjugated", 0.5, 170e-12, 5e9, false, true));
    CHECK(run.status == 0);
    CHECK(figure(run, "pulse_error_pct") > 20);
}

TEST_CASE(missing_file_fails) {
    auto run = run_tool("channel_post", "tests/cases/channel/nothing_here");
    CHECK(run.status != 0);
    CHECK(run.err.find("cannot open") != std::string::npos);
    CHECK(run.figures.empty());
}

TEST_CASE(garbled_line_fails) {
    auto run = run_tool("channel_post", "tests/cases/channel/garbled");
    CHECK(run.status != 0);
    CHECK(run.err.find("channel_ac.txt:4") != std::string::npos);
    CHECK(run.figures.empty());
}

TEST_CASE(missing_column_fails) {
    auto run = run_tool("channel_post", "tests/cases/channel/no_25mm");
    CHECK(run.status != 0);
    CHECK(run.err.find("real(s21_25mm)") != std::string::npos);
}

TEST_MAIN("channel_post")
