import numpy as np
import pytest

from measure.tailfit import fit_loop_tail
from measure.waveform import MeasurementError


def loop(gain, pole, lock, start, cycles):
    """Phases of the accumulator-and-lowpass loop of measure/tailfit.py, from C_F at start."""
    control, phase, phases = start, start, []
    for _ in range(cycles):
        phases.append(phase)
        control -= gain * (phase - lock)
        phase = pole * phase + (1 - pole) * control
    return np.array(phases)


def recurrence(gain, pole, settled, first, second, cycles):
    a1, a2 = 1 + pole - gain * (1 - pole), -pole
    values = [first - settled, second - settled]
    while len(values) < cycles:
        values.append(a1 * values[-1] + a2 * values[-2])
    return settled + np.array(values)


@pytest.mark.parametrize("start", [1.5, -1.5])
def test_known_loop_from_either_side(start):
    values = recurrence(0.12, 0.7, 0.3, 0.3 + start, 0.3 + 0.9 * start, 40)
    fit = fit_loop_tail(values)
    assert fit.settled == pytest.approx(0.3, abs=1e-6)
    assert fit.gain_per_cycle == pytest.approx(0.12, abs=1e-4)
    assert fit.lowpass_pole == pytest.approx(0.7, abs=1e-4)
    assert fit.rms < 1e-9


def test_accumulator_and_lowpass_give_the_recurrence():
    # the loop written as its two state equations settles where the detector sees zero
    values = loop(0.15, 0.75, 0.0, 1.0, 60)
    fit = fit_loop_tail(values)
    assert fit.gain_per_cycle == pytest.approx(0.15, abs=1e-4)
    assert fit.lowpass_pole == pytest.approx(0.75, abs=1e-4)
    assert fit.settled == pytest.approx(0.0, abs=1e-6)


def test_overshooting_loop_is_extrapolated_past_its_last_cycle():
    # gain 0.15 behind pole 0.78 rings (complex poles): the last cycle is not the settled value
    values = recurrence(0.15, 0.78, -0.05, -0.45, -0.44, 20)
    fit = fit_loop_tail(values)
    assert np.iscomplexobj(fit.poles) and abs(fit.poles[0].imag) > 0.05
    assert fit.settled == pytest.approx(-0.05, abs=1e-5)
    assert abs(values[-1] - fit.settled) > 0.005
    assert fit.remaining >= abs(values[-1] - fit.settled) * 0.9


def test_gain_twice_as_high_is_told_apart():
    low = fit_loop_tail(recurrence(0.1, 0.7, 0.0, 1.0, 0.95, 40))
    high = fit_loop_tail(recurrence(0.2, 0.7, 0.0, 1.0, 0.95, 40))
    assert high.gain_per_cycle / low.gain_per_cycle == pytest.approx(2.0, rel=0.01)


def test_unsettled_run_reports_what_is_left():
    values = recurrence(0.05, 0.5, -0.2, 3.0, 2.95, 12)
    fit = fit_loop_tail(values)
    assert fit.settled == pytest.approx(-0.2, abs=1e-4)
    assert fit.remaining > 1.0


def test_noise_does_not_move_the_settled_value():
    rng = np.random.default_rng(7)
    values = recurrence(0.12, 0.7, 0.45, 1.95, 1.9, 40) + rng.normal(0, 0.005, 40)
    fit = fit_loop_tail(values)
    assert fit.settled == pytest.approx(0.45, abs=0.02)
    assert fit.rms < 0.02


def test_scatter_without_decay_is_not_fitted_closely():
    # 0.1 degree of scatter with no decay leaves most of it in the fit's rms
    rng = np.random.default_rng(0)
    fit = fit_loop_tail(0.1 + rng.normal(0, 0.1, 30))
    assert fit.rms > 0.07


def test_growing_tail_never_settles():
    values = recurrence(-0.05, 0.5, 0.0, 0.1, 0.11, 20)
    fit = fit_loop_tail(values)
    assert fit.remaining == float("inf")


def test_too_short_fails():
    with pytest.raises(MeasurementError):
        fit_loop_tail([1.0, 0.5, 0.3, 0.2, 0.1])


def test_not_finite_fails():
    with pytest.raises(MeasurementError):
        fit_loop_tail([1.0, 0.5, np.nan, 0.2, 0.1, 0.05, 0.02, 0.01, 0.0])
