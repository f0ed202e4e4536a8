import math

import pytest

from measure.waveform import MeasurementError
from measure.worst import largest_magnitude, smallest


@pytest.mark.parametrize("values", [[0.12, -0.31], [-0.31, 0.12]])
def test_largest_magnitude_keeps_its_sign_in_either_order(values):
    assert largest_magnitude(values) == -0.31


@pytest.mark.parametrize("values", [[0.2, 0.05], [0.05, 0.2]])
def test_largest_magnitude_of_positives(values):
    assert largest_magnitude(values) == 0.2


@pytest.mark.parametrize("values", [[13.1, 8.4], [8.4, 13.1]])
def test_smallest_in_either_order(values):
    assert smallest(values) == 8.4


def test_empty_or_broken_input_fails():
    with pytest.raises(MeasurementError):
        smallest([])
    with pytest.raises(MeasurementError):
        largest_magnitude([0.1, math.nan])
    with pytest.raises(MeasurementError):
        smallest([1.0, "garbled"])
