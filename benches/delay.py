#!/usr/bin/env python3
import argparse
import sys

from lane import BENCHES, BIN, Step, bench_body, block_deck, environment, fail, figures, ngspice_all, one_thread, \
    require, write_deck


# The spaced sweep runs as two halves, each on its own wave file, at once with the 2 ns run, so the
# bench takes about as long as the longest of the three. The upper half opens with eight symbols at
# codes 56 to 63, which delay_table drops (--lead 8).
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
    parser.add_argument("--at-once", type=int, default=3, help="decks run at once, 1 to 3")
    at_once = parser.parse_args().at_once
    if not 1 <= at_once <= 3:
        fail("--at-once must be 1, 2 or 3")
    folder = environment()
    one_thread(folder)
    low, low_wave = sweep_half(folder, False)
    high, high_wave = sweep_half(folder, True)
    decks = [low, high, block_deck(folder, "line at the 2 ns period", "delay_2ns.sp")]
    with Step(f"spaced sweep halves and 2 ns run, {at_once} at once"):
        ngspice_all(decks, at_once)
    text, _ = figures([require(BIN / "delay_table", "the delay_table tool"), low_wave, high_wave, "--lead", "8",
                       "--period-wave", "delay_period_wave.txt"], folder)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
