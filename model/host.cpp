#include "model/host.hpp"

#include <stdexcept>

namespace model {

void power_up(Link &link) {
    link.reset(4);
    link.host_cycles(8);
}

LatchRegisters read_latches(Link &link) {
    LatchRegisters latches;
    for (int i = 0; i < 3; ++i) {
        std::uint16_t value = link.read(reg::latch1 + i);
        latches.code[i] = value & 0x7f;
        latches.trim[i] = signed_trim((value >> 8) & 0x1fu);
    }
    return latches;
}

Calibration calibrate(Link &link, int boost, bool leave_training, long limit) {
    const std::uint16_t boost_bits = static_cast<std::uint16_t>((boost & 3) << 1);
    link.write(reg::control, boost_bits);
    link.write(reg::control, boost_bits | reg::start);
    const long first_clock = link.word_clocks();

    Calibration result;
    for (long cycle = 0; cycle < limit; ++cycle) {
        std::uint16_t status = link.read(reg::status);
        if (status & (reg::done | reg::fail)) {
            result.finished = true;
            break;
        }
        link.host_cycles(1);
    }
    result.word_clocks_counted = link.word_clocks() - first_clock;
    result.status = link.read(reg::status);
    result.done = result.status & reg::done;
    result.fail = result.status & reg::fail;
    result.e0_extrapolated = result.status & reg::e0_extrapolated;
    if (result.done && leave_training) link.source().set_pattern(Pattern::prbs7);

    result.word_clocks = link.read(reg::cal_clocks);
    result.phase = link.read(reg::phase) & 7;
    auto latches = read_latches(link);
    result.code = latches.code;
    result.trim = latches.trim;
    for (int k = 0; k < 4; ++k) result.edge[k] = (link.read(reg::edge0 + k) & 0x7ff) / 16.0;
    return result;
}

long wait_for_lock(Link &link, long limit) {
    for (long cycle = 0; cycle < limit; ++cycle) {
        if (link.read(reg::status) & reg::lock) return cycle;
        link.host_cycles(1);
    }
    return -1;
}

PrbsRun run_prbs(Link &link, long bits, long lock_wait) {
    PrbsRun run;
    run.locked = wait_for_lock(link, lock_wait) >= 0;
    if (!run.locked) return run;

    // The count is read at lock and again at the end. Before lock the checker counts every run of
    // seven zeros, and the seam between the training pattern and PRBS7 can hold one.
    const long errors_at_lock = link.read(reg::errors);

    const long first_bits = link.bits_compared();
    const long first_errors = link.bit_errors();
    link.compare(true);
    link.measure_margins(true);
    // A symbol carries 2 bits every 2 ns, 10 bits a host cycle, so twice the cycles is ample.
    const long limit = bits / 5 + 1000;
    for (long cycles = 0; link.bits_compared() - first_bits < bits; cycles += 16) {
        if (cycles > limit) throw std::runtime_error("PRBS7 run stalled: no symbols decoded");
        link.host_cycles(16);
        if (!(link.read(reg::status) & reg::lock)) ++run.lock_lost;
    }
    link.compare(false);
    link.measure_margins(false);
    run.bits = link.bits_compared() - first_bits;
    run.errors = link.bit_errors() - first_errors;
    run.margins = link.margins();

    link.host_cycles(64);
    run.checker_errors = link.read(reg::errors) - errors_at_lock;
    return run;
}

}  // namespace model
