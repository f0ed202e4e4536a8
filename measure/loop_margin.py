#!/usr/bin/env python3
"""Crossover, phase margin and step settling of the sampled calibration loop."""

import argparse
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure.waveform import MeasurementError, read_wrdata  # noqa: E402

SETTLED_RATIO = 1 / 7
SETTLING_CYCLES = 8192


def check_response(gain, cycle, frequencies, response):
    """Frequencies and response as arrays, after checking that they can be used."""
    frequencies = np.asarray(frequencies, dtype=float)
    response = np.asarray(response, dtype=complex)
    if not gain > 0 or not math.isfinite(gain):
        raise ValueError(f"loop gain per cycle must be positive, got {gain}")
    if not cycle > 0 or not math.isfinite(cycle):
        raise ValueError(f"cycle must be positive, got {cycle}")
    if frequencies.ndim != 1 or frequencies.size < 2:
        raise ValueError("need at least two frequencies")
    if response.shape != frequencies.shape:
        raise ValueError(f"{response.size} response values for {frequencies.size} frequencies")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(response))):
        raise ValueError("non-finite frequency or response")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    if frequencies[-1] >= 1 / cycle:
        raise ValueError("frequencies must stay below the sampling rate")
    if np.any(response == 0):
        raise ValueError("response is zero at some frequency")
    return frequencies, response


def path_phase(response):
    """Unwrapped phase of the control path in degrees, which must start near zero."""
    phase = np.degrees(np.unwrap(np.angle(response)))
    # a path normalised to a DC gain of the wrong sign starts near 180 degrees
    if abs(phase[0]) > 45:
        raise ValueError(f"path phase is {phase[0]:.1f} deg at the lowest frequency, "
                         "expected a response normalised to its DC gain")
    return phase


def open_loop(gain, cycle, frequencies, response):
    """L = g H / (z - 1) on the unit circle at each frequency."""
    frequencies, response = check_response(gain, cycle, frequencies, response)
    z = np.exp(2j * np.pi * frequencies * cycle)
    return gain * response / (z - 1)


def margin(gain, cycle, frequencies, response):
    """Crossover frequency and phase margin at the first downward crossing of |L| = 1.

    The phase of 1 / (z - 1) is exactly -90 degrees minus half a cycle of lag, so the
    margin is 90 - 180 f T plus the phase of the path.
    """
    frequencies, response = check_response(gain, cycle, frequencies, response)
    magnitude = np.abs(open_loop(gain, cycle, frequencies, response))
    phase = path_phase(response) - 90 - 180 * frequencies * cycle
    if magnitude[0] <= 1:
        raise ValueError("loop gain is below one at the lowest frequency")
    for index in range(1, frequencies.size):
        high, low = magnitude[index - 1], magnitude[index]
        if high > 1 >= low:
            weight = math.log(high) / (math.log(high) - math.log(low))
            log_f = (math.log(frequencies[index - 1])
                     + weight * (math.log(frequencies[index]) - math.log(frequencies[index - 1])))
            at_crossing = phase[index - 1] + weight * (phase[index] - phase[index - 1])
            return math.exp(log_f), 180 + at_crossing
    raise ValueError("loop gain never falls below one")


