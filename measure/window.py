"""End of the charge-pump window along a vcp sweep."""

import numpy as np

from measure.waveform import MeasurementError


def window_edge(voltages, ratios, tolerance):
    """The voltage, interpolated, where ratio / ratio[0] first moves by `tolerance`.

    voltages run outwards from vref (either way); ratios are I_UP/I_DN there. Where the
    sweep never leaves the tolerance its last voltage is returned, which understates the
    window and so errs on the safe side.
    """
    voltages = np.asarray(voltages, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if voltages.size < 2 or voltages.shape != ratios.shape:
        raise MeasurementError("need at least two points of voltage and ratio")
    if not np.all(np.isfinite(ratios)) or ratios[0] <= 0:
        raise MeasurementError("ratios must be finite and positive at vref")
    deviation = np.abs(ratios / ratios[0] - 1.0)
    beyond = np.flatnonzero(deviation > tolerance)
    if beyond.size == 0:
        return float(voltages[-1])
    index = beyond[0]
    fraction = (tolerance - deviation[index - 1]) / (deviation[index] - deviation[index - 1])
    return float(voltages[index - 1] + fraction * (voltages[index] - voltages[index - 1]))
