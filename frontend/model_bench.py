"""Fit the envelope model at one corner and compare it with the whole front end."""

import argparse
import csv
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from frontend import fit
from frontend.pce import efficiency
from frontend.waveform import RecordError, read_wrdata

# Fit and comparison amplitudes share no point, so a model that only interpolated its fit
# points could not pass.
FIT_AMPLITUDES = (2.5, 3.5, 4.0, 5.0, 5.5, 6.5)
COMPARE_AMPLITUDES = (3.0, 3.25, 4.5, 5.25, 5.75, 6.0)
MAIN_AMPLITUDE = 4.5

BRIDGE_GRID = (0.2, 2.6, 0.1)
LOAD = 45e3
FREQUENCY = 915e6

# Transistor runs start from the model's supply. Below 3.5 Vpp the bridge's slope is weak, the
# supply settles with a time constant of about 0.12 us at ss_cold, and those runs take twice as
# long. A drift of 25 mV/us at the end then leaves at most about 4 mV to go.
FRONTEND_STOP = 0.4e-6
LOW_AMPLITUDE_STOP = 0.8e-6
PCE_PERIODS = 100
WORST_DRIFT_MV_US = 25.0

ROOT = Path(__file__).resolve().parent.parent
# a failed measure, and not the warnings of gmin or source stepping
NGSPICE_ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b).*|timestep too small|simulation\(s\) aborted|"
                           r"^\s*\.?meas\w*\s+\w+\s+\S+.*failed.*$|no such vector|undefined parameter")


class BenchError(Exception):
    pass


def deck(template, folder, name, params, files, record=None):
    """A bench deck for this run: its header and netlist includes pointed at signoff's files and
    its parameters set after the deck's own. record renames the file that the deck writes, so
    that runs side by side in one folder keep their own."""
    text = (ROOT / "benches" / template).read_text()
    for placeholder, path in files.items():
        text = text.replace(f".include {placeholder}\n", f'.include "{path}"\n')
    if record:
        written, own = record
        if f"wrdata {written} " not in text:
            raise BenchError(f"benches/{template} writes no {written}")
        text = text.replace(f"wrdata {written} ", f"wrdata {own} ")
    lines = "".join(f".param {key}={value}\n" for key, value in params.items())
    head, control, tail = text.partition("\n.control\n")
    if not control:
        raise BenchError(f"benches/{template} has no .control section")
    path = folder / f"{name}.sp"
    path.write_text(head + "\n" + lines + control + tail)
    return path


def ngspice(path, may_fail=()):
    """Run one deck in its folder, and return its log. Any error, or a failed measure not named in
    may_fail, fails."""
    log = path.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {path.name}")
    checked = "\n".join(line for line in text.splitlines()
                        if not any(re.search(rf"(?i)\b{name}\b.*failed", line) for name in may_fail))
    if found := NGSPICE_ERROR.search(checked):
        raise BenchError(f"{path.name}: {found.group(0).strip()}")
    if "Doing analysis at TEMP" not in text and "No. of Data Rows" not in text:
        raise BenchError(f"{path.name} ran no analysis")
    return text


def value(text, name, path):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise BenchError(f"{path.name} printed no {name}")
    number = float(found[-1])
    if not np.isfinite(number):
        raise BenchError(f"{path.name}: {name} is not finite")
    return number


def grid(low, high, step):
    return np.round(np.arange(low, high + step / 2, step), 6)


