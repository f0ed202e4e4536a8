"""Hold drift at one corner: the held trims from the end of CAL to 100 us after power-down."""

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

# track opens at 4 us, the hold run ends 100 us after en falls at 4.125 us
HOLD_SPAN_US = 100.125


def lo_phase(corner, vci, vcq, tag):
    """Baseband phase error of the LO path with its two gates at vci and vcq."""
    values, _ = blockrun.run(corner, f"lo_{tag}", blockrun.deck("lo_phase.sp"),
                             {"vcp": f"{vcq:.6f}", "vref": f"{(vci + vcq) / 2:.6f}"},
                             need=["bb_phase_deg"])
    return values["bb_phase_deg"]


def lo_running_rates(corner, vci, vcq):
    """Drift of the two held nodes in V/us with the LO running through the delay lines."""
    values, _ = blockrun.run(corner, "hold_lo", blockrun.deck("hold_lo.sp"),
                             {"vci_hold": f"{vci:.6f}", "vcq_hold": f"{vcq:.6f}"},
                             need=["vci_lo_rate_uv_per_us", "vcq_lo_rate_uv_per_us"])
    return {"i": values["vci_lo_rate_uv_per_us"] * 1e-6, "q": values["vcq_lo_rate_uv_per_us"] * 1e-6}


def main():
    corner = blockrun.Corner()

    # slope of the phase against vcp, both lines moving
    low = lo_phase(corner, VREF_NOMINAL + SLOPE_STEP_V, VREF_NOMINAL - SLOPE_STEP_V, "slope_low")
    high = lo_phase(corner, VREF_NOMINAL - SLOPE_STEP_V, VREF_NOMINAL + SLOPE_STEP_V, "slope_high")
    slope = (high - low) / (2 * SLOPE_STEP_V)
    if slope <= 0:
        raise MeasurementError(f"LO path slope {slope:.1f} deg/V has the wrong sign")
    trim = TRIM_DEG / slope

    # hold step, HOLD and 100 us after power-down with the LO stopped
    hold, _ = blockrun.run(corner, "hold", blockrun.deck("hold.sp"), {"trim_v": f"{trim:.5f}"},
                           need=[f"{node}_{sign}_{when}_v" for node in "iq"
                                 for sign in ("plus", "minus") for when in ("track", "hold", "end")]
                           + ["atest_error_mv"])

    # The LO-running rates are taken at the +8 degree trims and given to the node at the same
    # voltage in the -8 degree case, because the I and Q delay lines are the same circuit.
    rates = lo_running_rates(corner, hold["i_plus_hold_v"], hold["q_plus_hold_v"])
    rate_of = {"plus": rates, "minus": {"i": rates["q"], "q": rates["i"]}}

    drifts = {}
    for sign in ("plus", "minus"):
        tracked = {node: hold[f"{node}_{sign}_track_v"] for node in "iq"}
        held = {node: hold[f"{node}_{sign}_end_v"] + rate_of[sign][node] * HOLD_SPAN_US for node in "iq"}
        start = lo_phase(corner, tracked["i"], tracked["q"], f"{sign}_track")
        end = lo_phase(corner, held["i"], held["q"], f"{sign}_end")
        drifts[sign] = end - start
        for node in "iq":
            step = hold[f"{node}_{sign}_hold_v"] - tracked[node]
            leak = hold[f"{node}_{sign}_end_v"] - hold[f"{node}_{sign}_hold_v"]
            print(f"hold_step_{node}_{sign}_mv = {1e3 * step:.4f}")
            print(f"leak_{node}_{sign}_mv = {1e3 * leak:.4f}")
            print(f"lo_drift_{node}_{sign}_mv = {1e3 * rate_of[sign][node] * HOLD_SPAN_US:.4f}")

    print(f"lo_slope_deg_per_v = {slope:.2f}")
    print(f"trim_v = {trim:.4f}")
    print(f"atest_error_mv = {hold['atest_error_mv']:.3f}")
    for node in "iq":
        print(f"lo_rate_{node}_uv_per_us = {1e6 * rates[node]:.3f}")
    for sign, drift in drifts.items():
        print(f"drift_{sign}_deg = {drift:.4f}")
    print(f"drift_deg = {largest_magnitude(drifts.values()):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockRunError, MeasurementError) as error:
        print(f"hold: {error}", file=sys.stderr)
        sys.exit(1)
