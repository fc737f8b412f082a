#!/usr/bin/env python3
import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import bench_figures

COLUMNS = ["word_clock", "phase_id", "state", "pattern_phase", "code1", "code2", "code3", "trim1", "trim2", "trim3",
           "swap", "sel", "edge0", "edge1", "edge2", "edge3", "busy", "done"]
PHASES = {1: "align", 2: "trim 1", 3: "trim 2", 4: "trim 3", 5: "search 1", 6: "search 2", 7: "search 3",
          8: "check", 9: "vernier 1", 10: "vernier 2", 11: "vernier 3"}
COLOURS = {1: "tab:red", 2: "tab:green", 3: "tab:purple"}
EDGE_COLOURS = ["tab:gray", "tab:orange", "tab:blue", "tab:brown"]


def read_trace(path):
    with open(path) as source:
        header = source.readline().split()
        if header != COLUMNS:
            raise SystemExit(f"{path}: header is {' '.join(header)!r}, not the training trace's")
        trace = {name: [] for name in COLUMNS}
        for number, line in enumerate(source, start=2):
            fields = line.split()
            if len(fields) != len(COLUMNS):
                raise SystemExit(f"{path}:{number}: expected {len(COLUMNS)} fields, found {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise SystemExit(f"{path}:{number}: not a number in {line.strip()!r}")
            for name, value in zip(COLUMNS, values):
                trace[name].append(value)
    clocks = trace["word_clock"]
    if not clocks or clocks != [float(k) for k in range(len(clocks))]:
        raise SystemExit(f"{path}: word clocks do not run 0, 1, 2 ...")
    if trace["done"][-1] != 1:
        raise SystemExit(f"{path}: the trace does not end with done")
    return trace


def read_figures(path):
    figures = bench_figures.read_figures(path)
    for name in ("jitter_ps_rms", "noise_mv_rms", "seed"):
        bench_figures.figure(figures, name, path)
    return figures


def phase_spans(trace):
    spans = []
    start = 0
    phases = trace["phase_id"]
    for k in range(1, len(phases) + 1):
        if k == len(phases) or phases[k] != phases[start]:
            spans.append((int(phases[start]), trace["word_clock"][start], trace["word_clock"][k - 1]))
            start = k
    return spans


def main():
    parser = argparse.ArgumentParser(
        description="Draws the link model's training trace (codes, edges, trims and controls against word "
        "clocks, with the sequencer's phases) from link_model --training-trace rows into a PNG.")
    parser.add_argument("run", help="name of the run, shown in the title")
    parser.add_argument("trace", help="rows written by link_model --training-trace")
    parser.add_argument("--figures", required=True, help="link_model's printed figures of the same run")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()

    trace = read_trace(arguments.trace)
    clocks = trace["word_clock"]
    figures = read_figures(arguments.figures)
    lengths = [name[len("cal_word_clocks_"):] for name in figures
               if name.startswith("cal_word_clocks_") and not name.startswith("cal_word_clocks_counted_")]
    if len(lengths) != 1:
        raise SystemExit(f"{arguments.figures}: expected the calibration of one trace")
    length = lengths[0]
    if figures[f"cal_word_clocks_{length}"] != clocks[-1]:
        raise SystemExit(f"{arguments.trace}: ends at word clock {clocks[-1]:g}, CAL_CLOCKS read "
                         f"{figures[f'cal_word_clocks_{length}']:g}")
    drawing, (codes, trims, controls) = plt.subplots(3, 1, figsize=(7.2, 5.6), dpi=100, sharex=True,
                                                     gridspec_kw={"height_ratios": [3, 2, 1.3]})

    # PHASES
    for index, (phase, first, last) in enumerate(phase_spans(trace)):
        for axes in (codes, trims, controls):
            if index % 2:
                axes.axvspan(first, last + 1, color="0.92", linewidth=0)
        codes.text(0.5 * (first + last), 131, PHASES.get(phase, str(phase)), fontsize=6, ha="center", va="bottom",
                   rotation=90 if last - first < 150 else 0)

    # CODES AND EDGES
    for latch in (1, 2, 3):
        codes.step(clocks, trace[f"code{latch}"], where="post", color=COLOURS[latch], linewidth=1.0,
                   label=f"code {latch}")
        trims.step(clocks, trace[f"trim{latch}"], where="post", color=COLOURS[latch], linewidth=1.0,
                   label=f"trim {latch}")
    for k in range(4):
        edge = trace[f"edge{k}"]
        found = [i for i, value in enumerate(edge) if value != 0]
        if found:
            first = found[0]
            codes.step(clocks[first:], edge[first:], where="post", color=EDGE_COLOURS[k], linewidth=0.9,
                       linestyle="--", label=f"E{k} found, {edge[-1]:g}")

    # CONTROLS
    controls.step(clocks, trace["sel"], where="post", color="black", linewidth=0.9, label="sel")
    controls.step(clocks, trace["pattern_phase"], where="post", color="tab:cyan", linewidth=0.9,
                  label="pattern phase")
    swaps = [int(value) for value in trace["swap"]]
    for latch in (1, 2, 3):
        flag = [4.6 + 0.4 * latch if (swap >> (latch - 1)) & 1 else float("nan") for swap in swaps]
        controls.plot(clocks, flag, color=COLOURS[latch], linewidth=2.0, label=f"swap {latch}")

    codes.set_ylim(0, 130)
    codes.set_ylabel("delay code", fontsize=8)
    trims.set_ylabel("trim", fontsize=8)
    trims.set_ylim(-16, 16)
    controls.set_ylim(-0.5, 6.5)
    controls.set_ylabel("sel, phase", fontsize=8)
    controls.set_xlabel(f"word clocks from start (done at {int(clocks[-1])})", fontsize=8)
    controls.set_xlim(0, clocks[-1] + 1)
    for axes in (codes, trims, controls):
        axes.tick_params(labelsize=7)
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.0, 0.5))
    codes.set_title(f"{arguments.run}, {length.replace('mm', ' mm')} trace, {figures['jitter_ps_rms']:g} ps rms "
                    f"jitter, {figures['noise_mv_rms']:g} mV rms noise, seed {figures['seed']:.0f}\n"
                    "Logic outputs at every word clock, edges dashed from the word clock that stores them",
                    fontsize=7, pad=28)
    drawing.tight_layout()
    drawing.savefig(arguments.out)


if __name__ == "__main__":
    try:
        main()
    except bench_figures.FigureError as error:
        raise SystemExit(f"plot_training: {error}")
