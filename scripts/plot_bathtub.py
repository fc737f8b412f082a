#!/usr/bin/env python3
import argparse
import math
from statistics import NormalDist

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from bench_figures import FigureError, figure, read_figures

COLOURS = {1: "tab:red", 2: "tab:green", 3: "tab:purple"}
TARGET = 1e-12


def read_rows(path):
    with open(path) as source:
        header = source.readline().split()
        if header != ["offset_ps", "latch", "errors", "decisions"]:
            raise SystemExit(f"{path}: header is {' '.join(header)!r}, not offset_ps latch errors decisions")
        rows = {1: [], 2: [], 3: []}
        for number, line in enumerate(source, start=2):
            fields = line.split()
            if len(fields) != 4:
                raise SystemExit(f"{path}:{number}: expected four fields, found {len(fields)}")
            try:
                offset, latch, errors, decisions = float(fields[0]), int(fields[1]), int(fields[2]), int(fields[3])
            except ValueError:
                raise SystemExit(f"{path}:{number}: not a number in {line.strip()!r}")
            if latch not in rows or decisions <= 0 or not 0 <= errors <= decisions:
                raise SystemExit(f"{path}:{number}: latch or counts out of range in {line.strip()!r}")
            rows[latch].append((offset, errors, decisions))
    for latch, points in rows.items():
        if len(points) < 3:
            raise SystemExit(f"{path}: latch {latch} has {len(points)} rows")
    return rows


def trace_of(figures, path):
    traces = [name[len("cal_word_clocks_"):] for name in figures
              if name.startswith("cal_word_clocks_") and not name.startswith("cal_word_clocks_counted_")]
    if len(traces) != 1:
        raise SystemExit(f"{path}: expected the calibration of one trace, found {len(traces)}")
    return traces[0]


def one(values, what):
    if len(values) != 1:
        raise SystemExit(f"the corners differ in {what}")
    return values.pop()


# The fitted line Q = (mean - x) / sigma on the late side, (x - mean) / sigma on the early one.
def extrapolation(figures, path, side, latch):
    suffix = f"_{side}_latch{latch}"
    mean = figure(figures, "mean_ps" + suffix, path)
    sigma = figure(figures, "sigma_ps" + suffix, path)
    share = figure(figures, "share" + suffix, path)
    start = figure(figures, ("fit_first_ps" if side == "late" else "fit_last_ps") + suffix, path)
    q_end = -NormalDist().inv_cdf(0.1 * TARGET / share)
    end = mean - sigma * q_end if side == "late" else mean + sigma * q_end
    steps = 60
    offsets = [start + (end - start) * k / steps for k in range(steps + 1)]
    rates = []
    for x in offsets:
        q = (mean - x) / sigma if side == "late" else (x - mean) / sigma
        rates.append(share * 0.5 * math.erfc(q / math.sqrt(2)))
    return offsets, rates


def main():
    parser = argparse.ArgumentParser(
        description="Draws the link model's bathtub of each latch at each corner from link_model --bathtub "
        "rows and figures, the counted rates solid and the fitted tails dashed, into a PNG.")
    parser.add_argument("run", help="name of the run, shown in the title")
    parser.add_argument("--corner", nargs=3, action="append", required=True, metavar=("NAME", "ROWS", "FIGURES"))
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()

    corners = arguments.corner
    drawing, panels = plt.subplots(1, len(corners), figsize=(3.3 * len(corners), 3.9), dpi=100, sharey=True,
                                   squeeze=False)
    symbols = set()
    conditions = set()
    traces = set()
    for axes, (name, rows_path, figures_path) in zip(panels[0], corners):
        rows = read_rows(rows_path)
        figures = read_figures(figures_path)
        floor = figure(figures, "bathtub_floor", figures_path)
        symbols.add(int(figure(figures, "bathtub_symbols", figures_path)))
        conditions.add((figure(figures, "jitter_ps_rms", figures_path), figure(figures, "noise_mv_rms", figures_path)))
        trace = trace_of(figures, figures_path)
        traces.add(trace)
        codes = "/".join(f"{figure(figures, f'code_{i}_{trace}', figures_path):.0f}" for i in (1, 2, 3))
        trims = "/".join(f"{figure(figures, f'trim_{i}_{trace}', figures_path):.0f}" for i in (1, 2, 3))

        for latch, points in rows.items():
            colour = COLOURS[latch]
            counted = [(offset, errors / decisions) for offset, errors, decisions in points if errors > 0]
            opening = figure(figures, f"opening_1e12_ps_latch{latch}", figures_path)
            counted_opening = figure(figures, f"opening_counted_ps_latch{latch}", figures_path)
            # Runs of counted points either side of the eye, drawn apart so that no line crosses it.
            centre = figure(figures, f"centre_ps_latch{latch}", figures_path)
            label = f"latch {latch}: {counted_opening:.0f} ps counted, {opening:.0f} ps at 1e-12"
            for part in ([p for p in counted if p[0] < centre], [p for p in counted if p[0] > centre]):
                if part:
                    axes.semilogy([p[0] for p in part], [p[1] for p in part], color=colour, linewidth=1.0,
                                  marker=".", markersize=2.5, label=label)
                    label = None
            for side in ("early", "late"):
                offsets, rates = extrapolation(figures, figures_path, side, latch)
                axes.semilogy(offsets, rates, color=colour, linewidth=1.0, linestyle="--")

        axes.axhline(floor, color="grey", linestyle=":", linewidth=0.8)
        axes.axhline(TARGET, color="black", linestyle=":", linewidth=0.8)
        axes.text(-195, floor * 1.6, f"counted floor {floor:.0e}", fontsize=6, color="grey")
        axes.text(-195, TARGET * 1.6, "1e-12", fontsize=6)
        axes.set_ylim(1e-14, 1)
        axes.set_xlim(-200, 200)
        axes.set_title(f"{name}, codes {codes}, trims {trims}", fontsize=8)
        axes.set_xlabel("sampling offset from trained instant (ps)", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=5.5, loc="lower center")
    panels[0][0].set_ylabel("latch decision error rate", fontsize=8)

    jitter, noise = one(conditions, "jitter or noise")
    count = one(symbols, "symbols a point")
    trace = one(traces, "trace").replace("mm", " mm")
    drawing.suptitle(f"{arguments.run}, {trace} trace, codes and trims as trained, {jitter:g} ps rms jitter, "
                     f"{noise:g} mV rms noise, {count} symbols a point\nDashed: Q-scale line fitted to each tail "
                     "(points with 10 errors or more, up to 0.1 of the side's share), extrapolated", fontsize=7)
    drawing.tight_layout()
    drawing.savefig(arguments.out)


if __name__ == "__main__":
    try:
        main()
    except FigureError as error:
        raise SystemExit(f"plot_bathtub: {error}")
