#pragma once

#include <array>
#include <cstdint>
#include <deque>
#include <functional>
#include <memory>
#include <string>

#include "model/bathtub.hpp"
#include "model/frontend.hpp"
#include "model/measure.hpp"
#include "model/params.hpp"
#include "model/source.hpp"

class VerilatedContext;
class Vlira_rx_logic;

namespace model {

// Defaults, printed beside every rate. 3 ps rms of edge jitter is a conservative random jitter for
// a CMOS driver on the package. 1 mV rms at the latch input is about the kT/C noise of a StrongARM
// input pair (0.6 mV differential at 20 fF a side) with the CTLE's output noise added.
constexpr double default_jitter_rms = 3e-12;
constexpr double default_noise_rms = 1e-3;
constexpr unsigned long default_seed = 20261;

struct LinkConfig {
    std::string trace = "25mm";
    double jitter_rms = default_jitter_rms;
    double noise_rms = default_noise_rms;
    unsigned long seed = default_seed;
    double ripple_phase = 0;   // radians at t = 0
    double t0 = 10e-9;         // first transmitter rise
    double host_period = 10e-9;
    int divider_phase = -1;    // 0..3, or drawn from the seed
};

// Sequencer registers, read from the Verilated model's internals without touching the host port.
struct SequencerState {
    bool busy = false;
    bool done = false;
    int phase_id = 0;       // 1 align, 2..4 trim, 5..7 search, 8 check, 9..11 vernier
    int state = 0;
    int pattern_phase = 0;  // PHASE register
    long clocks = 0;        // CAL_CLOCKS
    std::array<double, 4> edge{};  // codes, 0 until found
};

// The receiver below the word, the word divider and the Verilated logic, advanced in time by the
// host clock.
class Link {
public:
    Link(const Params &params, const LinkConfig &config);
    ~Link();
    Link(const Link &) = delete;
    Link &operator=(const Link &) = delete;

    Receiver &receiver() { return receiver_; }
    PwmSource &source() { return source_; }
    const LinkConfig &config() const { return config_; }

    // HOST PORT
    void reset(long host_cycles = 4);
    void write(int address, std::uint16_t value);
    std::uint16_t read(int address);
    void host_cycles(long count);
    double now() const { return host_time_; }

    // LOGIC OUTPUTS
    Settings settings() const;
    int boost() const;

    // TEST HOOKS
    void slip_divider() { slip_pending_ = true; }
    int divider_phase() const { return divider_phase_; }

    // COUNTS
    long word_clocks() const { return word_clocks_; }
    long launches() const { return launches_; }
    long missed_launches() const { return missed_launches_; }

    // Decoded symbols against those sent, in normal mode only, while comparing.
    void compare(bool enabled) { comparing_ = enabled; }
    long bits_compared() const { return bits_compared_; }
    long bit_errors() const { return bit_errors_; }

    // Noise-free timing of every symbol on the jitter-free waveform, while enabled.
    // Starting a measurement clears the previous one.
    void measure_margins(bool enabled) {
        if (enabled && !measuring_) margins_ = Margins{};
        measuring_ = enabled;
    }
    const Margins &margins() const { return margins_; }

    // Every launch in normal mode is also counted by the sweep while one is set.
    void sweep(LatchSweep *sweep) { sweep_ = sweep; }

    // Called after every clk_word edge while set.
    void on_word_clock(std::function<void()> hook) { word_clock_hook_ = std::move(hook); }
    SequencerState sequencer() const;

private:
    void advance_to(double t);
    double next_event();
    void process_event();
    void refill();
    void launch_symbol(const SentSymbol &sent, SymbolTiming timing);
    void word_clock();
    void eval();

    LinkConfig config_;
    Receiver receiver_;
    Ripple ripple_;
    PwmSource source_;
    Superposition line_;
    Superposition ideal_line_;
    std::mt19937_64 random_;
    std::normal_distribution<double> gauss_{0.0, 1.0};
    std::uniform_real_distribution<double> uniform_{-1.0, 1.0};  // share of the line's spread

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vlira_rx_logic> logic_;

    std::deque<SentSymbol> queue_;
    double host_time_ = 0;

    // divider and deserialiser
    int divider_phase_ = 0;
    bool slip_pending_ = false;
    long launches_ = 0;
    int previous_symbol_ = 0;
    unsigned shift_ = 0;
    unsigned word_register_ = 0;
    int word_clock_countdown_ = -1;
    double word_clock_time_ = -1;
    long word_clocks_ = 0;
    long missed_launches_ = 0;

    bool comparing_ = false;
    long bits_compared_ = 0;
    long bit_errors_ = 0;
    bool measuring_ = false;
    Margins margins_;
    LatchSweep *sweep_ = nullptr;
    std::function<void()> word_clock_hook_;
};

// Registers of the logic.
namespace reg {
constexpr int control = 0, status = 1, latch1 = 2, errors = 5, cal_clocks = 6, phase = 7, edge0 = 8;
constexpr std::uint16_t start = 1, override_codes = 8;
constexpr std::uint16_t busy = 1, done = 2, fail = 4, lock = 8, loss_of_signal = 16, e0_extrapolated = 32;
}  // namespace reg

int signed_trim(unsigned field);  // trim[4] is the sign

}  // namespace model
