"""Hold drift at one corner: droop of the held trims, converted through the LO path.

The hold bench stores the trims that correct +8 and -8 degrees, opens the track
switches, powers the loop down and reads both held nodes 100 us later. The LO path is
then run at the held voltages from the start and the end of the hold, so that each
node's droop is converted with its own delay line's local slope. The figure is the
larger change of the two trims.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import blockrun  # noqa: E402
from benches.blockrun import BlockRunError  # noqa: E402
from measure.waveform import MeasurementError  # noqa: E402
from measure.worst import largest_magnitude  # noqa: E402

TRIM_DEG = 8.0
SLOPE_STEP_V = 0.05
VREF_NOMINAL = 1.05


def lo_phase(corner, vci, vcq, tag):
    """Baseband phase error of the LO path with its two gates at vci and vcq."""
    values, _ = blockrun.run(corner, f"lo_{tag}", blockrun.deck("lo_phase.sp"),
                             {"vcp": f"{vcq:.6f}", "vref": f"{(vci + vcq) / 2:.6f}"},
                             need=["bb_phase_deg"])
    return values["bb_phase_deg"]


def main():
    corner = blockrun.Corner()

    # slope of the phase against vcp, both lines moving
    low = lo_phase(corner, VREF_NOMINAL + SLOPE_STEP_V, VREF_NOMINAL - SLOPE_STEP_V, "slope_low")
    high = lo_phase(corner, VREF_NOMINAL - SLOPE_STEP_V, VREF_NOMINAL + SLOPE_STEP_V, "slope_high")
    slope = (high - low) / (2 * SLOPE_STEP_V)
    if slope <= 0:
        raise MeasurementError(f"LO path slope {slope:.1f} deg/V has the wrong sign")
    trim = TRIM_DEG / slope

    hold, _ = blockrun.run(corner, "hold", blockrun.deck("hold.sp"), {"trim_v": f"{trim:.5f}"},
                           need=[f"{node}_{sign}_{when}_v" for node in "iq"
                                 for sign in ("plus", "minus") for when in ("open", "end")]
                           + ["atest_error_mv"])

    drifts = {}
    for sign in ("plus", "minus"):
        start = lo_phase(corner, hold[f"i_{sign}_open_v"], hold[f"q_{sign}_open_v"], f"{sign}_open")
        end = lo_phase(corner, hold[f"i_{sign}_end_v"], hold[f"q_{sign}_end_v"], f"{sign}_end")
        drifts[sign] = end - start

    print(f"lo_slope_deg_per_v = {slope:.2f}")
    print(f"trim_v = {trim:.4f}")
    print(f"atest_error_mv = {hold['atest_error_mv']:.3f}")
    for sign, drift in drifts.items():
        print(f"drift_{sign}_deg = {drift:.4f}")
    worst = largest_magnitude(drifts.values())
    print(f"drift_deg = {worst:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockRunError, MeasurementError) as error:
        print(f"hold: {error}", file=sys.stderr)
        sys.exit(1)
