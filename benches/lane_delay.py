#!/usr/bin/env python3
import sys

from folded_deck import signoff_start_up
from lane import BIN, DECKS_AT_ONCE, Step, environment, figures, ngspice_all, require, run, trace_deck

T0_NS = 10.0
SYMBOLS = 14
SETTLE_SYMBOLS = 4
TRACES = ("8mm", "25mm")


def main():
    folder = environment()
    signoff_start_up(folder)
    run([BIN / "tx_pwl", "--pattern", "alternate", "--symbols", str(SYMBOLS), "--t0-ns", str(T0_NS),
         "--out-source", "tx_source.spice", "--out-bits", "sent_bits.txt"], folder / "tx_pwl.log", folder)
    # One deck a trace, both at once unless LIRA_DECKS_AT_ONCE is 1, as in CI, where each holds a whole
    # receiver beside the lanes.
    decks = [trace_deck(folder, "lane_delay", trace, "lira-edge sampling delay at code 0") for trace in TRACES]
    at_once = min(DECKS_AT_ONCE, len(decks))
    with Step(f"both traces, {at_once} at once"):
        ngspice_all([deck for deck, _ in decks], at_once)
    text, _ = figures([require(BIN / "lane_delay", "the lane_delay tool"),
                       "--wave-8mm", decks[0][1], "--wave-25mm", decks[1][1], "--t0-ns", str(T0_NS),
                       "--symbols", str(SYMBOLS), "--settle", str(SETTLE_SYMBOLS)], folder)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
