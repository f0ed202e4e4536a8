import numpy as np
import pytest

from measure.tailfit import fit_tail
from measure.waveform import MeasurementError


@pytest.mark.parametrize("amplitude", [2.0, -2.0])
def test_approach_from_either_side(amplitude):
    n = np.arange(40)
    fit = fit_tail(0.3 + amplitude * 0.9 ** n)
    assert fit.settled == pytest.approx(0.3, abs=0.005)
    assert fit.ratio == pytest.approx(0.9, abs=0.005)
    assert fit.remaining == pytest.approx(abs(amplitude) * 0.9 ** 39, rel=0.05)


def test_unsettled_run_reports_what_is_left():
    n = np.arange(15)
    fit = fit_tail(-0.2 + 3.0 * 0.95 ** n)
    assert fit.settled == pytest.approx(-0.2, abs=0.02)
    assert fit.remaining > 1.0


def test_gain_per_cycle():
    n = np.arange(30)
    fit = fit_tail(1.0 - 3.0 * 0.88 ** n)
    assert fit.gain_per_cycle == pytest.approx(0.12, abs=0.005)


def test_noise_does_not_move_the_settled_value():
    rng = np.random.default_rng(7)
    n = np.arange(40)
    values = 0.45 + 1.5 * 0.85 ** n + rng.normal(0, 0.01, n.size)
    fit = fit_tail(values)
    assert fit.settled == pytest.approx(0.45, abs=0.01)


def test_flat_sequence_has_nothing_left():
    fit = fit_tail(np.full(20, 0.25))
    assert fit.settled == pytest.approx(0.25, abs=1e-6)
    assert fit.remaining < 1e-6


def test_too_short_fails():
    with pytest.raises(MeasurementError):
        fit_tail([1.0, 0.5, 0.3])


def test_not_finite_fails():
    with pytest.raises(MeasurementError):
        fit_tail([1.0, 0.5, np.nan, 0.2, 0.1, 0.05, 0.02])
