#!/usr/bin/env python3
import sys

from lane import ROOT, Step, bench_body, environment, fail, figures, ngspice_all, require, write_deck


# ngspice runs as the sign-off runs a deck bench, so that the figures differ from the deck bench's
# only by the folded netlist.
def signoff_start_up(folder):
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       "set ngbehavior=hsa\n")


def main():
    arguments = sys.argv[1:]
    if len(arguments) < 3 or arguments[1] != "--":
        fail("usage: folded_deck.py DECK -- POST_TOOL [ARGUMENT ...]")
    deck_source = require(ROOT / arguments[0], "the deck")
    tool = require(ROOT / arguments[2], "the post tool")
    folder = environment()
    signoff_start_up(folder)
    title = deck_source.read_text().partition("\n")[0]
    deck = write_deck(folder, deck_source.name, f"* {title}", bench_body(deck_source))
    with Step(f"{deck_source.name} on the folded netlist"):
        ngspice_all([deck], 1)
    text, _ = figures([tool, *arguments[3:]], folder)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
