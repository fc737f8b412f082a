#pragma once

#include <cmath>
#include <optional>
#include <random>
#include <vector>

namespace model {

enum class Pattern { training, prbs7, zeros, stopped_high, stopped_low, replay };

// One transmitted symbol: nominal edge times, and the same edges with Gaussian jitter. A symbol of
// a stopped transmitter may have a rise and no fall (stopped high) or neither (stopped low).
struct SentSymbol {
    long index = 0;
    int value = 0;
    bool rises = true;
    bool falls = true;
    double rise = 0, fall = 0;
    double rise_ideal = 0, fall_ideal = 0;
};

class PwmSource {
public:
    PwmSource(double t0, double jitter_rms, unsigned long seed);

    // Takes effect from the next symbol generated.
    void set_pattern(Pattern pattern);
    void set_replay(std::vector<int> symbols);
    void skip_prbs_bits(long count);  // moves the PRBS phase
    Pattern pattern() const { return pattern_; }

    SentSymbol next();
    bool exhausted() const;  // a replay that has sent its last symbol

private:
    int prbs_bit();

    double t0_;
    double jitter_rms_;
    std::mt19937_64 random_;
    std::normal_distribution<double> gauss_{0.0, 1.0};
    Pattern pattern_ = Pattern::training;
    long index_ = 0;
    long training_index_ = 0;
    unsigned prbs_state_ = 0x7f;
    std::vector<int> replay_;
    std::size_t replay_next_ = 0;
    bool line_high_ = false;
};

}  // namespace model
