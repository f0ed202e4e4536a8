"""Reading ngspice wrdata files."""

import numpy as np


class MeasurementError(RuntimeError):
    pass


def read_wrdata(path, columns):
    """Return (time, [signal, ...]) from a wrdata file of `columns` vectors.

    wrdata writes a time column before each vector, so a file of n vectors has 2 n
    columns. Anything else is an error.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise MeasurementError(
            f"{path}: expected {2 * columns} columns and several rows, got shape {data.shape}")
    time = data[:, 0]
    if not np.all(np.diff(time) >= 0):
        raise MeasurementError(f"{path}: time is not monotonic")
    signals = [data[:, 2 * index + 1] for index in range(columns)]
    if not all(np.all(np.isfinite(signal)) for signal in signals):
        raise MeasurementError(f"{path}: non-finite values")
    return time, signals


def read_figures(path):
    """Figures printed as 'name = number' in an ngspice log."""
    figures = {}
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name, value = parts[0].strip(), parts[1].strip()
        if not name.replace("_", "").isalnum():
            continue
        try:
            figures[name] = float(value.split()[0])
        except (ValueError, IndexError):
            continue
    return figures
