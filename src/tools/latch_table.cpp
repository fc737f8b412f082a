#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

#include "lira/latch.hpp"
#include "lira/options.hpp"

namespace {

const char *usage =
    "usage: latch_table [--wave FILE] [--out FILE] [--edge-slope V_PER_S]\n"
    "       latch_table --params FILE [--wave FILE] [--out FILE] [--residual-tool PATH]\n"
    "\n"
    "Without --params: reads latch_char_wave.txt (benches/latch_char.sp) and writes the aperture and\n"
    "latch_offset tables to --out (latch_table.txt). The edge slope (3e9 V/s, the deck's) only scales\n"
    "the offset printed from the edge searches.\n"
    "With --params: reads latch_offset_wave.txt (benches/latch_offset.sp), writes the latch_offset table\n"
    "of the trims that read both high and low to --out (latch_offset_table.txt), runs the logic's trim\n"
    "search on it with the parameter set, and prints the residual offset as time at the slope of the\n"
    "set's step_25mm table. The trim found must be a row of the table.\n";

std::string quoted(const std::string &text) {
    std::string out = "'";
    for (char c : text) out += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return out + "'";
}

std::string run_command(const std::string &command) {
    FILE *pipe = popen(command.c_str(), "r");
    if (!pipe) throw std::runtime_error("cannot start " + command);
    std::string output;
    char buffer[4096];
    while (std::size_t n = std::fread(buffer, 1, sizeof buffer, pipe)) output.append(buffer, n);
    int status = pclose(pipe);
    if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw std::runtime_error(command + " failed (status " + std::to_string(status) + ")");
    return output;
}

void write_file(const std::string &path, const std::string &text) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path);
    out << text;
    if (!out) throw std::runtime_error("write failed on " + path);
}

std::vector<std::vector<double>> offset_rows(const std::vector<lira::OffsetPoint> &points) {
    std::vector<std::vector<double>> rows;
    for (const auto &point : points) rows.push_back({static_cast<double>(point.trim), point.offset});
    return rows;
}

const lira::OffsetPoint &at_trim(const std::vector<lira::OffsetPoint> &points, int trim) {
    for (const auto &point : points)
        if (point.trim == trim) return point;
    throw std::runtime_error("no offset at trim " + std::to_string(trim));
}

// CHARACTERISATION FOR THE LINK MODEL
void characterise(const lira::Options &options) {
    auto wave = lira::read_wave(options.text("wave", "latch_char_wave.txt"));
    auto decisions = lira::latch_decisions(wave);
    auto offsets = lira::offsets_from_levels(decisions);
    auto apertures = lira::apertures_from_edges(decisions, options.number("edge-slope", 3e9));

    std::vector<std::vector<double>> aperture_rows;
    for (const auto &point : apertures) aperture_rows.push_back({static_cast<double>(point.trim), point.aperture});
    if (apertures.size() != offsets.size()) throw std::runtime_error("the edge and level searches cover different codes");
    for (std::size_t i = 0; i < apertures.size(); ++i)
        if (apertures[i].trim != offsets[i].trim) throw std::runtime_error("the edge and level searches cover different codes");
    if (offsets.front().trim > -15 || offsets.back().trim < 15) throw std::runtime_error("the codes must span -15 to 15");

    write_file(options.text("out", "latch_table.txt"),
               lira::parameter_table("aperture", {"trim", "aperture"}, aperture_rows) +
                   lira::parameter_table("latch_offset", {"trim", "offset"}, offset_rows(offsets)));

    double lowest = INFINITY, highest = -INFINITY;
    for (const auto &point : apertures) {
        lowest = std::min(lowest, point.aperture);
        highest = std::max(highest, point.aperture);
        if (point.trim == 0) {
            lira::print_figure("aperture_trim0_ps", point.aperture * 1e12);
            lira::print_figure("edge_offset_trim0_mv", point.offset * 1e3);
        }
    }
    lira::print_figure("aperture_span_ps", (highest - lowest) * 1e12);
    lira::print_figure("offset_trim0_mv", at_trim(offsets, 0).offset * 1e3);
    lira::print_figure("trim_step_mv", (offsets.back().offset - offsets.front().offset) /
                                           (offsets.back().trim - offsets.front().trim) * 1e3);
}

// ONE MISMATCH SAMPLE
void sample(const lira::Options &options) {
    auto wave = lira::read_wave(options.text("wave", "latch_offset_wave.txt"));
    auto offsets = lira::offsets_from_trims(lira::latch_decisions(wave, true));

    std::string params = options.text("params");
    std::ifstream in(params);
    if (!in) throw std::runtime_error("cannot open " + params);
    std::stringstream text;
    text << in.rdbuf();
    double slope = lira::step_slope(lira::parameter_table_columns(text.str(), "step_25mm"));

    std::string table = options.text("out", "latch_offset_table.txt");
    write_file(table, lira::parameter_table("latch_offset", {"trim", "offset"}, offset_rows(offsets)));

    std::string tool = options.text("residual-tool", "build/bin/trim_residual");
    auto search = lira::parse_trim_residual(
        run_command(quoted(tool) + " --params " + quoted(params) + " --offset-table " + quoted(table)));
    const auto &found = at_trim(offsets, static_cast<int>(search.trim_found));

    double step_max = 0, bracket_max = 0;
    long reversed = 0;
    for (std::size_t i = 1; i < offsets.size(); ++i) {
        double codes = offsets[i].trim - offsets[i - 1].trim;
        double step = offsets[i].offset - offsets[i - 1].offset;  // the offset rises with the code
        step_max = std::max(step_max, std::fabs(step) / codes);
        // A step counts as reversed only beyond what the two searches can resolve.
        if (step < -0.5 * (offsets[i - 1].bracket + offsets[i].bracket)) ++reversed;
    }
    for (const auto &point : offsets) bracket_max = std::max(bracket_max, point.bracket);
    double zero = lira::offset_at(offsets, 0);
    double range = std::min(std::fabs(at_trim(offsets, 15).offset - zero), std::fabs(at_trim(offsets, -15).offset - zero));

    lira::print_figure("residual_ps", std::fabs(search.residual) / slope * 1e12);
    lira::print_figure("residual_mv", search.residual * 1e3);
    lira::print_figure("residual_bracket_mv", found.bracket * 1e3);
    lira::print_figure("trim_found", search.trim_found);
    lira::print_figure("offset_trim0_mv", zero * 1e3);
    lira::print_figure("slope_mv_per_ps", slope * 1e-9);
    lira::print_figure("trim_step_max_mv", step_max * 1e3);
    lira::print_figure("trim_range_mv", range * 1e3);
    lira::print_figure("trim_reversed_steps", reversed);
    lira::print_figure("search_bracket_max_mv", bracket_max * 1e3);
}

}  // namespace

int main(int argc, char **argv) {
    if (lira::print_help(argc, argv, usage)) return 0;
    try {
        lira::Options options(argc, argv, {"wave", "out", "params", "residual-tool", "edge-slope"});
        if (!options.positional().empty()) throw std::runtime_error("unexpected argument " + options.positional()[0]);
        if (options.has("params"))
            sample(options);
        else
            characterise(options);
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "latch_table: %s\n", error.what());
        return 1;
    }
}
