#!/usr/bin/env python3
"""Converter trim and model gain law over fixed mismatch seeds, and its record in doc/yield.rst."""

import argparse
import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rocvga import model, spice, trim, window  # noqa: E402

CONFIG = Path("signoff/rocvga.toml")
LIMITS = Path("signoff/rocvga.limits.toml")
YIELD = Path("build/yield").resolve()
NOMINAL = YIELD / "nominal"
DOC = Path("doc/yield.rst")
COMMAND = "make yield"

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "slow_hot_high"]
# every part is trimmed at 27 C and 3.3 V, so corners that share process and passives share a search
GROUPS = {"tt": ["tt"], "slow": ["slow_cold", "slow_hot", "slow_hot_high"], "fast": ["fast_cold"]}
MISMATCH = re.compile(r"^(\.lib\s+\S+\s+)((?:mos|res|cap|hbt)_[a-z]+)\s*$", re.I)


# headers and netlist

def nominal_folder(corner):
    return NOMINAL / "spec" / "noise" / corner


def prepare():
    """Nominal headers and the cells at every corner, from one signoff run of a short bench."""
    if not all((nominal_folder(c) / "header.spice").exists() and (nominal_folder(c) / "cells.spice").exists()
               for c in CORNERS):
        subprocess.run(["signoff", "sim", str(CONFIG), "noise", "--corner", ",".join(CORNERS), "--samples", "0",
                        "--out", str(NOMINAL), "-j", "2"], check=True)
    for corner in CORNERS:
        for name in ("header.spice", "cells.spice"):
            if not (nominal_folder(corner) / name).exists():
                raise spice.SimulationError(f"signoff left no {name} for {corner} in {NOMINAL}")
    return fixed_code()


def mismatch_header(corner, seed):
    """The corner's nominal header with each device library's mismatch section and the seed."""
    lines = (nominal_folder(corner) / "header.spice").read_text().splitlines()
    changed = 0
    for index, line in enumerate(lines):
        match = MISMATCH.match(line)
        if match:
            lines[index] = f"{match[1]}{match[2]}_mismatch"
            changed += 1
        elif line.lower().startswith(".option"):
            if not re.search(r"\bseed=\d+", line):
                raise spice.SimulationError(f"the {corner} header sets no seed")
            lines[index] = re.sub(r"\bseed=\d+", f"seed={seed}", line)
    if changed != 5:
        raise spice.SimulationError(f"the {corner} header names {changed} device libraries, not 5")
    lines[0] = f"* {corner} sample {seed}"
    return "\n".join(lines) + "\n"


def use(header, folder):
    """Point this process's runs at a header and the nominal cells."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(header)
    os.environ["SIGNOFF_HEADER"] = str(path.resolve())
    os.environ["SIGNOFF_NETLIST"] = str((nominal_folder("tt") / "cells.spice").resolve())
    os.environ["SIGNOFF_DIR"] = str(folder)
    return folder


def fixed_code():
    """The code that the nominal tt part picks."""
    record = YIELD / "fixed_code.json"
    if not record.exists():
        ranges = trim.search(use((nominal_folder("tt") / "header.spice").read_text(), YIELD / "fixed_code"))
        record.write_text(json.dumps({"code": trim.best(ranges), "ranges": ranges}))
    return json.loads(record.read_text())["code"]


# parts

def record_path(corner, seed):
    return YIELD / "records" / corner / f"seed_{seed:03d}.json"


def curve(folder, converter):
    """A part's converter curve and its own gain cell, run at the I0 of the same code."""
    return {"vc": converter.vc.tolist(), "iexp": converter.iexp.tolist(), "i0": converter.i0,
            "gain_cell": plain(model.run_gain_cell(folder, converter))}


def plain(block):
    return {key: value.tolist() if isinstance(value, np.ndarray) else value for key, value in asdict(block).items()}


def part(seed, group, fixed):
    """Search one part at 27 C and 3.3 V, then run its converter at each corner of the group."""
    corners = GROUPS[group]
    if all(record_path(c, seed).exists() for c in corners):
        return seed, group, "kept"
    base = YIELD / "parts" / group / f"seed_{seed:03d}"
    try:
        ranges = trim.search(use(mismatch_header(corners[0], seed), base / "search"))
        code = trim.best(ranges)
    except (spice.SimulationError, ValueError, OSError) as error:
        for corner in corners:
            write(corner, seed, {"seed": seed, "corner": corner, "error": f"search: {error}"})
        return seed, group, "failed"
    for corner in corners:
        entry = {"seed": seed, "corner": corner, "code": code, "fixed_code": fixed, "ranges": ranges}
        try:
            folder = use(mismatch_header(corner, seed), base / corner)
            entry["trimmed"] = curve(folder, model.run_converter(folder, code))
            entry["fixed"] = entry["trimmed"] if fixed == code else curve(folder, model.run_converter(folder, fixed))
        except (spice.SimulationError, ValueError, OSError) as error:
            entry["error"] = f"converter: {error}"
        write(corner, seed, entry)
    return seed, group, "done"


