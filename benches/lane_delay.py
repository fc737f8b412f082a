#!/usr/bin/env python3
import sys

from folded_deck import signoff_start_up
from lane import BENCHES, BIN, DECKS_AT_ONCE, Step, bench_body, environment, fail, figures, ngspice_all, require, run, \
    write_deck

T0_NS = 10.0
SYMBOLS = 14
SETTLE_SYMBOLS = 4
TRACES = ("8mm", "25mm")


# One deck a trace, both at once unless LIRA_DECKS_AT_ONCE is 1, as in CI, where each holds a whole
# receiver beside the lanes. The deck is written for the 25 mm trace, and the 8 mm copy swaps the
# trace's subcircuit and the wave's name.
def trace_deck(folder, trace):
    source = require(BENCHES / "lane_delay.sp", "the lane delay deck")
    wave = f"lane_delay_{trace}.txt"
    body = []
    for line in bench_body(source):
        line = line.replace("lane_delay_wave.txt", wave)
        body.append(line.replace("trace_25mm", f"trace_{trace}"))
    if not any(wave in line for line in body):
        fail("lane_delay.sp writes no lane_delay_wave.txt")
    if not any(f"xtrace tx_out pad trace_{trace}" in line for line in body):
        fail("lane_delay.sp has no 25 mm trace to swap")
    return write_deck(folder, f"lane_delay_{trace}.sp", f"* lira-edge sampling delay at code 0, {trace} trace",
                      body), wave


def main():
    folder = environment()
    signoff_start_up(folder)
    run([BIN / "tx_pwl", "--pattern", "alternate", "--symbols", str(SYMBOLS), "--t0-ns", str(T0_NS),
         "--out-source", "tx_source.spice", "--out-bits", "sent_bits.txt"], folder / "tx_pwl.log", folder)
    decks = [trace_deck(folder, trace) for trace in TRACES]
    at_once = min(DECKS_AT_ONCE, len(decks))
    with Step(f"both traces, {at_once} at once"):
        ngspice_all([deck for deck, _ in decks], at_once)
    text, _ = figures([require(BIN / "lane_delay", "the lane_delay tool"),
                       "--wave-8mm", decks[0][1], "--wave-25mm", decks[1][1], "--t0-ns", str(T0_NS),
                       "--symbols", str(SYMBOLS), "--settle", str(SETTLE_SYMBOLS)], folder)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
