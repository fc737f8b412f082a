#include "lira/lane.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <stdexcept>

#include "lira/energy.hpp"
#include "lira/prbs.hpp"
#include "lira/transmitter.hpp"

namespace lira {

namespace {

double median(std::vector<double> values) {
    auto middle = values.begin() + static_cast<long>(values.size() / 2);
    std::nth_element(values.begin(), middle, values.end());
    return *middle;
}

std::string nanoseconds(double t) {
    char text[32];
    std::snprintf(text, sizeof text, "%.3f ns", t * 1e9);
    return text;
}

std::vector<double> edges_between(const std::vector<double> &edges, double begin, double end) {
    std::vector<double> out;
    for (double edge : edges)
        if (edge >= begin && edge <= end) out.push_back(edge);
    return out;
}

// First element after t and before t + span, or NaN.
double first_after(const std::vector<double> &sorted, double t, double span) {
    auto found = std::upper_bound(sorted.begin(), sorted.end(), t);
    if (found == sorted.end() || *found >= t + span) return NAN;
    return *found;
}

}  // namespace

bool LaneReport::has(const std::string &name) const {
    for (const auto &figure : figures)
        if (figure.name == name) return true;
    return false;
}

double LaneReport::value(const std::string &name) const {
    for (const auto &figure : figures)
        if (figure.name == name) return figure.value;
    throw std::runtime_error("no figure " + name);
}

double edge_phase(const std::vector<double> &edges, double t0, double period) {
    if (edges.empty()) throw std::runtime_error("no edges to find a phase from");
    std::vector<double> offsets;
    for (double edge : edges) offsets.push_back(edge - t0 - period * std::floor((edge - t0) / period));
    double first = median(offsets);
    for (auto &offset : offsets) {
        while (offset < first - period / 2) offset += period;
        while (offset >= first + period / 2) offset -= period;
    }
    double phase = median(offsets);
    return phase - period * std::floor(phase / period);
}

std::vector<double> align_edges(const std::vector<double> &edges, double t0, double period, double phase,
                                long first, long last) {
    std::vector<double> aligned;
    for (long k = first; k <= last; ++k) {
        double low = t0 + period * static_cast<double>(k) + phase - period / 2;
        auto found = std::lower_bound(edges.begin(), edges.end(), low);
        aligned.push_back(found != edges.end() && *found < low + period ? *found : NAN);
    }
    return aligned;
}

WordCheck check_words(const std::vector<double> &word_times, const std::vector<std::array<int, 8>> &words,
                      const std::vector<int> &symbols, double t0, long settle) {
    if (word_times.size() != words.size()) throw std::runtime_error("word times and words differ in number");
    const long count = static_cast<long>(symbols.size());
    WordCheck best{-1, 0, 0};
    double best_ratio = INFINITY;

    for (long latency = 0; latency <= 12; ++latency) {
        long compared = 0;
        long errors = 0;
        for (std::size_t n = 0; n < words.size(); ++n) {
            long last = static_cast<long>(std::floor((word_times[n] - t0) / symbol_period)) - latency;
            if (last - 3 < settle || last >= count) continue;
            for (long m = 0; m < 4; ++m) {
                int sent = symbols[static_cast<std::size_t>(last - 3 + m)];
                errors += (words[n][2 * m] != (sent >> 1)) + (words[n][2 * m + 1] != (sent & 1));
                compared += 2;
            }
        }
        if (compared == 0) continue;
        double ratio = static_cast<double>(errors) / static_cast<double>(compared);
        if (ratio < best_ratio) {
            best = {latency, compared, errors};
            best_ratio = ratio;
        }
    }
    if (best.latency < 0) throw std::runtime_error("no word holds four symbols from the measured range");
    return best;
}

CaptureWindow capture_window(const std::vector<double> &launch_edges, std::vector<double> transitions,
                             double period) {
    std::sort(transitions.begin(), transitions.end());
    CaptureWindow window{NAN, NAN};
    for (double edge : launch_edges) {
        auto after = std::lower_bound(transitions.begin(), transitions.end(), edge);
        if (after != transitions.end() && *after - edge <= period)
            window.hold = std::isnan(window.hold) ? *after - edge : std::min(window.hold, *after - edge);
        if (after != transitions.begin() && edge - *(after - 1) <= period) {
            double setup = edge - *(after - 1);
            window.setup = std::isnan(window.setup) ? setup : std::min(window.setup, setup);
        }
    }
    return window;
}

const std::vector<std::string> &lane_blocks() {
    static const std::vector<std::string> names{"bias", "ctle",    "comparator",   "tap1",   "tap2",
                                                "tap3", "decoder", "deserialiser", "divider"};
    return names;
}

const std::vector<std::string> &lane_columns() {
    static const std::vector<std::string> names = [] {
        std::vector<std::string> all{
            "time",     "v(outp)",  "v(outn)",  "v(launch)", "v(dly1)",  "v(dly2)",  "v(dly3)",
            "v(sym1)",  "v(sym0)",  "v(load)",  "v(clk_word)", "v(word7)", "v(word6)", "v(word5)",
            "v(word4)", "v(word3)", "v(word2)", "v(word1)",  "v(word0)", "v(vdd)",   "i(vvdd)"};
        for (const auto &block : lane_blocks()) all.push_back("i(vsense_" + block + ")");
        all.push_back("v(vtt)");
        all.push_back("i(vvtt)");
        return all;
    }();
    return names;
}

LaneReport measure_lane(const Wave &wave, const std::vector<int> &bits, const LaneSettings &settings) {
    std::string missing;
    for (const auto &name : lane_columns())
        if (!wave.has(name)) missing += " " + name;
    if (!missing.empty()) throw std::runtime_error("wave lacks the columns" + missing);

    const auto &time = wave.time();
    const auto &vdd = wave.column("v(vdd)");
    const auto symbols = symbols_from_bits(bits);
    const long count = static_cast<long>(symbols.size());
    const double t0 = settings.t0;
    const double end = time.back();

    // MEASURED WINDOW
    if (settings.settle < 0) throw std::runtime_error("settling symbols must not be negative");
    const double begin = t0 + symbol_period * static_cast<double>(settings.settle);
    const double stop = end - symbol_period;
    const long first = settings.settle;
    const long last = std::min(count - 1, static_cast<long>(std::floor((stop - t0) / symbol_period + 1e-9)));
    if (!(stop > begin) || last < first)
        throw std::runtime_error("no symbol to measure between " + nanoseconds(begin) + " and " + nanoseconds(stop) +
                                 " (2 ns before the end of the record)");
    const double threshold = 0.5 * mean_between(time, vdd, time.front(), end);

    LaneReport report;
    auto add = [&](const std::string &name, double value, bool is_count = false) {
        if (!std::isfinite(value)) throw std::runtime_error(name + " is not finite");
        report.figures.push_back({name, value, is_count});
    };
    auto attempt = [&](const std::string &what, const std::function<void()> &body) {
        try {
            body();
        } catch (const std::exception &error) {
            report.failures.push_back(what + ": " + error.what());
        }
    };
    const auto launch = rising_times(crossings(time, wave.column("v(launch)"), threshold));

    // SENT PATTERN
    add("sent_prbs7_ok", is_prbs7(bits) ? 1 : 0, true);

    // LAUNCH EDGES AGAINST SYMBOLS
    attempt("launch edges", [&] {
        // Count edges in windows centred on their own median phase, because the channel and the
        // comparator delay the last symbol's edge past the end of the measured window.
        long counted = 0;
        auto late = edges_between(launch, begin, end);
        if (!late.empty()) {
            double phase = edge_phase(late, t0, symbol_period);
            double low = t0 + symbol_period * static_cast<double>(first) + phase - symbol_period / 2;
            double high = t0 + symbol_period * static_cast<double>(last) + phase + symbol_period / 2;
            for (double edge : launch) counted += edge >= low && edge < high;
        }
        add("launch_edges", static_cast<double>(counted), true);
        add("symbols_sent", static_cast<double>(last - first + 1), true);
    });

    // WORDS
    attempt("words", [&] {
        auto clocks = rising_times(crossings(time, wave.column("v(clk_word)"), threshold));
        std::vector<const std::vector<double> *> word;
        for (int bit = 7; bit >= 0; --bit) word.push_back(&wave.column("v(word" + std::to_string(bit) + ")"));
        std::vector<std::array<int, 8>> words;
        for (double t : clocks) {
            std::array<int, 8> sampled{};
            for (std::size_t b = 0; b < 8; ++b) sampled[b] = value_at(time, *word[b], t) > threshold;
            words.push_back(sampled);
        }
        auto check = check_words(clocks, words, symbols, t0, settings.settle);
        add("bits_compared", static_cast<double>(check.bits_compared), true);
        add("bit_errors", static_cast<double>(check.bit_errors), true);
        add("word_latency_symbols", static_cast<double>(check.latency), true);
    });

    // SAMPLING MARGIN
    attempt("margin", [&] {
        auto input = crossings(time, difference(wave.column("v(outp)"), wave.column("v(outn)")), 0.0);
        auto rises = rising_times(input);
        auto falls = falling_times(input);
        auto late = edges_between(rises, begin, end);
        if (late.empty()) throw std::runtime_error("outp - outn never rises in the measured window");
        auto aligned = align_edges(rises, t0, symbol_period, edge_phase(late, t0, symbol_period), first, last);

        std::array<std::vector<double>, 3> clocks;
        for (int i = 0; i < 3; ++i)
            clocks[i] = rising_times(crossings(time, wave.column("v(dly" + std::to_string(i + 1) + ")"), threshold));

        std::array<double, 3> smallest{INFINITY, INFINITY, INFINITY};
        std::array<long, 3> where{-1, -1, -1};
        long wrong_side = 0;
        for (long k = first; k <= last; ++k) {
            double rise = aligned[static_cast<std::size_t>(k - first)];
            std::string symbol = "symbol " + std::to_string(k);
            if (std::isnan(rise))
                throw std::runtime_error(symbol + " has no rising crossing of outp - outn near " +
                                         nanoseconds(t0 + symbol_period * static_cast<double>(k)));
            double fall = first_after(falls, rise, symbol_period);
            if (std::isnan(fall))
                throw std::runtime_error(symbol + ": outp - outn does not fall within 2 ns of " + nanoseconds(rise));
            int value = symbols[static_cast<std::size_t>(k)];
            for (int i = 0; i < 3; ++i) {
                double edge = first_after(clocks[i], rise, symbol_period);
                if (std::isnan(edge))
                    throw std::runtime_error(symbol + ": dly" + std::to_string(i + 1) +
                                             " has no rising edge within 2 ns of " + nanoseconds(rise));
                // Signed: a sample on the wrong side of the fall counts as a negative margin.
                double sample = edge + settings.aperture[i];
                bool should_see_high = value >= i + 1;
                double margin = should_see_high ? fall - sample : sample - fall;
                if (margin < smallest[i]) {
                    smallest[i] = margin;
                    where[i] = k;
                }
                if (margin < 0) ++wrong_side;
            }
        }
        add("margin_ps", *std::min_element(smallest.begin(), smallest.end()) * 1e12);
        for (int i = 0; i < 3; ++i) add("margin_ps_latch" + std::to_string(i + 1), smallest[i] * 1e12);
        add("margin_wrong_side", static_cast<double>(wrong_side), true);
        for (int i = 0; i < 3; ++i)
            report.notes.push_back("latch " + std::to_string(i + 1) + ": smallest margin at symbol " +
                                   std::to_string(where[i]));
    });

    // ENERGY
    attempt("energy", [&] {
        double energy = energy_per_bit(time, vdd, wave.column("i(vvdd)"), begin, stop, settings.iref,
                                       settings.bit_rate);
        add("energy_pj_per_bit", energy * 1e12);
    });

    // ENERGY BY BLOCK
    // The bias carries the reference current, as the total does. The register drivers hang on the vdd
    // source outside every block, so their share is the total less the block sum.
    attempt("block energy", [&] {
        std::vector<double> energies;
        double sum = 0;
        for (const auto &block : lane_blocks()) {
            double extra = block == "bias" ? settings.iref : 0.0;
            double energy = block_energy_per_bit(block, time, vdd, wave.column("i(vsense_" + block + ")"), begin,
                                                 stop, extra, settings.bit_rate);
            energies.push_back(energy);
            sum += energy;
        }
        for (std::size_t b = 0; b < energies.size(); ++b)
            add("energy_pj_per_bit_" + lane_blocks()[b], energies[b] * 1e12);
        add("energy_pj_per_bit_blocks", sum * 1e12);
    });

    // VTT SUPPLY
    // vtt returns the termination's current and drives the CTLE's reference gate. Positive figures
    // are current and power that the vtt source delivers, negative ones what it must sink.
    attempt("vtt", [&] {
        const auto &vtt_current = wave.column("i(vvtt)");
        add("vtt_current_ua", -mean_between(time, vtt_current, begin, stop) * 1e6);
        add("vtt_power_uw", -mean_power(time, wave.column("v(vtt)"), vtt_current, begin, stop) * 1e6);
    });

    // CAPTURE WINDOW OF THE SHIFT REGISTER
    attempt("capture window", [&] {
        auto transitions = crossings(time, wave.column("v(sym1)"), threshold);
        auto more = crossings(time, wave.column("v(sym0)"), threshold);
        transitions.insert(transitions.end(), more.begin(), more.end());
        std::vector<double> times;
        for (const auto &c : transitions) times.push_back(c.time);

        auto window = capture_window(edges_between(launch, begin, stop), times, symbol_period);
        if (std::isnan(window.setup) || std::isnan(window.hold))
            throw std::runtime_error("no sym1 or sym0 transition within 2 ns of a launch edge");
        add("capture_setup_ps", window.setup * 1e12);
        add("capture_hold_ps", window.hold * 1e12);
    });

    return report;
}

LaneReport combine_lane_reports(const std::vector<LaneReport> &segments) {
    if (segments.empty()) throw std::runtime_error("no lane segment to combine");
    LaneReport combined;
    for (std::size_t s = 0; s < segments.size(); ++s) {
        std::string segment = "segment " + std::to_string(s + 1) + ": ";
        for (const auto &failure : segments[s].failures) combined.failures.push_back(segment + failure);
        for (const auto &note : segments[s].notes) combined.notes.push_back(segment + note);
    }

    // Every figure of the first segment, in its order, must be in every other segment.
    for (const auto &figure : segments.front().figures) {
        const std::string &name = figure.name;
        std::vector<double> values;
        std::vector<double> weights;
        bool complete = true;
        for (std::size_t s = 0; s < segments.size(); ++s) {
            if (!segments[s].has(name)) {
                combined.failures.push_back("segment " + std::to_string(s + 1) + " has no figure " + name);
                complete = false;
                break;
            }
            values.push_back(segments[s].value(name));
            weights.push_back(segments[s].has("symbols_sent") ? segments[s].value("symbols_sent") : 0.0);
        }
        if (!complete) continue;

        double value;
        bool smallest = name == "sent_prbs7_ok" || name.rfind("margin_ps", 0) == 0 || name.rfind("capture_", 0) == 0;
        if (name.rfind("energy_pj_per_bit", 0) == 0 || name.rfind("vtt_", 0) == 0) {
            double total = 0;
            double weight = 0;
            for (std::size_t s = 0; s < values.size(); ++s) {
                total += values[s] * weights[s];
                weight += weights[s];
            }
            if (!(weight > 0)) {
                combined.failures.push_back(name + ": no symbols measured to weight the segments by");
                continue;
            }
            value = total / weight;
        } else if (smallest) {
            value = *std::min_element(values.begin(), values.end());
        } else if (name == "word_latency_symbols") {
            value = *std::max_element(values.begin(), values.end());
            if (*std::min_element(values.begin(), values.end()) != value)
                combined.notes.push_back("word latency differs between segments, the largest is printed");
        } else if (figure.count) {
            value = 0;
            for (double v : values) value += v;
        } else {
            combined.failures.push_back("no rule to combine figure " + name);
            continue;
        }
        combined.figures.push_back({name, value, figure.count});
    }
    for (std::size_t s = 1; s < segments.size(); ++s)
        for (const auto &figure : segments[s].figures)
            if (!segments.front().has(figure.name))
                combined.failures.push_back("segment 1 has no figure " + figure.name);
    return combined;
}

}  // namespace lira
