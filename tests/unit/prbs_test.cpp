#include <filesystem>
#include <fstream>

#include "check.hpp"
#include "lira/prbs.hpp"

using namespace lira;

TEST_CASE(first_bits_from_all_ones_seed) {
    // b[n] = b[n-7] ^ b[n-6] worked by hand from seven ones
    const std::vector<int> expected{0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1};
    CHECK(prbs7(14) == expected);
}

TEST_CASE(period_and_balance) {
    auto bits = prbs7(127 * 3);
    int ones = 0;
    for (int n = 0; n < 127; ++n) ones += bits[n];
    CHECK(ones == 64);
    for (std::size_t n = 127; n < bits.size(); ++n) CHECK(bits[n] == bits[n - 127]);

    // no shorter period
    for (std::size_t p = 1; p < 127; ++p) {
        bool repeats = true;
        for (std::size_t n = 0; n + p < 254 && repeats; ++n) repeats = bits[n] == bits[n + p];
        CHECK(!repeats);
    }
}

TEST_CASE(msb_first) {
    CHECK(symbols_from_bits({1, 0}) == std::vector<int>{2});
    CHECK(symbols_from_bits({0, 1, 1, 1}) == (std::vector<int>{1, 3}));
    CHECK(bits_from_symbols({2, 1}) == (std::vector<int>{1, 0, 0, 1}));
    CHECK_THROWS(symbols_from_bits({1, 0, 1}));
    CHECK_THROWS(bits_from_symbols({4}));
}

TEST_CASE(training_pattern) {
    CHECK(training_symbols(7) == (std::vector<int>{0, 1, 2, 3, 3, 0, 1}));
}

TEST_CASE(alternating_pattern) {
    CHECK(alternating_symbols(5) == (std::vector<int>{0, 3, 0, 3, 0}));
    CHECK(alternating_symbols(0).empty());
}

TEST_CASE(prbs7_recognised) {
    CHECK(is_prbs7(prbs7(300)));

    auto flipped = prbs7(300);
    flipped[150] ^= 1;
    CHECK(!is_prbs7(flipped));

    CHECK(!is_prbs7(bits_from_symbols(training_symbols(150))));
    CHECK(!is_prbs7(std::vector<int>(300, 0)));
    CHECK(!is_prbs7(prbs7(126)));

    // a later start in the sequence is still PRBS7
    auto late = prbs7(400);
    CHECK(is_prbs7(std::vector<int>(late.begin() + 33, late.end())));
}

TEST_CASE(bits_file_round_trip) {
    std::filesystem::create_directories("build/test/tmp");
    write_bits("build/test/tmp/bits.txt", {1, 0, 0, 1});
    CHECK(read_bits("build/test/tmp/bits.txt") == (std::vector<int>{1, 0, 0, 1}));
}

TEST_CASE(bad_bits_files_throw) {
    CHECK_THROWS(read_bits("tests/cases/lane/no_such_bits.txt"));
    CHECK_THROWS(read_bits("tests/cases/lane/bits_garbled.txt"));
    CHECK_THROWS(read_bits("tests/cases/lane/bits_odd.txt"));
}

TEST_MAIN("prbs")
