"""Lock time: from the start of calibration to the last entry into the lock band."""

import numpy as np

from measure.waveform import MeasurementError


def lock_time(times, errors, start, band=1.0, hold_cycles=5):
    """Time from start to the last entry into +-band.

    The band must hold for the last hold_cycles cycles, and the straight line through
    them, carried on as far again, must stay inside it, so that a loop swinging through
    the band at the end of the run does not read as locked.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.size == 0:
        raise MeasurementError("times and errors must be non-empty and of equal length")
    if hold_cycles < 2:
        raise MeasurementError("hold_cycles must be at least 2")
    after = times >= start
    if not np.any(after):
        raise MeasurementError("no cycle after the start of calibration")
    times, errors = times[after], errors[after]
    outside = np.flatnonzero(np.abs(errors) > band)
    entry = 0 if outside.size == 0 else outside[-1] + 1
    inside = errors.size - entry
    if inside < hold_cycles:
        raise MeasurementError(f"inside +-{band} deg for only the last {inside} cycles, "
                               f"{hold_cycles} needed (last {errors[-1]:.2f} deg)")
    tail = errors[-hold_cycles:]
    slope = np.polyfit(np.arange(hold_cycles), tail, 1)[0]
    projected = tail[-1] + slope * hold_cycles
    if abs(projected) > band:
        raise MeasurementError(f"still moving through the band: {slope:+.3f} deg per cycle "
                               f"reaches {projected:.2f} deg within {hold_cycles} cycles")
    return float(times[entry] - start)


def settled_error(errors, cycles=8):
    """Mean and rms scatter of the last cycles, the settled error of a locked run."""
    errors = np.asarray(errors, dtype=float)
    if cycles < 2:
        raise MeasurementError("cycles must be at least 2")
    if errors.size < cycles:
        raise MeasurementError(f"{errors.size} cycles, {cycles} needed for the settled error")
    tail = errors[-cycles:]
    if not np.all(np.isfinite(tail)):
        raise MeasurementError("non-finite phase in the last cycles")
    mean = float(np.mean(tail))
    return mean, float(np.sqrt(np.mean((tail - mean) ** 2)))
