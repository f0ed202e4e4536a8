import pytest

from measure.window import window_edge
from measure.waveform import MeasurementError


def test_edge_interpolated_upwards():
    voltages = [1.05, 1.07, 1.09, 1.11]
    ratios = [1.000, 1.004, 1.008, 1.020]
    # 1 % is reached a sixth of the way from 1.09 to 1.11
    assert window_edge(voltages, ratios, 0.01) == pytest.approx(1.09 + 0.02 / 6)


def test_edge_interpolated_downwards_with_falling_ratio():
    voltages = [1.05, 1.03, 1.01, 0.99]
    ratios = [0.98, 0.978, 0.974, 0.96]
    edge = window_edge(voltages, ratios, 0.01)
    assert 0.99 < edge < 1.01


def test_window_that_never_ends_returns_the_sweep_end():
    assert window_edge([1.05, 1.10, 1.15], [1.0, 1.001, 1.002], 0.01) == pytest.approx(1.15)


def test_a_tenth_is_not_a_hundredth():
    voltages = [1.05, 1.07, 1.09]
    ratios = [1.0, 1.05, 1.2]
    assert window_edge(voltages, ratios, 0.01) == pytest.approx(1.05 + 0.02 * 0.2)


def test_garbled_input_fails():
    with pytest.raises(MeasurementError):
        window_edge([1.05], [1.0], 0.01)
    with pytest.raises(MeasurementError):
        window_edge([1.05, 1.07], [0.0, 1.0], 0.01)
