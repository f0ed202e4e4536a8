"""Correctable initial error at one corner.

The pump window ends, on each side of vref, where I_UP/I_DN has moved 1 % from its
value at vref. The control path, through the real loop buffer, inverting amplifier,
lowpass, track switches and delay lines, gives the baseband phase at vref and at both
window ends, with TEST low and high. An initial error E is corrected when the phase
can move by the amount that brings it to the detector's lock point, and only on a side
where the net pump charge at 8 degrees of error has the correcting sign.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import blockrun  # noqa: E402
from benches.blockrun import BlockRunError  # noqa: E402
from measure.window import window_edge  # noqa: E402
from measure.waveform import MeasurementError  # noqa: E402
from measure.worst import smallest  # noqa: E402

WINDOW_STEP = 0.04
WINDOW_STEPS = 10
RATIO_TOLERANCE = 0.01
LOOP_CAPACITANCE = 6e-12


def pump_ratio(corner, vcp):
    values, _ = blockrun.run(corner, f"pump_{vcp:.3f}", blockrun.deck("pump_ratio.sp"),
                             {"vcp": f"{vcp:.4f}"}, need=["i_up_ua", "i_dn_ua"])
    if values["i_dn_ua"] == 0:
        raise MeasurementError(f"no DN current at vcp = {vcp:.3f} V")
    return values["i_up_ua"] / values["i_dn_ua"]


def pump_window(corner, vref):
    """Lowest and highest vcp at which I_UP/I_DN is within 1 % of its value at vref."""
    edges = []
    for direction in (-1, 1):
        voltages = [vref + direction * WINDOW_STEP * step for step in range(WINDOW_STEPS + 1)]
        ratios = []
        for voltage in voltages:
            ratios.append(pump_ratio(corner, voltage))
            if abs(ratios[-1] / ratios[0] - 1) > RATIO_TOLERANCE:
                break
        edges.append(window_edge(voltages[:len(ratios)], ratios, RATIO_TOLERANCE))
    return edges


def main():
    corner = blockrun.Corner()

    # pump sign at +-8 degrees and the lock point
    detector, _ = blockrun.run(corner, "detector_8deg", blockrun.deck("detector.sp"),
                               {"err_a": -8, "err_b": 8},
                               need=["phase_error_deg", "cf_step_a_mv", "cf_step_b_mv"])
    lock_phase = detector["phase_error_deg"]
    corrects_negative = detector["cf_step_a_mv"] > 0
    corrects_positive = detector["cf_step_b_mv"] < 0

    reference = blockrun.core_nodes(corner, 1.05, "vref")
    vref = reference["vref_v"]
    low, high = pump_window(corner, vref)

    results = {}
    for test in (0, 1):
        phases = {name: blockrun.control_phase(corner, voltage, f"{name}_t{test}", test=test)["phase_deg"]
                  for name, voltage in (("low", low), ("high", high))}
        positive = lock_phase - phases["low"] if corrects_positive else 0.0
        negative = phases["high"] - lock_phase if corrects_negative else 0.0
        results[test] = (positive, negative)

    idle_drift = abs(reference["vcp_current"]) / LOOP_CAPACITANCE * 1e-3
    print(f"vref_v = {vref:.4f}")
    print(f"window_low_v = {low:.4f}")
    print(f"window_high_v = {high:.4f}")
    print(f"cf_step_minus8_mv = {detector['cf_step_a_mv']:.3f}")
    print(f"cf_step_plus8_mv = {detector['cf_step_b_mv']:.3f}")
    print(f"vcp_idle_drift_mv_per_us = {idle_drift:.4f}")
    for test, (positive, negative) in results.items():
        print(f"correctable_positive_test{test}_deg = {positive:.3f}")
        print(f"correctable_negative_test{test}_deg = {negative:.3f}")
    print(f"correctable_deg = {smallest(value for pair in results.values() for value in pair):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockRunError, MeasurementError) as error:
        print(f"range: {error}", file=sys.stderr)
        sys.exit(1)
