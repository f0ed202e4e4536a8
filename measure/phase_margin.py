#!/usr/bin/env python3
"""Phase margin and unity-gain frequency from loop-gain files written by ngspice wrdata."""
import argparse
import cmath
import math
import sys


def read_loop_gain(path):
    """Frequencies and complex loop gain from frequency, real, imaginary columns."""
    frequencies, gains = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) < 3:
                raise ValueError(f"{path}:{number}: expected frequency, real and imaginary columns")
            frequency, real, imaginary = (float(field) for field in fields[:3])
            frequencies.append(frequency)
            gains.append(complex(real, imaginary))
    if len(frequencies) < 2:
        raise ValueError(f"{path}: fewer than two points")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise ValueError(f"{path}: frequencies do not increase")
    return frequencies, gains


def unwrapped_phase(gains):
    """Phase in degrees, continuous from the first point, which lies in (-180, 180]."""
    phases = [math.degrees(cmath.phase(gains[0]))]
    for previous, current in zip(gains, gains[1:]):
        step = math.degrees(cmath.phase(current / previous))
        phases.append(phases[-1] + step)
    return phases


def margin(frequencies, gains):
    """Unity-gain frequency and phase margin at the first downward crossing of |T| = 1."""
    if abs(gains[0]) <= 1.0:
        raise ValueError("loop gain is below one at the lowest frequency")
    # an integrating loop starts near -90 deg, an inverted one near +90 or 180 deg
    if not -120.0 < math.degrees(cmath.phase(gains[0])) < 30.0:
        raise ValueError("loop gain at the lowest frequency is not positive, check the sign")
    phases = unwrapped_phase(gains)
    for index in range(1, len(gains)):
        high, low = abs(gains[index - 1]), abs(gains[index])
        if high > 1.0 >= low:
            weight = math.log(high) / (math.log(high) - math.log(low))
            log_f = math.log(frequencies[index - 1]) + weight * (
                math.log(frequencies[index]) - math.log(frequencies[index - 1]))
            phase = phases[index - 1] + weight * (phases[index] - phases[index - 1])
            return math.exp(log_f), 180.0 + phase
    raise ValueError("loop gain never falls below one")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("loops", nargs="+", metavar="NAME=FILE", help="loop name and its wrdata file")
    args = parser.parse_args(argv)

    results = {}
    try:
        for item in args.loops:
            name, separator, path = item.partition("=")
            if not separator or not name or not path:
                raise ValueError(f"{item}: expected NAME=FILE")
            results[name] = margin(*read_loop_gain(path))
    except (OSError, ValueError) as error:
        print(f"phase_margin: {error}", file=sys.stderr)
        return 1

    for name, (ugf, phase_margin) in results.items():
        print(f"pm_{name}_deg = {phase_margin:.4g}")
        print(f"ugf_{name}_mhz = {ugf / 1e6:.4g}")
    print(f"phase_margin_deg = {min(pm for _, pm in results.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