def side_by_side(task, items):
    """task on each item, results in the items' order. Every run finishes before the first error
    is raised. signoff runs this bench at four corners at once beside its other runs, so each
    takes a quarter of the cores, one ngspice thread a core: more runs than cores share the
    cache and cost more CPU each."""
    workers = max(1, min(len(items), len(os.sched_getaffinity(0)) // 4))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(task, item) for item in items]
    return [future.result() for future in futures]


def run_blocks(folder, files):
    supplies = grid(*BRIDGE_GRID)

    def bridge_run(level):
        params = {"vpp": level, "vlow": BRIDGE_GRID[0], "vhigh": BRIDGE_GRID[1], "vstep": BRIDGE_GRID[2]}
        return ngspice(deck("model_bridge.sp", folder, f"bridge_{level:g}", params, files))

    amplitude, supply, current = [], [], []
    for level, text in zip(FIT_AMPLITUDES, side_by_side(bridge_run, FIT_AMPLITUDES)):
        for held, flowing in fit.read_points(text, len(supplies)):
            amplitude.append(level)
            supply.append(held)
            current.append(flowing)

    ngspice(deck("model_limiter.sp", folder, "limiter", {}, files))
    limiter = read_wrdata(folder / "limiter.dat", ["limiter_a"], scale="v-sweep")
    ngspice(deck("model_quiescent.sp", folder, "quiescent", {}, files))
    _, (quiescent_supply, quiescent) = read_wrdata(folder / "quiescent.dat", ["supply", "quiescent_a"])
    return (amplitude, supply, current), (limiter[0], limiter[1][0]), (quiescent_supply, quiescent)


def fit_model(bridge, limiter, quiescent):
    params, residuals = {}, {}
    for name, fitter, data in (("bridge", fit.fit_bridge, bridge), ("limiter", fit.fit_limiter, limiter),
                               ("quiescent", fit.fit_quiescent, quiescent)):
        found, residuals[name] = fitter(*data)
        params |= {key: float(number) for key, number in found.items()}
    return params, residuals


def write_card(folder, params):
    card = " ".join(f"{key}={number:.9g}" for key, number in params.items())
    (folder / "model.spice").write_text(f".model fitted frontend {card}\n")


def run_model(folder, params, amplitudes):
    """The compiled model's settled supply, which must agree with the fit's own equations."""
    done = subprocess.run(["openvaf", str(ROOT / "model" / "frontend.va"), "-o", str(folder / "frontend.osdi")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"openvaf failed: {done.stderr.strip() or done.stdout.strip()}")
    write_card(folder, params)
    ngspice(deck("model_supply.sp", folder, "supply", {"rlogic": LOAD}, {}))
    sweep, (supply,) = read_wrdata(folder / "supply.dat", ["supply"], scale="v-sweep")

    settled = {}
    for level in amplitudes:
        at = np.flatnonzero(np.isclose(sweep, level, atol=1e-6))
        if len(at) != 1:
            raise BenchError(f"the model's sweep has no point at {level} Vpp")
        settled[level] = float(supply[at[0]])
        own = fit.settled_supply(params, level, LOAD)
        if abs(own - settled[level]) > 1e-3:
            raise BenchError(f"the compiled model gives {settled[level]:.4f} V at {level} Vpp and the fit's "
                             f"equations {own:.4f} V")
    return settled


def run_frontend(folder, files, level, start):
    stop = LOW_AMPLITUDE_STOP if level < 3.5 else FRONTEND_STOP
    params = {"vpp": level, "vstart": f"{start:.4f}", "tstop": stop}
    record = f"port_{level:g}.dat"
    path = deck("model_frontend.sp", folder, f"frontend_{level:g}", params, files, ("port.dat", record))
    text = ngspice(path)
    supply, drift = value(text, "supply_v", path), value(text, "drift_mv_us", path)
    if abs(drift) > WORST_DRIFT_MV_US:
        raise BenchError(f"{path.name}: the supply still drifts {drift:.1f} mV/us at the end")
    time, (port_voltage, port_current, load_voltage) = read_wrdata(folder / record, ["vport", "iport", "vload"])
    percent, _, _ = efficiency(time, port_voltage, port_current, load_voltage, LOAD, FREQUENCY, PCE_PERIODS, stop)
    return supply, drift, percent


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit-only", action="store_true",
                        help="stop after the fit and the model's own supply, without the whole front end")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        files = {"header.spice": os.environ["SIGNOFF_HEADER"], "cells.spice": os.environ["SIGNOFF_NETLIST"]}
    except KeyError as missing:
        print(f"model: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 2

    try:
        bridge, limiter, quiescent = run_blocks(folder, files)
        params, residuals = fit_model(bridge, limiter, quiescent)
        (folder / "params.json").write_text(json.dumps(params, indent=2) + "\n")
        model = run_model(folder, params, sorted({*COMPARE_AMPLITUDES, *FIT_AMPLITUDES}))

        rows = []
        if not args.fit_only:
            runs = side_by_side(lambda level: run_frontend(folder, files, level, model[level]), COMPARE_AMPLITUDES)
            rows = [(level, model[level], supply, percent, drift)
                    for level, (supply, drift, percent) in zip(COMPARE_AMPLITUDES, runs)]
    except (BenchError, fit.FitError, RecordError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, residual in residuals.items():
        print(f"{name}_fit_rms = {residual:.4g}")
    print(f"model_supply_v = {model[MAIN_AMPLITUDE]:.5f}")
    if args.fit_only:
        return 0

    with open(folder / "compare.csv", "w", newline="") as out:
        table = csv.writer(out)
        table.writerow(["amplitude_vpp", "model_v", "transistor_v", "transistor_pce_pct", "drift_mv_us"])
        table.writerows([f"{number:.6g}" for number in row] for row in rows)

    errors = [abs(model_v - transistor_v) for _, model_v, transistor_v, _, _ in rows]
    worst = int(np.argmax(errors))
    print(f"err_mv = {1e3 * errors[worst]:.3f}")
    print(f"err_at_vpp = {rows[worst][0]:g}")
    print(f"drift_max_mv_us = {max(abs(row[4]) for row in rows):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
