"""Ip edges that the sequencer's tone check counts in WARMUP, read from a whole-macro run."""

import numpy as np

from measure.waveform import MeasurementError

WARMUP_CLOCKS = 16
MIN_TONE_EDGES = 3


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level, linearly interpolated."""
    above = signal > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def counted_edges(time, clock, ip, enable, supply):
    """Edges of Ip that the tone check counts, as the sequencer samples them.

    The sequencer samples Ip on every rising clock edge through two flops and compares the
    second flop with its previous value. The first WARMUP clock is the one that raises en,
    and the check looks at 16 clocks from there, so at clock k it sees an edge when the
    samples taken at clocks k - 2 and k - 3 differ.
    """
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(signal, dtype=float) for signal in (clock, ip, enable)]
    if any(array.shape != time.shape for array in arrays) or time.size < 2:
        raise MeasurementError("time, clock, ip and en must be non-empty and of equal length")
    if not all(np.all(np.isfinite(array)) for array in arrays + [time]):
        raise MeasurementError("non-finite samples")
    clock, ip, enable = arrays
    level = supply / 2

    edges = crossings(time, clock, level)
    enable_rise = crossings(time, enable, level)
    if enable_rise.size == 0:
        raise MeasurementError("en never rises")
    first = np.flatnonzero(edges < enable_rise[0])
    if first.size == 0 or first[-1] < 3:
        raise MeasurementError("fewer than three clock edges before en rises")
    start = first[-1]
    if start + WARMUP_CLOCKS > edges.size:
        raise MeasurementError("the run ends inside WARMUP")

    sampled = np.interp(edges, time, ip) > level
    seen = [sampled[k - 2] != sampled[k - 3] for k in range(start, start + WARMUP_CLOCKS)]
    return int(np.sum(seen))
