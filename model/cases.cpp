#include "model/cases.hpp"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <memory>
#include <stdexcept>

#include "model/host.hpp"
#include "model/measure.hpp"

namespace model {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr long case_bits = 20000;
constexpr long timeout_clocks = 8 * 1024 + 64;  // every phase's time-out, and the check
constexpr long spec_clocks = 4096;
constexpr double residual_limit = 7.5e-12;      // half the specification's 15 ps

std::string text(const char *format, ...) {
    char buffer[512];
    va_list arguments;
    va_start(arguments, format);
    std::vsnprintf(buffer, sizeof buffer, format, arguments);
    va_end(arguments);
    return buffer;
}

unsigned long case_seed = default_seed;

int boost_of(const Params &params) { return static_cast<int>(params.scalar("boost")); }

std::unique_ptr<Link> powered_link(const Params &params, const std::string &trace, double ripple_deg = 0,
                                   bool quiet = false) {
    LinkConfig config;
    config.seed = case_seed;
    config.trace = trace;
    config.ripple_phase = ripple_deg * pi / 180;
    if (quiet) config.jitter_rms = config.noise_rms = 0;
    auto link = std::make_unique<Link>(params, config);
    power_up(*link);
    return link;
}

// CHECKS
std::string trained(const Calibration &cal) {
    if (!cal.finished) return text("neither done nor fail within %ld host cycles", calibration_limit);
    if (cal.fail || !cal.done) return text("calibration failed, STATUS 0x%04x", cal.status);
    if (cal.word_clocks > spec_clocks) return text("%ld word clocks, over %ld", cal.word_clocks, spec_clocks);
    return "";
}

std::string outputs_match(Link &link, const Calibration &cal) {
    Settings now = link.settings();
    for (int i = 0; i < 3; ++i)
        if (now.latch[i].code != cal.code[i] || now.latch[i].trim != cal.trim[i])
            return text("latch %d drives code %d trim %d, its register reads %d and %d", i + 1, now.latch[i].code,
                        now.latch[i].trim, cal.code[i], cal.trim[i]);
    if (now.sel != 0) return text("sel is %d after training", now.sel);
    for (int i = 0; i < 3; ++i)
        if (now.latch[i].swap) return text("latch %d left swapped", i + 1);
    return "";
}

std::string clean_prbs(Link &link, long bits = case_bits) {
    auto run = run_prbs(link, bits);
    if (!run.locked) return "the checker never locked on PRBS7";
    if (run.errors != 0) return text("%ld bit errors in %ld bits", run.errors, run.bits);
    if (run.checker_errors != 0) return text("the checker counted %ld errors", run.checker_errors);
    if (run.lock_lost != 0) return text("lock dropped in %ld polls", run.lock_lost);
    return "";
}

std::string failed_cleanly(const Calibration &cal, const LatchRegisters &at_reset) {
    if (!cal.finished) return text("neither done nor fail within %ld host cycles", calibration_limit);
    if (!cal.fail || cal.done) return text("expected fail, STATUS 0x%04x", cal.status);
    if (cal.word_clocks_counted > timeout_clocks)
        return text("fail took %ld word clocks, beyond the time-outs", cal.word_clocks_counted);
    for (int i = 0; i < 3; ++i)
        if (cal.code[i] != at_reset.code[i] || cal.trim[i] != at_reset.trim[i])
            return text("latch %d left at code %d trim %d, reset values %d and %d", i + 1, cal.code[i], cal.trim[i],
                        at_reset.code[i], at_reset.trim[i]);
    return "";
}

// Word clocks of an undisturbed calibration, to place a disturbance in the middle of the search.
long clean_duration(const Params &params) {
    auto link = powered_link(params, "25mm");
    auto cal = calibrate(*link, boost_of(params));
    if (!cal.done) throw std::runtime_error("the undisturbed calibration failed");
    return cal.word_clocks_counted;
}

Calibration calibrate_with(Link &link, int boost, long at_word_clock, const std::function<void(Link &)> &disturb) {
    const std::uint16_t bits = static_cast<std::uint16_t>((boost & 3) << 1);
    link.write(reg::control, bits);
    link.write(reg::control, bits | reg::start);
    const long first = link.word_clocks();
    bool disturbed = false;
    for (long cycle = 0; cycle < calibration_limit; ++cycle) {
        if (!disturbed && link.word_clocks() - first >= at_word_clock) {
            disturb(link);
            disturbed = true;
        }
        if (link.read(reg::status) & (reg::done | reg::fail)) break;
        link.host_cycles(1);
    }
    Calibration cal;
    cal.word_clocks_counted = link.word_clocks() - first;
    cal.status = link.read(reg::status);
    cal.finished = cal.status & (reg::done | reg::fail);
    cal.done = cal.status & reg::done;
    cal.fail = cal.status & reg::fail;
    auto latches = read_latches(link);
    cal.code = latches.code;
    cal.trim = latches.trim;
    if (!disturbed) throw std::runtime_error(text("calibration ended before word clock %ld", at_word_clock));
    return cal;
}

// CASES
std::string calibrate_and_run(const Params &params, const std::string &trace) {
    auto link = powered_link(params, trace);
    auto cal = calibrate(*link, boost_of(params));
    if (auto reason = trained(cal); !reason.empty()) return reason;
    if (auto reason = outputs_match(*link, cal); !reason.empty()) return reason;
    if (link->boost() != boost_of(params)) return text("boost output %d", link->boost());
    return clean_prbs(*link);
}

std::string impossible_calibration(const Params &params) {
    auto link = powered_link(params, "25mm");
    auto at_reset = read_latches(*link);
    link->source().set_pattern(Pattern::zeros);
    link->host_cycles(4);
    return failed_cleanly(calibrate(*link, boost_of(params)), at_reset);
}

std::string disturbed_search(const Params &params, const std::function<void(Link &)> &disturb) {
    const long middle = clean_duration(params) * 6 / 10;
    auto link = powered_link(params, "25mm");
    auto at_reset = read_latches(*link);
    return failed_cleanly(calibrate_with(*link, boost_of(params), middle, disturb), at_reset);
}

std::string all_zero_words(const Params &params) {
    auto link = powered_link(params, "25mm");
    auto cal = calibrate(*link, boost_of(params), false);
    if (auto reason = trained(cal); !reason.empty()) return "setup: " + reason;
    link->source().set_pattern(Pattern::zeros);
    for (int cycle = 0; cycle < 4000; ++cycle) {
        if (link->read(reg::status) & reg::lock) return text("lock set after %d host cycles of zeros", cycle);
        link->host_cycles(1);
    }
    long errors = link->read(reg::errors);
    if (errors == 0) return "no errors counted on all-zero words";
    return "";
}

std::string stopped_transmitter(const Params &params, Pattern stop) {
    auto link = powered_link(params, "25mm");
    auto cal = calibrate(*link, boost_of(params));
    if (auto reason = trained(cal); !reason.empty()) return "setup: " + reason;
    if (wait_for_lock(*link) < 0) return "setup: no lock on PRBS7";
    link->host_cycles(100);

    link->source().set_pattern(stop);
    for (int cycle = 0; cycle <= 64; ++cycle) {
        std::uint16_t status = link->read(reg::status);
        if ((status & reg::loss_of_signal) && !(status & reg::lock)) return "";
        link->host_cycles(1);
    }
    return text("after 64 host cycles STATUS reads 0x%04x", link->read(reg::status));
}

std::string edges_88_121(const Params &params) {
    auto edges = falling_edges(params, "25mm", 0);
    Receiver receiver(params, "25mm");
    double aperture = receiver.aperture(0);
    double slope = (edges.delay[3] - edges.delay[2]) / 33.0;
    double intercept = edges.delay[2] - aperture - 88.0 * slope;
    Params steered = with_linear_line(params, intercept, slope);

    auto link = powered_link(steered, "25mm");
    auto cal = calibrate(*link, boost_of(params));
    if (auto reason = trained(cal); !reason.empty()) return reason;
    if (std::fabs(cal.edge[2] - 88) > 1 || std::fabs(cal.edge[3] - 121) > 1)
        return text("edges found at %.4f and %.4f, not near 88 and 121", cal.edge[2], cal.edge[3]);
    // Latch 3 measures its own E2, so its centre may differ from the registers' by a fraction of a code.
    double centre = (cal.edge[2] + cal.edge[3]) / 2;
    if (std::fabs(cal.code[2] - centre) > 1.0)
        return text("code 3 is %d between edges %.4f and %.4f", cal.code[2], cal.edge[2], cal.edge[3]);
    return clean_prbs(*link);
}

std::string e3_never_found(const Params &params) {
    auto edges = falling_edges(params, "25mm", 0);
    Receiver receiver(params, "25mm");
    double aperture = receiver.aperture(0);
    // E0 at code 10, and code 127 samples 60 ps before symbol 3 falls
    double slope = (edges.delay[3] - 60e-12 - edges.delay[0]) / 117.0;
    double intercept = edges.delay[0] - aperture - 10.0 * slope;
    Params steered = with_linear_line(params, intercept, slope);

    auto link = powered_link(steered, "25mm");
    auto at_reset = read_latches(*link);
    return failed_cleanly(calibrate(*link, boost_of(params)), at_reset);
}

std::string e0_below_code0(const Params &params) {
    auto edges = falling_edges(params, "25mm", 0);
    Receiver receiver(params, "25mm");
    double aperture = receiver.aperture(0);
    // code 0 samples 40 ps after symbol 0 falls, 8 ps a code
    Params steered = with_linear_line(params, edges.delay[0] + 40e-12 - aperture, 8e-12);

    auto link = powered_link(steered, "25mm");
    auto cal = calibrate(*link, boost_of(params));
    if (auto reason = trained(cal); !reason.empty()) return reason;
    if (!cal.e0_extrapolated) return text("done without the extrapolation bit, STATUS 0x%04x", cal.status);
    return clean_prbs(*link);
}

// The edge codes resolve about 1 ps, so with noise the trim scatters by a few mV. The noisy run is
// held to the residual in time; the noise-free run must also remove most of the planted offset.
std::string planted_offset(const Params &params, double volts) {
    auto edges = falling_edges(params, "25mm", 0);
    double slope = *std::min_element(edges.slope.begin(), edges.slope.end());
    std::string reason;
    for (bool quiet : {true, false}) {
        auto link = powered_link(params, "25mm", 0, quiet);
        for (int i = 0; i < 3; ++i) link->receiver().set_extra_offset(i, volts);
        auto cal = calibrate(*link, boost_of(params));
        const char *run = quiet ? "noise-free: " : "";
        if (reason = trained(cal); !reason.empty()) return run + reason;
        for (int i = 0; i < 3; ++i) {
            double residual = link->receiver().offset(i, cal.trim[i]);
            if (std::fabs(residual) / slope > residual_limit)
                return text("%slatch %d trim %d leaves %.2f mV, %.1f ps", run, i + 1, cal.trim[i], residual * 1e3,
                            std::fabs(residual) / slope * 1e12);
            if (quiet && std::fabs(residual) > std::fabs(volts) / 2)
                return text("%slatch %d trim %d leaves %.2f mV of %.0f mV", run, i + 1, cal.trim[i], residual * 1e3,
                            volts * 1e3);
        }
        if (!quiet) reason = clean_prbs(*link);
    }
    return reason;
}

std::string recalibration_reseeds(const Params &params) {
    auto link = powered_link(params, "25mm");
    auto cal = calibrate(*link, boost_of(params));
    if (auto reason = trained(cal); !reason.empty()) return "first calibration: " + reason;
    if (auto reason = clean_prbs(*link); !reason.empty()) return "first PRBS: " + reason;

    // errors to be cleared
    link->source().set_pattern(Pattern::zeros);
    link->host_cycles(100);
    if (link->read(reg::errors) == 0) return "setup: no errors counted on zeros";

    link->source().set_pattern(Pattern::training);
    link->host_cycles(2);
    cal = calibrate(*link, boost_of(params), false);
    if (auto reason = trained(cal); !reason.empty()) return "second calibration: " + reason;
    link->source().skip_prbs_bits(37);
    link->source().set_pattern(Pattern::prbs7);
    if (wait_for_lock(*link) < 0) return "no lock after recalibration";
    if (long errors = link->read(reg::errors); errors != 0) return text("%ld errors at the new lock", errors);
    return clean_prbs(*link);
}

std::string start_reads_busy(const Params &params) {
    auto link = powered_link(params, "25mm");
    auto cal = calibrate(*link, boost_of(params), false);
    if (auto reason = trained(cal); !reason.empty()) return "setup: " + reason;

    const std::uint16_t bits = static_cast<std::uint16_t>((boost_of(params) & 3) << 1);
    link->write(reg::control, bits | reg::start);
    std::uint16_t status = link->read(reg::status);
    if (!(status & reg::busy) || (status & (reg::done | reg::fail)))
        return text("STATUS 0x%04x right after the start write", status);

    // a second start while busy is not taken
    link->host_cycles(50);
    link->write(reg::control, bits | reg::start);
    for (long cycle = 0; cycle < calibration_limit; ++cycle) {
        status = link->read(reg::status);
        if (!(status & reg::busy)) break;
        link->host_cycles(1);
    }
    if (!(status & reg::done) || (status & reg::busy)) return text("the calibration ended with STATUS 0x%04x", status);
    if (link->read(reg::cal_clocks) > spec_clocks) return text("%d word clocks", link->read(reg::cal_clocks));
    return "";
}

std::string ripple_phases(const Params &params) {
    std::array<double, 3> low{1e9, 1e9, 1e9}, high{-1e9, -1e9, -1e9};
    std::array<int, 3> code_low{127, 127, 127}, code_high{0, 0, 0};
    for (double degrees : {0.0, 90.0, 180.0, 270.0}) {
        auto link = powered_link(params, "25mm", degrees);
        auto cal = calibrate(*link, boost_of(params), false);
        if (auto reason = trained(cal); !reason.empty()) return text("at %.0f degrees: ", degrees) + reason;
        for (int i = 0; i < 3; ++i) {
            double centre = (cal.edge[i] + cal.edge[i + 1]) / 2;
            low[i] = std::min(low[i], centre);
            high[i] = std::max(high[i], centre);
            code_low[i] = std::min(code_low[i], cal.code[i]);
            code_high[i] = std::max(code_high[i], cal.code[i]);
        }
    }
    for (int i = 0; i < 3; ++i) {
        if (high[i] - low[i] >= 1.0)
            return text("latch %d centre moves over %.3f codes (%.3f to %.3f)", i + 1, high[i] - low[i], low[i], high[i]);
        if (code_high[i] - code_low[i] > 1)
            return text("latch %d code moves from %d to %d", i + 1, code_low[i], code_high[i]);
    }
    return "";
}

}  // namespace

