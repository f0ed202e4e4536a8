import numpy as np
import pytest

from measure.bbphase import cycle_phase, main
from measure.waveform import MeasurementError

LO = 2.4e9
BASEBAND = 10e6


def baseband(error_deg, cycles=6, ripple=0.05, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-12, 6e-12, size=int(cycles / BASEBAND / 4e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    phase = 2 * np.pi * BASEBAND * time
    lo_ripple = ripple * (np.sin(2 * np.pi * LO * time) + 0.5 * np.sin(4 * np.pi * LO * time + 1.0))
    in_phase = 0.3 * np.sin(phase) + lo_ripple
    quadrature = 0.3 * np.sin(phase + np.radians(90 + error_deg)) - lo_ripple
    return time, in_phase, quadrature


@pytest.mark.parametrize("error", [3.0, -3.0, 0.4, -8.0])
def test_known_error_with_lo_ripple(error):
    time, i, q = baseband(error)
    _, errors = cycle_phase(time, i, q, LO)
    assert len(errors) >= 4
    assert np.all(np.abs(errors - error) < 0.05)


def test_error_that_changes_from_cycle_to_cycle():
    time = np.linspace(0, 8e-7, 80001)
    drift = np.radians(4.0) * (1 - time / time[-1])
    i = np.sin(2 * np.pi * BASEBAND * time)
    q = np.sin(2 * np.pi * BASEBAND * time + np.pi / 2 + drift)
    times, errors = cycle_phase(time, i, q, LO)
    assert errors[0] > errors[-1] + 2.0
    assert np.all(np.diff(errors) < 0)


def test_q_lagging_is_refused():
    time, i, q = baseband(0.0)
    with pytest.raises(MeasurementError):
        cycle_phase(time, q, i, LO)


def test_swapped_q_polarity_is_refused():
    time, i, q = baseband(0.0)
    with pytest.raises(MeasurementError):
        cycle_phase(time, i, -q, LO)


def test_flat_signal_fails():
    time = np.linspace(0, 5e-7, 1000)
    with pytest.raises(MeasurementError):
        cycle_phase(time, np.zeros_like(time), np.zeros_like(time), LO)


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "none.txt")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 1 0\n1 nonsense 2\n")
    assert main([str(path)]) == 1


def test_file_round_trip(tmp_path):
    time, i, q = baseband(2.0)
    path = tmp_path / "bb.txt"
    np.savetxt(path, np.column_stack((time, i, time, q)))
    output = tmp_path / "phase.csv"
    assert main([str(path), "--output", str(output)]) == 0
    table = np.loadtxt(output)
    assert np.all(np.abs(table[:, 1] - 2.0) < 0.05)
