"""Harmonic distortion of a tone from a transient record."""

import numpy as np

from rocvga import record


def harmonics(time, value, frequency, count, periods):
    """Amplitudes of the first count harmonics over the last whole periods of the record."""
    time, value = record.columns(time, value, 2)
    if frequency <= 0 or periods < 1 or count < 2:
        raise ValueError("distortion needs a positive frequency, a whole period and two harmonics")
    length = periods / frequency
    if time[-1] - time[0] < length * (1 - 1e-9):
        raise ValueError(f"the record is shorter than {periods} periods")

    # resample on an even grid, many points for the highest harmonic
    points = max(64 * count * periods, 4096)
    grid = time[-1] - length + np.arange(points) * (length / points)
    sampled = np.interp(grid, time, value)
    phase = 2 * np.pi * frequency * (grid - grid[0])
    return np.array([2 * abs(np.mean(sampled * np.exp(-1j * k * phase))) for k in range(1, count + 1)])


def thd_db(time, value, frequency, count=9, periods=4):
    amplitude = harmonics(time, value, frequency, count, periods)
    if amplitude[0] <= 0:
        raise ValueError("the record has no fundamental")
    return 20 * np.log10(np.sqrt(np.sum(amplitude[1:] ** 2)) / amplitude[0])
