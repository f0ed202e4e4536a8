"""The detector driven by the LO path, against the detector bench that the loop bench runs.

The loop bench takes its lock point from the detector bench, which drives the limiters with
sines at the LO path's amplitudes. Here the LO path itself drives the macro's detector and
pump, with C_F free, a quarter of a degree to either side of that lock point, and the lock
point is where C_F's step per cycle is zero. No row reads this bench; it is a record.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import blockrun  # noqa: E402
from benches.blockrun import BlockRunError  # noqa: E402
from benches.loop import LO_ERROR_DEG, PRESET_OFFSET_DEG, predict  # noqa: E402
from measure.waveform import MeasurementError  # noqa: E402


def main():
    corner = blockrun.Corner()
    predicted = predict(corner)
    offset = PRESET_OFFSET_DEG / predicted["slope"]

    runs = {}
    for name, vcp in (("above", predicted["vcp_lock"] + offset), ("below", predicted["vcp_lock"] - offset)):
        runs[name] = blockrun.control_phase(corner, vcp, f"driven_{name}", lo_err=LO_ERROR_DEG,
                                            cf_level=vcp - predicted["ripple_mean"])
    above, below = runs["above"], runs["below"]
    step_slope = (above["cf_step_mv"] - below["cf_step_mv"]) / (above["phase_deg"] - below["phase_deg"])
    if step_slope >= 0:
        raise MeasurementError(f"C_F's step rises with phase error ({step_slope:.3f} mV/deg)")
    driven = above["phase_deg"] - above["cf_step_mv"] / step_slope

    print(f"bench_lock_deg = {predicted['lock_phase']:.4f}")
    print(f"driven_lock_deg = {driven:.4f}")
    print(f"driven_minus_bench_deg = {driven - predicted['lock_phase']:.4f}")
    print(f"driven_step_mv_per_deg = {step_slope:.4f}")
    for name, values in runs.items():
        print(f"driven_{name}_phase_deg = {values['phase_deg']:.4f}")
        print(f"driven_{name}_amp_i_v = {values['amp_i_v']:.4f}")
        print(f"driven_{name}_amp_q_v = {values['amp_q_v']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockRunError, MeasurementError) as error:
        print(f"drive: {error}", file=sys.stderr)
        sys.exit(1)
