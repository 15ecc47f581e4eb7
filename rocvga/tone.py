"""Amplitude of a tone of known frequency by a least-squares sine fit."""

import numpy as np

from rocvga import record


def amplitude(time, value, frequency):
    """Peak amplitude of the tone at `frequency` in the record.

    The fit is a sine and a cosine at the known frequency plus a free offset and a free
    slope, so an offset that is still settling after a gain step does not enter the
    amplitude as a peak-to-peak reading would."""
    time, value = record.columns(time, value, 8)
    if frequency <= 0:
        raise ValueError("the tone needs a positive frequency")
    if (time[-1] - time[0]) * frequency < 1 - 1e-9:
        raise ValueError("the record is shorter than one period of the tone")
    if len(time) < 8 * (time[-1] - time[0]) * frequency:
        raise ValueError("the record has fewer than 8 points a period")

    centre = (time[0] + time[-1]) / 2
    phase = 2 * np.pi * frequency * (time - centre)
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(time), time - centre])
    coefficients, *_ = np.linalg.lstsq(basis, value, rcond=None)
    return float(np.hypot(coefficients[0], coefficients[1]))
