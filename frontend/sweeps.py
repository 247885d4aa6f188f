"""Long runs on the fitted envelope model: supply against amplitude, and hold-up through gaps."""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

import numpy as np

from frontend.model_bench import LOAD, BenchError, deck, ngspice, value, write_card
from frontend.waveform import RecordError, read_wrdata

SWEEP = (1.5, 6.0)

# a carrier gap, then reader pulses: 80% and 90% are the least modulation depths in use, and 2 us
# and 12.5 us span the pulse widths from the shortest to the longest Tari
HOLDUP_CASES = (
    ("gap", 1.0, 2e-6),
    ("pulse", 0.8, 2e-6),
    ("pulse", 0.9, 2e-6),
    ("pulse", 1.0, 2e-6),
    ("pulse", 0.9, 12.5e-6),
)
HOLDUP_AMPLITUDE = 4.5


def corners(out):
    found = sorted(path for path in (Path(out) / "spec" / "model").glob("*") if path.is_dir())
    if not found:
        raise BenchError(f"{out} holds no model runs")
    return found


def why_failed(folder):
    log = folder / "command.log"
    if not log.is_file():
        return "no command log"
    lines = [line for line in log.read_text().splitlines() if line.startswith("model:")]
    return lines[-1] if lines else "the run printed no figure"


def collect(out, target):
    """Each corner's sweep of the model from 1.5 to 6 Vpp and its comparison with the transistors.
    A corner whose run failed is recorded with the reason."""
    target.mkdir(parents=True, exist_ok=True)
    summary, status = [], 0
    for folder in corners(out):
        corner = folder.name
        if not (folder / "compare.csv").is_file():
            summary.append([corner, "", "", "", "", "", why_failed(folder)])
            status = 1
            continue
        amplitude, (supply,) = read_wrdata(folder / "supply.dat", ["supply"], scale="v-sweep")
        inside = (amplitude >= SWEEP[0] - 1e-9) & (amplitude <= SWEEP[1] + 1e-9)
        with open(target / f"sweep_{corner}.csv", "w", newline="") as handle:
            table = csv.writer(handle)
            table.writerow(["amplitude_vpp", "supply_v"])
            table.writerows([f"{a:.4g}", f"{v:.5f}"] for a, v in zip(amplitude[inside], supply[inside]))

        with open(folder / "compare.csv") as handle:
            rows = list(csv.DictReader(handle))
        error = max(abs(float(row["model_v"]) - float(row["transistor_v"])) for row in rows)

        def at(level):
            return f"{float(np.interp(level, amplitude, supply)):.4f}"

        summary.append([corner, f"{1e3 * error:.1f}", at(1.5), at(3.0), at(4.5), at(6.0), "ok"])

    with open(target / "sweeps.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["corner", "err_mv", "supply_1v5_v", "supply_3v_v", "supply_4v5_v", "supply_6v_v", "status"])
        table.writerows(summary)
    for row in summary:
        print(" ".join(row))
    return status


def holdup(out, target):
    """The fitted model at 4.5 Vpp through each gap and pulse, at every corner with a fit."""
    target.mkdir(parents=True, exist_ok=True)
    results = []
    for folder in corners(out):
        if not (folder / "params.json").is_file():
            results.append([folder.name, "", "", "", "", "", "", "no fit: " + why_failed(folder)])
            continue
        params = json.loads((folder / "params.json").read_text())
        work = target / "holdup" / folder.name
        work.mkdir(parents=True, exist_ok=True)
        (work / "frontend.osdi").write_bytes((folder / "frontend.osdi").read_bytes())
        write_card(work, params)
        for kind, depth, width in HOLDUP_CASES:
            name = f"{kind}_{depth:g}_{width * 1e6:g}us"
            settings = {"vpp": HOLDUP_AMPLITUDE, "depth": depth, "width": width, "tstop": 1e-6 + width + 3e-6,
                        "rlogic": LOAD}
            path = deck("model_holdup.sp", work, name, settings, {})
            text = ngspice(path, may_fail=("below_1v0", "below_0v85"))
            figures = [value(text, figure, path) for figure in ("settled_v", "lowest_v", "hold_1v0_us", "hold_0v85_us")]
            held = ["beyond the pulse" if re.search(rf"(?im)^\s*{measure}\b.*failed", text) else f"{hold:.3f}"
                    for measure, hold in (("below_1v0", figures[2]), ("below_0v85", figures[3]))]
            results.append([folder.name, kind, f"{depth:g}", f"{width * 1e6:g}", f"{figures[0]:.4f}",
                            f"{figures[1]:.4f}", *held])

    with open(target / "holdup.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["corner", "kind", "depth", "width_us", "settled_v", "lowest_v", "hold_1v0_us", "hold_0v85_us"])
        table.writerows(results)
    for row in results:
        print(" ".join(row))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["collect", "holdup"])
    parser.add_argument("out", help="signoff's output folder of the model runs")
    parser.add_argument("--target", default="build/model", help="folder for the results")
    args = parser.parse_args(argv)
    try:
        return {"collect": collect, "holdup": holdup}[args.what](args.out, Path(args.target))
    except (BenchError, RecordError, OSError, ValueError, KeyError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
