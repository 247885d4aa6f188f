"""Writes the loss breakdown records losses_split.dat, losses_sign.dat and losses_truncated.dat."""

from pathlib import Path

import numpy as np

FREQUENCY = 915e6
PERIODS = 4
SAMPLES = 16

# values in the first and the second half of each period
HALVES = {
    "vport": (2.0, -2.0),
    "iport": (0.5e-3, -0.5e-3),
    "core1": (1.7, -0.1),
    "core2": (-0.1, 1.7),
    "vdd": (1.2, 1.2),
    "well1": (1.7, 1.2),
    "well2": (1.2, 1.7),
    "route1_v": (1e-3, -1e-3),
    "route1_i": (1e-3, -1e-3),
    "route2_v": (1e-3, -1e-3),
    "route2_i": (1e-3, -1e-3),
    "storage1_v": (1e-4, -1e-4),
    "storage1_i": (1e-3, -1e-3),
    "storage2_v": (1e-4, -1e-4),
    "storage2_i": (1e-3, -1e-3),
    "mn1_ich": (2e-6, -1.5e-3),
    "mn2_ich": (-1.5e-3, 2e-6),
    "mp1_ich": (-0.4e-3, 1e-6),
    "mp1_ib": (0.0, 1e-6),
    "mp1_vrg": (5e-3, -5e-3),
    "mp1_irg": (1e-3, -1e-3),
    "mp2_ich": (1e-6, -0.4e-3),
    "mp2_ib": (1e-6, 0.0),
    "mp2_vrg": (5e-3, -5e-3),
    "mp2_irg": (1e-3, -1e-3),
    "mw1a_ich": (4e-6, 0.0),
    "mw2a_ich": (0.0, 4e-6),
    "mdn1_id": (0.0, -1e-4),
    "mdn2_id": (-1e-4, 0.0),
    "dup1_i": (20e-6, 0.0),
    "dup2_i": (0.0, 20e-6),
    "bias_i": (2e-6, 2e-6),
    "reset_i": (0.5e-6, 0.5e-6),
    "limiter_i": (0.25e-6, 0.25e-6),
    "railclamp_i": (1e-7, 1e-7),
    "logic_i": (1e-9, 1e-9),
}


def columns():
    names = ["vport", "iport", "core1", "core2", "vdd", "well1", "well2"]
    for part in ("route1", "route2", "storage1", "storage2"):
        names += [f"{part}_v", f"{part}_i"]
    for device in ("mn1", "mn2", "mp1", "mp2", "mw1a", "mw1b", "mw2a", "mw2b", "mdn1", "mdn2"):
        names += [f"{device}_{current}" for current in ("id", "ig", "ib", "ich", "vrg", "irg")]
    return names + ["dup1_i", "dup2_i", "bias_i", "reset_i", "limiter_i", "railclamp_i", "logic_i"]


def record():
    steps = np.arange(PERIODS * SAMPLES + 1)
    time = steps / (SAMPLES * FREQUENCY)
    first = (steps % SAMPLES) < SAMPLES // 2
    table = {}
    for name in columns():
        high, low = HALVES.get(name, (0.0, 0.0))
        table[name] = np.where(first, high, low)

    # the drain current is the channel's, except in the pin clamp NMOS, which is off
    for device in ("mn1", "mn2", "mp1", "mp2", "mw1a", "mw2a"):
        table[f"{device}_id"] = table[f"{device}_ich"]
    return time, table


def write(path, time, table):
    names = list(table)
    lines = [" ".join(["time", *names])]
    for row, value in enumerate(time):
        lines.append(" ".join([f"{value:.10e}", *(f"{table[name][row]:.6g}" for name in names)]))
    path.write_text("\n".join(lines) + "\n")


def main():
    here = Path(__file__).parent
    time, table = record()
    write(here / "losses_split.dat", time, table)

    # MP1's channel current with its sign swapped
    flipped = dict(table, mp1_ich=-table["mp1_ich"])
    write(here / "losses_sign.dat", time, flipped)

    # a run cut off while writing, halfway along a line in the third period
    text = (here / "losses_split.dat").read_text()
    lines = text.splitlines()
    cut = lines[: 2 * SAMPLES + 8] + [lines[2 * SAMPLES + 8][:120]]
    (here / "losses_truncated.dat").write_text("\n".join(cut) + "\n")


if __name__ == "__main__":
    main()
