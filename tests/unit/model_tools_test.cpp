#include <cmath>
#include <cstdio>
#include <fstream>
#include <iterator>
#include <sstream>
#include <string>

#include "check.hpp"
#include "lira/prbs.hpp"
#include "tool_run.hpp"

namespace {

const std::string ideal = "tests/cases/model/ideal.txt";

std::string write_symbols(const std::string &name, const std::vector<int> &symbols) {
    std::string path = scratch(name);
    std::ofstream out(path);
    for (int symbol : symbols) out << symbol << '\n';
    return path;
}

}  // namespace

// REPLAY
TEST_CASE(replay_of_centred_codes) {
    auto symbols = lira::symbols_from_bits(lira::prbs7(270));
    std::string path = write_symbols("replay_symbols.txt", symbols);
    auto run = run_tool("link_model", "--params " + ideal + " --replay " + path +
                                          " --trace 25mm --codes 50,75,100 --trims 0,0,0 --t0-ns 10 --ripple-phase-deg 0");
    CHECK(run.status == 0);
    for (int latch = 1; latch <= 3; ++latch)
        CHECK_NEAR(figure(run, "margin_ps_latch" + std::to_string(latch)), 125.0, 0.1);
    CHECK_NEAR(figure(run, "margin_ps"), 125.0, 0.1);

    run = run_tool("link_model", "--params " + ideal + " --replay " + path +
                                     " --trace 8mm --codes 50,65,100 --trims 0,0,0 --t0-ns 10 --ripple-phase-deg 0");
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "margin_ps_latch2"), 25.0, 0.1);
    CHECK_NEAR(figure(run, "margin_ps"), 25.0, 0.1);
}

TEST_CASE(replay_reads_the_transmitter_bit_file) {
    std::string bits = scratch("replay_bits.txt");
    lira::write_bits(bits, lira::prbs7(270));
    auto run = run_tool("link_model", "--params " + ideal + " --replay " + bits +
                                          " --replay-format bits --trace 25mm --codes 45,75,100 --trims 0,0,0");
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "margin_ps_latch1"), 75.0, 0.1);
    CHECK(figure(run, "replay_symbols") == 127);
}

TEST_CASE(replay_rejects_bad_input) {
    auto symbols = write_symbols("bad_symbols.txt", {0, 1, 4, 2});
    auto run = run_tool("link_model", "--params " + ideal + " --replay " + symbols +
                                          " --trace 25mm --codes 50,75,100 --trims 0,0,0");
    CHECK(run.status != 0);
    CHECK(run.figures.empty());

    std::string good = write_symbols("good_symbols.txt", lira::symbols_from_bits(lira::prbs7(270)));
    for (const std::string &arguments :
         {"--params tests/cases/model/missing_table.txt --replay " + good + " --trace 25mm --codes 1,2,3 --trims 0,0,0",
          "--params tests/cases/model/garbled_number.txt --replay " + good + " --trace 25mm --codes 1,2,3 --trims 0,0,0",
          "--params " + ideal + " --replay " + good + " --trace 12mm --codes 1,2,3 --trims 0,0,0",
          "--params " + ideal + " --replay " + good + " --trace 25mm --codes 1,2 --trims 0,0,0",
          "--params " + ideal + " --replay " + good + " --trace 25mm --codes 1,2,3 --trims 0,0,16",
          "--params " + ideal + " --replay build/test/tmp/no_such_file --trace 25mm --codes 1,2,3 --trims 0,0,0"}) {
        run = run_tool("link_model", arguments);
        CHECK(run.status != 0);
        CHECK(run.figures.empty());
    }
}