def write(corner, seed, entry):
    path = record_path(corner, seed)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".part")
    temporary.write_text(json.dumps(entry))
    temporary.replace(path)


def run(seeds, jobs):
    fixed = prepare()
    tasks = [(seed, group) for seed in range(1, seeds + 1) for group in GROUPS]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for seed, group, state in pool.map(part, *zip(*tasks), [fixed] * len(tasks)):
            print(f"seed {seed} {group}: {state}", flush=True)


# record

def blocks(corner):
    """The corner's nominal output stage, from one block run."""
    path = YIELD / "blocks" / f"{corner}.json"
    if not path.exists():
        folder = use((nominal_folder(corner) / "header.spice").read_text(), YIELD / "blocks" / corner)
        path.write_text(json.dumps(plain(model.run_output_stage(folder))))
    return model.OutputStage(**json.loads(path.read_text()))


def gain_cell(found):
    return model.GainCell(**{key: np.asarray(value) if isinstance(value, list) else value
                             for key, value in found.items()})


def figures(path, stage):
    """Converter range, gain span and lowest gain of one part at its trimmed and at the fixed code.

    The gain law takes the part's own gain cell, run at the I0 of the same code. The converter
    range and the gain law are both taken on the converter's 10 mV sweep; the gain bench
    measures its law in 5 mV steps near the window's ends."""
    entry = json.loads(path.read_text())
    if "error" in entry:
        raise spice.SimulationError(entry["error"])
    found = {"code": entry["code"]}
    for kind in ("trimmed", "fixed"):
        converter = model.Converter(np.asarray(entry[kind]["vc"]), np.asarray(entry[kind]["iexp"]),
                                    entry[kind]["i0"])
        cell = gain_cell(entry[kind]["gain_cell"])
        vc = converter.vc
        span = window.widest(vc, model.gain_db(converter, cell, stage, vc), model.LAW_DB)
        found[kind] = {"range_db": window.resolved_exponential(converter.vc, converter.iexp,
                                                               trim.TOLERANCE_DB).span,
                       "span_db": span.span, "low_db": span.low}
    return found


def evaluate(corner, seed, stage):
    try:
        return corner, seed, figures(record_path(corner, seed), stage)
    except (spice.SimulationError, ValueError, KeyError, TypeError) as error:
        return corner, seed, str(error).splitlines()[0][:160]


def corner_table():
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    rows = [[name, corners[name]["process"], f"{corners[name]['vdd']:.1f} V", f"{corners[name]['temp']:g} C",
             corners[name].get("res", "typ")] for name in CORNERS]
    return table(["Corner", "Process", "Supply", "Temperature", "Passives"], rows)


def limits():
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    return {"range_db": ("at least", rows["converter_mismatch"]["min"]),
            "span_db": ("at least", rows["gain_span"]["min"]),
            "low_db": ("at most", rows["gain_low"]["max"])}


FIGURES = [("range_db", "converter range within 0.5 dB"), ("span_db", "gain span within 1 dB"),
           ("low_db", "lowest gain in that span")]


