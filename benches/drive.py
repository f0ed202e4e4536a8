"""Baseband amplitudes that the LO path gives at the trims of +8 and -8 degrees at one corner.

The detector bench drives its limiters at these amplitudes, so that the limiter delays
match what the macro gives them at either end of the trim range.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import blockrun  # noqa: E402
from benches.blockrun import BlockRunError  # noqa: E402
from benches.loop import LO_ERROR_DEG, predict  # noqa: E402
from measure.waveform import MeasurementError  # noqa: E402


def main():
    corner = blockrun.Corner()
    predicted = predict(corner)
    slope, lock_phase = predicted["slope"], predicted["lock_phase"]

    # the trim that corrects +8 degrees, and the one that corrects -8 degrees
    trims = {"plus": blockrun.control_phase(corner, predicted["vcp_lock"], "trim_plus", lo_err=LO_ERROR_DEG)}
    guess = blockrun.control_phase(corner, predicted["vcp_lock"], "guess_minus", lo_err=-LO_ERROR_DEG)
    vcp_minus = predicted["vcp_lock"] + (lock_phase - guess["phase_deg"]) / slope
    trims["minus"] = blockrun.control_phase(corner, vcp_minus, "trim_minus", lo_err=-LO_ERROR_DEG)

    for name, values in trims.items():
        print(f"trim_{name}_vcp_v = {values['vcp']:.4f}")
        print(f"trim_{name}_phase_deg = {values['phase_deg']:.3f}")
        print(f"trim_{name}_amp_i_v = {values['amp_i_v']:.4f}")
        print(f"trim_{name}_amp_q_v = {values['amp_q_v']:.4f}")
        print(f"trim_{name}_gain_imbalance_db = {values['gain_imbalance_db']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockRunError, MeasurementError) as error:
        print(f"drive: {error}", file=sys.stderr)
        sys.exit(1)
