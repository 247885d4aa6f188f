"""Largest voltage between any two terminals, from the node voltages of a run."""

import argparse
import os
import sys

import numpy as np

from frontend.waveform import RecordError, read_wrdata


def spread_table(time, nodes, ground=True):
    """Node voltages as rows (VSS last where ground counts), with the highest and lowest row and
    their difference at each time."""
    if not nodes:
        raise RecordError("no node voltages")
    table = np.vstack(nodes)
    if table.shape[1] != len(time):
        raise RecordError("node voltages and time differ in length")
    if ground:
        table = np.vstack([table, np.zeros(len(time))])
    columns = np.arange(len(time))
    high = np.argmax(table, axis=0)
    low = np.argmin(table, axis=0)
    return table, high, low, table[high, columns] - table[low, columns]


def node_index(row, count, ground):
    return -1 if ground and row == count else int(row)


def largest_pair(time, nodes, ground=True):
    """Largest difference between any two of the given node voltages at any one time.

    With ground, VSS (0 V) counts as one more node. Returns the voltage, the time and the two
    node indices (-1 for ground), the higher node first.
    """
    _, high, low, spread = spread_table(time, nodes, ground)
    at = int(np.argmax(spread))
    return (float(spread[at]), float(time[at]), node_index(high[at], len(nodes), ground),
            node_index(low[at], len(nodes), ground))


def between_samples(time, nodes, ground=True):
    """Largest pair as largest_pair finds it, with each peak of the spread taken from the parabola
    through the pair's voltage at the sample and its two neighbours. A carrier peak falls between
    samples, and at 1/50 of a period the highest sample can lie 0.2% under it.

    Every local maximum of the spread is refined, since the highest sample need not belong to the
    highest peak. A vertex that is not concave, falls outside its two neighbours or bends by more
    than 5% of the value over the two steps keeps the sample, so an edge (a record zeroed before
    its window, a switching event) is never stretched into a peak. Returns the voltage, the time
    and the two node indices, as largest_pair does.
    """
    volts, at, high, low = largest_pair(time, nodes, ground)
    if np.any(np.diff(time) <= 0):
        raise RecordError("time does not rise")
    table, top, bottom, spread = spread_table(time, nodes, ground)

    # local maxima away from the ends
    inner = np.flatnonzero((spread[1:-1] >= spread[:-2]) & (spread[1:-1] >= spread[2:])) + 1
    if len(inner) == 0:
        return volts, at, high, low
    before = table[top[inner], inner - 1] - table[bottom[inner], inner - 1]
    middle = spread[inner]
    after = table[top[inner], inner + 1] - table[bottom[inner], inner + 1]
    left = time[inner] - time[inner - 1]
    right = time[inner + 1] - time[inner]

    # y = middle + slope x + curve x^2 around each sample
    rise, fall = (middle - before) / left, (after - middle) / right
    curve = (fall - rise) / (left + right)
    slope = rise + curve * left
    with np.errstate(divide="ignore", invalid="ignore"):
        offset = -slope / (2 * curve)
        peak = middle - slope**2 / (4 * curve)
    smooth = np.abs(curve) * left * right <= 0.05 * np.abs(middle)
    usable = (curve < 0) & smooth & (offset >= -left) & (offset <= right)
    peak = np.where(usable, peak, middle)
    offset = np.where(usable, offset, 0.0)

    best = int(np.argmax(peak))
    if peak[best] <= volts:
        return volts, at, high, low

    sample = inner[best]
    return (float(peak[best]), float(time[sample] + offset[best]), node_index(top[sample], len(nodes), ground),
            node_index(bottom[sample], len(nodes), ground))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("nodes", nargs="+", help="node voltage columns; VSS is added as 0 V")
    parser.add_argument("--figure", default="vpair_max_v")
    args = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.record)
    try:
        time, nodes = read_wrdata(path, args.nodes)
        volts, at, high, low = between_samples(time, nodes)
    except RecordError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    def name(index):
        return "vss" if index < 0 else args.nodes[index]

    print(f"{args.figure} = {volts:.4f}")
    print(f"stress: largest pair {name(high)} - {name(low)} at {at * 1e9:.3f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
