#!/usr/bin/env python3
import subprocess
import sys
from pathlib import Path

from lane import ROOT, Step, bench_body, environment, fail, ngspice_all, require, write_deck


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
    lines = deck_source.read_text().splitlines()
    title = lines[0] if lines and lines[0].startswith("*") else f"* {lines[0] if lines else deck_source.name}"
    deck = write_deck(folder, deck_source.name, title, bench_body(deck_source))
    with Step(f"{deck_source.name} on the folded netlist"):
        ngspice_all([deck], 1)
    result = subprocess.run([str(tool), *arguments[3:]], cwd=folder, capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        fail(f"{arguments[2]} exited {result.returncode}")
    sys.stdout.write(result.stdout)


if __name__ == "__main__":
    main()
