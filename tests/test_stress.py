import numpy as np
import pytest

from frontend.stress import between_samples, largest_pair
from frontend.waveform import RecordError


def test_pair_found_in_either_order():
    time = np.array([0.0, 1.0, 2.0])
    first = np.array([0.5, 3.1, 1.0])
    second = np.array([0.2, -0.2, 2.9])

    forward = largest_pair(time, [first, second])
    backward = largest_pair(time, [second, first])

    assert forward[0] == pytest.approx(3.3)
    assert backward[0] == pytest.approx(3.3)
    assert forward[1] == backward[1] == 1.0
    assert (forward[2], forward[3]) == (0, 1)
    assert (backward[2], backward[3]) == (1, 0)


def test_unequal_peaks_at_other_times():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    pin = np.array([0.0, 2.8, -0.1, 0.0])
    other = np.array([0.0, -0.2, 3.05, 0.0])

    volts, at, high, low = largest_pair(time, [pin, other])
    swapped = largest_pair(time, [other, pin])

    assert volts == pytest.approx(3.15)
    assert at == 2.0
    assert swapped[0] == pytest.approx(3.15)


def test_ground_counts_as_a_node():
    time = np.array([0.0, 1.0])
    supply = np.array([1.0, 2.4])

    volts, _, high, low = largest_pair(time, [supply])

    assert volts == pytest.approx(2.4)
    assert (high, low) == (0, -1)


def test_below_ground_counts():
    time = np.array([0.0, 1.0])
    pin = np.array([-0.3, 0.1])

    volts, _, high, low = largest_pair(time, [pin])

    assert volts == pytest.approx(0.3)
    assert (high, low) == (-1, 0)


def test_no_nodes_fails():
    with pytest.raises(RecordError):
        largest_pair(np.array([0.0]), [])


def test_length_mismatch_fails():
    with pytest.raises(RecordError):
        largest_pair(np.array([0.0, 1.0]), [np.array([1.0, 2.0, 3.0])])


def sine_record(amplitude, phase, points=50, periods=3, frequency=915e6):
    time = np.arange(points * periods) / (points * frequency)
    return time, amplitude * np.sin(2 * np.pi * frequency * time + phase)


def test_peak_between_samples_recovered():
    # the peak falls halfway between two samples
    time, pin = sine_record(1.45, 0.0)
    other = -pin

    sampled = largest_pair(time, [pin, other])[0]
    volts, _, high, low = between_samples(time, [pin, other])

    assert sampled < 2.9 - 4e-3
    assert volts == pytest.approx(2.9, abs=2e-4)
    assert {high, low} == {0, 1}


def test_larger_peak_found_in_either_order():
    time, first = sine_record(1.40, 0.3)
    _, second = sine_record(-1.45, 0.5)
    expected = abs(1.40 * np.exp(0.3j) + 1.45 * np.exp(0.5j))

    forward = between_samples(time, [first, second])
    backward = between_samples(time, [second, first])

    assert forward[0] == pytest.approx(expected, abs=2e-4)
    assert backward[0] == pytest.approx(expected, abs=2e-4)
    assert (forward[2], forward[3]) == (backward[3], backward[2])


def test_zeroed_start_gives_no_peak():
    time, pin = sine_record(1.45, 0.4)
    inside = time >= time[len(time) // 3]
    pin = pin * inside
    other = -pin

    volts = between_samples(time, [pin, other])[0]

    assert volts <= 2.9 + 1e-4
    assert volts == pytest.approx(2.9, abs=2e-3)


def test_time_that_does_not_rise_fails():
    time, pin = sine_record(1.45, 0.4)
    time[40] = time[39]

    with pytest.raises(RecordError):
        between_samples(time, [pin, -pin])
