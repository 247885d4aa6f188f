"""Loss breakdown: where the real power into the antenna port goes, over whole carrier periods."""

import os
import sys

import numpy as np

from frontend.pce import SAMPLES_PER_PERIOD, record_parser, uniform, window
from frontend.waveform import RecordError, read_wrdata

# Drain, gate, source and bulk of each bridge and pin clamp MOS as record columns, None for VSS.
# Each device also has the columns NAME_id, _ig, _ib (currents into those terminals), _ich (the
# channel's share of the drain current) and _vrg, _irg (its gate resistor).
MOS = {
    "mn1": ("core1", "core2", None, None),
    "mn2": ("core2", "core1", None, None),
    "mp1": ("vdd", "vdd", "core1", "well1"),
    "mp2": ("vdd", "vdd", "core2", "well2"),
    "mw1a": ("well1", "core1", "vdd", "well1"),
    "mw1b": ("well1", "vdd", "core1", "well1"),
    "mw2a": ("well2", "core2", "vdd", "well2"),
    "mw2b": ("well2", "vdd", "core2", "well2"),
    "mdn1": ("core1", None, None, None),
    "mdn2": ("core2", None, None, None),
}
MOS_CURRENTS = ("id", "ig", "ib", "ich", "vrg", "irg")

# up clamp diodes, pin to VDD
DIODES = {"dup1": "core1", "dup2": "core2"}

# series elements as a voltage drop and the current through it
SERIES = ("route1", "route2", "storage1", "storage2")

# blocks by their current from VDD
BLOCKS = ("bias", "reset", "limiter", "railclamp", "logic")

NODES = ("core1", "core2", "vdd", "well1", "well2")

# printed in this order, and the residual is the port power less all of them
PARTS = (
    "load",
    "pmos_forward",
    "nmos_forward",
    "reverse",
    "gate_resistance",
    "junctions",
    "pin_clamps",
    "well_switches",
    "storage",
    "routes",
    "bias_reset",
    "limiter",
    "railclamp",
    "logic_gate",
)

# the reverse share split by device type, printed beside the parts
DETAILS = ("reverse_pmos", "reverse_nmos")

# A passive part that reads below this share of the port power has a current of the wrong sign.
NEGATIVE_SHARE = 1e-4


def columns():
    """Every column that the record must hold besides time."""
    names = ["vport", "iport", *NODES]
    for part in SERIES:
        names += [f"{part}_v", f"{part}_i"]
    for device in MOS:
        names += [f"{device}_{current}" for current in MOS_CURRENTS]
    names += [f"{diode}_i" for diode in DIODES]
    names += [f"{block}_i" for block in BLOCKS]
    return names


def instantaneous(record, load_resistance):
    """Power of each part against time, in W, from the record's columns."""
    zero = np.zeros_like(record["vdd"])

    def node(name):
        return zero if name is None else record[name]

    vdd = record["vdd"]
    power = {part: zero.copy() for part in (*PARTS, *DETAILS)}
    power["port"] = record["vport"] * record["iport"]
    power["load"] = vdd * vdd / load_resistance

    for device, (drain, gate, source, bulk) in MOS.items():
        vs = node(source)
        vds = node(drain) - vs
        total = (
            record[f"{device}_id"] * vds
            + record[f"{device}_ig"] * (node(gate) - vs)
            + record[f"{device}_ib"] * (node(bulk) - vs)
        )
        channel = record[f"{device}_ich"] * vds
        gate_resistor = record[f"{device}_vrg"] * record[f"{device}_irg"]

        if device.startswith(("mn", "mp")):
            # forward is source to drain as the netlist names them: pin to VDD, VSS to pin
            forward = record[f"{device}_ich"] < 0
            kind = "pmos_forward" if device.startswith("mp") else "nmos_forward"
            backward = np.where(forward, 0.0, channel)
            power[kind] += np.where(forward, channel, 0.0)
            power["reverse"] += backward
            power["reverse_pmos" if device.startswith("mp") else "reverse_nmos"] += backward
            power["junctions"] += total - channel
            power["gate_resistance"] += gate_resistor
        elif device.startswith("mw"):
            power["well_switches"] += total + gate_resistor
        else:
            power["pin_clamps"] += total + gate_resistor

    for diode, pin in DIODES.items():
        power["pin_clamps"] += record[f"{diode}_i"] * (record[pin] - vdd)

    for part in SERIES:
        group = "routes" if part.startswith("route") else "storage"
        power[group] += record[f"{part}_v"] * record[f"{part}_i"]

    power["bias_reset"] = vdd * (record["bias_i"] + record["reset_i"])
    power["limiter"] = vdd * record["limiter_i"]
    power["railclamp"] = vdd * record["railclamp_i"]
    power["logic_gate"] = vdd * record["logic_i"]
    return power


def breakdown(time, record, load_resistance, frequency, periods, stop):
    """Mean power of the port and of each part over whole periods, in W, and the supply's level.

    Returns the mean powers by name (port, each part and residual), the mean supply in V and its
    drift in V from the first half of the window to the second.
    """
    if load_resistance <= 0:
        raise RecordError("load resistance must be positive")
    if periods < 2 or periods % 2:
        raise RecordError("an even number of whole periods, at least two, is needed")
    start, stop = window(time, stop, frequency, periods)
    points = periods * SAMPLES_PER_PERIOD

    def mean(values, begin=start, end=stop, count=points):
        return float(np.mean(uniform(time, values, begin, end, count)))

    power = {name: mean(values) for name, values in instantaneous(record, load_resistance).items()}
    port = power["port"]
    if port <= 0:
        raise RecordError(f"real power into the port is {port:.4g} W: the port current's sign is wrong")
    for part in PARTS:
        if power[part] < -NEGATIVE_SHARE * port:
            raise RecordError(
                f"{part} delivers {-power[part]:.4g} W, which a passive part can't: a current's sign is wrong"
            )
    if power["load"] > port:
        raise RecordError(f"load power {power['load']:.4g} W exceeds the port's {port:.4g} W: the record is inconsistent")
    power["residual"] = port - sum(power[part] for part in PARTS)

    middle = 0.5 * (start + stop)
    half = points // 2
    supply = mean(record["vdd"])
    drift = mean(record["vdd"], middle, stop, half) - mean(record["vdd"], start, middle, half)
    return power, supply, drift


def main(argv=None):
    args = record_parser(__doc__, "whole periods to integrate, an even number").parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.record)
    names = columns()
    try:
        time, values = read_wrdata(path, names)
        power, supply, drift = breakdown(
            time, dict(zip(names, values)), args.load, args.frequency, args.periods, args.stop
        )
    except RecordError as error:
        print(f"losses: {error}", file=sys.stderr)
        return 1

    port = power["port"]
    print(f"port_power_uw = {port * 1e6:.4f}")
    print(f"load_power_uw = {power['load'] * 1e6:.4f}")
    for part in PARTS:
        print(f"{part}_pct = {100 * power[part] / port:.4f}")
    print(f"residual_pct = {100 * power['residual'] / port:.4f}")
    for detail in DETAILS:
        print(f"{detail}_pct = {100 * power[detail] / port:.4f}")
    print(f"supply_v = {supply:.5f}")
    print(f"supply_drift_mv = {drift * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
