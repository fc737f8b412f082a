#include <algorithm>
#include <cmath>
#include <cstdio>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "lira/delay.hpp"
#include "lira/options.hpp"

namespace {

const char *usage =
    "usage: lane_range --wave-8mm WAVE --wave-25mm WAVE --t0-ns T --codes LIST --settle S --timed N\n"
    "Each wave holds time, v(outp), v(outn), v(launch), v(dly1), v(dly2), v(dly3) of a PRBS7 run in blocks of\n"
    "S + N symbols, latch l holding code 3b + l of LIST in block b. Prints the least and largest sampling delay\n"
    "of the N timed symbols of every code on each trace, and as range_ns the largest least delay of a code that\n"
    "clocked every timed symbol, the smaller of the two traces.\n";

std::vector<long> parse_codes(const std::string &text) {
    std::vector<long> codes;
    for (std::size_t start = 0;;) {
        std::size_t comma = text.find(',', start);
        long code = lira::parse_integer(text.substr(start, comma - start), "--codes");
        if (code < 0 || code > 127) throw std::runtime_error("--codes: code " + std::to_string(code) + " is not 0 to 127");
        codes.push_back(code);
        if (comma == std::string::npos) break;
        start = comma + 1;
    }
    if (codes.size() % 3 != 0)
        throw std::runtime_error("--codes needs three codes a block, one a latch; found " + std::to_string(codes.size()));
    if (std::set<long>(codes.begin(), codes.end()).size() != codes.size())
        throw std::runtime_error("--codes names a code twice");
    return codes;
}

// Rows in the order of the codes list, each latch timed alone on its own dly.
std::vector<lira::HeldCode> trace_rows(const std::string &path, double t0, const std::vector<long> &codes,
                                       std::size_t settle, std::size_t timed) {
    auto wave = lira::read_wave(path);
    const char *inputs[] = {"time", "v(outp)", "v(outn)", "v(launch)"};
    std::vector<lira::HeldCode> rows(codes.size());
    for (std::size_t latch = 0; latch < 3; ++latch) {
        lira::Wave one;
        for (const char *name : inputs) {
            one.names.push_back(name);
            one.columns.push_back(wave.column(name));
        }
        std::string dly = "v(dly" + std::to_string(latch + 1) + ")";
        one.names.push_back(dly);
        one.columns.push_back(wave.column(dly));

        std::vector<long> held;
        for (std::size_t index = latch; index < codes.size(); index += 3) held.push_back(codes[index]);
        auto latch_rows = lira::held_code_delays(one, t0, held, settle, timed);
        for (std::size_t block = 0; block < latch_rows.size(); ++block) rows[3 * block + latch] = latch_rows[block];
    }
    return rows;
}

}  // namespace

int main(int argc, char **argv) {
    if (lira::print_help(argc, argv, usage)) return 0;
    try {
        lira::Options options(argc, argv, {"wave-8mm", "wave-25mm", "t0-ns", "codes", "settle", "timed"});
        if (!options.positional().empty()) throw std::runtime_error(usage);
        double t0 = options.number("t0-ns") * 1e-9;
        auto codes = parse_codes(options.text("codes"));
        long settle = options.integer("settle");
        long timed = options.integer("timed");
        if (settle < 1 || timed < 1) throw std::runtime_error("--settle and --timed must be at least 1");

        double range = INFINITY;
        for (const char *trace : {"8mm", "25mm"}) {
            auto rows = trace_rows(options.text(std::string("wave-") + trace), t0, codes,
                                   static_cast<std::size_t>(settle), static_cast<std::size_t>(timed));
            std::string suffix = std::string("_") + trace;
            for (const auto &row : rows) {
                std::string code = std::to_string(row.code);
                // A code that missed a clock gives no delay to every symbol, so its least delay reads 0.
                double low = row.missed > 0 || !std::isfinite(row.low) ? 0.0 : row.low;
                double high = std::isfinite(row.high) ? row.high : 0.0;
                lira::print_figure("min_ns_code" + code + suffix, low * 1e9);
                lira::print_figure("max_ns_code" + code + suffix, high * 1e9);
                lira::print_figure("missed_code" + code + suffix, static_cast<long>(row.missed));
            }
            long range_code = -1;
            double trace_range = lira::held_range(rows, range_code);
            lira::print_figure("range_ns" + suffix, trace_range * 1e9);
            lira::print_figure("range_code" + suffix, range_code);
            range = std::min(range, trace_range);
        }
        lira::print_figure("range_ns", range * 1e9);
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "lane_range: %s\n", error.what());
        return 1;
    }
}
