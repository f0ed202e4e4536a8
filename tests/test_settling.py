import math
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "measure" / "settling.py"
TAU = 50e-9


def rising(t):
    return 1.2 * (1 - math.exp(-t / TAU))


def falling(t):
    return 0.6 + 0.6 * math.exp(-t / (2 * TAU))


def write_traces(path, *traces):
    with open(path, "w") as handle:
        for k in range(2001):
            t = k * 1e-9
            handle.write(" ".join(f"{t:.6e} {trace(t):.9e}" for trace in traces) + "\n")
    return path


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


def test_rising_known_answer(tmp_path):
    result = run(str(write_traces(tmp_path / "a.txt", rising)), "vref")
    assert result.returncode == 0
    assert figures(result.stdout)["settle_us"] == pytest.approx(TAU * math.log(100) * 1e6, rel=0.02)


def test_falling_edge(tmp_path):
    values = figures(run(str(write_traces(tmp_path / "a.txt", falling)), "vq").stdout)
    # band is 1 % of the final 0.6 V, so 0.6 exp(-t / 2 tau) < 0.006
    assert values["settle_us"] == pytest.approx(2 * TAU * math.log(100) * 1e6, rel=0.02)


def test_slowest_trace_in_both_orders(tmp_path):
    for order in ((rising, falling), (falling, rising)):
        path = write_traces(tmp_path / "a.txt", *order)
        values = figures(run(str(path), "first", "second").stdout)
        assert values["settle_us"] == pytest.approx(2 * TAU * math.log(100) * 1e6, rel=0.02)


def test_start_time_is_subtracted(tmp_path):
    path = write_traces(tmp_path / "a.txt", rising)
    values = figures(run(str(path), "vref", "--start", "100e-9").stdout)
    assert values["settle_us"] == pytest.approx(TAU * math.log(100) * 1e6 - 0.1, rel=0.05)


def test_single_time_column(tmp_path):
    path = tmp_path / "a.txt"
    with open(path, "w") as handle:
        for k in range(2001):
            t = k * 1e-9
            handle.write(f"{t:.6e} {rising(t):.9e} {falling(t):.9e}\n")
    values = figures(run(str(path), "first", "second").stdout)
    assert values["settle_first_us"] == pytest.approx(TAU * math.log(100) * 1e6, rel=0.02)
    assert values["settle_us"] == pytest.approx(2 * TAU * math.log(100) * 1e6, rel=0.02)


def test_unsettled_trace_fails(tmp_path):
    path = write_traces(tmp_path / "a.txt", lambda t: t * 1e6)
    assert run(str(path), "ramp").returncode != 0


def test_missing_file_fails(tmp_path):
    result = run(str(tmp_path / "none.txt"), "vref")
    assert result.returncode != 0
    assert "settle_us" not in result.stdout


def test_column_count_mismatch_fails(tmp_path):
    path = write_traces(tmp_path / "a.txt", rising)
    assert run(str(path), "vref", "vq").returncode != 0


def test_own_band_for_one_trace(tmp_path):
    path = write_traces(tmp_path / "w.txt", rising, rising)
    result = run(str(path), "a", "b@0.001")
    assert result.returncode == 0
    values = figures(result.stdout)
    # a 1 % band takes ln(100) tau, a 0.1 % band ln(1000) tau
    assert values["settle_a_us"] == pytest.approx(math.log(100) * TAU * 1e6, rel=0.05)
    assert values["settle_b_us"] == pytest.approx(math.log(1000) * TAU * 1e6, rel=0.05)
    assert values["settle_us"] == values["settle_b_us"]
