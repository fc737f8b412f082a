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

// One latch at a fixed code while symbols 0 and 3 alternate from 0 (alternating_symbols) at the
// symbol period, symbol k rising at t0 + k * period at the transmitter. The columns are those of
// symbol_timings. Launch k must fall within symbol k's period, and every symbol from `settle` on
// must clock the latch; the last symbol has no launch after it and is not timed.
struct HistoryDelays {
    double after_symbol0;  // largest sampling delay of a symbol 3 that follows a symbol 0, seconds
    double after_symbol3;  // largest sampling delay of a symbol 0 that follows a symbol 3
    double comparator;     // largest launch crossing minus input crossing
    double line;           // largest dly crossing minus launch crossing
};

HistoryDelays alternating_delays(const Wave &wave, double t0, std::size_t symbols, std::size_t settle);

// One code held by one latch for a block of symbols, codes[b] in block b. Block b covers symbols
// b * (settle + timed) on, and its first `settle` are dropped because the line still recalls the
// previous code. One symbol follows the last block to give its last timed symbol a launch after it.
// The columns are those of symbol_timings, and launch k must fall within symbol k's period.
struct HeldCode {
    long code;
    double low;   // least sampling delay of the timed symbols clocked, seconds; NaN when none was clocked
    double high;  // largest
    std::size_t timed;
    std::size_t missed;  // timed symbols whose latch saw no clock
};

std::vector<HeldCode> held_code_delays(const Wave &wave, double t0, const std::vector<long> &codes,
                                       std::size_t settle, std::size_t timed);

// Largest `low` over the rows that missed no symbol, and its code; 0 and code -1 when none is left.
double held_range(const std::vector<HeldCode> &rows, long &code);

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

// The same block read back from a parameter file that holds it once; sampling_mean and symbols
// stay zero, because the file does not hold them.
std::vector<PeriodRow> read_line_table(const std::string &path);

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

// One symbol of the supply record. The columns are time, inp, inn, launch, dly and vdd; launch and
// dly are crossed at half the vdd of the same instant, where the gates that they drive switch.
struct SupplySymbol {
    double crossing;  // rising crossing of inp - inn, seconds
    double line;      // dly crossing minus the launch crossing
    double sampling;  // dly crossing minus the input crossing
    double vdd;       // at the input crossing
};

// Every rising crossing of inp - inn in order. Fails when one has no launch and dly edge before the
// next crossing or the end of the record.
std::vector<SupplySymbol> supply_symbols(const Wave &wave);

// Least-squares fit of mean + amplitude * sin(2 pi f t + phase) over [begin, end], each sample
// weighted by the time it stands for.
struct RippleFit {
    double mean;       // volts
    double amplitude;  // volts, peak
    double phase;      // radians at t = 0
    double hz;
};

RippleFit fit_ripple(const std::vector<double> &time, const std::vector<double> &vdd, double begin, double end,
                     double hz);

// Ripple phase in degrees, 0 to 360, at time t.
double ripple_phase_deg(const RippleFit &fit, double t);

// Order of the symbols in the record: `wake` symbols after power-up, one at the nominal level,
// then `settle` symbols and one judged symbol at the low and at the high level, and `settle`
// symbols and one at each of `phases` ripple phases. The last wake symbol must read within
// wake_window of the nominal one, and the levels and the ripple must match step and ripple_peak.
struct SupplySchedule {
    std::size_t wake = 2;
    std::size_t settle = 1;
    std::size_t phases = 8;
    double step = 0.02;         // volts
    double ripple_peak = 0.02;  // volts
    double wake_window = 20e-12;  // seconds
};

std::size_t supply_symbol_count(const SupplySchedule &schedule);

struct SupplySensitivity {
    double static_ps_per_mv;  // sampling delay, signed
    double line_s_per_v;      // line delay, static, signed
    // Sampling delay against nominal, signed, with the ripple at 0, 45, ... degrees at the input
    // crossing, 0 where vdd rises through its mean.
    std::vector<double> ripple_ps_per_mv;
    double worst_ps_per_mv;   // largest magnitude of all the above
    double nominal_sampling;  // seconds
};

SupplySensitivity supply_sensitivity(const std::vector<SupplySymbol> &symbols, const RippleFit &ripple,
                                     const SupplySchedule &schedule);

// Static supply term of the line delay, in seconds a volt, from two runs with the same stimulus at
// one code whose supply sits `step` volts below and above nominal. Symbols before `skip` are dropped.
double line_supply_term(const std::vector<SymbolTiming> &low, const std::vector<SymbolTiming> &high, double step,
                        std::size_t skip);

struct CodeChoice {
    long code;
    double error;  // D + aperture - target, seconds
};

// Code whose sampling instant is nearest the target; a tie goes to the lower code.
CodeChoice nearest_code(const std::vector<double> &delays, double target, double aperture);

}  // namespace lira
