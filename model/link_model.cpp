#include <cmath>
#include <cstdio>
#include <ctime>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <utility>
#include <vector>

#include "lira/options.hpp"
#include "model/host.hpp"
#include "model/measure.hpp"

namespace {

constexpr double pi = 3.14159265358979323846;

const char *usage =
    "usage: link_model --params FILE [--bits N] [--jitter-ps-rms J] [--noise-mv-rms N] [--seed S]\n"
    "                  [--ripple-phase-deg P] [--t0-ns T] [--codes-out FILE]\n"
    "       link_model --params FILE --replay FILE --trace 8mm|25mm --codes C1,C2,C3 --trims T1,T2,T3\n"
    "                  [--t0-ns T] [--ripple-phase-deg P] [--replay-format symbols|bits] [--settle N]\n"
    "       link_model --params FILE --bathtub FILE [--trace 8mm|25mm] [--bathtub-symbols N]\n"
    "                  [--offset-span-ps S] [--offset-step-ps D] [--jitter-ps-rms J] [--noise-mv-rms N] [--seed S]\n"
    "       link_model --params FILE --training-trace FILE [--trace 8mm|25mm] [--jitter-ps-rms J] ...\n"
    "\n"
    "Trains the logic on the 8 mm and 25 mm traces and runs N PRBS7 bits (default 1000000) on each,\n"
    "printing name = value figures. A trace whose calibration ends with fail set prints\n"
    "cal_failed_TRACE = 1 and no calibration or error figure, and counts 0 in bits_per_trace. --codes-out writes the codes and trims\n"
    "found on the 25 mm trace as code_1 = N .. trim_3 = N lines; without a 25 mm calibration the\n"
    "file is not written and the exit status is 1.\n"
    "\n"
    "--replay runs no logic: it prints the noise-free, jitter-free margin of each latch on exactly\n"
    "the symbols of FILE, sent from --t0-ns on (default 10), after leaving out --settle symbols\n"
    "(default 8). FILE holds one symbol 0..3 a line, or with --replay-format bits the bit file of\n"
    "tx_pwl. The ripple is 40 mVpp at 125 MHz on vdd, 0.02 * sin(2 pi 125e6 t + P) in volts.\n"
    "\n"
    "Defaults: jitter 3 ps rms on every transmitter edge, noise 1 mV rms at every latch decision,\n"
    "seed 20261 (the 25 mm trace runs with seed + 1), ripple phase 0.\n"
    "\n"
    "--bathtub trains on --trace (default 25mm) as above, waits for lock on PRBS7, then moves each\n"
    "latch's sampling instant alone by every offset from -S to +S ps in steps of D (defaults 200 and\n"
    "2.5) and counts that latch's wrong decisions over N PRBS7 symbols (default 2000000). A decision\n"
    "is wrong when it differs from the thermometer bit of the symbol sent (latch k high for a symbol\n"
    "of k or more). Every offset sees the same symbols and edge jitter, and noise is drawn afresh for\n"
    "each decision from seed + 2. FILE gets offset_ps latch errors decisions rows. Each side of each\n"
    "latch's bathtub is fitted in its tail (points with 10 errors or more, walking out from the\n"
    "error-free centre up to the first rate above 0.1 of the side's share) by a straight line in\n"
    "Q = Phi^-1(1 - rate / share), where share is the fraction of symbols whose falling edge that\n"
    "side crosses. The fit, the counted opening (outermost error-free offsets), the opening\n"
    "extrapolated to 1e-12 and the CPU time (cpu_s) are printed. A calibration that fails, a checker\n"
    "that never locks or a side that cannot be fitted is an error.\n"
    "\n"
    "--training-trace trains on --trace (default 25mm) alone and writes one row per word clock from\n"
    "the start to done or fail: the sequencer's phase, state and pattern phase, each latch's code and\n"
    "trim, swap (bit k-1 for latch k), sel, the edges E0..E3 in codes as the search finds them (0\n"
    "until found), busy and done. The calibration figures are printed as above.\n";

std::vector<int> parse_triplet(const std::string &text, const std::string &what) {
    auto values = lira::parse_list(text, what);
    if (values.size() != 3) throw std::runtime_error(what + " needs three values");
    std::vector<int> out;
    for (double value : values) {
        if (value != std::floor(value)) throw std::runtime_error(what + ": '" + text + "' holds a non-integer");
        out.push_back(static_cast<int>(value));
    }
    return out;
}

int replay(const lira::Options &options, const model::Params &params) {
    model::ReplaySettings replay;
    replay.trace = options.text("trace");
    if (replay.trace != "8mm" && replay.trace != "25mm") throw std::runtime_error("--trace must be 8mm or 25mm");
    auto codes = parse_triplet(options.text("codes"), "--codes");
    auto trims = parse_triplet(options.text("trims"), "--trims");
    for (int i = 0; i < 3; ++i) {
        if (codes[i] < 0 || codes[i] > 127) throw std::runtime_error("--codes: code out of 0..127");
        if (trims[i] < -15 || trims[i] > 15) throw std::runtime_error("--trims: trim out of -15..15");
        replay.settings.latch[i].code = codes[i];
        replay.settings.latch[i].trim = trims[i];
    }
    replay.t0 = options.number("t0-ns", 10) * 1e-9;
    replay.ripple_phase = options.number("ripple-phase-deg", 0) * pi / 180;
    replay.settle = options.integer("settle", 8);
    std::string format = options.text("replay-format", "symbols");
    if (format != "symbols" && format != "bits") throw std::runtime_error("--replay-format must be symbols or bits");

    auto symbols = model::read_symbols(options.text("replay"), format == "bits");
    auto margins = model::replay_margins(params, symbols, replay);
    lira::print_figure("replay_symbols", static_cast<long>(margins.symbols));
    for (int i = 0; i < 3; ++i) lira::print_figure("margin_ps_latch" + std::to_string(i + 1), margins.latch[i] * 1e12);
    lira::print_figure("margin_ps", margins.worst() * 1e12);
    return 0;
}

struct TraceResult {
    bool calibrated = false;
    model::Calibration calibration;
    model::PrbsRun prbs;
};

// Calibration figures of one trace; false when it failed.
bool print_calibration(model::Link &link, const model::Calibration &cal, const std::string &trace) {
    lira::print_figure("divider_phase_" + trace, static_cast<long>(link.divider_phase()));
    if (cal.fail || !cal.done) {
        lira::print_figure("cal_failed_" + trace, 1L);
        std::fprintf(stderr, "link_model: %s calibration failed, STATUS 0x%04x after %ld word clocks\n", trace.c_str(),
                     cal.status, cal.word_clocks_counted);
        return false;
    }
    lira::print_figure("cal_word_clocks_" + trace, cal.word_clocks);
    lira::print_figure("cal_word_clocks_counted_" + trace, cal.word_clocks_counted);
    lira::print_figure("e0_extrapolated_" + trace, static_cast<long>(cal.e0_extrapolated));
    for (int i = 0; i < 3; ++i) {
        lira::print_figure("code_" + std::to_string(i + 1) + "_" + trace, static_cast<long>(cal.code[i]));
        lira::print_figure("trim_" + std::to_string(i + 1) + "_" + trace, static_cast<long>(cal.trim[i]));
    }
    for (int k = 0; k < 4; ++k) lira::print_figure("edge_" + std::to_string(k) + "_" + trace, cal.edge[k]);
    return true;
}

model::Calibration train(model::Link &link, const model::Params &params) {
    const int boost = static_cast<int>(params.scalar("boost"));
    auto cal = model::calibrate(link, boost);
    const std::string &trace = link.config().trace;
    if (!cal.finished) throw std::runtime_error(trace + ": calibration neither done nor failed within the limit");
    if (link.boost() != boost) throw std::runtime_error(trace + ": the logic's boost differs from the parameter set's");
    return cal;
}

TraceResult run_trace(const model::Params &params, model::LinkConfig config, long bits) {
    const std::string &trace = config.trace;
    model::Link link(params, config);
    model::power_up(link);

    TraceResult result;
    result.calibration = train(link, params);
    const auto &cal = result.calibration;
    result.calibrated = print_calibration(link, cal, trace);
    if (!result.calibrated) return result;

    result.prbs = model::run_prbs(link, bits);
    const auto &prbs = result.prbs;
    if (!prbs.locked) {
        lira::print_figure("lock_" + trace, 0L);
        std::fprintf(stderr, "link_model: %s checker never locked on PRBS7\n", trace.c_str());
        return result;
    }
    lira::print_figure("bit_errors_" + trace, prbs.errors);
    lira::print_figure("bits_" + trace, prbs.bits);
    lira::print_figure("checker_errors_" + trace, prbs.checker_errors);
    lira::print_figure("lock_lost_polls_" + trace, prbs.lock_lost);
    lira::print_figure("missed_launches_" + trace, link.missed_launches());
    if (prbs.margins.symbols == 0 || prbs.margins.no_falling_crossing > 0)
        throw std::runtime_error(trace + ": " + std::to_string(prbs.margins.no_falling_crossing) +
                                 " symbols without a falling crossing, no margin");
    for (int i = 0; i < 3; ++i)
        lira::print_figure("margin_ps_latch" + std::to_string(i + 1) + "_" + trace, prbs.margins.latch[i] * 1e12);
    lira::print_figure("margin_ps_" + trace, prbs.margins.worst() * 1e12);
    lira::print_figure("margin_symbols_" + trace, prbs.margins.symbols);
    return result;
}

model::LinkConfig link_config(const lira::Options &options) {
    model::LinkConfig config;
    config.jitter_rms = options.number("jitter-ps-rms", model::default_jitter_rms * 1e12) * 1e-12;
    config.noise_rms = options.number("noise-mv-rms", model::default_noise_rms * 1e3) * 1e-3;
    config.seed = static_cast<unsigned long>(options.integer("seed", static_cast<long>(model::default_seed)));
    config.ripple_phase = options.number("ripple-phase-deg", 0) * pi / 180;
    config.t0 = options.number("t0-ns", 10) * 1e-9;
    return config;
}

void print_conditions(const lira::Options &options, const model::LinkConfig &config) {
    lira::print_figure("jitter_ps_rms", config.jitter_rms * 1e12);
    lira::print_figure("noise_mv_rms", config.noise_rms * 1e3);
    lira::print_figure("seed", static_cast<long>(config.seed));
    lira::print_figure("ripple_phase_deg", options.number("ripple-phase-deg", 0));
}

// Each trace runs on a seed of its own, the 25 mm trace on seed + 1, so that one trace alone trains
// as it does in the run of both.
model::LinkConfig for_trace(model::LinkConfig config, const std::string &trace) {
    config.trace = trace;
    if (trace == "25mm") config.seed += 1;
    return config;
}

model::LinkConfig single_trace(const lira::Options &options, const model::LinkConfig &config) {
    const std::string trace = options.text("trace", "25mm");
    if (trace != "8mm" && trace != "25mm") throw std::runtime_error("--trace must be 8mm or 25mm");
    return for_trace(config, trace);
}

// BATHTUB
int bathtub(const lira::Options &options, const model::Params &params) {
    auto base = link_config(options);
    auto config = single_trace(options, base);
    const std::string &trace = config.trace;
    const long symbols = options.integer("bathtub-symbols", 2000000);
    const double span = options.number("offset-span-ps", 200) * 1e-12;
    const double step = options.number("offset-step-ps", 2.5) * 1e-12;
    if (symbols < 1000) throw std::runtime_error("--bathtub-symbols must be at least 1000");
    model::LatchSweep sweep(span, step, config.noise_rms, base.seed + 2);

    print_conditions(options, base);
    model::Link link(params, config);
    model::power_up(link);
    auto cal = train(link, params);
    if (!print_calibration(link, cal, trace)) throw std::runtime_error(trace + ": no bathtub without a calibration");
    if (model::wait_for_lock(link) < 0) throw std::runtime_error(trace + ": checker never locked on PRBS7");

    link.sweep(&sweep);
    const long limit = symbols / 2 + 1000;  // host cycles, five symbols each
    for (long cycles = 0; sweep.symbols() < symbols; cycles += 16) {
        if (cycles > limit) throw std::runtime_error("bathtub stalled: no symbols counted");
        link.host_cycles(16);
    }
    link.sweep(nullptr);
    sweep.write(options.text("bathtub"));

    lira::print_figure("bathtub_symbols", sweep.symbols());
    lira::print_figure("bathtub_offset_step_ps", step * 1e12);
    lira::print_figure("bathtub_floor", 1.0 / static_cast<double>(sweep.symbols()));
    const double total = static_cast<double>(sweep.symbols());
    for (int i = 0; i < 3; ++i) {
        std::vector<model::BathtubPoint> points;
        for (std::size_t k = 0; k < sweep.offsets().size(); ++k)
            points.push_back({sweep.offsets()[k], sweep.errors(i, k), sweep.symbols()});
        const double early_share = static_cast<double>(sweep.symbols_of_value(i)) / total;
        const double late_share = static_cast<double>(sweep.symbols_of_value(i + 1)) / total;
        model::LatchBathtub tub;
        try {
            tub = model::analyse_bathtub(points, early_share, late_share);
        } catch (const std::exception &error) {
            throw std::runtime_error("latch " + std::to_string(i + 1) + " " + error.what());
        }

        const std::string latch = "_latch" + std::to_string(i + 1);
        lira::print_figure("centre_ps" + latch, tub.centre * 1e12);
        lira::print_figure("counted_early_ps" + latch, tub.counted_early * 1e12);
        lira::print_figure("counted_late_ps" + latch, tub.counted_late * 1e12);
        lira::print_figure("opening_counted_ps" + latch, tub.counted_opening() * 1e12);
        for (const auto &[name, fit] : {std::pair{"early", tub.early}, std::pair{"late", tub.late}}) {
            const std::string side = std::string("_") + name + latch;
            lira::print_figure("share" + side, fit.share);
            lira::print_figure("mean_ps" + side, fit.mean * 1e12);
            lira::print_figure("sigma_ps" + side, fit.sigma * 1e12);
            lira::print_figure("fit_first_ps" + side, fit.first * 1e12);
            lira::print_figure("fit_last_ps" + side, fit.last * 1e12);
            lira::print_figure("fit_points" + side, static_cast<long>(fit.points));
            lira::print_figure("edge_1e12_ps" + side, fit.offset_at(1e-12, std::string(name) == "late") * 1e12);
        }
        lira::print_figure("opening_1e12_ps" + latch, tub.opening_at(1e-12) * 1e12);
    }
    lira::print_figure("cpu_s", static_cast<double>(std::clock()) / CLOCKS_PER_SEC);
    return 0;
}

// TRAINING TRACE
int training_trace(const lira::Options &options, const model::Params &params) {
    auto base = link_config(options);
    auto config = single_trace(options, base);
    const std::string path = options.text("training-trace");
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path);
    out << "word_clock phase_id state pattern_phase code1 code2 code3 trim1 trim2 trim3 swap sel "
           "edge0 edge1 edge2 edge3 busy done\n";

