"""Largest voltage between any two terminals, from the node voltages of a run."""

import argparse
import os
import sys

import numpy as np

from frontend.waveform import RecordError, read_wrdata


def largest_pair(time, nodes, ground=True):
    """Largest difference between any two of the given node voltages at any one time.

    With ground, VSS (0 V) counts as one more node. Returns the voltage, the time and the two
    node indices (-1 for ground), the higher node first.
    """
    if not nodes:
        raise RecordError("no node voltages")
    table = np.vstack(nodes)
    if table.shape[1] != len(time):
        raise RecordError("node voltages and time differ in length")
    if ground:
        table = np.vstack([table, np.zeros(len(time))])

    high = np.argmax(table, axis=0)
    low = np.argmin(table, axis=0)
    spread = table[high, np.arange(len(time))] - table[low, np.arange(len(time))]
    at = int(np.argmax(spread))

    def index(row):
        return -1 if ground and row == len(nodes) else int(row)

    return float(spread[at]), float(time[at]), index(high[at]), index(low[at])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("nodes", nargs="+", help="node voltage columns; VSS is added as 0 V")
    parser.add_argument("--figure", default="vpair_max_v")
    args = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.record)
    try:
        time, nodes = read_wrdata(path, args.nodes)
        volts, at, high, low = largest_pair(time, nodes)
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
