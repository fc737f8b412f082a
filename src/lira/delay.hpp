#pragma once

#include <string>
#include <vector>

#include "lira/wave.hpp"

namespace lira {

// Level that a logic signal holds while high, which is vdd: the time-weighted median of its
// samples above half its peak. An overshoot or a spike does not move it.
double settled_high(const std::vector<double> &time, const std::vector<double> &signal, const std::string &name);

// Crossing level of launch and dly, vdd/2 as in the comparator table and the lane measurement:
// half the level that `reference` settles at. dly overshoots vdd after its edge, by up to 0.1 V in
// the receiver, so a level taken from its peak would read every edge late. Fails unless dly peaks
// at the settled level or above, and below 1.5 times it.
double logic_threshold(const std::vector<double> &time, const std::vector<double> &reference,
                       const std::string &reference_name, const std::vector<double> &dly);

// Sampling delay of every code in seconds. Symbol k is the k-th rising zero crossing of
// inp - inn, and its delay runs to the next rising crossing of dly at vdd/2, the level taken
// from launch. The columns are time, inp, inn, launch, dly, in that order.
std::vector<double> sampling_delays(const Wave &wave, std::size_t codes);

// Line delay of every code, from the launch crossing to the dly crossing, both at vdd/2.
std::vector<double> line_delays(const Wave &wave, std::size_t codes);

// One launch of a run at the symbol period. Columns time, inp, inn, launch, dly and, when the
// code is recorded, code0 to code6 (bit high above vdd/2). launch and dly are crossed at vdd/2.
struct SymbolTiming {
    double launch;    // launch rising crossing, seconds
    double line;      // dly crossing minus launch; NaN when dly did not rise before the next launch
    double sampling;  // dly crossing minus the last rising crossing of inp - inn before launch
    long code;        // -1 when the record holds no code bits
};

std::vector<SymbolTiming> symbol_timings(const Wave &wave);

struct PeriodRow {
    long code;
    double line_mean;  // seconds
    double line_spread;  // (max - min) / 2 over the symbols kept
    double sampling_mean;
    std::size_t symbols;
};

// Groups the symbols by code in the order of the run and drops the first `settle` of each group.
// Codes are kept up to and including the first whose mean sampling delay reaches last_sampling,
// and up to the last code before one at which dly misses a launch. The caller prints the sampling
// delay of the last row, so a table that stops short is seen.
std::vector<PeriodRow> period_table(const std::vector<SymbolTiming> &symbols, std::size_t settle,
                                    double last_sampling);

double period_spread(const std::vector<PeriodRow> &rows);

// The leading rows up to, not including, the first whose spread exceeds spread_limit, where the line
// is no longer reset within the period and one mean cannot stand for the code. Fails below two rows.
std::vector<PeriodRow> reset_rows(const std::vector<PeriodRow> &rows, double spread_limit);

// Mean over the rows of the period-run delay minus the spaced-edge line delay of the same code.
double period_offset(const std::vector<PeriodRow> &rows, const std::vector<double> &spaced_line_delays);

// "table line code delay spread" block of the link-model parameter file, in seconds.
void write_line_table(const std::string &path, const std::vector<PeriodRow> &rows);

struct DelayFigures {
    double min_ns;            // delay at the lowest code
    double max_ns;            // delay at the highest code
    double step_max_ps;
    long step_max_code;       // k of the step from k to k + 1
    long nonmonotonic_steps;  // steps with D(k + 1) <= D(k)
};

DelayFigures delay_figures(const std::vector<double> &delays);

// Codes of the carries run in the order it plays them. Each carry 2^k - 1 to 2^k (k = 1 to 6) is
// played as 2^k - 1, 2^k - 1, 2^k, and the first of the three is not timed, so both codes timed
// follow the same code; the line at ss still recalls a slow code several ns later. Code 0 opens
// the run, and code 127 closes it after a code 0.
std::vector<long> carry_run();

struct CarryFigures {
    double min_ns;               // code 0
    double max_ns;               // code 127
    double smallest_step_ps;     // D(2^k) - D(2^k - 1), least over k
    long nonmonotonic_carries;   // carries with D(2^k) <= D(2^k - 1)
};

// Delays of every symbol of carry_run(), in order.
CarryFigures carry_figures(const std::vector<double> &delays);

// "code delay_ns" lines, codes from 0 in order.
void write_delay_table(const std::string &path, const std::vector<double> &delays);
std::vector<double> read_delay_table(const std::string &path);

// Supply sensitivity from four runs with the same stimulus at one code: nominal, static step down
// and up by `step` volts, and a ripple of peak `ripple` volts. Symbols before `skip` are dropped,
// and each later symbol of the ripple run is one ripple phase.
struct SupplySensitivity {
    double static_ps_per_mv;    // sampling delay, signed
    double line_s_per_v;        // line delay, static, signed
    std::vector<double> ripple_ps_per_mv;  // sampling delay against nominal per phase, signed
    double worst_ps_per_mv;     // largest magnitude of all the above
};

SupplySensitivity supply_sensitivity(const std::vector<SymbolTiming> &nominal, const std::vector<SymbolTiming> &low,
                                     const std::vector<SymbolTiming> &high, const std::vector<SymbolTiming> &ripple,
                                     double step, double ripple_peak, std::size_t skip);

struct CodeChoice {
    long code;
    double error;  // D + aperture - target, seconds
};

// Code whose sampling instant is nearest the target; a tie goes to the lower code.
CodeChoice nearest_code(const std::vector<double> &delays, double target, double aperture);

}  // namespace lira
