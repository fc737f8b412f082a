#pragma once

#include <array>
#include <cstdint>

#include "model/link.hpp"

namespace model {

// Host procedures through the register port, limited by host cycles.
constexpr long calibration_limit = 20000;  // host cycles, 16000 word clocks
constexpr long lock_limit = 4000;

struct Calibration {
    bool finished = false;  // done or fail seen within the limit
    bool done = false;
    bool fail = false;
    bool e0_extrapolated = false;
    long word_clocks = 0;          // CAL_CLOCKS register
    long word_clocks_counted = 0;  // clk_word edges from the start write until done or fail is seen
    std::uint16_t status = 0;
    int phase = 0;
    std::array<int, 3> code{};
    std::array<int, 3> trim{};
    std::array<double, 4> edge{};  // codes
};

struct LatchRegisters {
    std::array<int, 3> code{};
    std::array<int, 3> trim{};
};

void power_up(Link &link);
LatchRegisters read_latches(Link &link);

// Writes the boost of the parameter set while idle, then start, and polls STATUS. With
// `leave_training`, the transmitter is told to send PRBS7 once done is seen.
Calibration calibrate(Link &link, int boost, bool leave_training = true, long limit = calibration_limit);

// Polls STATUS for lock; returns the host cycles it took, or -1.
long wait_for_lock(Link &link, long limit = lock_limit);

struct PrbsRun {
    bool locked = false;
    long lock_lost = 0;  // STATUS polls without lock after it was first seen
    long bits = 0;
    long errors = 0;
    long checker_errors = 0;
    Margins margins;
};

// Waits for lock, then compares decoded bits with those sent until `bits` are compared, and
// reads the checker's own count after its handshake has settled.
PrbsRun run_prbs(Link &link, long bits, long lock_wait = lock_limit);

}  // namespace model
