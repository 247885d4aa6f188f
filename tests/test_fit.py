from pathlib import Path

import numpy as np
import pytest

from frontend import fit
from frontend.model_bench import COMPARE_AMPLITUDES, FIT_AMPLITUDES, LOAD
from frontend.waveform import RecordError, read_wrdata

CASES = Path(__file__).parent / "cases"

# close to the tt fit of the extracted front end (the quiescent terms from the schematic)
KNOWN = {
    "voc_offset": -0.317, "voc_gain": 0.379, "g_offset": -3.76e-5, "g_gain": 8.35e-5, "knee": 0.0512,
    "r_divider": 3.24e6, "i_shunt": 9.5e-5, "v_shunt": 3.22, "slope_shunt": 0.158,
    "i_bias": 1.33e-7, "v_bias": 0.958, "slope_bias": 0.0639, "g_leak": 1.59e-7, "g_bias": 1.02e-6,
}


def bridge_grid(params):
    amplitude, supply = np.meshgrid(FIT_AMPLITUDES, np.arange(0.2, 2.61, 0.1))
    amplitude, supply = amplitude.ravel(), supply.ravel()
    return amplitude, supply, fit.bridge_current(params, amplitude, supply)


def test_known_bridge_recovered():
    found, residual = fit.fit_bridge(*bridge_grid(KNOWN))
    assert residual < 1e-4
    for name in fit.BRIDGE:
        assert found[name] == pytest.approx(KNOWN[name], rel=1e-3)


def test_known_limiter_and_quiescent_recovered():
    supply = np.arange(0.0, 2.61, 0.02)
    found, _ = fit.fit_limiter(supply, fit.limiter_current(KNOWN, supply))
    for name in fit.LIMITER:
        assert found[name] == pytest.approx(KNOWN[name], rel=1e-3)
    found, _ = fit.fit_quiescent(supply, fit.quiescent_current(KNOWN, supply))
    for name in fit.QUIESCENT:
        assert found[name] == pytest.approx(KNOWN[name], rel=1e-3)


def test_limiter_with_its_knee_low_in_the_sweep_recovered():
    """The limiter of the divider-swap fault conducts from 0.7 V, far from a start at the top."""
    swapped = KNOWN | {"i_shunt": 1.0e-5, "v_shunt": 0.72, "slope_shunt": 0.035}
    supply = np.arange(0.0, 2.61, 0.02)
    found, _ = fit.fit_limiter(supply, fit.limiter_current(swapped, supply))
    for name in fit.LIMITER:
        assert found[name] == pytest.approx(swapped[name], rel=1e-3)


def test_settled_supply_balances_currents():
    supply = fit.settled_supply(KNOWN, 4.5, LOAD)
    assert 1.2 < supply < 1.4
    assert abs(fit.net_current(KNOWN, 4.5, supply, LOAD)) < 1e-12


def test_factor_of_two_in_bridge_current_is_caught():
    """A record read in the wrong unit, or a bridge of twice the width, must move the model's supply
    by more than the 60 mV that the model may differ from the transistors."""
    amplitude, supply, current = bridge_grid(KNOWN)
    doubled, _ = fit.fit_bridge(amplitude, supply, 2 * current)
    assert doubled["g_gain"] == pytest.approx(2 * KNOWN["g_gain"], rel=1e-3)
    wrong = KNOWN | doubled
    moved = [abs(fit.settled_supply(wrong, level, LOAD) - fit.settled_supply(KNOWN, level, LOAD))
             for level in COMPARE_AMPLITUDES]
    assert max(moved) > 0.060


def test_bridge_that_is_not_the_model_is_refused():
    amplitude, supply, current = bridge_grid(KNOWN)
    rng = np.random.default_rng(3)
    with pytest.raises(fit.FitError, match="residual"):
        fit.fit_bridge(amplitude, supply, current * rng.uniform(0.3, 3.0, len(current)))


def test_points_read_and_counted():
    text = (CASES / "bridge_points.log").read_text()
    assert fit.read_points(text, 3)[1] == (1.3, 3.16667e-05)
    with pytest.raises(fit.FitError, match="printed 3 points, not 4"):
        fit.read_points(text, 4)


def test_garbled_point_fails():
    with pytest.raises(fit.FitError, match="unreadable"):
        fit.read_points((CASES / "bridge_garbled.log").read_text(), 3)


def test_missing_or_bad_sweep_fails():
    with pytest.raises(RecordError, match="no such record"):
        read_wrdata(CASES / "absent.dat", ["limiter_a"], scale="v-sweep")
    with pytest.raises(RecordError, match="not finite"):
        read_wrdata(CASES / "limiter_sweep.dat", ["limiter_a"], scale="v-sweep")
    with pytest.raises(RecordError, match="first column is not time"):
        read_wrdata(CASES / "limiter_sweep.dat", ["limiter_a"])


def test_too_few_amplitudes_fail():
    amplitude, supply, current = bridge_grid(KNOWN)
    keep = amplitude < 4
    with pytest.raises(fit.FitError, match="three amplitudes"):
        fit.fit_bridge(amplitude[keep], supply[keep], current[keep])
