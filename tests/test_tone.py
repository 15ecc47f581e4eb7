import numpy as np
import pytest

from rocvga import tone


@pytest.mark.parametrize("slope", [1e5, -1e5])
def test_amplitude_under_a_drift(slope):
    time = np.linspace(3e-6, 5e-6, 2001)
    value = 0.7 + slope * (time - 3e-6) + 0.1 * np.sin(2 * np.pi * 1e6 * time + 0.4)
    assert tone.amplitude(time, value, 1e6) == pytest.approx(0.1, rel=1e-3)
    # half the peak-to-peak reading is at least 30 percent high
    assert np.ptp(value) / 2 > 0.13


def test_uneven_steps_and_a_smaller_tone():
    rng = np.random.default_rng(7)
    time = np.sort(rng.uniform(0, 2e-6, 1500))
    value = -0.02 + 0.0125 * np.cos(2 * np.pi * 1e6 * time)
    assert tone.amplitude(time, value, 1e6) == pytest.approx(0.0125, rel=1e-3)


def test_wrong_frequency_reads_low():
    time = np.linspace(0, 2e-6, 2001)
    value = 0.1 * np.sin(2 * np.pi * 1e6 * time)
    assert tone.amplitude(time, value, 2e6) < 0.01


@pytest.mark.parametrize("time, value", [
    (np.linspace(0, 2e-6, 100), np.full(100, np.nan)),
    (np.linspace(0, 0.5e-6, 100), np.zeros(100)),
    (np.linspace(0, 2e-6, 10), np.zeros(10)),
    (np.linspace(2e-6, 0, 100), np.zeros(100)),
    (np.linspace(0, 2e-6, 100), np.zeros(99)),
])
def test_garbled_records_fail(time, value):
    with pytest.raises(ValueError):
        tone.amplitude(time, value, 1e6)