def path_on_circle(cycle, frequencies, response, count):
    """The path's response at the count points of the unit circle, from the measured points.

    Magnitude (in log) and unwrapped phase are interpolated linearly in frequency, from a DC
    gain of one with no phase up to the measurements, which must reach half the sampling rate.
    The path is taken as a discrete filter with this response, so aliasing of its response
    above half the sampling rate is neglected.
    """
    nyquist = 0.5 / cycle
    if frequencies[-1] < nyquist * (1 - 1e-9):
        raise ValueError(f"the response must reach half the sampling rate ({nyquist:.4g} Hz)")
    phase = np.unwrap(np.angle(response))
    grid = np.arange(count // 2 + 1) / (count * cycle)
    known_f = np.concatenate(([0.0], frequencies))
    log_magnitude = np.interp(grid, known_f, np.concatenate(([0.0], np.log(np.abs(response)))))
    angle = np.interp(grid, known_f, np.concatenate(([0.0], phase)))
    half = np.exp(log_magnitude + 1j * angle)
    half[-1] = half[-1].real
    return np.concatenate((half, np.conj(half[-2:0:-1])))


def step_error(gain, cycle, frequencies, response, count=SETTLING_CYCLES):
    """Phase error per cycle after a unit step, from E(z) = z / (z - 1 + g H).

    The sequence comes from an inverse DFT of count points, which is valid only for a
    stable loop that has died out well within count cycles, so both are checked. A
    continuous-time path taken as a discrete filter leaks about 1e-4 of the step into the
    wrapped end of the sequence, which an unstable loop fills instead.
    """
    frequencies, response = check_response(gain, cycle, frequencies, response)
    path_phase(response)
    z = np.exp(2j * np.pi * np.arange(count) / count)
    error = np.fft.ifft(z / (z - 1 + gain * path_on_circle(cycle, frequencies, response, count)))
    if np.max(np.abs(error.imag)) > 1e-6:
        raise ValueError("step response is not real, check the response data")
    error = error.real
    if (abs(error[0] - 1) > 1e-2 or np.max(np.abs(error[count // 2:])) > 1e-2
            or np.max(np.abs(error[count // 4: count // 2])) > 1e-4):
        raise ValueError("the loop is unstable or does not settle within "
                         f"{count // 2} cycles")
    return error[: count // 2]


def first_order_cycles(gain, start, remaining):
    """Cycles for a first-order sampled loop of this gain per cycle to decay from start to remaining."""
    if not 0 < gain < 1:
        raise ValueError(f"loop gain per cycle must lie between 0 and 1, got {gain}")
    if not 0 < remaining < start:
        raise ValueError(f"need 0 < remaining < start, got {remaining} and {start}")
    return math.ceil(math.log(start / remaining) / -math.log(1 - gain))


def settling_cycles(gain, cycle, frequencies, response, ratio=SETTLED_RATIO):
    """Cycles after which a step stays within ratio of its size."""
    if not 0 < ratio < 1:
        raise ValueError(f"ratio must lie between 0 and 1, got {ratio}")
    error = np.abs(step_error(gain, cycle, frequencies, response))
    outside = np.nonzero(error > ratio)[0]
    return 0 if outside.size == 0 else int(outside[-1] + 1)


def response_from_step(time, stimulus, output, frequencies, start, end=math.inf):
    """Frequency response from a step of stimulus at start and its output, both as differences.

    Each transform is that of the signal's derivative, y1 + j w * integral of (y - y1)
    exp(-j w t) from the step on, where y1 is the settled value at the end of the window.
    """
    time = np.asarray(time, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    after = (time >= start) & (time < end)
    if np.count_nonzero(after) < 10:
        raise ValueError("fewer than ten points after the step")
    t = time[after] - start

    def transform(signal):
        signal = np.asarray(signal, dtype=float)[after]
        signal = signal - signal[0]
        settled = signal[-1]
        kernel = np.exp(-2j * np.pi * np.outer(frequencies, t))
        integral = np.trapezoid((signal - settled) * kernel, t, axis=1)
        return settled + 2j * np.pi * frequencies * integral

    drive = transform(stimulus)
    if np.any(np.abs(drive) == 0):
        raise ValueError("no step in the stimulus")
    return transform(output) / drive


def control_path(step_file, frequencies, start, end):
    """Normalised path of each line and their mean, from a core_ac step record.

    The two lines are taken to move the phase by equal amounts per volt.
    """
    time, (stimulus, vcq, vci) = read_wrdata(step_file, 3)
    first, settled = np.searchsorted(time, start), np.searchsorted(time, end) - 1
    if settled <= first or abs(stimulus[settled] - stimulus[first]) < 1e-4:
        raise MeasurementError(f"{step_file}: no step on vcp between {start} and {end} s")
    lines = []
    for output in (vcq, vci):
        dc_gain = (output[settled] - output[first]) / (stimulus[settled] - stimulus[first])
        lines.append(response_from_step(time, stimulus, output, frequencies, start, end) / dc_gain)
    return lines[0], lines[1], (lines[0] + lines[1]) / 2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", help="core_ac step record (wrdata of x, yq, yi)")
    parser.add_argument("--gain", type=float, required=True, help="loop gain per cycle")
    parser.add_argument("--cycle", type=float, default=100e-9)
    parser.add_argument("--start", type=float, default=3e-6, help="time of the step")
    parser.add_argument("--end", type=float, default=8e-6, help="end of the step's window")
    args = parser.parse_args(argv)

    frequencies = np.concatenate((np.geomspace(1e4, 4.9e6, 270), [0.5 / args.cycle]))
    try:
        q_line, i_line, both = control_path(args.step, frequencies, args.start, args.end)
        crossover, phase_margin = margin(args.gain, args.cycle, frequencies, both)
        cycles = settling_cycles(args.gain, args.cycle, frequencies, both)
    except (MeasurementError, ValueError) as error:
        print(f"loop_margin: {error}", file=sys.stderr)
        return 1

    at_crossover = np.argmin(np.abs(frequencies - crossover))
    print(f"loop_gain = {args.gain:.4f}")
    print(f"crossover_khz = {crossover / 1e3:.1f}")
    print(f"phase_margin_deg = {phase_margin:.1f}")
    print(f"settling_cycles = {cycles}")
    print(f"path_q_deg_at_crossover = {path_phase(q_line)[at_crossover]:.1f}")
    print(f"path_i_deg_at_crossover = {path_phase(i_line)[at_crossover]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
