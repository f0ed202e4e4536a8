"""Table of the make corners closed loops, from the lines that signoff sim printed for each."""

import pathlib
import re
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure.waveform import MeasurementError  # noqa: E402

FIGURES = ("initial_error_deg", "lock_time_us", "settled_error_deg", "settled_rms_deg")
RESIDUAL_FIGURES = ("phase_error_deg", "prediction_error_deg", "remaining_deg", "fit_rms_deg")
RESULT_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<at>(?: \w+=\S+)*): (?P<rest>.*)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+)=({NUMBER}|nan|inf)$")
# a figure measured more than once in one run is printed as its lowest..highest value
SPREAD = re.compile(rf"^\w+={NUMBER}\.\.{NUMBER}$")


def read_case(path):
    """Figures of one run, or the reason it gave none."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing {path}")
    for line in path.read_text().splitlines():
        match = RESULT_LINE.match(line.strip())
        if not match:
            continue
        rest = match["rest"]
        parts = [part.strip() for part in rest.split(", ") if not SPREAD.match(part.strip())]
        pairs = [FIGURE.match(part) for part in parts]
        at = match["at"].strip()
        if all(pairs):
            figures = {pair[1]: float(pair[2]) for pair in pairs}
            return {"corner": match["corner"], "at": at, "figures": figures, "miss": ""}
        return {"corner": match["corner"], "at": at, "figures": {}, "miss": rest}
    raise MeasurementError(f"{path}: no result line")


def table(cases, figures=FIGURES, done="lock_time_us", outcome_done="locked", outcome_not="no lock time"):
    rows = ["| Case | Corner | Settings | " + " | ".join(figures) + " | Outcome |",
            "|---" * (len(figures) + 4) + "|"]
    for name, case in cases:
        values = [f"{case['figures'][key]:.3f}" if key in case["figures"] else "" for key in figures]
        outcome = case["miss"] or (outcome_done if done in case["figures"] else outcome_not)
        rows.append(f"| {name} | {case['corner']} | {case['at']} | " + " | ".join(values)
                    + f" | {outcome} |")
    return "\n".join(rows) + "\n"


def sweep_lines(cases):
    lines = []
    for name, case in cases:
        if case["miss"]:
            lines.append(f"- {name} ({case['corner']}): {case['miss']}")
        else:
            figures = ", ".join(f"{key} = {value:g}" for key, value in case["figures"].items()
                                if not key.startswith("switch_") or key == "switch_max_kohm")
            lines.append(f"- {name} ({case['corner']}): {figures}")
    return "\n".join(lines) + "\n"


def with_case_figures(case):
    """The loop bench prints some figures only per LO error (remaining_deg_minus8); a
    figure missing under its own name takes the largest of those."""
    figures = dict(case["figures"])
    for key in RESIDUAL_FIGURES:
        pattern = re.compile(rf"^{key}_(?:plus|minus)\d+$")
        values = [value for name, value in case["figures"].items() if pattern.match(name)]
        if key not in figures and values:
            figures[key] = max(values, key=abs)
    return dict(case, figures=figures)


def residual_table(cases):
    return table([(name, with_case_figures(case)) for name, case in cases], RESIDUAL_FIGURES,
                 "phase_error_deg", "settled", "no residual")


def main(argv):
    if len(argv) < 2:
        print("usage: corners_summary.py FOLDER LOOP_CASE ... [-- SWEEP_CASE ... [-- RESIDUAL_CASE ...]]",
              file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[0])
    groups = [[]]
    for name in argv[1:]:
        if name == "--":
            groups.append([])
        else:
            groups[-1].append(name)
    if len(groups) > 3:
        print("corners_summary: at most three groups of cases", file=sys.stderr)
        return 2
    loops, sweeps, residuals = (groups + [[], []])[:3]
    try:
        cases = [(name, read_case(folder / f"{name}.txt")) for name in loops]
        swept = [(name, read_case(folder / f"{name}.txt")) for name in sweeps]
        settled = [(name, read_case(folder / f"{name}.txt")) for name in residuals]
    except MeasurementError as error:
        print(f"corners_summary: {error}", file=sys.stderr)
        return 1
    stamp = time.strftime("%Y-%m-%d")
    text = (f"# make corners, {stamp}\n\n"
            "Closed loops of the acquire deck from a cold start, with the drawn cells extracted "
            "and the rest from the schematic, at the deck's 50 ps maximum step, so the settled "
            "error carries about 0.1 degree rms of numerical scatter (note on numerics).\n\n"
            + table(cases))
    if settled:
        text += ("\nClosed loops of the loop bench, started near lock at its 5 ps maximum step; "
                 "the residual is the settled value of the fitted tail:\n\n" + residual_table(settled))
    if swept:
        text += ("\nSweeps (each run's folder under build/corners, tables beside this file):\n\n"
                 + sweep_lines(swept))
    (folder / "summary.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
