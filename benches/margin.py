"""Loop dynamics at one corner: crossover, phase margin and settling cycles.

The sampled detector and pump come in as the loop gain per cycle that the loop bench's
block runs give; the control path (loop buffer, inverting amplifier, lowpass, track switch
and hold capacitor) comes in as its measured step response.
"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import blockrun  # noqa: E402
from benches.blockrun import BlockRunError  # noqa: E402
from benches.loop import CYCLE, MAX_REMAINING_DEG, PRESET_OFFSET_DEG, predict  # noqa: E402
from measure.loop_margin import control_path, margin, settling_cycles  # noqa: E402
from measure.waveform import MeasurementError  # noqa: E402

STEP_WINDOW = (3e-6, 8e-6)


def main():
    corner = blockrun.Corner()
    gain = predict(corner)["gain"]

    _, folder = blockrun.run(corner, "core_ac", blockrun.deck("core_ac.sp"), need=["tail_pole_khz"])
    frequencies = np.concatenate((np.geomspace(1e4, 4.9e6, 270), [0.5 / CYCLE]))
    *_, path = control_path(folder / "core_ac_step.txt", frequencies, STEP_WINDOW[0], STEP_WINDOW[1])
    crossover, phase_margin = margin(gain, CYCLE, frequencies, path)
    needed = settling_cycles(gain, CYCLE, frequencies, path, MAX_REMAINING_DEG / PRESET_OFFSET_DEG)

    print(f"loop_gain_model = {gain:.4f}")
    print(f"loop_crossover_khz = {crossover / 1e3:.1f}")
    print(f"loop_phase_margin_deg = {phase_margin:.1f}")
    print(f"loop_settling_cycles = {needed}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockRunError, MeasurementError, ValueError) as error:
        print(f"margin: {error}", file=sys.stderr)
        sys.exit(1)
