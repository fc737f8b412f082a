#!/usr/bin/env python3
import argparse
import sys

from lane import BIN, Step, block_deck, environment, fail, figures, ngspice_all, one_thread, require


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--at-once", type=int, default=2, help="decks run at once, 1 or 2")
    at_once = parser.parse_args().at_once
    if not 1 <= at_once <= 2:
        fail("--at-once must be 1 or 2")
    folder = environment()
    one_thread(folder)
    # The spaced sweep and the 2 ns run go at once, so the bench takes about as long as the sweep.
    decks = [block_deck(folder, "spaced sweep", "delay_sweep.sp"),
             block_deck(folder, "line at the 2 ns period", "delay_2ns.sp")]
    with Step(f"spaced sweep and 2 ns run, {at_once} at once"):
        ngspice_all(decks, at_once)
    text, _ = figures([require(BIN / "delay_table", "the delay_table tool"), "delay_wave.txt",
                       "--period-wave", "delay_period_wave.txt"], folder)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
