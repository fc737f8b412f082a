#include <cstdio>
#include <cstdlib>
#include <stdexcept>
#include <string>

#include "lira/options.hpp"
#include "lira/spectrum.hpp"
#include "lira/wave.hpp"

int main(int argc, char **argv) {
    try {
        lira::Options options(argc, argv, {});
        if (options.positional().size() > 1) throw std::runtime_error("usage: channel_post [FOLDER]");
        std::string folder = ".";
        if (!options.positional().empty())
            folder = options.positional()[0];
        else if (const char *run = std::getenv("SIGNOFF_DIR"))
            folder = run;

        // LOSS AT 2 GHZ
        auto ac = lira::read_ac_wave(folder + "/channel_ac.txt");
        auto s21_8mm = lira::spectrum_from(ac, "real(s21_8mm)", "imag(s21_8mm)");
        auto s21_25mm = lira::spectrum_from(ac, "real(s21_25mm)", "imag(s21_25mm)");
        double loss_8mm = lira::loss_db(s21_8mm, 2e9);
        double loss_25mm = lira::loss_db(s21_25mm, 2e9);

        // PULSE AGAINST INVERSE DFT
        auto pulse = lira::read_wave(folder + "/channel_pulse.txt");
        auto found = lira::compare_pulse(s21_25mm, pulse.time(), pulse.column("v(pulse_src)"),
                                         pulse.column("v(pulse_far)"));

        lira::print_figure("loss_8mm_db", loss_8mm);
        lira::print_figure("loss_25mm_db", loss_25mm);
        lira::print_figure("pulse_error_pct", found.error_pct);
        std::fprintf(stderr, "channel_post: expected far-end peak %.4g V, largest difference at %.4g ns\n", found.peak,
                     found.worst_time * 1e9);
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "channel_post: %s\n", error.what());
        return 1;
    }
}
