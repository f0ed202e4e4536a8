import numpy as np
import pytest

from measure.locktime import lock_time, settled_error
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
    times = np.arange(12) * 1e-7
    errors = np.array([8.0, 3.0, 0.5, -1.5, -0.8, 0.2, 0.1, 0.0, 0.05, 0.0, -0.02, 0.0])
    assert lock_time(times, errors, 0.0) == pytest.approx(4e-7)


def test_cycles_before_start_are_ignored():
    times = np.arange(10) * 1e-7
    errors = np.array([9.0, 9.0, 0.2, 0.1, 0.1, 0.0, 0.0, 0.0, 0.0, 0.0])
    assert lock_time(times, errors, 2e-7) == pytest.approx(0.0)


def test_swing_through_the_band_at_the_end_is_not_locked():
    # a slow ring crossing zero in the last cycles, 0.35 degree a cycle
    times = np.arange(20) * 1e-7
    errors = np.concatenate((np.linspace(6.0, 1.4, 14), [0.9, 0.55, 0.2, -0.15, -0.5, -0.85]))
    with pytest.raises(MeasurementError, match="moving through the band"):
        lock_time(times, errors, 0.0)


def test_too_few_cycles_inside_fails():
    times = np.arange(10) * 1e-7
    errors = np.array([8.0, 6.0, 4.0, 3.0, 2.0, 1.5, 1.2, 0.9, 0.7, 0.5])
    with pytest.raises(MeasurementError, match="only the last 3"):
        lock_time(times, errors, 0.0)


def test_never_locked_fails():
    times = np.arange(10) * 1e-7
    with pytest.raises(MeasurementError):
        lock_time(times, np.full(10, 2.0), 0.0)


def test_last_cycle_outside_fails():
    times = np.arange(10) * 1e-7
    errors = np.array([8.0, 0.5, 0.2, 0.1, 0.0, 0.0, 0.1, 0.2, 0.5, 1.2])
    with pytest.raises(MeasurementError):
        lock_time(times, errors, 0.0)


def test_empty_input_fails():
    with pytest.raises(MeasurementError):
        lock_time([], [], 0.0)


def test_settled_error_takes_the_last_cycles():
    errors = np.concatenate((np.full(10, 5.0), [0.3, 0.1, 0.3, 0.1]))
    mean, rms = settled_error(errors, cycles=4)
    assert mean == pytest.approx(0.2)
    assert rms == pytest.approx(0.1)


def test_settled_error_keeps_the_sign():
    mean, _ = settled_error([4.0, -0.4, -0.6, -0.4, -0.6], cycles=4)
    assert mean == pytest.approx(-0.5)


def test_settled_error_needs_enough_finite_cycles():
    with pytest.raises(MeasurementError):
        settled_error([0.1, 0.2, 0.3], cycles=8)
    with pytest.raises(MeasurementError):
        settled_error([0.1, np.nan, 0.3, 0.2], cycles=4)
