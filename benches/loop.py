"""Closed-loop residual at one corner, from each end of the correctable range.

For each LO error, block runs at this corner predict the lock point. The loop core with vcp forced gives the
held control voltages and the LO path run at those voltages gives the baseband phase and
amplitudes. The detector bench, driven at those amplitudes with C_F free from its level at
lock, gives the phase at which C_F stops moving. The whole macro
with its sequencer then starts a fixed offset away from that point, and the per-cycle phase
of its baseband output, from the fourth CAL cycle on, is fitted with the loop's second-order
recurrence (measure/tailfit.py). The figure is the settled value of the fit. No figure is
printed when the fit leaves more than 0.05 degree rms, when the transient left at the end
exceeds 0.05 degree, or when the fitted loop gain is not within a factor of two of the one
that the block runs predict. The residual is the worse of the LO errors run, and is printed
only when every one of them gave a figure.
"""

import math
import os
import pathlib
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import blockrun  # noqa: E402
from benches.blockrun import BlockRunError  # noqa: E402
from measure.bbphase import cycle_phase  # noqa: E402
from measure.tailfit import fit_loop_tail  # noqa: E402
from measure.tonecheck import MIN_TONE_EDGES, counted_edges  # noqa: E402
from measure.waveform import MeasurementError, read_wrdata  # noqa: E402
from measure.worst import largest_magnitude  # noqa: E402

LO_FREQUENCY = 2.4e9
# Both ends of the correctable range at tt. Six whole-macro closed loops do not fit CI's time,
# so at slow_cold and fast_hot CI runs +8 degrees and make corners runs -8 (lo_err=-8).
LO_ERRORS_DEG = {"tt": (8.0, -8.0)}
OTHER_LO_ERRORS_DEG = (8.0,)
PRESET_OFFSET_DEG = 0.25
CYCLE = 100e-9
TONE_DIFFERENTIAL_V = 0.6
MAX_REMAINING_DEG = 0.05
MAX_FIT_RMS_DEG = 0.05
# 24 CAL cycles: at tt the fit of the last 20 reads within 0.01 degree of the same fit of a
# 29-cycle run (note on the step at the start of CAL). A run may set more (cal_cycles=32), as
# make corners does for -8 degrees at slow_cold, where 24 cycles left 0.085 degree of transient.
CAL_CYCLES = 24
RIPPLE_MEAN_PER_GAIN_DEG = 360 / 32
# mean of C_F over a cycle above its level between pulse pairs, I T / 16 C_F of the plan
RIPPLE_MEAN_PLAN = 10.5e-3
CAL_START_ESTIMATE = 0.66e-6
# Maximum time step of the closed loop. At 50 ps the LO path alone gives per-cycle phases that
# scatter by 0.1 degree rms at a fixed trim; at 5 ps by 0.003, within 0.004 of 2.5 ps (note on numerics).
MAX_STEP = "5p"
# the lowpass ladder's own transient after track closes is over by the fourth CAL cycle
SKIP_CYCLES = 4
RATE_RANGE = (0.5, 2.0)

# clock, Ip and en up to the end of WARMUP, for the tone check's edge count
TONE_CHECK_WRITE = f"""let sel = time le {CAL_START_ESTIMATE + 0.1e-6:.4e}
let n_end = mean(sel) * length(sel) - 1
let t_w = time[0, n_end]
let clk_w = v(clk)[0, n_end]
let ip_w = v(xdut.ip)[0, n_end]
let en_w = v(xdut.en)[0, n_end]
setscale t_w
wrdata tone_check.txt clk_w ip_w en_w"""

SEQUENCER_VVP = "build/rtl/sequencer.vvp"
SPICE_LEVELS = ["lo_path.sp", "phase_detector.sp", "loop_core.sp", "sequencer_io.sp", "pigment_lock.sp"]
PRESET_NODES = {"vcp": "vcp", "vq": "vq_v", "vi": "vi_v", "vci": "vci_v", "vcq": "vcq_v",
                "xcore.xlowpass_i.mid": "li_v", "xcore.xlowpass_q.mid": "lq_v"}


def cal_cycles(environ=os.environ):
    return int(float(environ.get("SIGNOFF_CAL_CYCLES", CAL_CYCLES)))


def lo_errors(corner, environ=os.environ):
    """The LO errors to run here: the one that the run sets, or the corner's own."""
    if "SIGNOFF_LO_ERR" in environ:
        return (float(environ["SIGNOFF_LO_ERR"]),)
    return LO_ERRORS_DEG.get(corner.name, OTHER_LO_ERRORS_DEG)


def case_name(lo_err):
    return f"{'plus' if lo_err >= 0 else 'minus'}{abs(lo_err):g}"


