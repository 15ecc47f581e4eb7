"""Loop gain from a double injection at a break point, and its phase margin."""

import numpy as np

from rocvga import record


def return_ratio(v_forward, v_return, i_probe, i_injected):
    """Middlebrook's combination of a voltage and a current injection at one break.

    Voltage run: the series source sets v_forward - v_return. Current run: the series source
    reads zero volts, i_probe is its current from the forward to the return side (ngspice's
    i(V) for a source written from the forward node to the return node), and i_injected is
    the current driven into the forward node."""
    tv = -np.asarray(v_return, complex) / np.asarray(v_forward, complex)
    i_return = -np.asarray(i_probe, complex)
    ti = -i_return / (np.asarray(i_injected, complex) + i_return)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, loop):
    """Worst margin, in degrees, over every frequency where |loop| falls through one.

    The loop is the return ratio T of a negative-feedback loop, so the closed loop goes as
    1 / (1 + T) and the margin is 180 degrees plus the phase of T."""
    frequency, loop = record.columns(frequency, loop, 2, complex)

    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    if not -135 < phase[0] < 60:
        raise ValueError(f"the loop starts at {phase[0]:.0f} degrees, which is not negative feedback")
    crossings = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if magnitude[0] < 1:
        raise ValueError("the loop gain is below one at the lowest frequency, so there is no crossover in the record")
    if len(crossings) == 0:
        raise ValueError("the loop gain never falls through one in the record")

    margins = []
    for k in crossings:
        share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
        at = phase[k] + share * (phase[k + 1] - phase[k])
        margins.append(180 + at)
    return min(margins)


def crossover(frequency, loop):
    """The lowest frequency where |loop| falls through one."""
    magnitude = np.abs(np.asarray(loop, complex))
    frequency = np.asarray(frequency, float)
    k = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(k) == 0:
        raise ValueError("the loop gain never falls through one in the record")
    k = k[0]
    share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    return float(np.exp(np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k]))))
