"""Phase error of baseband I/Q, one value per baseband cycle.

The error is the phase by which baseband Q leads baseband I, in degrees, minus 90. Both
differential signals are first averaged over one LO period, which removes the LO
feedthrough exactly, and the same delay falls on I and Q.
"""

import argparse
import sys

import numpy as np

from measure.waveform import MeasurementError, read_wrdata


def moving_average(time, signal, window):
    """Mean of signal over (t - window, t], exact for a piecewise-linear signal."""
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * 0.5 * (signal[1:] + signal[:-1]))))
    earlier = np.interp(time - window, time, integral)
    valid = time - window >= time[0]
    return time[valid], (integral[valid] - earlier[valid]) / window


def rising_crossings(time, signal, hysteresis):
    """Times at which signal rises through zero, after having been below -hysteresis."""
    crossings = []
    armed = False
    for index in range(1, len(signal)):
        if signal[index - 1] < -hysteresis:
            armed = True
        if armed and signal[index - 1] < 0.0 <= signal[index]:
            fraction = -signal[index - 1] / (signal[index] - signal[index - 1])
            crossings.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
    return np.array(crossings)


def cycle_phase(time, in_phase, quadrature, lo_frequency, hysteresis=0.02):
    """Return (cycle times, phase errors in degrees), one per baseband I cycle."""
    if lo_frequency <= 0:
        raise MeasurementError("LO frequency must be positive")
    window = 1.0 / lo_frequency
    _, smooth_i = moving_average(time, in_phase, window)
    smooth_time, smooth_q = moving_average(time, quadrature, window)
    i_edges = rising_crossings(smooth_time, smooth_i, hysteresis)
    q_edges = rising_crossings(smooth_time, smooth_q, hysteresis)
    if len(i_edges) < 2 or len(q_edges) < 1:
        raise MeasurementError("fewer than two baseband cycles found")

    times, errors = [], []
    for index in range(1, len(i_edges)):
        period = i_edges[index] - i_edges[index - 1]
        expected = i_edges[index] - period / 4.0
        nearest = q_edges[np.argmin(np.abs(q_edges - expected))]
        if abs(nearest - expected) > period / 4.0:
            continue
        lead = (i_edges[index] - nearest) / period * 360.0
        times.append(i_edges[index])
        errors.append(lead - 90.0)
    if not errors:
        raise MeasurementError("no baseband cycle had a Q edge near quadrature")
    return np.array(times), np.array(errors)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wrdata", help="wrdata file of two vectors: I and Q differential")
    parser.add_argument("--lo-frequency", type=float, default=2.4e9)
    parser.add_argument("--output", help="CSV of time and phase error per cycle")
    args = parser.parse_args(argv)
    try:
        time, (in_phase, quadrature) = read_wrdata(args.wrdata, 2)
        times, errors = cycle_phase(time, in_phase, quadrature, args.lo_frequency)
    except MeasurementError as error:
        print(f"bbphase: {error}", file=sys.stderr)
        return 1
    if args.output:
        np.savetxt(args.output, np.column_stack((times, errors)), header="time_s phase_error_deg")
    for cycle_time, error in zip(times, errors):
        print(f"{cycle_time:.6e} {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