    print_conditions(options, base);
    model::Link link(params, config);
    model::power_up(link);

    // Rows run from the clock that takes the start, whose count is 0, to the one that sets done or fail.
    long rows = 0;
    bool started = false, finished = false;
    link.on_word_clock([&] {
        auto seq = link.sequencer();
        if (finished || (!started && !seq.busy)) return;
        started = true;
        if (seq.clocks != rows)
            throw std::runtime_error("CAL_CLOCKS reads " + std::to_string(seq.clocks) + " at word clock " +
                                     std::to_string(rows) + " of the trace");
        auto now = link.settings();
        char line[256];
        std::snprintf(line, sizeof line, "%ld %d %d %d %d %d %d %d %d %d %d %d %.4f %.4f %.4f %.4f %d %d\n", rows,
                      seq.phase_id, seq.state, seq.pattern_phase, now.latch[0].code, now.latch[1].code,
                      now.latch[2].code, now.latch[0].trim, now.latch[1].trim, now.latch[2].trim,
                      now.latch[0].swap | now.latch[1].swap << 1 | now.latch[2].swap << 2, now.sel, seq.edge[0],
                      seq.edge[1], seq.edge[2], seq.edge[3], seq.busy, seq.done);
        out << line;
        ++rows;
        finished = !seq.busy;
    });
    auto cal = train(link, params);
    link.on_word_clock(nullptr);
    out.close();
    if (!out) throw std::runtime_error("cannot write " + path);

