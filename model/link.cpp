#include "model/link.hpp"

#include <cmath>
#include <limits>
#include <stdexcept>

#include "Vlira_rx_logic.h"
#include "Vlira_rx_logic___024root.h"
#include "verilated.h"

namespace model {

namespace {

// clk_word rises this long after the launch that clocks the divider's last stage.
constexpr double divider_delay = 0.15e-9;

}  // namespace

int signed_trim(unsigned field) {
    int magnitude = static_cast<int>(field & 0xfu);
    return (field & 0x10u) ? -magnitude : magnitude;
}

// LINK
Link::Link(const Params &params, const LinkConfig &config)
    : config_(config),
      receiver_(params, config.trace),
      ripple_{0.02, 125e6, config.ripple_phase},
      source_(config.t0, config.jitter_rms, config.seed),
      line_(receiver_.step()),
      ideal_line_(receiver_.step()),
      random_(config.seed ^ 0x5a5a5a5aul),
      context_(new VerilatedContext),
      logic_(new Vlira_rx_logic(context_.get())) {
    if (!(config.noise_rms >= 0)) throw std::runtime_error("input noise must not be negative");
    divider_phase_ = config.divider_phase >= 0 ? config.divider_phase % 4 : static_cast<int>(random_() % 4);

    logic_->rst_n = 0;
    logic_->clk_word = 0;
    logic_->clk_host = 0;
    logic_->word = 0;
    logic_->host_write = 0;
    logic_->host_addr = 0;
    logic_->host_wdata = 0;
    eval();
}

Link::~Link() { logic_->final(); }

void Link::eval() { logic_->eval(); }

Settings Link::settings() const {
    Settings s;
    const unsigned codes[3] = {logic_->code1, logic_->code2, logic_->code3};
    const unsigned trims[3] = {logic_->trim1, logic_->trim2, logic_->trim3};
    for (int i = 0; i < 3; ++i) {
        s.latch[i].code = static_cast<int>(codes[i] & 0x7fu);
        s.latch[i].trim = signed_trim(trims[i]);
        s.latch[i].swap = (logic_->swap >> i) & 1u;
    }
    s.sel = logic_->sel & 3u;
    return s;
}

int Link::boost() const { return logic_->boost & 3u; }

// The names below are those Verilator gives the sequencer's registers. A rename in rtl/ or a new
// Verilator that flattens them differently breaks this build rather than the trace.
SequencerState Link::sequencer() const {
    const auto *root = logic_->rootp;
    SequencerState s;
    s.busy = root->lira_rx_logic__DOT__seq_busy;
    s.done = root->lira_rx_logic__DOT__seq_done;
    s.phase_id = root->lira_rx_logic__DOT__sequencer__DOT__phase_id & 0xfu;
    s.state = root->lira_rx_logic__DOT__sequencer__DOT__state & 0x3fu;
    s.pattern_phase = root->lira_rx_logic__DOT__sequencer__DOT__phase_q & 7u;
    s.clocks = root->lira_rx_logic__DOT__sequencer__DOT__cal_count;

    // edge0 is signed 7.4, the others unsigned 7.4 packed three in 33 bits
    int edge0 = root->lira_rx_logic__DOT__sequencer__DOT__edge0_q & 0xfff;
    if (edge0 & 0x800) edge0 -= 0x1000;
    s.edge[0] = edge0 / 16.0;
    const std::uint64_t packed = root->lira_rx_logic__DOT__sequencer__DOT__edge_q;
    for (int k = 1; k <= 3; ++k) s.edge[k] = static_cast<double>((packed >> (11 * (k - 1))) & 0x7ffu) / 16.0;
    return s;
}

// HOST PORT
void Link::reset(long host_cycles) {
    logic_->rst_n = 0;
    eval();
    this->host_cycles(host_cycles);
    logic_->rst_n = 1;
    eval();
}

void Link::write(int address, std::uint16_t value) {
    logic_->host_write = 1;
    logic_->host_addr = static_cast<std::uint8_t>(address);
    logic_->host_wdata = value;
    eval();
    host_cycles(1);
    logic_->host_write = 0;
    eval();
}

std::uint16_t Link::read(int address) {
    logic_->host_addr = static_cast<std::uint8_t>(address);
    eval();
    return logic_->host_rdata;
}

void Link::host_cycles(long count) {
    for (long n = 0; n < count; ++n) {
        double edge = host_time_ + config_.host_period;
        advance_to(edge);
        host_time_ = edge;
        logic_->clk_host = 1;
        eval();
        logic_->clk_host = 0;
        eval();
    }
}

// RECEIVER EVENTS
void Link::advance_to(double t) {
    while (next_event() < t) process_event();
}

void Link::refill() {
    while (queue_.size() < 2) {
        SentSymbol sent = source_.next();
        for (Superposition *line : {&line_, &ideal_line_}) {
            bool ideal = line == &ideal_line_;
            if (sent.rises) line->add({ideal ? sent.rise_ideal : sent.rise, true});
            if (sent.falls) line->add({ideal ? sent.fall_ideal : sent.fall, false});
        }
        queue_.push_back(sent);
    }
}

double Link::next_event() {
    if (word_clock_time_ >= 0) return word_clock_time_;
    if (source_.exhausted() && queue_.empty()) return std::numeric_limits<double>::infinity();
    refill();
    return queue_.front().rise_ideal;
}

// A symbol is handled at its nominal rise, ahead of its launch. The logic's outputs change only on
// clk_word, which rises well after the previous launch, so they are already those at launch.
void Link::process_event() {
    if (word_clock_time_ >= 0) {
        word_clock();
        return;
    }
    SentSymbol sent = queue_.front();
    queue_.pop_front();
    refill();
    line_.forget_before(sent.rise_ideal - 4e-9);
    ideal_line_.forget_before(sent.rise_ideal - 4e-9);
    if (!sent.rises) return;

    auto v = [this](double t) { return line_(t); };
    auto timing = receiver_.launch(v, sent.rise_ideal, ripple_);
    if (!timing) {
        ++missed_launches_;
        if (comparing_) {
            bits_compared_ += 2;
            bit_errors_ += 2;
        }
        return;
    }
    launch_symbol(sent, *timing);
}

void Link::launch_symbol(const SentSymbol &sent, SymbolTiming timing) {
    const Settings now = settings();
    auto v = [this](double t) { return line_(t); };
    std::array<double, 3> history;
    for (double &share : history) share = uniform_(random_);
    receiver_.sample(v, timing, now, ripple_, NAN, history);

    std::array<bool, 3> taps;
    for (int i = 0; i < 3; ++i)
        taps[i] = receiver_.decide(i, timing.level[i], now.latch[i], config_.noise_rms * gauss_(random_));
    int symbol = decode(taps, now.sel);

    if (comparing_ && now.sel == 0) {
        int wrong = symbol ^ sent.value;
        bits_compared_ += 2;
        bit_errors_ += (wrong & 1) + (wrong >> 1);
    }
    if (sweep_ && now.sel == 0) sweep_->count(receiver_, v, timing, now, sent.value);
    if (measuring_ && sent.falls) {
        auto ideal = [this](double t) { return ideal_line_(t); };
        auto clean = receiver_.launch(ideal, sent.rise_ideal, ripple_);
        if (clean) {
            receiver_.sample(ideal, *clean, now, ripple_, sent.fall_ideal);
            margins_.add(*clean, sent.value);
        } else {
            ++margins_.no_falling_crossing;
        }
    }

    // Deserialiser and divider. The shift register takes the previous symbol's decision on this
    // launch. When the divider's state enables it, the word register loads on the same edge with
    // the shift register's contents from before it, and clk_word rises two launches later.
    ++launches_;
    if (slip_pending_) {
        divider_phase_ = (divider_phase_ + 1) % 4;
        slip_pending_ = false;
    }
    if (word_clock_countdown_ == 0) word_clock_time_ = timing.launch + divider_delay;
    if (word_clock_countdown_ >= 0) --word_clock_countdown_;
    if ((launches_ - divider_phase_) % 4 == 0) {
        word_register_ = shift_;
        word_clock_countdown_ = 1;
    }
    shift_ = ((shift_ << 2) | static_cast<unsigned>(previous_symbol_)) & 0xffu;
    previous_symbol_ = symbol;
}

void Link::word_clock() {
    word_clock_time_ = -1;
    logic_->word = static_cast<std::uint8_t>(word_register_);
    logic_->clk_word = 1;
    eval();
    logic_->clk_word = 0;
    eval();
    ++word_clocks_;
    if (word_clock_hook_) word_clock_hook_();
}

}  // namespace model
