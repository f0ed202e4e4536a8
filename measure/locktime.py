"""Lock time: from the start of calibration to the last entry into the lock band."""

import numpy as np

from measure.waveform import MeasurementError


def lock_time(times, errors, start, band=1.0):
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.size == 0:
        raise MeasurementError("times and errors must be non-empty and of equal length")
    after = times >= start
    if not np.any(after):
        raise MeasurementError("no cycle after the start of calibration")
    times, errors = times[after], errors[after]
    outside = np.flatnonzero(np.abs(errors) > band)
    if outside.size and outside[-1] == errors.size - 1:
        raise MeasurementError(f"still outside +-{band} deg at the last cycle ({errors[-1]:.2f} deg)")
    entry = 0 if outside.size == 0 else outside[-1] + 1
    return float(times[entry] - start)