def closed_loop_deck(preset, stop, ripple_mean, lo_err):
    """The deck of the closed loop, as text."""
    # C_F starts at the level between pulse pairs, ripple_mean below the average that the
    # loop buffer and lowpass pass on, as in a settled CAL
    start = dict(preset, vcp=preset["vcp"] - ripple_mean, vq_v=preset["vq_v"] - ripple_mean,
                 vi_v=preset["vi_v"] + ripple_mean)
    # The levels go in as text. ngspice lowercases the d_cosim model's path, so the sequencer
    # is read from a lowercase copy in the run's own folder (see main).
    includes = "\n".join((blockrun.ROOT / "spice" / level).read_text() for level in SPICE_LEVELS)
    includes = includes.replace(f"$ROOT/{SEQUENCER_VVP}", "./sequencer.vvp")
    conditions = " ".join(f"v(xdut.{node})={start[key]:.5f}" for node, key in PRESET_NODES.items())
    return f"""* loop: whole macro and sequencer started near the predicted lock point
.param lo_err={lo_err} test=0
.include {blockrun.STANDARD_CELLS}
{includes}
.include {blockrun.ROOT / 'benches' / 'macro_stimulus.sp'}
.ic {conditions}
.option num_threads=1 klu
.include {blockrun.ROOT / 'benches' / 'numerics.sp'}
.tran 20p {stop:.4e} 0 {MAX_STEP}
.control
set num_threads=1
save v(bbip) v(bbin) v(bbqp) v(bbqn) v(xdut.pump) v(xdut.vcp) i(vdda) v(clk) v(xdut.ip) v(xdut.en)
run
meas tran t_cal WHEN v(xdut.pump)=0.9 RISE=1
meas tran vdda_current AVG i(vdda) FROM={CAL_START_ESTIMATE + 0.1e-6:.4e} TO={stop:.4e}
let bb_i = v(bbip) - v(bbin)
let bb_q = v(bbqp) - v(bbqn)
wrdata loop_bb.txt bb_i bb_q
{TONE_CHECK_WRITE}
.endc
.end
"""


def predict(corner, lo_err, name):
    """Lock point, control slope, preset point and loop gain per cycle from the block runs."""
    def path_phase(vcp, tag):
        return blockrun.control_phase(corner, vcp, f"{tag}_{name}", lo_err=lo_err)

    # control-path slope from two points
    first = path_phase(1.05, "a")
    vref = first["vref_v"]
    if abs(first["vcp"] - vref) > 0.02:
        first = path_phase(vref, "a2")
    second = path_phase(vref - 0.08, "b")
    slope = (first["phase_deg"] - second["phase_deg"]) / (first["vcp"] - second["vcp"])
    if slope <= 0:
        raise MeasurementError(f"control path slope {slope:.1f} deg/V has the wrong sign")

    # The lock point can move with C_F's level (the steering nodes' charge does), so the
    # detector runs with C_F free from where it sits between pulse pairs at lock, and with
    # the baseband amplitudes of the LO path at this corner.
    cf_level = first["vcp"] - first["phase_deg"] / slope - RIPPLE_MEAN_PLAN
    detector, _ = blockrun.run(corner, f"detector_{name}", blockrun.deck("detector.sp"),
                               {"precharge": 0, "cf_start": f"{cf_level:.5f}",
                                "amp_i": f"{first['amp_i_v'] / 2:.5f}", "amp_q": f"{first['amp_q_v'] / 2:.5f}"},
                               need=["phase_error_deg", "cf_step_mv_per_deg"])
    lock_phase = detector["phase_error_deg"]
    step_per_degree = abs(detector["cf_step_mv_per_deg"]) * 1e-3
    vcp_lock = first["vcp"] + (lock_phase - first["phase_deg"]) / slope

    # The preset point, a quarter of a degree from lock, also gives the LO figures at lock.
    preset = path_phase(vcp_lock + PRESET_OFFSET_DEG / slope, "preset")
    return {"lock_phase": lock_phase, "slope": slope, "vcp_lock": vcp_lock, "preset": preset,
            "cf_level": cf_level, "gain": slope * step_per_degree,
            "ripple_mean": step_per_degree * RIPPLE_MEAN_PER_GAIN_DEG}


