#!/usr/bin/env python3
"""Settling time of transient waveforms to a band around their final values."""
import argparse
import sys


def read_columns(path, count):
    """Read an ngspice wrdata file holding count vectors, with one time column or one per vector."""
    times, traces = [], [[] for _ in range(count)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) == count + 1:
                columns = range(1, count + 1)
            elif len(fields) == 2 * count:
                columns = range(1, 2 * count, 2)
            else:
                raise ValueError(f"{path}:{number}: expected {count + 1} or {2 * count} columns, found {len(fields)}")
            values = [float(field) for field in fields]
            times.append(values[0])
            for index, column in enumerate(columns):
                traces[index].append(values[column])
    if len(times) < 2:
        raise ValueError(f"{path}: fewer than two samples")
    return times, traces


def settle_time(times, values, tolerance):
    """Last time the trace lies outside tolerance times its final value."""
    final = values[-1]
    band = tolerance * abs(final)
    if band == 0.0:
        raise ValueError("final value is zero, a relative band is undefined")
    settled = times[0]
    for index in range(len(values) - 1, -1, -1):
        if abs(values[index] - final) > band:
            settled = times[index + 1]
            break
    # the final value must hold over the last tenth of the run to count as final
    if settled > times[0] + 0.9 * (times[-1] - times[0]):
        raise ValueError("trace has not settled by the end of the run")
    return settled


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file, time and value column pairs")
    parser.add_argument("names", nargs="+",
                        help="one name for each vector in the file; NAME@TOL gives that trace its own band")
    parser.add_argument("--tolerance", type=float, default=0.01, help="relative band, 0.01 for 1 %%")
    parser.add_argument("--start", type=float, default=0.0, help="time of the enable edge in seconds")
    parser.add_argument("--figure", default="settle_us", help="name of the printed figure")
    args = parser.parse_args(argv)

    try:
        times, traces = read_columns(args.file, len(args.names))
        results = {}
        for label, values in zip(args.names, traces):
            name, _, band = label.partition("@")
            tolerance = float(band) if band else args.tolerance
            results[name] = settle_time(times, values, tolerance) - args.start
    except (OSError, ValueError) as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"settle_{name}_us = {value * 1e6:.4g}")
    worst = max(results, key=results.get)
    print(f"{args.figure} = {results[worst] * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
