#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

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
    "seed 20261 (the 25 mm trace runs with seed + 1), ripple phase 0.\n";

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

TraceResult run_trace(const model::Params &params, model::LinkConfig config, long bits) {
    const std::string &trace = config.trace;
    model::Link link(params, config);
    model::power_up(link);
    const int boost = static_cast<int>(params.scalar("boost"));

    TraceResult result;
    result.calibration = model::calibrate(link, boost);
    const auto &cal = result.calibration;
    if (!cal.finished) throw std::runtime_error(trace + ": calibration neither done nor failed within the limit");
    if (link.boost() != boost) throw std::runtime_error(trace + ": the logic's boost differs from the parameter set's");

    lira::print_figure("divider_phase_" + trace, static_cast<long>(link.divider_phase()));
    if (cal.fail || !cal.done) {
        lira::print_figure("cal_failed_" + trace, 1L);
        std::fprintf(stderr, "link_model: %s calibration failed, STATUS 0x%04x after %ld word clocks\n", trace.c_str(),
                     cal.status, cal.word_clocks_counted);
        return result;
    }
    result.calibrated = true;
    lira::print_figure("cal_word_clocks_" + trace, cal.word_clocks);
    lira::print_figure("cal_word_clocks_counted_" + trace, cal.word_clocks_counted);
    lira::print_figure("e0_extrapolated_" + trace, static_cast<long>(cal.e0_extrapolated));
    for (int i = 0; i < 3; ++i) {
        lira::print_figure("code_" + std::to_string(i + 1) + "_" + trace, static_cast<long>(cal.code[i]));
        lira::print_figure("trim_" + std::to_string(i + 1) + "_" + trace, static_cast<long>(cal.trim[i]));
    }
    for (int k = 0; k < 4; ++k) lira::print_figure("edge_" + std::to_string(k) + "_" + trace, cal.edge[k]);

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

int train_and_run(const lira::Options &options, const model::Params &params) {
    model::LinkConfig config;
    config.jitter_rms = options.number("jitter-ps-rms", model::default_jitter_rms * 1e12) * 1e-12;
    config.noise_rms = options.number("noise-mv-rms", model::default_noise_rms * 1e3) * 1e-3;
    config.seed = static_cast<unsigned long>(options.integer("seed", static_cast<long>(model::default_seed)));
    config.ripple_phase = options.number("ripple-phase-deg", 0) * pi / 180;
    config.t0 = options.number("t0-ns", 10) * 1e-9;
    long bits = options.integer("bits", 1000000);
    if (bits < 2) throw std::runtime_error("--bits must be at least 2");

    lira::print_figure("jitter_ps_rms", config.jitter_rms * 1e12);
    lira::print_figure("noise_mv_rms", config.noise_rms * 1e3);
    lira::print_figure("seed", static_cast<long>(config.seed));
    lira::print_figure("ripple_phase_deg", options.number("ripple-phase-deg", 0));

    long bits_per_trace = -1;
    bool codes_found = false;
    std::ostringstream codes;
    const unsigned long seed = config.seed;
    for (const char *trace : {"8mm", "25mm"}) {
        config.trace = trace;
        config.seed = std::string(trace) == "8mm" ? seed : seed + 1;
        auto result = run_trace(params, config, bits);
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
                               "codes", "trims", "t0-ns", "ripple-phase-deg", "replay-format", "settle"});
        if (!options.positional().empty()) throw std::runtime_error("unexpected argument " + options.positional()[0]);
        auto params = model::read_params(options.text("params"));
        if (options.has("replay")) return replay(options, params);
        for (const char *name : {"trace", "codes", "trims", "replay-format", "settle"})
            if (options.has(name)) throw std::runtime_error(std::string("--") + name + " needs --replay");
        return train_and_run(options, params);
    } catch (const std::exception &error) {
        std::fprintf(stderr, "link_model: %s\n", error.what());
        return 1;
    }
}
