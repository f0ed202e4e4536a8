import numpy as np
import pytest

from measure.tonecheck import counted_edges
from measure.waveform import MeasurementError

PERIOD = 31.25e-9
STEP = 0.1e-9
SUPPLY = 1.8


def run(ip_start, en_at=5.1e-9 + 4 * PERIOD + 0.3e-9, stop=1.0e-6, ip_period=100e-9):
    time = np.arange(0.0, stop, STEP)
    clock = SUPPLY * ((time - 5e-9) % PERIOD < PERIOD / 2) * (time > 5e-9)
    enable = SUPPLY * (time > en_at)
    phase = (time - ip_start) % ip_period < ip_period / 2
    ip = SUPPLY * (phase & (time > ip_start))
    return time, clock, ip, enable


def test_tone_from_the_start_gives_ten_edges():
    # 16 clocks of 31.25 ns see 500 ns of Ip, five periods of 100 ns
    assert counted_edges(*run(ip_start=0.0), SUPPLY) == 10


def test_late_tone_gives_fewer_edges():
    # en at about 0.13 us; the window samples Ip from about 0.07 to 0.54 us
    early = counted_edges(*run(ip_start=0.0), SUPPLY)
    late = counted_edges(*run(ip_start=0.30e-6), SUPPLY)
    assert late < early
    assert late in (4, 5)


def test_no_tone_gives_no_edge():
    time, clock, ip, enable = run(ip_start=0.0)
    assert counted_edges(time, clock, np.zeros_like(ip), enable, SUPPLY) == 0


def test_single_step_counts_once():
    time, clock, _, enable = run(ip_start=0.0)
    step = SUPPLY * (time > 0.3e-6)
    assert counted_edges(time, clock, step, enable, SUPPLY) == 1


def test_later_enable_moves_the_window():
    # with the tone starting at 0.5 us, a window that opens later sees more of it
    early = counted_edges(*run(ip_start=0.5e-6), SUPPLY)
    later = counted_edges(*run(ip_start=0.5e-6, en_at=0.3e-6), SUPPLY)
    assert later > early


def test_enable_that_never_rises_fails():
    time, clock, ip, enable = run(ip_start=0.0)
    with pytest.raises(MeasurementError, match="en never rises"):
        counted_edges(time, clock, ip, np.zeros_like(enable), SUPPLY)


def test_run_ending_in_warmup_fails():
    with pytest.raises(MeasurementError, match="inside WARMUP"):
        counted_edges(*run(ip_start=0.0, stop=0.4e-6), SUPPLY)


def test_unequal_lengths_fail():
    time, clock, ip, enable = run(ip_start=0.0)
    with pytest.raises(MeasurementError):
        counted_edges(time, clock[:-1], ip, enable, SUPPLY)


def test_non_finite_fails():
    time, clock, ip, enable = run(ip_start=0.0)
    ip = ip.copy()
    ip[100] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        counted_edges(time, clock, ip, enable, SUPPLY)
