import numpy as np
import pytest

from rocvga import distortion


def tone(second, third, points=4001, periods=5, jitter=False):
    time = np.linspace(0, periods * 1e-6, points)
    if jitter:
        time[1:-1] += np.random.default_rng(1).uniform(-0.3, 0.3, points - 2) * (time[1] - time[0])
    phase = 2 * np.pi * 1e6 * time
    return time, 0.1 * np.sin(phase) + 0.1 * second * np.sin(2 * phase + 0.4) + 0.1 * third * np.cos(3 * phase)


def test_known_harmonics():
    time, value = tone(0.01, 0.005)
    expected = 20 * np.log10(np.hypot(0.01, 0.005))
    assert distortion.thd_db(time, value, 1e6) == pytest.approx(expected, abs=0.05)


def test_uneven_time_steps_as_a_simulator_writes_them():
    time, value = tone(0.02, 0.0, jitter=True)
    assert distortion.thd_db(time, value, 1e6) == pytest.approx(20 * np.log10(0.02), abs=0.1)


def test_fundamental_amplitude():
    time, value = tone(0.0, 0.0)
    assert distortion.harmonics(time, value, 1e6, 3, 4)[0] == pytest.approx(0.1, rel=1e-3)


def test_short_record_is_refused():
    time, value = tone(0.01, 0.0, periods=2)
    with pytest.raises(ValueError):
        distortion.thd_db(time, value, 1e6, periods=4)


def test_garbled_record_is_refused():
    time, value = tone(0.01, 0.0)
    value[7] = np.inf
    with pytest.raises(ValueError):
        distortion.thd_db(time, value, 1e6)
