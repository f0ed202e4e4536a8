"""Block runs for the command benches: project decks run around the sign-off header and netlist."""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STANDARD_CELLS = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
FAILURE = re.compile(r"(?i)(^error|\berror:|timestep too small|simulation interrupted|"
                     r"could not find a valid modelname|no such vector|measure .* failed)")


class BlockRunError(RuntimeError):
    pass


class Corner:
    """The sign-off corner this command runs at, from its environment."""

    def __init__(self, environ=os.environ):
        try:
            self.header = pathlib.Path(environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(environ["SIGNOFF_NETLIST"])
            self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError) as error:
            raise BlockRunError(f"not started by the sign-off tool: {error}") from error
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BlockRunError(f"missing {path}")
        (self.folder / "blocks").mkdir(parents=True, exist_ok=True)


def set_params(text, values):
    """Give each named .param in the deck a new value; every name must be there once."""
    for name, value in values.items():
        pattern = re.compile(rf"(?im)^(\.param\b.*?\b{re.escape(name)}\s*=\s*)(\S+)")
        text, count = pattern.subn(lambda match: f"{match.group(1)}{value}", text)
        if count != 1:
            raise BlockRunError(f".param {name} found {count} times, expected once")
    return text


def compose(corner, deck_text, params=None):
    lines = deck_text.replace("$ROOT", str(ROOT)).splitlines()
    if not lines:
        raise BlockRunError("empty deck")
    body = set_params("\n".join(lines[1:]), params or {})
    return "\n".join([lines[0], f".include {corner.header}", f".include {corner.netlist}", body, ""])


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run(corner, name, deck_text, params=None, need=()):
    """Run one deck in its own folder under blocks/ and return its printed figures."""
    folder = corner.folder / "blocks" / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(compose(corner, deck_text, params))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or bad:
        raise BlockRunError(f"{name}: ngspice failed ({result.returncode}): {bad[:3]}")
    values = figures(log)
    missing = [figure for figure in need if figure not in values]
    if missing:
        raise BlockRunError(f"{name}: no {', '.join(missing)} in the log")
    return values, folder


def deck(name):
    path = ROOT / "benches" / name
    if not path.is_file():
        raise BlockRunError(f"missing {path}")
    return path.read_text()


LO_FIGURES = ("duty_", "amp_", "gain_imbalance")
CORE_NODES = ["vq_v", "vi_v", "vci_v", "vcq_v", "vref_v", "li_v", "lq_v", "vcp_current"]


def core_nodes(corner, vcp, tag, test=0):
    """Loop nodes with vcp forced, from the loop core with the pump idle."""
    nodes, _ = run(corner, f"core_{tag}", deck("core_dc.sp"), {"vcp": f"{vcp:.5f}", "test": test},
                   need=CORE_NODES)
    return nodes


def control_phase(corner, vcp, tag, lo_err=0, test=0, cf_level=None):
    """Baseband phase error with vcp forced, and the loop nodes it gives.

    The loop nodes come from the real loop buffer, inverting amplifier, lowpass and track
    switches with the pump idle; the LO path then runs with its gates at the held voltages.
    With cf_level the LO path also drives the detector and pump of the macro, whose C_F
    starts at that level, and the run gives the step of C_F per pump cycle as well.
    """
    nodes = core_nodes(corner, vcp, tag, test)
    params = {"vcp": f"{nodes['vcq_v']:.6f}", "vref": f"{(nodes['vci_v'] + nodes['vcq_v']) / 2:.6f}",
              "lo_err": lo_err, "test": test}
    if cf_level is None:
        phase, _ = run(corner, f"lo_{tag}", deck("lo_phase.sp"), params, need=["bb_phase_deg"])
    else:
        params["vcf"] = f"{cf_level:.6f}"
        phase, _ = run(corner, f"lo_{tag}", deck("lo_detector.sp"), params,
                       need=["bb_phase_deg", "cf_step_mv"])
        nodes["cf_step_mv"] = phase["cf_step_mv"]
    nodes["phase_deg"] = phase["bb_phase_deg"]
    nodes["vcp"] = vcp
    nodes.update({name: value for name, value in phase.items() if name.startswith(LO_FIGURES)})
    return nodes
