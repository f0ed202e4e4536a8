import numpy as np
import pytest

from measure.locktime import lock_time
from measure.waveform import MeasurementError


def test_exponential_lock():
    n = np.arange(40)
    times = 0.6e-6 + n * 100e-9
    errors = 8.0 * 0.9 ** n
    # 8 * 0.9**20 = 0.97 is the first value inside 1 degree
    assert lock_time(times, errors, 0.6e-6) == pytest.approx(20 * 100e-9)


def test_sign_does_not_matter():
    n = np.arange(40)
    times = n * 100e-9
    assert lock_time(times, -8.0 * 0.9 ** n, 0.0) == lock_time(times, 8.0 * 0.9 ** n, 0.0)


def test_last_entry_counts_after_overshoot():
    times = np.arange(8) * 1e-7
    errors = np.array([8.0, 3.0, 0.5, -1.5, -0.8, 0.2, 0.1, 0.0])
    assert lock_time(times, errors, 0.0) == pytest.approx(4e-7)


def test_cycles_before_start_are_ignored():
    times = np.arange(6) * 1e-7
    errors = np.array([9.0, 9.0, 0.2, 0.1, 0.1, 0.0])
    assert lock_time(times, errors, 2e-7) == pytest.approx(0.0)


def test_never_locked_fails():
    times = np.arange(10) * 1e-7
    with pytest.raises(MeasurementError):
        lock_time(times, np.full(10, 2.0), 0.0)


def test_empty_input_fails():
    with pytest.raises(MeasurementError):
        lock_time([], [], 0.0)
