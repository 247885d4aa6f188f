"""The datasheet's plots, from the results in a build folder."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from frontend.waveform import RecordError, numeric_rows, read_wrdata

MODEL_CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot"]
COMPARE_HEADER = ["amplitude_vpp", "model_v", "transistor_v", "transistor_pce_pct", "drift_mv_us"]
SWEEP_HEADER = ["amplitude_vpp", "supply_v"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red", "sf_hot": "tab:orange"}
SIZE = (6.0, 3.6)
DPI = 110


class PlotError(ValueError):
    """Results that can't be plotted."""


# inputs

def run_file(build, bench, corner, name):
    """A file of one bench run, from signoff run's folder, make sweeps' or else signoff sim's."""
    candidates = [
        Path(build) / "signoff" / "frontend" / "spec" / bench / corner / name,
        Path(build) / "sweeps" / "spec" / bench / corner / name,
        Path(build) / "signoff" / f"frontend.sim.{bench}" / "spec" / bench / corner / name,
    ]
    for path in candidates:
        if path.is_file():
            print(f"plots: reading {path}")
            return path
    raise PlotError(f"no {name} for {bench} at {corner}: looked for " + " and ".join(map(str, candidates)))


def read_table(path, header):
    """A csv file with exactly this header, every value a finite number, amplitude rising."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        found = next(reader, None)
        if found != header:
            raise PlotError(f"{path}: header {found} is not {header}")
        try:
            table = numeric_rows(path, reader, len(header))
        except RecordError as error:
            raise PlotError(str(error)) from None
    if np.any(np.diff(table[:, 0]) <= 0):
        raise PlotError(f"{path}: amplitude does not rise from row to row")
    return {name: table[:, column] for column, name in enumerate(header)}


def compare_file(build, corner):
    return run_file(build, "model", corner, "compare.csv")


def sweep_file(build, corner):
    path = Path(build) / "model" / f"sweep_{corner}.csv"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    print(f"plots: reading {path}")
    return path


def waveform(path, names):
    try:
        return read_wrdata(path, names)
    except RecordError as error:
        raise PlotError(str(error)) from None


def save(figure, out, name):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    target = out / f"{name}.png"
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {target}")
    return target


# plots

def plot_startup(build, out):
    """Supply from carrier onset at 4.5 Vpp, ss_cold."""
    time, (supply,) = waveform(run_file(build, "carrier", "ss_cold", "pce.dat"), ["vload"])

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time * 1e6, supply, color=COLOURS["ss_cold"], linewidth=0.8, label="VDD")
    axes.axhline(1.1, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(1.2, color="black", linestyle=":", linewidth=0.8)
    axes.text(0.05, 1.1, "1.1 V", va="bottom", fontsize=8, color="grey")
    axes.text(0.05, 1.2, "1.2 V", va="bottom", fontsize=8)
    axes.set_xlabel("time from carrier onset (us)")
    axes.set_ylabel("supply (V)")
    axes.set_title("Start-up at 4.5 Vpp, ss_cold", fontsize=10)
    axes.set_xlim(0, time[-1] * 1e6)
    axes.set_ylim(0, 1.5)
    axes.grid(alpha=0.3)
    return save(figure, out, "startup")


def plot_reset(build, out):
    """POR_N and VDD on the reset's 1 ms ramps, tt."""
    time, (supply, reset) = waveform(run_file(build, "por", "tt", "por.dat"), ["v(VDD)", "v(POR_N)"])

    figure, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.5, SIZE[1]))
    left.plot(time * 1e3, supply, color="black", linewidth=0.9, label="VDD")
    left.plot(time * 1e3, reset, color=COLOURS["tt"], linewidth=0.9, label="POR_N")
    left.set_xlabel("time (ms)")
    left.set_ylabel("voltage (V)")
    left.legend(fontsize=8, loc="upper right")
    left.grid(alpha=0.3)

    right.axvspan(0.85, 1.1, color="green", alpha=0.1, linewidth=0, label="release range")
    rising = time <= time[np.argmax(supply)]
    right.plot(supply[rising], reset[rising], color=COLOURS["tt"], linewidth=0.9, label="rising")
    right.plot(supply[~rising], reset[~rising], color=COLOURS["ff_hot"], linewidth=0.9, linestyle="--", label="falling")
    right.set_xlabel("VDD (V)")
    right.set_ylabel("POR_N (V)")
    right.set_xlim(0, max(supply) * 1.02)
    right.legend(fontsize=8, loc="upper left")
    right.grid(alpha=0.3)

    figure.suptitle("Reset on 1 ms ramps, tt", fontsize=10)
    return save(figure, out, "reset")


def plot_supply(build, out):
    """Supply against amplitude: the model's sweep and the compare points, every model corner."""
    tables = {
        corner: (read_table(sweep_file(build, corner), SWEEP_HEADER), read_table(compare_file(build, corner), COMPARE_HEADER))
        for corner in MODEL_CORNERS
    }

    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (sweep, compare) in tables.items():
        colour = COLOURS[corner]
        axes.plot(sweep["amplitude_vpp"], sweep["supply_v"], color=colour, linewidth=1.0, label=f"{corner}, model")
        axes.plot(compare["amplitude_vpp"], compare["transistor_v"], "o", color=colour, markersize=4)
        axes.plot(compare["amplitude_vpp"], compare["model_v"], "x", color=colour, markersize=4)
    axes.plot([], [], "o", color="grey", markersize=4, label="transistors")
    axes.plot([], [], "x", color="grey", markersize=4, label="model at the same points")
    axes.set_xlabel("carrier amplitude (Vpp)")
    axes.set_ylabel("supply (V)")
    axes.set_title("Supply against amplitude into 45 kOhm", fontsize=10)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(alpha=0.3)
    return save(figure, out, "supply")


def plot_efficiency(build, out):
    """Efficiency of the transistors against amplitude, every model corner."""
    tables = {corner: read_table(compare_file(build, corner), COMPARE_HEADER) for corner in MODEL_CORNERS}

    figure, axes = plt.subplots(figsize=SIZE)
    for corner, compare in tables.items():
        axes.plot(
            compare["amplitude_vpp"], compare["transistor_pce_pct"], "o-", color=COLOURS[corner], markersize=4,
            linewidth=1.0, label=corner,
        )
    axes.set_xlabel("carrier amplitude (Vpp)")
    axes.set_ylabel("efficiency (%)")
    axes.set_title("Efficiency against amplitude, transistors", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    return save(figure, out, "efficiency")


PLOTS = {
    "startup": plot_startup,
    "reset": plot_reset,
    "supply": plot_supply,
    "efficiency": plot_efficiency,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", nargs="?", default="build", help="build folder (default build)")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), default=list(PLOTS), help="plots to make")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNGs")
    args = parser.parse_args(argv)

    failed = 0
    for name in args.only:
        try:
            PLOTS[name](args.build, args.out)
        except PlotError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
