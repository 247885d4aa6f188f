from pathlib import Path

import pytest

from frontend import losses
from frontend.waveform import RecordError, read_wrdata

CASES = Path(__file__).parent / "cases"
FREQUENCY = 915e6
PERIOD = 1 / FREQUENCY
STOP = 4 * PERIOD
LOAD = 2400.0

# The split written into losses_split.dat by tests/cases/losses_cases.py: 1 mW into the port, square
# halves of a period, so each share follows from the values by hand.
SPLIT = {
    "load": 60.0,
    "pmos_forward": 20.0,
    "nmos_forward": 15.0,
    "reverse": 0.47,
    "gate_resistance": 1.0,
    "junctions": 0.13,
    "pin_clamps": 2.0,
    "well_switches": 0.2,
    "storage": 0.02,
    "routes": 0.2,
    "bias_reset": 0.3,
    "limiter": 0.03,
    "railclamp": 0.012,
    "logic_gate": 0.00012,
}
RESIDUAL = 100.0 - sum(SPLIT.values())


def arguments(record, periods=4, stop=STOP, load=LOAD):
    return [record, "--frequency", str(FREQUENCY), "--periods", str(periods), "--stop", repr(stop), "--load", str(load)]


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def read_split():
    names = losses.columns()
    time, values = read_wrdata(CASES / "losses_split.dat", names)
    return time, dict(zip(names, values))


def test_known_split_is_recovered(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))

    status = losses.main(arguments("losses_split.dat"))

    assert status == 0
    printed = figures(capsys.readouterr().out)
    assert printed["port_power_uw"] == pytest.approx(1000.0, rel=1e-6)
    assert printed["load_power_uw"] == pytest.approx(600.0, rel=1e-6)
    for part, share in SPLIT.items():
        assert printed[f"{part}_pct"] == pytest.approx(share, abs=1e-4), part
    assert printed["residual_pct"] == pytest.approx(RESIDUAL, abs=1e-4)
    assert printed["reverse_pmos_pct"] == pytest.approx(0.13, abs=1e-4)
    assert printed["reverse_nmos_pct"] == pytest.approx(0.34, abs=1e-4)
    assert printed["supply_v"] == pytest.approx(1.2)
    assert printed["supply_drift_mv"] == pytest.approx(0.0, abs=1e-6)


def test_parts_and_residual_add_up_to_the_port():
    time, record = read_split()

    power, _, _ = losses.breakdown(time, record, LOAD, FREQUENCY, 4, STOP)

    assert sum(power[part] for part in losses.PARTS) + power["residual"] == pytest.approx(power["port"], rel=1e-12)


def test_supply_drift_over_the_window():
    time, record = read_split()
    record["vdd"] = 1.2 + 1e3 * time

    _, supply, drift = losses.breakdown(time, record, LOAD, FREQUENCY, 4, STOP)

    # the halves' means lie half the window apart
    assert drift == pytest.approx(1e3 * 2 * PERIOD, rel=1e-3)
    assert supply == pytest.approx(1.2 + 1e3 * 2 * PERIOD, abs=1e-8)


def test_device_with_the_wrong_sign_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))

    status = losses.main(arguments("losses_sign.dat"))

    captured = capsys.readouterr()
    assert status == 1
    assert "sign" in captured.err
    assert "_pct" not in captured.out


def test_port_current_with_the_wrong_sign_fails():
    time, record = read_split()
    record["iport"] = -record["iport"]

    with pytest.raises(RecordError, match="port current's sign"):
        losses.breakdown(time, record, LOAD, FREQUENCY, 4, STOP)


def test_truncated_record_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))

    status = losses.main(arguments("losses_truncated.dat"))

    assert status == 1
    assert "fields" in capsys.readouterr().err


def test_record_shorter_than_the_window_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))

    status = losses.main(arguments("losses_split.dat", periods=6))

    assert status == 1
    assert "starts" in capsys.readouterr().err


def test_run_that_stopped_early_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))

    status = losses.main(arguments("losses_split.dat", periods=2, stop=6 * PERIOD))

    assert status == 1
    assert "ends" in capsys.readouterr().err


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda lines: lines[:3] + [lines[3].replace(" 1.7 ", " 1.7.1 ", 1)] + lines[4:], "unreadable"),
        (lambda lines: lines[:5] + [lines[5].replace(" 1.2 ", " nan ", 1)] + lines[6:], "not finite"),
        (lambda lines: [lines[0].replace(" bias_i ", " bias ")] + lines[1:], "no column for bias_i"),
        (lambda lines: lines[:1], "fewer than two"),
    ],
)
def test_garbled_records_fail(tmp_path, monkeypatch, capsys, change, message):
    lines = (CASES / "losses_split.dat").read_text().splitlines()
    (tmp_path / "losses.dat").write_text("\n".join(change(lines)) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    status = losses.main(arguments("losses.dat"))

    assert status == 1
    assert message in capsys.readouterr().err


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    status = losses.main(arguments("absent.dat"))

    assert status == 1
    assert "no such record" in capsys.readouterr().err


@pytest.mark.parametrize("periods", [1, 3])
def test_window_needs_an_even_number_of_periods(periods):
    time, record = read_split()

    with pytest.raises(RecordError, match="even"):
        losses.breakdown(time, record, LOAD, FREQUENCY, periods, STOP)


def test_record_columns_match_the_bench():
    # every column that the measurement reads is written by the bench's wrdata line
    deck = (Path(__file__).parents[1] / "benches" / "losses.sp").read_text()
    written = next(line for line in deck.splitlines() if line.startswith("wrdata")).split()[2:]

    assert written == losses.columns()