    bool calibrated = print_calibration(link, cal, config.trace);
    lira::print_figure("trace_rows", rows);
    lira::print_figure("cpu_s", static_cast<double>(std::clock()) / CLOCKS_PER_SEC);
    if (!finished) throw std::runtime_error("the trace never saw the sequencer leave busy");
    if (calibrated && rows - 1 != cal.word_clocks)
        throw std::runtime_error("the trace ends at word clock " + std::to_string(rows - 1) + ", CAL_CLOCKS reads " +
                                 std::to_string(cal.word_clocks));
    return calibrated ? 0 : 1;
}

int train_and_run(const lira::Options &options, const model::Params &params) {
    const auto config = link_config(options);
    long bits = options.integer("bits", 1000000);
    if (bits < 2) throw std::runtime_error("--bits must be at least 2");

    print_conditions(options, config);

    long bits_per_trace = -1;
    bool codes_found = false;
    std::ostringstream codes;
    for (const char *trace : {"8mm", "25mm"}) {
        auto result = run_trace(params, for_trace(config, trace), bits);
        // A trace without a calibration or a lock ran no bits.
        long ran = result.calibrated && result.prbs.locked ? result.prbs.bits : 0;
        bits_per_trace = bits_per_trace < 0 ? ran : std::min(bits_per_trace, ran);
        if (std::string(trace) == "25mm" && result.calibrated) {
            codes_found = true;
            for (int i = 0; i < 3; ++i) codes << "code_" << i + 1 << " = " << result.calibration.code[i] << '\n';
            for (int i = 0; i < 3; ++i) codes << "trim_" << i + 1 << " = " << result.calibration.trim[i] << '\n';
        }
    }
    lira::print_figure("bits_per_trace", bits_per_trace);

    if (options.has("codes-out")) {
        if (!codes_found) {
            std::fprintf(stderr, "link_model: no 25 mm calibration, %s not written\n", options.text("codes-out").c_str());
            return 1;
        }
        std::ofstream out(options.text("codes-out"));
        out << codes.str();
        if (!out) throw std::runtime_error("cannot write " + options.text("codes-out"));
    }
    return 0;
}

}  // namespace

