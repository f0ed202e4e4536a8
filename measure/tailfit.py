"""Settled value and loop gain of a calibration loop from the per-cycle phases of its tail.

The loop is an accumulator of gain g per cycle behind a lowpass, modelled as one pole b per
cycle. The charge of cycle n reaches the lowpass within that cycle, so the phase obeys

    c[n+1] = c[n] - g y[n]                  (C_F, in degrees of phase)
    y[n+1] = b y[n] + (1 - b) c[n+1]        (the phase at the delay-line gates)

which, taken about the settled phase s, is the second-order recurrence

    y[n+1] - s = a1 (y[n] - s) + a2 (y[n-1] - s),  a1 = 1 + b - g (1 - b),  a2 = -b.

Its two poles may be real or a complex pair, so a loop with some overshoot fits as well as
one without. The recurrence is fitted by linear least squares, y[n+1] = k + a1 y[n] + a2
y[n-1], for a first guess, and then (a1, a2) are refined so that the recurrence's best
trajectory, with its settled value and two starting values fitted linearly, meets every
cycle. Then b = -a2 and g = (1 - a1 - a2) / (1 + a2).
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from measure.waveform import MeasurementError

MIN_CYCLES = 8
# forward run of the fitted recurrence that looks for the largest transient still to come
FORWARD_CYCLES = 400


@dataclass
class LoopFit:
    settled: float
    a1: float
    a2: float
    rms: float
    remaining: float

    @property
    def lowpass_pole(self):
        return -self.a2

    @property
    def gain_per_cycle(self):
        return (1.0 - self.a1 - self.a2) / (1.0 + self.a2)

    @property
    def poles(self):
        return _poles(self.a1, self.a2)


def _poles(a1, a2):
    return np.roots([1.0, -a1, -a2])


def _run(a1, a2, first, second, count):
    """count values of x[n+1] = a1 x[n] + a2 x[n-1], starting from first and second."""
    values = [first, second]
    for _ in range(count - 2):
        values.append(a1 * values[-1] + a2 * values[-2])
    return np.array(values[:count])


def _projected(a1, a2, values):
    """Settled value and transient of the best trajectory of the recurrence (a1, a2) through values."""
    count = len(values)
    basis = np.column_stack((np.ones(count), _run(a1, a2, 1.0, 0.0, count), _run(a1, a2, 0.0, 1.0, count)))
    (settled, first, second), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return settled, _run(a1, a2, first, second, count)


def fit_loop_tail(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < MIN_CYCLES:
        raise MeasurementError(f"need at least {MIN_CYCLES} cycles to fit a tail, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("tail has non-finite values")

    # first guess: the recurrence fitted one step at a time, y[n+1] = k + a1 y[n] + a2 y[n-1]
    basis = np.column_stack((np.ones(len(values) - 2), values[1:-1], values[:-2]))
    (_, a1, a2), *_ = np.linalg.lstsq(basis, values[2:], rcond=None)
    # then the whole trajectory, which noise on y[n] biases far less than the one-step fit
    def misfit(coefficients):
        settled, transient = _projected(coefficients[0], coefficients[1], values)
        return values - settled - transient

    result = least_squares(misfit, [a1, a2], x_scale=0.1, xtol=1e-12, ftol=1e-12, max_nfev=400)
    if not result.success:
        raise MeasurementError(f"the tail fit did not converge: {result.message}")
    a1, a2 = (float(value) for value in result.x)
    if abs(1.0 - a1 - a2) < 1e-9:
        raise MeasurementError("the tail does not pull towards any level, so it has no settled value")
    settled, transient = _projected(a1, a2, values)
    rms = float(np.sqrt(np.mean((values - settled - transient) ** 2)))

    # the largest transient from the last two fitted cycles on; a pole on or outside the unit
    # circle never settles
    if np.max(np.abs(_poles(a1, a2))) >= 1.0:
        remaining = float("inf")
    else:
        remaining = float(np.max(np.abs(_run(a1, a2, transient[-2], transient[-1], FORWARD_CYCLES)[1:])))
    return LoopFit(float(settled), a1, a2, rms, remaining)
