#include "model/source.hpp"

#include <stdexcept>

#include "lira/transmitter.hpp"

namespace model {

PwmSource::PwmSource(double t0, double jitter_rms, unsigned long seed)
    : t0_(t0), jitter_rms_(jitter_rms), random_(seed) {
    if (!(jitter_rms >= 0)) throw std::runtime_error("edge jitter must not be negative");
}

void PwmSource::set_pattern(Pattern pattern) { pattern_ = pattern; }

void PwmSource::set_replay(std::vector<int> symbols) {
    replay_ = std::move(symbols);
    replay_next_ = 0;
    pattern_ = Pattern::replay;
}

void PwmSource::skip_prbs_bits(long count) {
    for (long i = 0; i < count; ++i) prbs_bit();
}

bool PwmSource::exhausted() const { return pattern_ == Pattern::replay && replay_next_ >= replay_.size(); }

// Same recurrence as lira::prbs7, b[n] = b[n-7] ^ b[n-6].
int PwmSource::prbs_bit() {
    int bit = static_cast<int>(((prbs_state_ >> 6) ^ (prbs_state_ >> 5)) & 1u);
    prbs_state_ = ((prbs_state_ << 1) | static_cast<unsigned>(bit)) & 0x7fu;
    return bit;
}

SentSymbol PwmSource::next() {
    static const int training[] = {0, 1, 2, 3, 3};
    SentSymbol symbol;
    symbol.index = index_;
    symbol.rise_ideal = t0_ + lira::symbol_period * static_cast<double>(index_);
    ++index_;

    switch (pattern_) {
    case Pattern::training:
        symbol.value = training[training_index_++ % 5];
        break;
    case Pattern::prbs7: {
        int first = prbs_bit();
        symbol.value = 2 * first + prbs_bit();
        break;
    }
    case Pattern::zeros:
        symbol.value = 0;
        break;
    case Pattern::replay:
        if (replay_next_ >= replay_.size()) throw std::runtime_error("replay ran past its last symbol");
        symbol.value = replay_[replay_next_++];
        break;
    case Pattern::stopped_high:
        symbol.falls = false;
        symbol.rises = !line_high_;
        break;
    case Pattern::stopped_low:
        symbol.rises = symbol.falls = false;
        break;
    }

    symbol.fall_ideal = symbol.rise_ideal + lira::falling_offset(symbol.value);
    symbol.rise = symbol.rise_ideal + jitter_rms_ * gauss_(random_);
    symbol.fall = symbol.fall_ideal + jitter_rms_ * gauss_(random_);
    if (symbol.rises) line_high_ = true;
    if (symbol.falls) line_high_ = false;
    return symbol;
}

}  // namespace model
