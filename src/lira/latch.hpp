#pragma once

#include <string>
#include <vector>

#include "lira/params_file.hpp"
#include "lira/wave.hpp"

namespace lira {

// Kind of search a window of latch decisions belongs to, from the deck's v(mode) column.
enum class SearchMode { level = 0, falling_edge = 1, rising_edge = -1 };

// One latch decision of a search bench.
struct LatchDecision {
    double clock;     // rising 50 % crossing of dly, seconds
    double input;     // v(vin) at the clock: the differential level the search applied, volts
    double crossing;  // edge searches: zero crossing of inp - inn nearest the clock, seconds
    int trim;         // signed trim, (trim4 ? -1 : +1) * trim[3:0]
    SearchMode mode;
    bool high;        // t before the next clock: the latch said the input was still high
};

// Columns time, v(vin), v(dly), v(t) and v(trim4) to v(trim0); v(mode), v(inp) and v(inn) are needed for
// edge searches only. Each decision is t at the next clock. The last clock gives none, unless
// last_at_end is set: then it is t at the end of the wave, which must run on at least 1.2 ns past it.
std::vector<LatchDecision> latch_decisions(const Wave &wave, bool last_at_end = false);

struct OffsetPoint {
    int trim;
    double offset;     // volts, + means the latch says high for an input below zero
    double bracket;    // distance between the latest levels decided high and low, volts
    long decisions;
};

// Offset at each trim code from its level search: the latch turns over midway between the latest level
// decided low and the latest decided high. Every code must form one window holding both kinds of
// decision.
std::vector<OffsetPoint> offsets_from_levels(const std::vector<LatchDecision> &decisions);

// Offset table of a search that visits trims in any order. Every decision at a trim counts, and a trim
// fails if it read low at a level as high as one it read high at, as a step cut short or a latch with
// memory gives. A trim that read both ways is a row, midway between its highest level read low and its
// lowest read high. A trim decided more than once must read both ways. A trim decided once must agree
// with the rows' linear interpolation there, and the rows must include trims -15 and 15.
std::vector<OffsetPoint> offsets_from_trims(const std::vector<LatchDecision> &decisions);

// Linear interpolation of the offset between rows, which must bracket the trim.
double offset_at(const std::vector<OffsetPoint> &rows, double trim);

struct AperturePoint {
    int trim;
    double aperture;   // seconds, sampling instant minus the rising 50 % crossing of dly
    double offset;     // volts, from the difference of the two edges at the given slope
};

// The falling and rising edge searches at one code bracket the sampling instant shifted by the offset
// over the slope, with opposite signs, so their mean is the aperture and half their difference the
// offset. Each code needs one window of each edge.
std::vector<AperturePoint> apertures_from_edges(const std::vector<LatchDecision> &decisions, double slope);


// Slope (V/s) at the zero crossing of a step table (time, v) that rises from its settled low level.
// A falling edge after a settled high mirrors it.
double step_slope(const Wave &step);

// Model parameter table: "table NAME col...", one row a line, "end".
std::string parameter_table(const std::string &name, const std::vector<std::string> &columns,
                            const std::vector<std::vector<double>> &rows);

struct TrimResidual {
    long trim_found;
    double residual;  // volts, signed offset left at that trim
};

// Reads the "trim_found = N" and "residual_v = X" lines of the trim search tool. Fails on a missing
// or unparsed figure.
TrimResidual parse_trim_residual(const std::string &output);

}  // namespace lira