// TRAINING AND PRBS
TEST_CASE(training_on_the_ideal_front_end) {
    std::string codes = scratch("codes_out.txt");
    std::remove(codes.c_str());
    auto run = run_tool("link_model", "--params " + ideal + " --bits 4000 --codes-out " + codes);
    CHECK(run.status == 0);
    for (const char *trace : {"8mm", "25mm"}) {
        std::string t = trace;
        CHECK(figure(run, "cal_word_clocks_" + t) > 100);
        CHECK(figure(run, "cal_word_clocks_" + t) <= 4096);
        CHECK(figure(run, "bit_errors_" + t) == 0);
        CHECK(figure(run, "checker_errors_" + t) == 0);
        // sampling at E + 12.5 codes of 10 ps from each falling edge, less jitter and the search's rounding
        CHECK(figure(run, "margin_ps_" + t) > 100);
        CHECK(figure(run, "margin_ps_" + t) < 126);
        CHECK_NEAR(figure(run, "code_1_" + t), 50, 1);
        CHECK_NEAR(figure(run, "code_2_" + t), 75, 1);
        CHECK_NEAR(figure(run, "code_3_" + t), 100, 1);
    }
    CHECK(figure(run, "bits_per_trace") >= 4000);
    CHECK(figure(run, "jitter_ps_rms") == 3);
    CHECK(figure(run, "noise_mv_rms") == 1);
    CHECK(run.figures.count("cal_failed_25mm") == 0);

    std::string written = slurp(codes);
    CHECK(written.find("code_3 = ") != std::string::npos);
    CHECK(written.find("trim_1 = ") != std::string::npos);
}

TEST_CASE(failed_calibration_gives_no_figure) {
    auto run = run_tool("link_model", "--params tests/cases/model/no_e3.txt --bits 1000");
    CHECK(run.status == 0);
    for (const char *trace : {"8mm", "25mm"}) {
        std::string t = trace;
        CHECK(figure(run, "cal_failed_" + t) == 1);
        CHECK(run.figures.count("cal_word_clocks_" + t) == 0);
        CHECK(run.figures.count("bit_errors_" + t) == 0);
        CHECK(run.figures.count("margin_ps_" + t) == 0);
    }
    CHECK(figure(run, "bits_per_trace") == 0);

    std::string codes = scratch("codes_after_fail.txt");
    std::remove(codes.c_str());
    run = run_tool("link_model", "--params tests/cases/model/no_e3.txt --bits 1000 --codes-out " + codes);
    CHECK(run.status != 0);
    CHECK(!std::ifstream(codes).good());
}

TEST_CASE(missing_parameters_give_no_figure) {
    auto run = run_tool("link_model", "--params tests/cases/model/missing_table.txt --bits 1000");
    CHECK(run.status != 0);
    CHECK(run.figures.empty());
    run = run_tool("link_model", "--params tests/cases/model/no_such_file.txt --bits 1000");
    CHECK(run.status != 0);
    CHECK(run.figures.empty());
}

// BATHTUB AND TRAINING TRACE
TEST_CASE(bathtub_of_the_ideal_front_end) {
    // trained to sample 12.5 codes of 10 ps from each falling edge, with 3 ps rms on both edges
    std::string rows = scratch("bathtub_rows.txt");
    std::remove(rows.c_str());
    auto run = run_tool("link_model", "--params " + ideal + " --bathtub " + rows +
                                          " --bathtub-symbols 10000 --offset-span-ps 160 --offset-step-ps 1");
    CHECK(run.status == 0);
    CHECK(figure(run, "bathtub_symbols") >= 10000);
    for (int latch = 1; latch <= 3; ++latch) {
        std::string l = "_latch" + std::to_string(latch);
        CHECK_NEAR(figure(run, "mean_ps_early" + l), -125, 4);
        CHECK_NEAR(figure(run, "mean_ps_late" + l), 125, 4);
        CHECK_NEAR(figure(run, "sigma_ps_early" + l), 4.24, 1.0);
        CHECK_NEAR(figure(run, "sigma_ps_late" + l), 4.24, 1.0);
        CHECK_NEAR(figure(run, "share_early" + l), 0.25, 0.02);
        CHECK(figure(run, "opening_1e12_ps" + l) > 180);
        CHECK(figure(run, "opening_1e12_ps" + l) < figure(run, "opening_counted_ps" + l));
    }

    std::istringstream lines(slurp(rows));
    std::string line;
    std::getline(lines, line);
    CHECK(line == "offset_ps latch errors decisions");
    int count = 0;
    double offset;
    long latch, errors, decisions;
    while (lines >> offset >> latch >> errors >> decisions) {
        ++count;
        CHECK(decisions == static_cast<long>(figure(run, "bathtub_symbols")));
        if (offset == 0) CHECK(errors == 0);
        // beyond the edge every symbol that falls there is wrong, about a quarter of them
        if (std::fabs(offset) == 160) CHECK_NEAR(static_cast<double>(errors) / decisions, 0.25, 0.03);
    }
    CHECK(count == 3 * 321);
}