void set_case_seed(unsigned long seed) { case_seed = seed; }

Params with_linear_line(const Params &params, double intercept, double slope) {
    Params out = params;
    Table &line = out.tables.at("line");
    line.rows.clear();
    for (int code = 0; code <= 127; code = code == 120 ? 127 : code + 8)
        line.rows.push_back({static_cast<double>(code), intercept + slope * code, 0.0});
    return out;
}

const std::vector<LogicCase> &logic_cases() {
    static const std::vector<LogicCase> cases{
        {"cal_prbs_8mm", [](const Params &p) { return calibrate_and_run(p, "8mm"); }},
        {"cal_prbs_25mm", [](const Params &p) { return calibrate_and_run(p, "25mm"); }},
        {"cal_impossible", impossible_calibration},
        {"divider_slip", [](const Params &p) { return disturbed_search(p, [](Link &l) { l.slip_divider(); }); }},
        {"prbs_early",
         [](const Params &p) {
             return disturbed_search(p, [](Link &l) { l.source().set_pattern(Pattern::prbs7); });
         }},
        {"all_zero_words", all_zero_words},
        {"stopped_high", [](const Params &p) { return stopped_transmitter(p, Pattern::stopped_high); }},
        {"stopped_low", [](const Params &p) { return stopped_transmitter(p, Pattern::stopped_low); }},
        {"edges_88_121", edges_88_121},
        {"e3_never_found", e3_never_found},
        {"e0_below_code0", e0_below_code0},
        {"offset_plus_10mv", [](const Params &p) { return planted_offset(p, 10e-3); }},
        {"offset_minus_10mv", [](const Params &p) { return planted_offset(p, -10e-3); }},
        {"recalibration_reseeds", recalibration_reseeds},
        {"start_reads_busy", start_reads_busy},
        {"ripple_phases", ripple_phases},
    };
    return cases;
}

}  // namespace model
