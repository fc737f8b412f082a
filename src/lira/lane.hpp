#pragma once

#include <array>
#include <string>
#include <vector>

#include "lira/wave.hpp"

namespace lira {

struct LaneSettings {
    double t0 = 10e-9;         // rising crossing of symbol 0 at the transmitter
    long settle = 8;           // symbols left out at the start
    std::array<double, 3> aperture{0.0, 0.0, 0.0};
    double iref = 20e-6;
    double bit_rate = 1e9;
};

struct Figure {
    std::string name;
    double value;
    bool count;
};

struct LaneReport {
    std::vector<Figure> figures;
    std::vector<std::string> failures;  // checks that could not run
    std::vector<std::string> notes;

    bool has(const std::string &name) const;
    double value(const std::string &name) const;
};

// Median offset of the edges into the symbol period, taken a second time around the
// first median to avoid splitting a spread that crosses the period boundary.
double edge_phase(const std::vector<double> &edges, double t0, double period);

// For each symbol from first to last, the first edge within half a period of
// t0 + k * period + phase, or NaN.
std::vector<double> align_edges(const std::vector<double> &edges, double t0, double period, double phase,
                                long first, long last);

struct WordCheck {
    long latency;  // symbols between a word's last symbol and the period it is sampled in
    long bits_compared;
    long bit_errors;
};

// words[n] holds word7..word0 sampled at word_times[n], with the oldest symbol in
// word[7:6]. Every latency from 0 to 12 is tried and the lowest error ratio wins, the
// lower latency on a tie.
WordCheck check_words(const std::vector<double> &word_times, const std::vector<std::array<int, 8>> &words,
                      const std::vector<int> &symbols, double t0, long settle);

struct CaptureWindow {
    double setup;  // NaN when no edge has a transition within a period before it
    double hold;   // NaN when no edge has a transition within a period after it
};

CaptureWindow capture_window(const std::vector<double> &launch_edges, std::vector<double> transitions,
                             double period);

// Blocks of the receiver whose vdd current the lane deck senses, each through its own 0 V source
// vsense_<block>, in the order of their figures.
const std::vector<std::string> &lane_blocks();

const std::vector<std::string> &lane_columns();

LaneReport measure_lane(const Wave &wave, const std::vector<int> &bits, const LaneSettings &settings);

// One report for a lane run in segments that each measure their own consecutive symbols. Counts
// add up, margins and capture windows take the smallest, energy and the vtt figures are weighted by
// symbols measured.
// A figure missing from any segment is a failure, as is a failure of any segment.
LaneReport combine_lane_reports(const std::vector<LaneReport> &segments);

}  // namespace lira
