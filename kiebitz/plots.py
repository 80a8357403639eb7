# ----------------------------------------------------------------------
# plots.py   Eye plot of a lane run
# ----------------------------------------------------------------------
"""Eye of the CTLE output from a lane run folder.

    python3 -m kiebitz.plots eye build/lane/tt/lane doc/eye_tt.png

Traces are folded over two UI around the sampling instant and coloured
by the previous bit, with the two slicer thresholds drawn across.
"""

import argparse
import json
import pathlib
import sys

import numpy as np

from . import waves


class PlotError(Exception):
    pass


def eye_traces(time, ctle, summary):
    ui, first = summary["ui"], summary["first_bit"]
    centre = summary["sampled_instant"]
    start_bit = summary["settle_bits"]
    stop_bit = start_bit + summary["compare_bits"]
    grid = np.linspace(-ui, ui, 201)
    traces = []
    for index in range(start_bit, stop_bit):
        instants = first + index * ui + centre + grid
        if instants[0] < time[0] or instants[-1] > time[-1]:
            continue
        traces.append((summary["bits"][index - 1], np.interp(instants, time, ctle)))
    if not traces:
        raise PlotError("the run holds no complete trace")
    return grid, traces


def plot_eye(folder, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = pathlib.Path(folder)
    try:
        summary = json.loads((folder / "lane_eye.json").read_text())
        time, vectors = waves.read_wrdata(folder / "lane_waves.txt", ["v(xlane.ctlep)", "v(xlane.ctlen)"])
    except (OSError, ValueError, waves.WaveError) as error:
        raise PlotError(f"cannot read the lane run in {folder}: {error}") from error
    ctle = vectors["v(xlane.ctlep)"] - vectors["v(xlane.ctlen)"]
    grid, traces = eye_traces(time, ctle, summary)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    colours = {1: "tab:red", 0: "tab:blue"}
    for previous, trace in traces:
        axes.plot(grid * 1e12, trace * 1e3, color=colours[previous], linewidth=0.4, alpha=0.35, rasterized=True)
    for level, previous in ((summary["threshold_up"], 1), (summary["threshold_lo"], 0)):
        axes.axhline(level * 1e3, color=colours[previous], linestyle="--", linewidth=1)
    axes.axvline(0, color="black", linewidth=0.8)
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel("CTLE output, differential (mV)")
    axes.set_title(f"PRBS7 at 16 Gb/s, {summary['corner']}, {summary['view']} lane "
                   f"({len(traces)} bits; red: previous bit 1)", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, pil_kwargs={"optimize": True})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("kind", choices=("eye",))
    parser.add_argument("folder")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        plot_eye(args.folder, args.output)
    except PlotError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
