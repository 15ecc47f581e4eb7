"""Figures that a bench's records give and ngspice's meas cannot: windows, margins, distortion."""

import re
from pathlib import Path

import numpy as np

from rocvga import distortion, loop, tone, window
from rocvga.spice import SimulationError, table

CONVERTER_DB = 0.5
LAW_DB = 1.0
TONE_HZ = 1e6


def converter(folder):
    data = table(Path(folder, "converter.dat"), 3)
    vc, current, vy = data.T
    found = window.resolved_exponential(vc, current, CONVERTER_DB)
    return [("range_db", found.span), ("range_start_v", found.start), ("range_end_v", found.end),
            ("vy_move_mv", 1e3 * (vy.max() - vy.min()))]


def law(folder):
    data = table(Path(folder, "law.dat"), 4)
    vc, gain, current, floor = data.T
    found = window.widest(vc, gain, LAW_DB)
    return [("span_db", found.span), ("low_db", found.low), ("high_db", found.high),
            ("fall_db", largest_fall(gain)), ("iexp_max_ua", 1e6 * current.max()),
            ("clamp_ratio", current.max() / floor.mean())]


def largest_fall(values):
    """How far the record ever drops below a value that it held earlier."""
    values = np.asarray(values, float)
    return float(max(0.0, np.max(np.maximum.accumulate(values) - values)))


def step_gains(record, windows, name):
    """Gain of each vc step from sine fits of the output and input tones over its window."""
    gain = []
    for start, end in windows[:, 1:]:
        inside = (record[:, 0] >= start) & (record[:, 0] <= end)
        if not start < end or np.count_nonzero(inside) == 0:
            raise SimulationError(f"the step window {start:g} to {end:g} s of {name} holds no sample of tone.dat")
        time = record[inside, 0]
        gain.append(20 * np.log10(tone.amplitude(time, record[inside, 1], TONE_HZ)
                                  / tone.amplitude(time, record[inside, 2], TONE_HZ)))
    return np.array(gain)


def steps(folder):
    """The law of the steps placed across the gain window, and the gain at the fixed vc steps."""
    record = table(Path(folder, "tone.dat"), 3)
    placed = table(Path(folder, "steps.dat"), 3)
    fixed = table(Path(folder, "fixed.dat"), 3)
    vc, gain = placed[:, 0], step_gains(record, placed, "steps.dat")
    found = window.widest(vc, gain, LAW_DB)
    levels = step_gains(record, fixed, "fixed.dat")
    return [("law_error_db", window.minimax_error(vc, gain)), ("span_db", found.span),
            ("low_db", found.low), ("high_db", found.high),
            ("fixed_low_db", levels.min()), ("fixed_high_db", levels.max())]


LOOPS = ("diff", "cm", "converter", "offset")
MAY_BE_OPEN = ("converter_clamp_",)


def margins(folder):
    """Every loop record pair loop_TAG_v.dat and loop_TAG_i.dat, TAG led by a word of LOOPS.

    The worst margin of each kind of loop is pm_KIND_deg. The output stage's differential
    and common-mode loops must be there; the single-ended ones are reported when present.
    A current clamp that is not engaged has no loop: its record's gain stays below one,
    which is reported as open_TAG_db (the peak loop gain) and left out of the worst. Every
    kind still needs one closed loop."""
    tags = sorted(re.fullmatch(r"loop_(.+)_v\.dat", p.name)[1] for p in Path(folder).glob("loop_*_v.dat"))
    if not any(t.startswith("diff_") for t in tags) or not any(t.startswith("cm_") for t in tags):
        raise SimulationError("the loop records hold no differential or no common-mode loop")
    unknown = [tag for tag in tags if tag.split("_")[0] not in LOOPS]
    if unknown:
        raise SimulationError(f"loop records {', '.join(unknown)} are of no known kind ({', '.join(LOOPS)})")
    found, worst = [], {}
    for tag in tags:
        kind = tag.split("_")[0]
        voltage = table(Path(folder, f"loop_{tag}_v.dat"), 5)
        current = table(Path(folder, f"loop_{tag}_i.dat"), 5)
        if voltage.shape != current.shape or np.any(voltage[:, 0] != current[:, 0]):
            raise SimulationError(f"the two runs of loop {tag} have different frequencies")
        column = lambda data, k: data[:, k] + 1j * data[:, k + 1]
        gain = loop.return_ratio(column(voltage, 1), column(voltage, 3), column(current, 1), column(current, 3))
        if tag.startswith(MAY_BE_OPEN) and np.all(np.abs(gain) < 1):
            found.append((f"open_{tag}_db", 20 * np.log10(np.max(np.abs(gain)))))
            continue
        margin = loop.phase_margin(voltage[:, 0], gain)
        found += [(f"pm_{tag}_deg", margin), (f"fc_{tag}_mhz", loop.crossover(voltage[:, 0], gain) / 1e6)]
        worst[kind] = min(worst.get(kind, np.inf), margin)
    closed = {tag.split("_")[0] for tag in tags}
    if closed - set(worst):
        raise SimulationError(f"no loop of kind {', '.join(sorted(closed - set(worst)))} is closed in the records")
    return [(f"pm_{kind}_deg", worst[kind]) for kind in LOOPS if kind in worst] + found


def thd(folder):
    data = table(Path(folder, "thd.dat"), 2)
    return [("thd_db", distortion.thd_db(data[:, 0], data[:, 1], TONE_HZ))]


KINDS = {"converter": converter, "law": law, "steps": steps, "margins": margins, "thd": thd}
