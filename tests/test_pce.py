import math
from pathlib import Path

import numpy as np
import pytest

from frontend import pce
from frontend.waveform import RecordError, read_wrdata

CASES = Path(__file__).parent / "cases"
FREQUENCY = 915e6
PERIOD = 1 / FREQUENCY


def carrier_time(periods, points_per_period=60, jitter=True):
    """A non-uniform time axis like a transient's, from 0 to a whole number of periods."""
    steps = periods * points_per_period
    base = np.linspace(0.0, periods * PERIOD, steps + 1)
    if jitter:
        rng = np.random.default_rng(7)
        base[1:-1] += (rng.random(steps - 1) - 0.5) * 0.4 * PERIOD / points_per_period
    return base


def write_record(path, time, columns):
    names = list(columns)
    lines = [" ".join(["time"] + names)]
    for row, t in enumerate(time):
        lines.append(" ".join([f"{t:.12e}"] + [f"{columns[name][row]:.12e}" for name in names]))
    path.write_text("\n".join(lines) + "\n")


def test_sine_into_resistor():
    time = carrier_time(40)
    amplitude, resistance = 2.0, 1000.0
    voltage = amplitude * np.sin(2 * math.pi * FREQUENCY * time)
    current = voltage / resistance
    load = np.full_like(time, 1.0)

    percent, port_power, load_power = pce.efficiency(time, voltage, current, load, 1000.0, FREQUENCY, 20, time[-1])

    assert port_power == pytest.approx(amplitude**2 / (2 * resistance), rel=2e-3)
    assert load_power == pytest.approx(1e-3, rel=1e-9)
    assert percent == pytest.approx(50.0, rel=2e-3)


def test_factor_of_two_is_caught():
    time = carrier_time(40)
    voltage = 2.0 * np.sin(2 * math.pi * FREQUENCY * time)
    current = voltage / 1000.0
    load = np.full_like(time, 1.0)

    percent, _, _ = pce.efficiency(time, voltage, current, load, 1000.0, FREQUENCY, 20, time[-1])

    # peak taken as rms would read 25% or 100%
    assert abs(percent - 50.0) < 1.0


def test_swapped_current_sign_fails():
    time = carrier_time(40)
    voltage = 2.0 * np.sin(2 * math.pi * FREQUENCY * time)
    load = np.full_like(time, 1.0)

    with pytest.raises(RecordError, match="sign"):
        pce.efficiency(time, voltage, -voltage / 1000.0, load, 1000.0, FREQUENCY, 20, time[-1])


def test_truncated_record_fails():
    time = carrier_time(40)
    voltage = 2.0 * np.sin(2 * math.pi * FREQUENCY * time)
    load = np.full_like(time, 1.0)
    cut = len(time) * 3 // 4

    with pytest.raises(RecordError, match="ends"):
        pce.efficiency(time[:cut], voltage[:cut], voltage[:cut] / 1000.0, load[:cut], 1000.0, FREQUENCY, 20, time[-1])


def test_window_longer_than_record_fails():
    time = carrier_time(10)
    voltage = 2.0 * np.sin(2 * math.pi * FREQUENCY * time)
    load = np.full_like(time, 1.0)

    with pytest.raises(RecordError, match="starts"):
        pce.efficiency(time, voltage, voltage / 1000.0, load, 1000.0, FREQUENCY, 20, time[-1])


def test_capacitor_has_no_real_power():
    time = carrier_time(40, points_per_period=80)
    capacitance = 0.45e-12
    omega = 2 * math.pi * FREQUENCY
    voltage = 2.0 * np.sin(omega * time)
    current = capacitance * 2.0 * omega * np.cos(omega * time)
    start, stop = time[-1] - 20 * PERIOD, time[-1]

    real = pce.mean_power(time, voltage, current, start, stop, 20)
    apparent = pce.apparent_power(time, voltage, current, start, stop, 20)

    assert apparent == pytest.approx(2.0 / math.sqrt(2) * capacitance * 2.0 * omega / math.sqrt(2), rel=1e-2)
    assert abs(real) < 1e-3 * apparent


def test_partial_period_would_bias_a_capacitor():
    # a window of 20.25 periods reads a reactive current as real power: whole periods matter
    time = carrier_time(40, points_per_period=80)
    omega = 2 * math.pi * FREQUENCY
    voltage = np.sin(omega * time)
    current = np.cos(omega * time)
    start, stop = time[-1] - 20.25 * PERIOD, time[-1]

    biased = np.mean(pce.uniform(time, voltage, start, stop, 5184) * pce.uniform(time, current, start, stop, 5184))
    whole = pce.mean_power(time, voltage, current, time[-1] - 20 * PERIOD, time[-1], 20)

    assert abs(biased) > 100 * abs(whole)


def test_efficiency_over_hundred_percent_fails():
    time = carrier_time(40)
    voltage = 2.0 * np.sin(2 * math.pi * FREQUENCY * time)
    load = np.full_like(time, 10.0)

    with pytest.raises(RecordError, match="exceeds"):
        pce.efficiency(time, voltage, voltage / 1000.0, load, 1000.0, FREQUENCY, 20, time[-1])


def test_main_reads_a_record(tmp_path, capsys, monkeypatch):
    time = carrier_time(40)
    voltage = 2.0 * np.sin(2 * math.pi * FREQUENCY * time)
    write_record(tmp_path / "pce.dat", time, {"vport": voltage, "iport": voltage / 1000.0, "vload": np.full_like(time, 1.0)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    status = pce.main([
        "pce.dat", "--frequency", str(FREQUENCY), "--periods", "20", "--stop", str(float(time[-1])), "--load", "1000",
        "--port", "vport", "--current", "iport", "--vdd", "vload",
    ])

    assert status == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["pce_pct"]) == pytest.approx(50.0, rel=2e-3)


@pytest.mark.parametrize("case", ["garbled.dat", "short_row.dat", "no_current.dat", "empty.dat", "nan.dat", "backwards.dat"])
def test_bad_records_fail(case):
    with pytest.raises(RecordError):
        read_wrdata(CASES / case, ["vport", "iport", "vload"])


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    status = pce.main(["absent.dat", "--frequency", "915e6", "--periods", "20", "--stop", "4e-6", "--load", "45e3"])

    assert status == 1
    assert "pce_pct" not in capsys.readouterr().out
