import math

import numpy as np
import pytest

from measure.loop_margin import first_order_cycles, margin, response_from_step, settling_cycles, step_error

CYCLE = 100e-9
FREQUENCIES = np.concatenate((np.geomspace(1e3, 4.9e6, 400), [5e6]))


def flat(frequencies=FREQUENCIES):
    return np.ones(len(frequencies), dtype=complex)


def one_pole(pole, frequencies=FREQUENCIES):
    return 1 / (1 + 1j * frequencies / pole)


def test_integrator_crossover_and_sampling_lag():
    crossover, phase_margin = margin(0.1, CYCLE, FREQUENCIES, flat())
    expected = math.asin(0.05) / (math.pi * CYCLE)
    assert crossover == pytest.approx(expected, rel=2e-3)
    assert crossover == pytest.approx(159.2e3, rel=2e-3)
    assert phase_margin == pytest.approx(90 - 180 * expected * CYCLE, abs=0.05)


def test_double_gain_doubles_crossover():
    single, _ = margin(0.1, CYCLE, FREQUENCIES, flat())
    double, phase_margin = margin(0.2, CYCLE, FREQUENCIES, flat())
    assert double / single == pytest.approx(2.0, rel=0.01)
    assert phase_margin == pytest.approx(90 - 180 * double * CYCLE, abs=0.05)


def test_pole_at_crossover_costs_45_degrees():
    pole = 159.2e3
    gain = 2 * math.sqrt(2) * math.sin(math.pi * pole * CYCLE)
    crossover, phase_margin = margin(gain, CYCLE, FREQUENCIES, one_pole(pole))
    assert crossover == pytest.approx(pole, rel=2e-3)
    assert phase_margin == pytest.approx(45 - 180 * pole * CYCLE, abs=0.05)


def test_inverted_path_is_refused():
    with pytest.raises(ValueError, match="DC gain"):
        margin(0.1, CYCLE, FREQUENCIES, -flat())


def test_integrator_settles_in_known_cycles():
    # 0.9 ** 18 = 0.150 and 0.9 ** 19 = 0.135 against 1/7 = 0.143
    assert settling_cycles(0.1, CYCLE, FREQUENCIES, flat()) == 19
    assert settling_cycles(0.2, CYCLE, FREQUENCIES, flat()) == 9


def test_step_matches_recursion_with_a_sampled_pole():
    # path H(z) = (1 - a) z / (z - a), given only as its response at the frequencies
    gain, a = 0.15, 0.6
    z = np.exp(2j * np.pi * FREQUENCIES * CYCLE)
    response = (1 - a) * z / (z - a)
    error = step_error(gain, CYCLE, FREQUENCIES, response)

    theta, accumulated, path = [1.0], 0.0, 0.0
    for _ in range(40):
        accumulated += theta[-1]
        path = a * path + (1 - a) * accumulated
        theta.append(1.0 - gain * path)
    assert np.allclose(error[:41], theta, atol=2e-3)


def test_unstable_loop_is_refused():
    two_poles = one_pole(100e3) ** 2
    _, phase_margin = margin(0.3, CYCLE, FREQUENCIES, two_poles)
    assert phase_margin < 0
    with pytest.raises(ValueError, match="unstable"):
        step_error(0.3, CYCLE, FREQUENCIES, two_poles)


def test_response_from_step_of_one_pole():
    tau = 0.4e-6
    time = np.arange(0, 12e-6, 0.5e-9)
    start = 2e-6
    stimulus = np.clip((time - start) / 1e-9, 0, 1) * 5e-3
    after = np.clip(time - start, 0, None)
    output = -5e-3 * (1 - np.exp(-after / tau))
    frequencies = np.array([1e4, 4e5, 3e6])
    response = response_from_step(time, stimulus, output, frequencies, start)
    expected = -1 / (1 + 2j * np.pi * frequencies * tau)
    assert np.allclose(response, expected, rtol=0.01, atol=1e-3)


@pytest.mark.parametrize("frequencies, response", [
    ([], []),
    ([1e4], [1]),
    ([1e4, 3e4, 2e4, 5e6], [1, 1, 1, 1]),
    ([1e4, 1e4, 5e6], [1, 1, 1]),
    ([1e4, 2e4, 5e6], [1, 1]),
    ([1e4, 2e4, 5e6], [1, float("nan"), 1]),
    ([-1e4, 2e4, 5e6], [1, 1, 1]),
])
def test_bad_frequency_lists_raise(frequencies, response):
    with pytest.raises(ValueError):
        margin(0.1, CYCLE, frequencies, response)


@pytest.mark.parametrize("gain", [0.0, -0.1, float("nan")])
def test_non_positive_gain_raises(gain):
    with pytest.raises(ValueError):
        margin(gain, CYCLE, FREQUENCIES, flat())
    with pytest.raises(ValueError):
        settling_cycles(gain, CYCLE, FREQUENCIES, flat())


def test_settling_needs_response_up_to_half_the_sampling_rate():
    short = FREQUENCIES[FREQUENCIES < 2e6]
    with pytest.raises(ValueError, match="half the sampling rate"):
        settling_cycles(0.1, CYCLE, short, flat(short))


def test_first_order_cycles_known_answer():
    # (1 - 0.5)^3 = 1/8, so 0.4 decays to 0.05 in exactly three cycles
    assert first_order_cycles(0.5, 0.4, 0.05) == 3
    # half the gain needs far more than twice the cycles here: ln 8 / -ln 0.75 = 7.2
    assert first_order_cycles(0.25, 0.4, 0.05) == 8


def test_first_order_cycles_rejects_bad_input():
    for gain, start, remaining in ((0.0, 0.4, 0.05), (1.0, 0.4, 0.05), (0.2, 0.05, 0.4), (0.2, 0.4, -0.1)):
        with pytest.raises(ValueError):
            first_order_cycles(gain, start, remaining)
