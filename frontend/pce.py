"""Power conversion efficiency: load power over real power into the antenna port."""

import argparse
import os
import sys

import numpy as np

from frontend.waveform import RecordError, read_wrdata

SAMPLES_PER_PERIOD = 256


def window(time, stop, frequency, periods):
    """Start and end of the last whole carrier periods before stop, checked against the record."""
    period = 1.0 / frequency
    start = stop - periods * period
    tolerance = 0.01 * period
    if time[0] > start + tolerance:
        raise RecordError(
            f"record starts at {time[0]:.6g} s, after the window's start at {start:.6g} s"
        )
    if time[-1] < stop - tolerance:
        raise RecordError(f"record ends at {time[-1]:.6g} s, before the window's end at {stop:.6g} s")
    return start, stop


def uniform(time, values, start, stop, points):
    """Resample onto a uniform grid that covers [start, stop) without its end point."""
    grid = start + (stop - start) * np.arange(points) / points
    return np.interp(grid, time, values)


def mean_power(time, voltage, current, start, stop, periods):
    """Mean of v*i over whole periods on a uniform grid."""
    points = periods * SAMPLES_PER_PERIOD
    return float(np.mean(uniform(time, voltage, start, stop, points) * uniform(time, current, start, stop, points)))


def apparent_power(time, voltage, current, start, stop, periods):
    """Vrms * Irms over the same window, for judging how small a real power is."""
    points = periods * SAMPLES_PER_PERIOD
    v = uniform(time, voltage, start, stop, points)
    i = uniform(time, current, start, stop, points)
    return float(np.sqrt(np.mean(v * v) * np.mean(i * i)))


def efficiency(time, port_voltage, port_current, load_voltage, load_resistance, frequency, periods, stop):
    """Efficiency in percent, with the port's real power and the load power in watts.

    port_current flows into the port at its positive pin. The port is passive, so a negative real
    power means a swapped sign or a broken record, and fails.
    """
    if load_resistance <= 0:
        raise RecordError("load resistance must be positive")
    if periods < 1:
        raise RecordError("at least one whole period is needed")
    start, stop = window(time, stop, frequency, periods)

    port_power = mean_power(time, port_voltage, port_current, start, stop, periods)
    load_power = mean_power(time, load_voltage, load_voltage / load_resistance, start, stop, periods)
    if port_power <= 0:
        raise RecordError(f"real power into the port is {port_power:.4g} W: the port current's sign is wrong")
    percent = 100.0 * load_power / port_power
    if percent > 100.0:
        raise RecordError(f"efficiency of {percent:.4g}% exceeds 100%: the record is inconsistent")
    return percent, port_power, load_power


def record_parser(description, periods="whole periods to integrate"):
    """Arguments of a measurement over whole carrier periods at the end of one run's record."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("record", help="wrdata file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--frequency", type=float, required=True, help="carrier frequency in Hz")
    parser.add_argument("--periods", type=int, required=True, help=periods)
    parser.add_argument("--stop", type=float, required=True, help="end of the run in s")
    parser.add_argument("--load", type=float, required=True, help="load resistance in Ohm")
    return parser


def main(argv=None):
    parser = record_parser(__doc__)
    parser.add_argument("--port", default="v(port)", help="port voltage column")
    parser.add_argument("--current", default="i(vsense)", help="port current column")
    parser.add_argument("--vdd", default="v(vdd)", help="load voltage column")
    args = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.record)
    try:
        time, (port_voltage, port_current, load_voltage) = read_wrdata(path, [args.port, args.current, args.vdd])
        percent, port_power, load_power = efficiency(
            time, port_voltage, port_current, load_voltage, args.load, args.frequency, args.periods, args.stop
        )
    except RecordError as error:
        print(f"pce: {error}", file=sys.stderr)
        return 1

    print(f"pce_pct = {percent:.4f}")
    print(f"port_power_uw = {port_power * 1e6:.4f}")
    print(f"load_power_uw = {load_power * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
