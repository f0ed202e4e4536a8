"""Amplifier errors and pump ratio across the control window, for make corners at slow_cold.

vcp is forced from vref - 0.24 V to vref + 0.24 V. At each point the loop core gives the
loop buffer's error (vq - vcp), the inverting amplifier's error (vi - (2 vref - vq)) and the
held voltages, and the pump gives I_UP/I_DN. The table goes to headroom.txt in the run folder.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import blockrun  # noqa: E402
from benches.blockrun import BlockRunError  # noqa: E402
from benches.range import pump_ratio  # noqa: E402
from measure.waveform import MeasurementError  # noqa: E402

SPAN = 0.24
STEP = 0.04
# the control window of the architecture's headroom table
WINDOW = (0.85, 1.25)


def main():
    corner = blockrun.Corner()
    vref = blockrun.core_nodes(corner, 1.05, "vref")["vref_v"]
    reference_ratio = pump_ratio(corner, vref)

    rows = []
    steps = round(SPAN / STEP)
    for index in range(-steps, steps + 1):
        vcp = vref + index * STEP
        nodes = blockrun.core_nodes(corner, vcp, f"point_{index + steps:02d}")
        buffer_error = (nodes["vq_v"] - vcp) * 1e3
        inverting_error = (nodes["vi_v"] - (2 * nodes["vref_v"] - nodes["vq_v"])) * 1e3
        ratio = pump_ratio(corner, vcp)
        rows.append((vcp, buffer_error, inverting_error, nodes["vci_v"], nodes["vcq_v"],
                     ratio, (ratio / reference_ratio - 1) * 100))

    with open(corner.folder / "headroom.txt", "w") as table:
        table.write("vcp_v buffer_error_mv inverting_error_mv vci_v vcq_v up_dn_ratio ratio_change_pct\n")
        for row in rows:
            table.write(" ".join(f"{value:.5f}" for value in row) + "\n")

    inside = [row for row in rows if WINDOW[0] - 1e-9 <= row[0] <= WINDOW[1] + 1e-9]
    if not inside:
        raise MeasurementError("no point inside the control window")
    print(f"vref_v = {vref:.4f}")
    print(f"buffer_error_max_mv = {max(abs(row[1]) for row in inside):.3f}")
    print(f"inverting_error_max_mv = {max(abs(row[2]) for row in inside):.3f}")
    print(f"ratio_change_max_pct = {max(abs(row[6]) for row in inside):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockRunError, MeasurementError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        sys.exit(1)
