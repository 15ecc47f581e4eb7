import numpy as np
import pytest

from rocvga import loop

FREQUENCY = np.logspace(3, 10, 701)


def integrator_with_pole(unity, pole):
    s = 2j * np.pi * FREQUENCY
    return unity / s / (1 + s / pole) * 2 * np.pi


def test_forty_five_degrees_where_the_pole_sits_at_crossover():
    crossover = 2 * np.pi * 1e7
    gain = integrator_with_pole(np.sqrt(2) * 1e7, crossover)
    assert loop.phase_margin(FREQUENCY, gain) == pytest.approx(45, abs=0.2)
    assert loop.crossover(FREQUENCY, gain) == pytest.approx(1e7, rel=0.01)


def test_sixty_degrees():
    crossover = 1e7
    pole = 2 * np.pi * crossover / np.tan(np.radians(30))
    gain = integrator_with_pole(crossover * np.sqrt(1 + np.tan(np.radians(30)) ** 2), pole)
    assert loop.phase_margin(FREQUENCY, gain) == pytest.approx(60, abs=0.2)


def test_two_real_poles_from_dc_gain():
    s = 2j * np.pi * FREQUENCY
    gain = 1000 / (1 + s / (2 * np.pi * 1e4)) / (1 + s / (2 * np.pi * 1e7))
    # crossover near 9.0 MHz where the second pole takes 42 degrees
    expected = 180 - 90 - np.degrees(np.arctan(loop.crossover(FREQUENCY, gain) / 1e7)) \
        - (90 - np.degrees(np.arctan(1e4 / loop.crossover(FREQUENCY, gain))))
    assert loop.phase_margin(FREQUENCY, gain) == pytest.approx(expected + 90, abs=0.3)


@pytest.mark.parametrize("first, second", [(70, 40), (40, 70)])
def test_worst_of_two_crossings_in_either_order(first, second):
    magnitude = np.ones(8)
    magnitude[[0, 1, 4, 5]] = 2.0
    magnitude[[2, 3, 6, 7]] = 0.5
    phase = np.array([0, first - 180, first - 180, 0, 0, second - 180, second - 180, second - 180], float)
    gain = magnitude * np.exp(1j * np.radians(phase))
    assert loop.phase_margin(np.arange(1.0, 9.0), gain) == pytest.approx(min(first, second), abs=1e-6)


def test_positive_feedback_is_refused():
    with pytest.raises(ValueError):
        loop.phase_margin(FREQUENCY, -integrator_with_pole(1e7, 1e9))


@pytest.mark.parametrize("gain", [np.full(701, 0.5 + 0j), np.full(701, 3.0 + 0j)])
def test_record_without_crossover_is_refused(gain):
    with pytest.raises(ValueError):
        loop.phase_margin(FREQUENCY, gain)


def test_garbled_record_is_refused():
    gain = integrator_with_pole(1e7, 1e9)
    gain[100] = np.nan
    with pytest.raises(ValueError):
        loop.phase_margin(FREQUENCY, gain)


def test_double_injection_recovers_transconductor_loop():
    # a transconductance gm from the forward node into the return node, a load
    # impedance z_return there and an input impedance z_forward: T = gm (z_return || z_forward)
    rng = np.random.default_rng(3)
    gm = 1e-3 * (1 + 0.3j)
    z_return = 50e3 * (1 - 0.5j) * rng.uniform(0.5, 2)
    z_forward = 8e3 * (1 - 0.2j)
    expected = gm * z_return * z_forward / (z_return + z_forward)

    # voltage run: v_forward - v_return = 1
    v_forward = 1 / (1 + z_return * (gm + 1 / z_forward))
    v_return = v_forward - 1
    # current run: 1 A into the forward node, probe reads zero volts
    node = 1 / (gm + 1 / z_return + 1 / z_forward)
    i_probe = gm * node + node / z_return
    assert loop.return_ratio(v_forward, v_return, i_probe, 1.0) == pytest.approx(expected)
