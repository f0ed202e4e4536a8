"""Picking the worst of several figures."""

import math

from measure.waveform import MeasurementError


def _checked(values):
    values = list(values)
    if not values:
        raise MeasurementError("no figures to pick from")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasurementError(f"figures must be finite numbers: {values}")
    return values


def largest_magnitude(values):
    """The signed value farthest from zero."""
    return max(_checked(values), key=abs)


def smallest(values):
    return min(_checked(values))