def calibrate(corner, lo_err):
    """One closed loop from this LO error: its printed lines and its figures."""
    name = case_name(lo_err)
    lines = []
    figures = {}

    def show(figure, value, digits):
        lines.append(f"{figure}_{name} = {value:.{digits}f}")
        figures[figure] = value

    predicted = predict(corner, lo_err, name)
    lock_phase, slope, preset = predicted["lock_phase"], predicted["slope"], predicted["preset"]
    gain_model = predicted["gain"]
    offset = preset["phase_deg"] - lock_phase

    # Within each Ip-high half cycle C_F rises by I T / 4 C_F and falls back, so in CAL its
    # average sits ripple_mean above the level between pulses, 360/32 degrees per unit of
    # loop gain (1.3 degree at tt). The preset puts C_F at the level between pulses. In
    # WARMUP, with the pump idle, the lowpass relaxes to that level, so the first CAL cycles
    # dip by up to that much before the loop takes the rest out.
    stop = CAL_START_ESTIMATE + (cal_cycles() + 1) * CYCLE
    show("control_slope_deg_per_v", slope, 2)
    show("detector_lock_deg", lock_phase, 4)
    show("detector_cf_level_v", predicted["cf_level"], 4)
    show("vcp_lock_v", predicted["vcp_lock"], 4)
    for phase_name in ("ip", "in", "qp", "qn"):
        show(f"lock_duty_{phase_name}_pct", preset[f"duty_{phase_name}_pct"], 2)
    mean_amplitude = (preset["amp_i_v"] + preset["amp_q_v"]) / 2
    show("lock_conversion_gain_db", 20 * math.log10(mean_amplitude / TONE_DIFFERENTIAL_V), 3)
    show("lock_gain_imbalance_db", preset["gain_imbalance_db"], 3)
    show("preset_offset_deg", offset, 3)
    show("loop_gain_model", gain_model, 4)
    show("ripple_mean_mv", predicted["ripple_mean"] * 1e3, 3)

    run_name = f"closed_loop_{name}"
    run_folder = corner.folder / "blocks" / run_name
    run_folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(blockrun.ROOT / SEQUENCER_VVP, run_folder / "sequencer.vvp")
    values, folder = blockrun.run(corner, run_name,
                                  closed_loop_deck(preset, stop, predicted["ripple_mean"], lo_err),
                                  need=["t_cal", "vdda_current"])
    tone_time, (clock, ip, enable) = read_wrdata(folder / "tone_check.txt", 3)
    edges = counted_edges(tone_time, clock, ip, enable, corner.vdd)
    show("tone_check_edges", edges, 0)

    time, (in_phase, quadrature) = read_wrdata(folder / "loop_bb.txt", 2)
    times, errors = cycle_phase(time, in_phase, quadrature, LO_FREQUENCY)
    np.savetxt(corner.folder / f"loop_phase_{name}.txt", np.column_stack((times, errors)),
               header="time_s phase_error_deg")
    tail = errors[times > values["t_cal"] + SKIP_CYCLES * CYCLE]
    warmup = errors[(times > values["t_cal"] - 2.5 * CYCLE) & (times <= values["t_cal"])]
    if warmup.size == 0:
        raise MeasurementError(f"{name}: no baseband cycle in the last WARMUP cycles")

    show("preset_phase_error_deg", warmup.mean() - preset["phase_deg"], 4)
    show("cal_cycles", tail.size, 0)
    show("last_phase_error_deg", errors[-1], 4)
    show("supply_current_ma", -values["vdda_current"] * 1e3, 4)

    # A tail that the loop's recurrence does not describe, that has not settled, or whose
    # loop gain is not that of the block runs gives no residual, so the residual rows fail
    # as not measured while the supply current above is still judged.
    fit = fit_loop_tail(tail)
    show("loop_gain_fit", fit.gain_per_cycle, 4)
    show("lowpass_pole_fit", fit.lowpass_pole, 4)
    show("remaining_deg", fit.remaining, 4)
    show("fit_rms_deg", fit.rms, 4)
    show("fitted_phase_error_deg", fit.settled, 4)
    show("prediction_error_deg", fit.settled - lock_phase, 4)
    ratio = fit.gain_per_cycle / gain_model
    if fit.rms > MAX_FIT_RMS_DEG:
        figures["problem"] = f"the loop's recurrence leaves {fit.rms:.3f} deg rms of the tail"
    elif fit.remaining > MAX_REMAINING_DEG:
        figures["problem"] = f"unsettled, {fit.remaining:.3f} deg of transient left"
    elif not RATE_RANGE[0] <= ratio <= RATE_RANGE[1]:
        figures["problem"] = (f"loop gain {fit.gain_per_cycle:.3f} per cycle against {gain_model:.3f} "
                              "from the block runs, so the loop is not calibrating")
    else:
        show("phase_error_deg", fit.settled, 4)
    return lines, figures


def main():
    corner = blockrun.Corner()
    errors = lo_errors(corner)

    # one thread a closed loop, each its own single-threaded ngspice
    with ThreadPoolExecutor(max_workers=len(errors)) as pool:
        futures = {lo_err: pool.submit(calibrate, corner, lo_err) for lo_err in errors}
    cases = {}
    failed = False
    for lo_err, future in futures.items():
        try:
            lines, figures = future.result()
        except (BlockRunError, MeasurementError, ValueError) as error:
            print(f"loop {case_name(lo_err)}: {error}", file=sys.stderr)
            failed = True
            continue
        print("\n".join(lines))
        if "problem" in figures:
            print(f"loop {case_name(lo_err)}: {figures['problem']}", file=sys.stderr)
        cases[lo_err] = figures
    if not cases:
        return 1

    # the rows read the worse case
    print(f"supply_current_ma = {max(case['supply_current_ma'] for case in cases.values()):.4f}")
    edges = min(case["tone_check_edges"] for case in cases.values())
    print(f"tone_check_edges = {edges}")
    print(f"tone_check_margin = {edges - MIN_TONE_EDGES}")
    print(f"prediction_error_deg = "
          f"{largest_magnitude(case['prediction_error_deg'] for case in cases.values()):.4f}")
    settled = [case["phase_error_deg"] for case in cases.values() if "phase_error_deg" in case]
    if not failed and len(settled) == len(errors):
        print(f"phase_error_deg = {largest_magnitude(settled):.4f}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockRunError, MeasurementError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
