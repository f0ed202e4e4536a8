"""Settled value of a per-cycle sequence from an exponential fit of its tail.

The tail is modelled as y[n] = settled + amplitude * ratio**n. For a first-order loop
ratio is 1 - g, with g the loop gain per cycle. The transient still left at the last
sample tells whether the run has settled.
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar

from measure.waveform import MeasurementError


@dataclass
class TailFit:
    settled: float
    amplitude: float
    ratio: float
    remaining: float
    rms: float

    @property
    def gain_per_cycle(self):
        return 1.0 - self.ratio


def _solve(values, ratio):
    basis = np.column_stack((np.ones_like(values), ratio ** np.arange(len(values))))
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ coefficients
    return coefficients, float(np.sqrt(np.mean(residual ** 2)))


def fit_tail(values, min_ratio=0.3, max_ratio=0.995):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 6:
        raise MeasurementError(f"need at least 6 cycles to fit a tail, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("tail has non-finite values")

    # coarse grid first, since the error surface can have more than one minimum
    grid = np.linspace(min_ratio, max_ratio, 140)
    errors = [_solve(values, ratio)[1] for ratio in grid]
    best = int(np.argmin(errors))
    low = grid[max(best - 1, 0)]
    high = grid[min(best + 1, len(grid) - 1)]
    result = minimize_scalar(lambda ratio: _solve(values, ratio)[1], bounds=(low, high),
                             method="bounded", options={"xatol": 1e-6})
    ratio = float(result.x)
    (settled, amplitude), rms = _solve(values, ratio)
    remaining = abs(amplitude) * ratio ** (len(values) - 1)
    return TailFit(float(settled), float(amplitude), ratio, float(remaining), rms)
