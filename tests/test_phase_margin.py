import math
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "measure" / "phase_margin.py"


def write_loop(path, gain):
    frequencies = [10 ** (2 + k / 50) for k in range(351)]
    with open(path, "w") as handle:
        for f in frequencies:
            value = gain(f)
            handle.write(f"{f:.6e} {value.real:.9e} {value.imag:.9e}\n")
    return path


def two_pole(f):
    # unity at 0.786 MHz, margin 90 - atan(0.786) = 51.83 deg
    s = 1j * f
    return 1e6 / s / (1 + s / 1e6)


def integrator(f):
    return 2e6 / (1j * f)


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


def test_two_pole_known_answer(tmp_path):
    result = run(f"amp={write_loop(tmp_path / 'a.txt', two_pole)}")
    assert result.returncode == 0
    values = figures(result.stdout)
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    assert values["ugf_amp_mhz"] == pytest.approx(x, rel=0.01)
    assert values["pm_amp_deg"] == pytest.approx(90 - math.degrees(math.atan(x)), abs=0.3)
    assert values["phase_margin_deg"] == values["pm_amp_deg"]


def test_least_margin_in_both_orders(tmp_path):
    first = write_loop(tmp_path / "a.txt", two_pole)
    second = write_loop(tmp_path / "b.txt", integrator)
    for order in ([f"a={first}", f"b={second}"], [f"b={second}", f"a={first}"]):
        values = figures(run(*order).stdout)
        assert values["pm_b_deg"] == pytest.approx(90, abs=0.3)
        assert values["ugf_b_mhz"] == pytest.approx(2.0, rel=0.01)
        assert values["phase_margin_deg"] == pytest.approx(51.83, abs=0.3)


def test_inverted_loop_fails(tmp_path):
    path = write_loop(tmp_path / "a.txt", lambda f: -two_pole(f))
    assert run(f"amp={path}").returncode != 0


def test_missing_file_fails(tmp_path):
    result = run(f"amp={tmp_path / 'none.txt'}")
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text("1e3 2.0 nonsense\n")
    assert run(f"amp={path}").returncode != 0


def test_gain_below_one_fails(tmp_path):
    path = write_loop(tmp_path / "a.txt", lambda f: 0.5 * two_pole(f) / 1e6 * f)
    assert run(f"amp={path}").returncode != 0