TEST_CASE(bathtub_rejects_bad_input) {
    std::string rows = scratch("bathtub_bad.txt");
    for (const std::string &arguments :
         {"--params tests/cases/model/no_e3.txt --bathtub " + rows,
          "--params tests/cases/model/missing_table.txt --bathtub " + rows,
          "--params tests/cases/model/no_such_file.txt --bathtub " + rows,
          "--params " + ideal + " --bathtub " + rows + " --bathtub-symbols 2000 --offset-step-ps 3",
          "--params " + ideal + " --bathtub " + rows + " --bathtub-symbols 2000 --offset-span-ps 60",
          "--params " + ideal + " --bathtub " + rows + " --bathtub-symbols 2000 --offset-step-ps 20",
          "--params " + ideal + " --bathtub " + rows + " --bathtub-symbols 2000 --trace 12mm",
          "--params " + ideal + " --bathtub " + rows + " --bits 1000",
          "--params " + ideal + " --bathtub-symbols 2000"}) {
        auto run = run_tool("link_model", arguments);
        CHECK(run.status != 0);
        CHECK(run.figures.count("opening_1e12_ps_latch1") == 0);
    }
}

TEST_CASE(training_trace_of_the_ideal_front_end) {
    std::string path = scratch("training_trace.txt");
    std::remove(path.c_str());
    auto run = run_tool("link_model", "--params " + ideal + " --training-trace " + path);
    CHECK(run.status == 0);

    std::istringstream lines(slurp(path));
    std::string line;
    std::getline(lines, line);
    CHECK(line.rfind("word_clock phase_id state", 0) == 0);
    std::vector<int> phases;
    long clock = -1, rows = 0;
    std::vector<double> last(18);
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        for (double &value : last) fields >> value;
        CHECK(!fields.fail());
        CHECK(last[0] == clock + 1);
        clock = static_cast<long>(last[0]);
        if (phases.empty() || phases.back() != last[1]) phases.push_back(static_cast<int>(last[1]));
        ++rows;
    }
    CHECK(rows == figure(run, "trace_rows"));
    CHECK(clock == figure(run, "cal_word_clocks_25mm"));
    CHECK((phases == std::vector<int>{1, 2, 9, 3, 10, 4, 11, 5, 6, 7, 8}));
    for (int i = 0; i < 3; ++i) {
        CHECK(last[4 + i] == figure(run, "code_" + std::to_string(i + 1) + "_25mm"));
        CHECK(last[7 + i] == figure(run, "trim_" + std::to_string(i + 1) + "_25mm"));
    }
    for (int k = 0; k < 4; ++k) CHECK(last[12 + k] == figure(run, "edge_" + std::to_string(k) + "_25mm"));
    CHECK(last[16] == 0 && last[17] == 1);

    run = run_tool("link_model", "--params tests/cases/model/no_e3.txt --training-trace " + path);
    CHECK(run.status != 0);
    CHECK(figure(run, "cal_failed_25mm") == 1);
    run = run_tool("link_model", "--params " + ideal + " --training-trace " + path + " --codes-out " + path);
    CHECK(run.status != 0);
    run = run_tool("link_model", "--params " + ideal + " --trace 25mm --bits 1000");
    CHECK(run.status != 0);
}

