"""Figures that a bench's records give and ngspice's meas cannot: windows, margins, distortion."""

import re
from pathlib import Path

import numpy as np

from rocvga import distortion, loop, window
from rocvga.spice import SimulationError, table

CONVERTER_DB = 0.5
LAW_DB = 1.0
TONE_HZ = 1e6


def converter(folder):
    data = table(Path(folder, "converter.dat"), 3)
    vc, current, vy = data.T
    found = window.exponential(vc, current, CONVERTER_DB)
    return [("range_db", found.span), ("range_start_v", vc[found.start]), ("range_end_v", vc[found.end]),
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


def steps(folder):
    data = table(Path(folder, "steps.dat"), 2)
    vc, gain = data.T
    found = window.widest(vc, gain, LAW_DB)
    return [("law_error_db", window.minimax_error(vc, gain)), ("span_db", found.span),
            ("low_db", found.low), ("high_db", found.high)]


def margins(folder):
    """Every loop record pair loop_TAG_v.dat and loop_TAG_i.dat; TAG starts with diff or cm."""
    tags = sorted(re.fullmatch(r"loop_(.+)_v\.dat", p.name)[1] for p in Path(folder).glob("loop_*_v.dat"))
    if not any(t.startswith("diff_") for t in tags) or not any(t.startswith("cm_") for t in tags):
        raise SimulationError("the loop records hold no differential or no common-mode loop")
    found, worst = [], {"diff": np.inf, "cm": np.inf}
    for tag in tags:
        if tag.split("_")[0] not in worst:
            raise SimulationError(f"loop record {tag} is neither differential nor common mode")
        voltage = table(Path(folder, f"loop_{tag}_v.dat"), 5)
        current = table(Path(folder, f"loop_{tag}_i.dat"), 5)
        if voltage.shape != current.shape or np.any(voltage[:, 0] != current[:, 0]):
            raise SimulationError(f"the two runs of loop {tag} have different frequencies")
        column = lambda data, k: data[:, k] + 1j * data[:, k + 1]
        gain = loop.return_ratio(column(voltage, 1), column(voltage, 3), column(current, 1), column(current, 3))
        margin = loop.phase_margin(voltage[:, 0], gain)
        found += [(f"pm_{tag}_deg", margin), (f"fc_{tag}_mhz", loop.crossover(voltage[:, 0], gain) / 1e6)]
        mode = tag.split("_")[0]
        worst[mode] = min(worst[mode], margin)
    return [("pm_diff_deg", worst["diff"]), ("pm_cm_deg", worst["cm"])] + found


def thd(folder):
    data = table(Path(folder, "thd.dat"), 2)
    return [("thd_db", distortion.thd_db(data[:, 0], data[:, 1], TONE_HZ))]


KINDS = {"converter": converter, "law": law, "steps": steps, "margins": margins, "thd": thd}
