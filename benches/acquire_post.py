"""Lock time of the acquire run, from its baseband waveforms and the start of CAL."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure.bbphase import cycle_phase  # noqa: E402
from measure.locktime import lock_time, settled_error  # noqa: E402
from measure.tonecheck import MIN_TONE_EDGES, counted_edges  # noqa: E402
from measure.waveform import MeasurementError, read_figures, read_wrdata  # noqa: E402


# cycles averaged for the settled error, the last 0.8 us of the run
SETTLED_CYCLES = 8


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        tone_time, (clock, ip, enable) = read_wrdata(folder / "tone_check.txt", 3)
        edges = counted_edges(tone_time, clock, ip, enable, float(os.environ["SIGNOFF_VDD"]))
        print(f"tone_check_edges = {edges}")
        print(f"tone_check_margin = {edges - MIN_TONE_EDGES}")

        cal_start_us = read_figures(folder / "run.log").get("t_cal_us")
        if cal_start_us is None:
            raise MeasurementError("run.log has no t_cal_us: CAL never started")
        cal_start = cal_start_us * 1e-6
        time, (in_phase, quadrature) = read_wrdata(folder / "acquire_bb.txt", 2)
        times, errors = cycle_phase(time, in_phase, quadrature, 2.4e9)
        with open(folder / "acquire_phase.txt", "w") as table:
            for cycle_time, error in zip(times, errors):
                table.write(f"{cycle_time:.6e} {error:.4f}\n")
        after = errors[times >= cal_start]
        if after.size == 0:
            raise MeasurementError("no baseband cycle after the start of CAL")
        print(f"initial_error_deg = {after[0]:.3f}")
        print(f"final_error_deg = {errors[-1]:.3f}")
        settled, scatter = settled_error(after, SETTLED_CYCLES)
        print(f"settled_error_deg = {settled:.3f}")
        print(f"settled_rms_deg = {scatter:.3f}")
        print(f"lock_time_us = {lock_time(times, errors, cal_start) * 1e6:.4f}")
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"acquire: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
