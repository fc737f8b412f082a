#!/usr/bin/env python3
import sys

from folded_deck import signoff_start_up
from lane import BIN, DECKS_AT_ONCE, REGISTER_EDGE_PS, REGISTER_OHMS, Step, environment, figures, ngspice_all, \
    require, run, trace_deck

T0_NS = 10.0
SETTLE_SYMBOLS = 3
TIMED_SYMBOLS = 12
TRACES = ("8mm", "25mm")
# Three codes a block, one a latch, every eighth code from 84 to 124. The line reaches 1.4 ns between
# codes 80 and 120 at the three corners, so the grid spans the codes at which it must still reset.
BLOCKS = ((84, 92, 100), (108, 116, 124))
# The codes move this long after the transmitter's edge of a block's first symbol, which is dropped, and
# after the latch clock of the block before's last symbol, which must come before this symbol's launch.
CODE_LAG_NS = 0.5


def symbol_count():
    return len(BLOCKS) * (SETTLE_SYMBOLS + TIMED_SYMBOLS) + 1


# Each code bit a register output behind 1 kohm, with 100 ps edges where it moves between blocks.
def code_sources(folder):
    lines = []
    for latch in range(3):
        for bit in range(6, -1, -1):
            name = f"code{latch + 1}_{bit}"
            levels = [block[latch] >> bit & 1 for block in BLOCKS]
            if len(set(levels)) == 1:
                lines.append(f"r{name} {name} {'vdd' if levels[0] else '0'} {REGISTER_OHMS}")
                continue
            points = [f"0 {{vdd*{levels[0]}}}"]
            for index in range(1, len(BLOCKS)):
                if levels[index] == levels[index - 1]:
                    continue
                at_ns = T0_NS + 2.0 * index * (SETTLE_SYMBOLS + TIMED_SYMBOLS) + CODE_LAG_NS
                points.append(f"{at_ns:.3f}n {{vdd*{levels[index - 1]}}}")
                points.append(f"{at_ns + REGISTER_EDGE_PS / 1000:.3f}n {{vdd*{levels[index]}}}")
            lines.append(f"v{name}_drive {name}_drive 0 pwl({' '.join(points)})")
            lines.append(f"r{name} {name}_drive {name} {REGISTER_OHMS}")
    (folder / "code_sources.spice").write_text("\n".join(lines) + "\n")


def main():
    folder = environment()
    signoff_start_up(folder)
    run([BIN / "tx_pwl", "--pattern", "prbs7", "--symbols", str(symbol_count()), "--t0-ns", str(T0_NS),
         "--out-source", "tx_source.spice", "--out-bits", "sent_bits.txt"], folder / "tx_pwl.log", folder)
    code_sources(folder)
    stop = f".tran 5p {T0_NS + 2.0 * symbol_count() + 1.0:g}n 0 10p"
    decks = [trace_deck(folder, "lane_range", trace, "lira-edge sampling delay range", needed=[stop])
             for trace in TRACES]
    at_once = min(DECKS_AT_ONCE, len(decks))
    with Step(f"both traces, {at_once} at once"):
        ngspice_all([deck for deck, _ in decks], at_once)
    codes = ",".join(str(code) for block in BLOCKS for code in block)
    text, _ = figures([require(BIN / "lane_range", "the lane_range tool"),
                       "--wave-8mm", decks[0][1], "--wave-25mm", decks[1][1], "--t0-ns", str(T0_NS),
                       "--codes", codes, "--settle", str(SETTLE_SYMBOLS), "--timed", str(TIMED_SYMBOLS)], folder)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