int main(int argc, char **argv) {
    if (lira::print_help(argc, argv, usage)) return 0;
    try {
        lira::Options options(argc, argv,
                              {"params", "bits", "jitter-ps-rms", "noise-mv-rms", "seed", "codes-out", "replay", "trace",
                               "codes", "trims", "t0-ns", "ripple-phase-deg", "replay-format", "settle", "bathtub",
                               "bathtub-symbols", "offset-span-ps", "offset-step-ps", "training-trace"});
        if (!options.positional().empty()) throw std::runtime_error("unexpected argument " + options.positional()[0]);
        int modes = options.has("replay") + options.has("bathtub") + options.has("training-trace");
        if (modes > 1) throw std::runtime_error("--replay, --bathtub and --training-trace exclude each other");
        if (!options.has("bathtub"))
            for (const char *name : {"bathtub-symbols", "offset-span-ps", "offset-step-ps"})
                if (options.has(name)) throw std::runtime_error(std::string("--") + name + " needs --bathtub");
        auto params = model::read_params(options.text("params"));
        if (options.has("replay")) return replay(options, params);
        for (const char *name : {"codes", "trims", "replay-format", "settle"})
            if (options.has(name)) throw std::runtime_error(std::string("--") + name + " needs --replay");
        if (options.has("bathtub")) {
            if (options.has("codes-out") || options.has("bits")) throw std::runtime_error("--bathtub takes no --codes-out or --bits");
            return bathtub(options, params);
        }
        if (options.has("training-trace")) {
            if (options.has("codes-out") || options.has("bits"))
                throw std::runtime_error("--training-trace takes no --codes-out or --bits");
            return training_trace(options, params);
        }
        if (options.has("trace")) throw std::runtime_error("--trace needs --replay, --bathtub or --training-trace");
        return train_and_run(options, params);
    } catch (const std::exception &error) {
        std::fprintf(stderr, "link_model: %s\n", error.what());
        return 1;
    }
}
