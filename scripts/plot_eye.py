#!/usr/bin/env python3
import argparse
from pathlib import Path

import matplotlib
import numpy

from bench_figures import FigureError, read_figures

matplotlib.use("Agg")
import matplotlib.pyplot as plt

def read_wave(path):
    with open(path) as source:
        names = source.readline().split()
    data = numpy.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SystemExit(f"plot_eye: {path} does not hold one column a vector")
    return {name: data[:, i] for i, name in enumerate(names)}


def crossings(time, value, level, rising):
    above = value > level
    index = numpy.where(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def draw_corner(axes, folder, settle_ns):
    try:
        figures = read_figures(folder / "command.log")
    except FigureError as error:
        raise SystemExit(f"plot_eye: {error}")
    needed = [f"{name}_{latch}" for name in ("code", "trim") for latch in (1, 2, 3)]
    needed += [f"aperture_ps_latch{latch}" for latch in (1, 2, 3)]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise SystemExit(f"plot_eye: {folder}/command.log lacks {', '.join(missing)}")
    waves = sorted(folder.glob("segment*/lane_wave.txt")) or [folder / "lane_wave.txt"]

    offsets = {1: [], 2: [], 3: []}
    symbols = 0
    for path in waves:
        if not path.is_file():
            raise SystemExit(f"plot_eye: {path} is missing")
        wave = read_wave(path)
        time = wave["time"]
        signal = wave["v(outp)"] - wave["v(outn)"]
        threshold = 0.5 * numpy.mean(wave["v(vdd)"])
        starts = crossings(time, signal, 0.0, True)
        starts = starts[(starts > settle_ns * 1e-9) & (starts < time[-1] - 2.3e-9)]
        symbols += starts.size

        for start in starts:
            window = (time > start - 0.3e-9) & (time < start + 2.2e-9)
            axes.plot((time[window] - start) * 1e9, signal[window] * 1e3, color="tab:blue", alpha=0.12,
                      linewidth=0.6)

        for latch in offsets:
            clocks = crossings(time, wave[f"v(dly{latch})"], threshold, True)
            aperture = figures[f"aperture_ps_latch{latch}"] * 1e-12
            for start in starts:
                after = clocks[clocks > start]
                if after.size:
                    offsets[latch].append(after[0] - start + aperture)

    for latch, colour in zip((1, 2, 3), ("tab:red", "tab:green", "tab:purple")):
        if not offsets[latch]:
            raise SystemExit(f"plot_eye: latch {latch} has no clock edge in {folder}")
        instant = numpy.mean(offsets[latch]) * 1e9
        axes.axvline(instant, color=colour, linestyle="--", linewidth=1.0,
                     label=f"latch {latch}: {instant:.3f} ns (code {figures[f'code_{latch}']:.0f}, "
                     f"trim {figures[f'trim_{latch}']:.0f})")
    return symbols


def main():
    parser = argparse.ArgumentParser(
        description="Draws the eye of outp - outn at the latch inputs of lane bench runs, folded on each "
        "symbol's own rising crossing, with each latch's mean sampling instant (latch clock plus the "
        "aperture at its trim), one panel a corner.")
    parser.add_argument("--lane", nargs=2, action="append", metavar=("CORNER", "FOLDER"), required=True,
                        help="a corner and its lane bench folder (spec/lane/CORNER of a sign-off run)")
    parser.add_argument("--settle-ns", type=float, default=26.0)
    parser.add_argument("--caption", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()

    figure, panels = plt.subplots(1, len(arguments.lane), figsize=(4.0 * len(arguments.lane), 3.6), dpi=100,
                                  sharey=True, squeeze=False)
    for axes, (corner, folder) in zip(panels[0], arguments.lane):
        symbols = draw_corner(axes, Path(folder), arguments.settle_ns)
        axes.set_title(f"{corner}, {symbols} symbols", fontsize=9)
        axes.set_xlabel("time from the symbol's rising crossing (ns)", fontsize=8)
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=6, loc="lower left")
        axes.tick_params(labelsize=7)
    panels[0][0].set_ylabel("outp - outn (mV)", fontsize=8)
    figure.suptitle(arguments.caption, fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.out)


if __name__ == "__main__":
    main()