// TRIM SEARCH
TEST_CASE(trim_residual_of_a_known_offset) {
    // offset = 2.5 mV + 1 mV a trim step, zero at trim -2.5; the edge codes resolve 0.625 ps,
    // 2.5 mV at 4 mV/ps, so the search may stop a few steps away but never on the wrong side
    auto run = run_tool("trim_residual", "--params " + ideal + " --offset-table tests/cases/model/offset_sample.txt");
    CHECK(run.status == 0);
    double trim = figure(run, "trim_found");
    CHECK(trim <= 0 && trim >= -5);
    CHECK_NEAR(figure(run, "residual_v"), 2.5e-3 + 1e-3 * trim, 1e-9);
    CHECK(std::fabs(figure(run, "residual_v")) <= 3e-3);
}

TEST_CASE(trim_residual_rejects_bad_tables) {
    for (const char *table : {"tests/cases/model/ideal.txt", "tests/cases/model/no_such_file.txt",
                              "tests/cases/model/garbled_number.txt"}) {
        auto run = run_tool("trim_residual", "--params " + ideal + " --offset-table " + table);
        CHECK(run.status != 0);
        CHECK(run.figures.empty());
    }
}

// LOGIC BENCH
TEST_CASE(logic_bench_counts_failures_by_set) {
    // the no_e3 set renamed to corner ss, so the two sets differ in corner
    std::ifstream in("tests/cases/model/no_e3.txt");
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    auto at = text.find("corner tt");
    CHECK(at != std::string::npos);
    text.replace(at, 9, "corner ss");
    std::string no_e3_ss = scratch("no_e3_ss.txt");
    std::ofstream(no_e3_ss) << text;

    for (const auto &list : {ideal + "," + no_e3_ss, no_e3_ss + "," + ideal}) {
        auto run = run_tool("logic_bench", "--params " + list + " --only cal_prbs_25mm");
        CHECK(run.status == 0);
        CHECK_NEAR(figure(run, "cases"), 2, 0);
        CHECK_NEAR(figure(run, "failures"), 1, 0);
        CHECK_NEAR(figure(run, "failures_tt"), 0, 0);
        CHECK_NEAR(figure(run, "failures_ss"), 1, 0);
    }

    auto run = run_tool("logic_bench", "--params " + ideal + "," + ideal + " --only cal_prbs_25mm");
    CHECK(run.status != 0);
    run = run_tool("logic_bench", "--params tests/cases/model/garbled_number.txt --only cal_prbs_25mm");
    CHECK(run.status != 0);
}

TEST_CASE(params_compare_counts_and_fails_on_bad_input) {
    auto run = run_tool("params_compare", ideal + " " + ideal);
    CHECK(run.status == 0);
    CHECK(figure(run, "params_changed") == 0);

    std::string text = slurp(ideal);
    auto at = text.find("\nvdd ");
    CHECK(at != std::string::npos);
    std::string changed = scratch("params_vdd_changed.txt");
    std::ofstream(changed) << text.substr(0, at) << "\nvdd 3.6\n# vdd doubled\n" << text.substr(text.find('\n', at + 1) + 1);
    run = run_tool("params_compare", changed + " " + ideal);
    CHECK(run.status == 0);
    CHECK(figure(run, "params_changed") == 1);

    CHECK(run_tool("params_compare", ideal + " tests/cases/model/absent.txt").status != 0);
    std::string garbled = scratch("params_garbled.txt");
    std::ofstream(garbled) << "corner tt\nvdd one\n";
    CHECK(run_tool("params_compare", garbled + " " + ideal).status != 0);
    CHECK(run_tool("params_compare", ideal).status != 0);
}

TEST_MAIN("model_tools")
