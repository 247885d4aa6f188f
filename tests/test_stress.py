import numpy as np
import pytest

from frontend.stress import largest_pair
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
