#!/usr/bin/env python3
import argparse
import os
import sys

from lane import BENCHES, BIN, DECKS_AT_ONCE, Step, bench_body, committed_params, environment, fail, figures, \
    ngspice_all, one_thread, require, write_deck


# The spaced sweep runs as two halves, each on its own wave file, so the bench takes about as long
# as the longer half when both run at once. The upper half opens with eight symbols at codes 56 to
# 63, which delay_table drops (--lead 8). The 2 ns run is the model bench's own line deck, so the
# spaced edges are set against the line table of the committed parameter set of the corner, which
# that bench holds to its own run (params_current).
def sweep_half(folder, upper):
    wave = f"delay_wave_{'high' if upper else 'low'}.txt"
    body = [line.replace("delay_wave.txt", wave) for line in
            bench_body(require(BENCHES / "delay_sweep.sp", "the spaced sweep deck"))]
    if not any(wave in line for line in body):
        fail("delay_sweep.sp writes no delay_wave.txt")
    deck = write_deck(folder, f"delay_sweep_{'high' if upper else 'low'}.sp", "* lira-edge spaced sweep", body,
                      {"upper": int(upper)})
    return deck, wave


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--at-once", type=int, default=min(DECKS_AT_ONCE, 2), help="decks run at once, 1 or 2")
    at_once = parser.parse_args().at_once
    if not 1 <= at_once <= 2:
        fail("--at-once must be 1 or 2")
    folder = environment()
    one_thread(folder)
    params = require(committed_params(os.environ["SIGNOFF_CORNER"]), "the committed parameter set of the corner")
    low, low_wave = sweep_half(folder, False)
    high, high_wave = sweep_half(folder, True)
    with Step(f"spaced sweep halves, {at_once} at once"):
        ngspice_all([low, high], at_once)
    text, _ = figures([require(BIN / "delay_table", "the delay_table tool"), low_wave, high_wave, "--lead", "8",
                       "--period-params", params], folder)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
