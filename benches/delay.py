#!/usr/bin/env python3
import sys

from lane import BIN, Step, block_deck, environment, figures, ngspice_all, one_thread, require


# The spaced sweep and the 2 ns run are two decks run at once, so the bench takes as long as the
# sweep alone. delay_table reads both waves.
def main():
    folder = environment()
    one_thread(folder)
    with Step("spaced sweep and 2 ns run, at once"):
        ngspice_all([block_deck(folder, "spaced sweep", "delay_sweep.sp"),
                     block_deck(folder, "line at the 2 ns period", "delay_2ns.sp")])
    text, _ = figures([require(BIN / "delay_table", "the delay_table tool"), "delay_wave.txt",
                       "--period-wave", "delay_period_wave.txt"], folder)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
