#include <filesystem>

#include "check.hpp"
#include "lira/wave.hpp"

using namespace lira;

TEST_CASE(reads_known_file) {
    Wave wave = read_wave("tests/cases/wave/ramp.txt");
    CHECK(wave.names.size() == 3);
    CHECK(wave.size() == 7);
    CHECK(wave.has("v(a)"));
    CHECK(!wave.has("v(c)"));
    CHECK_NEAR(wave.time()[2], 1.5e-9, 1e-21);
    CHECK_NEAR(wave.column("v(a)")[3], 1.8, 1e-12);
    CHECK_THROWS(wave.column("v(c)"));
}

TEST_CASE(crossings_of_known_ramp) {
    Wave wave = read_wave("tests/cases/wave/ramp.txt");
    auto found = crossings(wave.time(), wave.column("v(a)"), 0.45);
    CHECK(found.size() == 2);
    CHECK(found[0].rising);
    CHECK(!found[1].rising);
    CHECK_NEAR(found[0].time, 1.25e-9, 1e-18);
    CHECK_NEAR(found[1].time, 3.75e-9, 1e-18);
}

TEST_CASE(sample_on_level_counts_once) {
    Wave wave = read_wave("tests/cases/wave/ramp.txt");
    auto found = crossings(wave.time(), wave.column("v(a)"), 0.9);
    CHECK(found.size() == 2);
    CHECK_NEAR(found[0].time, 1.5e-9, 1e-18);
    CHECK_NEAR(found[1].time, 3.5e-9, 1e-18);
    CHECK(rising_times(found).size() == 1);
    CHECK(falling_times(found).size() == 1);
}

TEST_CASE(flat_column_has_no_crossing) {
    Wave wave = read_wave("tests/cases/wave/ramp.txt");
    CHECK(crossings(wave.time(), wave.column("v(b)"), 0.9).empty());
}

TEST_CASE(difference_keeps_sign) {
    auto d = difference({1.0, 2.0}, {0.5, 3.0});
    CHECK_NEAR(d[0], 0.5, 1e-15);
    CHECK_NEAR(d[1], -1.0, 1e-15);
    CHECK_THROWS(difference({1.0}, {1.0, 2.0}));
}

TEST_CASE(interpolates_and_averages) {
    Wave wave = read_wave("tests/cases/wave/ramp.txt");
    const auto &a = wave.column("v(a)");
    CHECK_NEAR(value_at(wave.time(), a, 1.25e-9), 0.45, 1e-12);
    CHECK_NEAR(value_at(wave.time(), a, 3.75e-9), 0.45, 1e-12);
    CHECK_THROWS(value_at(wave.time(), a, 6e-9));

    // 1.8 V held for 1 ns plus two 1 ns ramps
    CHECK_NEAR(mean_between(wave.time(), a, 0, 5e-9), 1.8 * 2 / 5, 1e-12);
    CHECK_NEAR(mean_between(wave.time(), a, 1.25e-9, 1.75e-9), 0.9, 1e-12);
    CHECK_THROWS(mean_between(wave.time(), a, 2e-9, 2e-9));
    CHECK_THROWS(mean_between(wave.time(), a, 1e-9, 9e-9));
}

TEST_CASE(pwl_sampling) {
    std::vector<PwlPoint> points{{1.0, 0.0}, {2.0, 1.0}, {3.0, 1.0}, {3.0, -1.0}};
    auto v = sample_pwl(points, {0.0, 1.5, 2.5, 3.5});
    CHECK_NEAR(v[0], 0.0, 1e-15);
    CHECK_NEAR(v[1], 0.5, 1e-15);
    CHECK_NEAR(v[2], 1.0, 1e-15);
    CHECK_NEAR(v[3], -1.0, 1e-15);
}

TEST_CASE(write_then_read) {
    std::filesystem::create_directories("build/test/tmp");
    Wave wave;
    wave.names = {"time", "v(x)"};
    wave.columns = {{0.0, 1e-9, 2e-9}, {0.1, -0.2, 0.3}};
    write_wave("build/test/tmp/wave_round_trip.txt", wave);
    Wave back = read_wave("build/test/tmp/wave_round_trip.txt");
    CHECK(back.names == wave.names);
    CHECK_NEAR(back.column("v(x)")[1], -0.2, 1e-15);
}

TEST_CASE(missing_file_throws) {
    CHECK_THROWS(read_wave("tests/cases/wave/no_such_file.txt"));
}

TEST_CASE(garbled_number_throws) {
    CHECK_THROWS(read_wave("tests/cases/wave/garbled.txt"));
}

TEST_CASE(short_row_throws) {
    CHECK_THROWS(read_wave("tests/cases/wave/short_row.txt"));
}

TEST_MAIN("wave")
