"""Convergence check of the LO path's baseband phase under the project's numerics.

lo_phase.sp runs with benches/numerics.sp and its 2.5 ps maximum step, as the LO-path
block runs do, and again with tight numerics (reltol 1e-4, trtol 1). The bench fails when
the two read more than 0.05 degree apart. A third run at the whole-macro decks' 50 ps
maximum step prints how far the macro's LO path reads from the tight run.
"""

import resource
import sys

sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parent.parent))

from benches import blockrun  # noqa: E402
from benches.blockrun import BlockRunError  # noqa: E402

LO_ERROR_DEG = 8.0
LIMIT_DEG = 0.05
PROJECT_LINE = ".include $ROOT/benches/numerics.sp"
TIGHT_LINE = ".option reltol=1e-4 trtol=1 xtrtol=1"
PROJECT_TRAN = ".tran 10.416667p 251n 0 2.5p"
MACRO_TRAN = ".tran 10.416667p 251n 0 50p"


def replaced(text, old, new):
    if text.count(old) != 1:
        raise BlockRunError(f"lo_phase.sp holds '{old}' {text.count(old)} times, expected once")
    return text.replace(old, new)


def main():
    corner = blockrun.Corner()
    project = blockrun.deck("lo_phase.sp")
    params = {"lo_err": LO_ERROR_DEG}
    phases = {}
    variants = (("project", project),
                ("tight", replaced(project, PROJECT_LINE, TIGHT_LINE)),
                ("macro_step", replaced(project, PROJECT_TRAN, MACRO_TRAN)))
    for name, text in variants:
        begin = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        values, _ = blockrun.run(corner, f"lo_{name}", text, params, need=["bb_phase_deg"])
        phases[name] = values["bb_phase_deg"]
        spent = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - begin
        print(f"numerics: the {name} run took {spent:.0f} CPU seconds", file=sys.stderr)
    error = phases["project"] - phases["tight"]
    print(f"phase_project_deg = {phases['project']:.4f}")
    print(f"phase_tight_deg = {phases['tight']:.4f}")
    print(f"numerics_error_deg = {error:.4f}")
    print(f"macro_step_error_deg = {phases['macro_step'] - phases['tight']:.4f}")
    if abs(error) > LIMIT_DEG:
        print(f"numerics: the project's numerics read {error:.3f} deg from the tight run", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BlockRunError as error:
        print(f"numerics: {error}", file=sys.stderr)
        sys.exit(1)