def table(header, rows):
    widths = [max(len(str(row[k])) for row in [header, *rows]) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
    return [rule, line(header), rule, *map(line, rows), rule, ""]


def distribution(values, bound):
    sense, limit = bound
    values = np.asarray(values, float)
    beyond = np.count_nonzero(values < limit if sense == "at least" else values > limit)
    return [f"{values.min():.2f}", f"{np.percentile(values, 1):.2f}", f"{np.median(values):.2f}",
            f"{values.max():.2f}", str(beyond)]


def write_record(seeds, jobs):
    fixed = prepare()
    bounds = limits()
    tasks = []
    for corner in CORNERS:
        stage = blocks(corner)
        tasks += [(corner, seed, stage) for seed in range(1, seeds + 1) if record_path(corner, seed).exists()]
    results, failures, codes = {corner: [] for corner in CORNERS}, [], {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        mapped = (pool.map if jobs > 1 else map)(evaluate, *zip(*tasks)) if tasks else []
        for corner, seed, found in mapped:
            if isinstance(found, str):
                failures.append((corner, seed, found))
            else:
                results[corner].append(found)
                codes.setdefault(corner, []).append(found["code"])

    text = ["Yield", "=====", "",
            f"This record is generated by ``{COMMAND}`` (``scripts/yield.py``) and must not be edited by hand.", "",
            f"Every part is a fixed mismatch seed from 1 to {seeds}, drawn from the kit's mismatch sections "
            "of the transistors, resistors, capacitors and HBTs at the corner's process and passives. Each part "
            "is trimmed once by the project's search, at 27 C and 3.3 V, so the three slow corners share one "
            "search and one code. Its converter is then run between ideal sources at every corner at that code, "
            "and again at code "
            f"{fixed}, which the nominal tt part picks. The gain law of each part comes from the behavioural "
            "model with that part's converter curve, its own gain cell run between ideal sources at the I0 of "
            "the same code, and the corner's nominal output stage from one block run. A part whose search, "
            "converter run or gain cell run fails is counted as failed and listed below.", "",
            "The corners are those of the specification.", "", *corner_table(),
            "The limits are those of the converter's mismatch row, the gain span row and the lowest gain row. "
            "The last column counts the parts beyond the limit.", ""]
    missing = [f"{seeds - len(results[c]) - sum(f[0] == c for f in failures)} at {c}" for c in CORNERS
               if len(results[c]) + sum(f[0] == c for f in failures) < seeds]
    if missing:
        text += [f"The run is not complete. Records are missing for {', '.join(missing)}.", ""]
    header = ["Corner", "Code", "Figure", "Limit", "Parts", "Min", "1 %", "Median", "Max", "Beyond"]
    for title, kind in [("Trimmed parts", "trimmed"), ("Parts at the fixed code", "fixed")]:
        rows = []
        for corner in CORNERS:
            for key, about in FIGURES:
                values = [part[kind][key] for part in results[corner]]
                if not values:
                    continue
                sense, limit = bounds[key]
                code = "trimmed" if kind == "trimmed" else str(fixed)
                rows.append([corner, code, about, f"{sense} {limit:g} dB", str(len(values)),
                             *distribution(values, bounds[key])])
        text += [title, "-" * len(title), "", *table(header, rows)]

    text += ["Value of the trim", "-----------------", "",
             "The table gives, for each part, the trimmed figure less the figure at the fixed code.", ""]
    rows = []
    for corner in CORNERS:
        for key, about in FIGURES:
            gains = np.array([part["trimmed"][key] - part["fixed"][key] for part in results[corner]])
            if gains.size:
                rows.append([corner, about, f"{gains.min():+.2f}", f"{np.median(gains):+.2f}",
                             f"{gains.max():+.2f}"])
    text += table(["Corner", "Figure", "Min", "Median", "Max"], rows)
    if rows:
        best = max((row for row in rows if "range" in row[1]), key=lambda row: float(row[4]))
        worst = min((row for row in rows if "span" in row[1]), key=lambda row: float(row[2]))
        loss = (f"loses at most {-float(worst[2]):.2f} dB of gain span (at {worst[0]})" if float(worst[2]) < 0
                else "loses no gain span")
        text += [f"The trim gains at most {float(best[4]):.2f} dB of converter range (at {best[0]}) and {loss} "
                 "against the fixed code.", ""]
    chosen = sorted({code for corner in codes for code in codes[corner]})
    rows = [[corner, *(str(codes[corner].count(code)) for code in chosen)] for corner in CORNERS if corner in codes]
    text += ["The search chose these codes, by count of parts.", "",
             *table(["Corner", *(f"Code {code}" for code in chosen)], rows)]

    text += ["Failures", "--------", ""]
    if failures:
        text += table(["Corner", "Seed", "Failure"], [[c, str(s), f] for c, s, f in failures])
    else:
        done = sum(len(results[corner]) for corner in CORNERS)
        text += [f"None of the {done} part runs on record failed.", ""]
    DOC.write_text("\n".join(text).rstrip() + "\n")
    return 1 if failures else 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=["run", "write"])
    parser.add_argument("--seeds", type=int, default=200)
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args()
    if arguments.step == "run":
        run(arguments.seeds, arguments.jobs)
    else:
        sys.exit(write_record(arguments.seeds, arguments.jobs))
