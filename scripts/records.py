#!/usr/bin/env python3
"""Scratch configurations for the runs recorded outside CI, and their tables in doc/crossings.rst."""

import argparse
import csv
import json
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

CONFIG = Path("signoff/rocvga.toml")
LIMITS = Path("signoff/rocvga.limits.toml")
RECORDS = Path("build/records")
DOC = Path("doc/crossings.rst")

CODES = list(range(16))
GAIN_FIGURES = [("low", "low_db"), ("high", "high_db"), ("span", "span_db")]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# shortest bench of each block, in the order of the record
BLOCK_BENCHES = [
    ("converter", "converter"),
    ("gaincell", "gain cell"),
    ("ac", "output stage"),
    ("loop", "output stage"),
    ("startup", "bias and whole core"),
    ("offset_loop_block", "offset loop"),
    ("offset", "whole core"),
    ("saturation", "converter"),
]

VDDD = {3.0: 1.08, 3.3: 1.2, 3.6: 1.32}

# crossings of the specification's ranges; the HBT corner follows the transistors
CROSSINGS = [
    {"name": "slow_cold_high", "process": "ss", "vdd": 3.6, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    {"name": "fast_hot_low", "process": "ff", "vdd": 3.0, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "sf_typical", "process": "sf", "vdd": 3.3, "temp": 27},
    {"name": "fs_typical", "process": "fs", "vdd": 3.3, "temp": 27},
    {"name": "sf_hot_low", "process": "sf", "vdd": 3.0, "temp": 85},
    {"name": "fs_hot_low", "process": "fs", "vdd": 3.0, "temp": 85},
    {"name": "slow_fast_passives", "process": "ss", "vdd": 3.0, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "wcs"},
    {"name": "fast_slow_passives", "process": "ff", "vdd": 3.6, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "bcs"},
]
COMMON_MODE = [("slow_cold", 1.2), ("slow_cold", 1.4), ("fast_cold", 1.2), ("fast_cold", 1.4)]

# the loop bench alone at every process and both ends of supply and temperature
LOOP_BENCH = "loop"
LOOP_PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
LOOP_SUPPLIES = [3.0, 3.6]
LOOP_TEMPERATURES = [-40, 85]
LOOP_KINDS = ["diff", "cm", "offset", "converter"]
PASSIVES = {"ss": "wcs", "ff": "bcs"}


def loop_grid():
    corners = []
    for process in LOOP_PROCESSES:
        for vdd in LOOP_SUPPLIES:
            for temp in LOOP_TEMPERATURES:
                corner = {"name": f"loop_{process}_{'low' if vdd < 3.3 else 'high'}_{'cold' if temp < 0 else 'hot'}",
                          "process": process, "vdd": vdd, "temp": temp}
                if process in PASSIVES:
                    corner.update(res=PASSIVES[process], cap=PASSIVES[process], hbt=PASSIVES[process])
                corners.append({**corner, "params": {"vddd": VDDD[vdd]}})
    return corners


class RecordError(Exception):
    pass


# toml output

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(map(toml_value, value)) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise TypeError(f"no TOML form for {value!r}")


def toml_text(document):
    lines, sections = [], []
    for key, value in document.items():
        if isinstance(value, dict):
            sections.append([f"[{key}]"] + [f"{k} = {toml_value(v)}" for k, v in value.items()])
        elif isinstance(value, list) and value and all(isinstance(item, dict) for item in value):
            sections += [[f"[[{key}]]"] + [f"{k} = {toml_value(v)}" for k, v in item.items()] for item in value]
        else:
            lines.append(f"{key} = {toml_value(value)}")
    return "\n\n".join(["\n".join(lines)] * bool(lines) + ["\n".join(section) for section in sections]) + "\n"


# reading a run

def read_values(path):
    """spec/values.csv of a run, as {(row, where): [(value, netlist)]}."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        if next(reader, None) != VALUES_HEADER:
            raise RecordError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
        values = {}
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(VALUES_HEADER):
                raise RecordError(f"{path}:{number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
            try:
                value = float(fields[2])
            except ValueError:
                raise RecordError(f"{path}:{number}: {fields[2]!r} is not a number") from None
            values.setdefault((fields[0], fields[1]), []).append((value, fields[4]))
    return values


def read_table(path):
    """spec/table.md of a run, as {row's about: {column: text}}."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            raise RecordError(f"{path}: {line!r} is not a table line")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if not lines or cells(lines[0]) != TABLE_HEADER:
        raise RecordError(f"{path}: the header is not {' | '.join(TABLE_HEADER)}")
    if len(lines) < 2 or set("".join(cells(lines[1]))) != {"-"}:
        raise RecordError(f"{path}: no separator line under the header")
    rows = {}
    for line in lines[2:]:
        fields = cells(line)
        if len(fields) != len(TABLE_HEADER):
            raise RecordError(f"{path}: {line!r} has {len(fields)} cells, not {len(TABLE_HEADER)}")
        rows[fields[0]] = dict(zip(TABLE_HEADER, fields))
    return rows


def one_value(values, row, where):
    found = values.get((row, where), [])
    if len(found) > 1:
        raise RecordError(f"row {row} has {len(found)} values at {where}, not one")
    return found[0][0] if found else None


# the generated document

TITLE = "Recorded runs"
INTRODUCTION = """\
Three runs are too long for CI and are made once, by a make target each, when the circuits
have settled. Each target builds a scratch configuration in ``build/records``, runs
``signoff sim`` on it and writes its section of this file from the run's tables, failures
included. The sections are generated, so a change belongs in ``scripts/records.py``."""
SECTIONS = ["Gain over the trim codes", "Crossings of the ranges", "Trim search on a fine grid"]


def heading(text, mark):
    return f"{text}\n{mark * len(text)}\n"


def write_section(document, title, body):
    """Replace one generated section of the document, leaving the other as it stands."""
    if document.is_file():
        text = document.read_text()
    else:
        text = heading(TITLE, "=") + "\n" + INTRODUCTION + "\n" + "".join(
            "\n" + heading(name, "-") + "\nNot run yet.\n" for name in SECTIONS)
    pattern = re.compile(rf"^{re.escape(title)}\n-+\n.*?(?=^[^\n]+\n-+\n|\Z)", re.S | re.M)
    if not pattern.search(text):
        raise RecordError(f"{document} has no section {title!r}")
    text = pattern.sub(lambda _: heading(title, "-") + "\n" + body.rstrip("\n") + "\n\n", text, count=1)
    document.write_text(text.rstrip("\n") + "\n")


def paragraph(text):
    return textwrap.fill(text, 90, break_on_hyphens=False) + "\n"


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(map(str, widths)))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def decibels(value):
    if value is None:
        return "no figure"
    return f"{value:.2f}" if math.isfinite(value) else str(value)


# trim codes

def prepare_codes(codes, corners):
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads(LIMITS.read_text())
    locked = {row["name"]: row for row in limits["spec"]}
    known = [corner["name"] for corner in limits["corner"]]
    corners = corners or known
    if set(corners) - set(known):
        raise RecordError(f"corners {sorted(set(corners) - set(known))} are not in {LIMITS}")
    gain = next(bench for bench in config["bench"] if bench["name"] == "gain")

    for code in codes:
        config["bench"].append({"name": f"gain_c{code}", "command": f"{gain['command']} --code {code}",
                                "cell": gain["cell"]})
        for suffix, figure in GAIN_FIGURES:
            row = locked[f"gain_{suffix}"]
            bounds = {key: row[key] for key in ("min", "max", "unit") if key in row}
            config["spec"].append({"name": f"c{code}_{suffix}", "figure": f"gain_c{code}.{figure}", **bounds,
                                   "about": f"{row['about']}, at code {code}"})

    RECORDS.mkdir(parents=True, exist_ok=True)
    (RECORDS / "codes/spec/values.csv").unlink(missing_ok=True)
    (RECORDS / "codes.toml").write_text(toml_text(config))
    (RECORDS / "codes.benches").write_text(" ".join(f"gain_c{code}" for code in codes) + "\n")
    (RECORDS / "codes.corners").write_text(",".join(corners) + "\n")
    (RECORDS / "codes.json").write_text(json.dumps({"codes": codes, "corners": corners, "all_corners": known},
                                                   indent=1))


def codes_body(plan, values, command, drawn=()):
    codes, corners = plan["codes"], plan["corners"]
    figures = {(code, corner): {suffix: one_value(values, f"c{code}_{suffix}", corner) for suffix, _ in GAIN_FIGURES}
               for code in codes for corner in corners}
    missing = sorted({(code, corner) for (code, corner), found in figures.items() if None in found.values()})
    netlists = {netlist for (row, where), found in values.items() for _, netlist in found
                if re.fullmatch(r"c\d+_\w+", row) and where in corners}

    other_codes = sorted(set(CODES) - set(codes))
    other_corners = [corner for corner in plan.get("all_corners", corners) if corner not in corners]
    not_run = [f"code{'s' * (len(other_codes) > 1)} {span_text(other_codes)}" if other_codes else "",
               f"the corner{'s' * (len(other_corners) > 1)} {', '.join(other_corners)}" if other_corners else ""]
    text = [
        paragraph("The gain bench is run with the trim search skipped, at each trim code in turn "
                  "(``python3 -m rocvga.trim benches/gain.sp --post law --code N``), so that the "
                  "movement of the gain window with the code can be seen at each corner. Because the "
                  "gain is the ratio iexp / I0, the code should move the curve along vc but not its "
                  "level, and this record shows how far the lowest gain moves with the code (Design "
                  "review, finding 1). The span, lowest gain and highest gain are those of the gain "
                  "bench's rows gain_span, gain_low and gain_high."),
        paragraph(f"Made by ``{command}``, which ran code{'s' * (len(codes) > 1)} {span_text(codes)} "
                  f"at {', '.join(corners)}. "
                  f"The figures come from the {' and '.join(sorted(netlists)) or 'no'} netlist."
                  + (f" The sign-off tool labels a run schematic while any of its cells is, and the "
                     f"{' and '.join(drawn)} cell{'s are' if len(drawn) > 1 else ' is'} simulated from "
                     f"the extracted layout." if drawn and "schematic" in netlists else "")
                  + (f" Not run in this record: {' and '.join(item for item in not_run if item)}."
                     if any(not_run) else "")),
    ]
    if missing:
        text.append(paragraph(f"{len(missing)} runs gave no figure: "
                              + ", ".join(f"code {code} at {corner}" for code, corner in missing)
                              + ". Their logs are in ``build/records/codes/spec``."))

    summary = []
    for corner in corners:
        lows = [figures[code, corner]["low"] for code in codes if figures[code, corner]["low"] is not None]
        highs = [figures[code, corner]["high"] for code in codes if figures[code, corner]["high"] is not None]
        spans = [figures[code, corner]["span"] for code in codes if figures[code, corner]["span"] is not None]
        summary.append([corner,
                        f"{decibels(min(lows))} to {decibels(max(lows))}" if lows else "no figure",
                        decibels(max(lows) - min(lows)) if lows else "no figure",
                        decibels(min(highs)) if highs else "no figure",
                        decibels(min(spans)) if spans else "no figure"])
    text += ["Over the codes, at each corner (dB):", "",
             list_table(["corner", "lowest gain", "its movement", "least highest gain", "least span"], summary)]

    for corner in corners:
        rows = [[str(code)] + [decibels(figures[code, corner][suffix]) for suffix, _ in GAIN_FIGURES]
                for code in codes]
        text += [f"At {corner} (dB):", "", list_table(["code", "lowest gain", "highest gain", "span"], rows)]
    return "\n".join(text), missing


def span_text(codes):
    """Codes with their consecutive runs joined, as in '0, 3 to 15'."""
    runs = []
    for code in sorted(codes):
        if runs and code == runs[-1][-1] + 1:
            runs[-1].append(code)
        else:
            runs.append([code])
    return ", ".join(f"{run[0]} to {run[-1]}" if len(run) > 2 else ", ".join(map(str, run)) for run in runs)


def write_codes(command):
    plan = json.loads((RECORDS / "codes.json").read_text())
    values = read_values(RECORDS / "codes/spec/values.csv")
    config = tomllib.loads(CONFIG.read_text())
    drawn = [cell["name"] for cell in config.get("cell", []) if "layout" in cell]
    body, missing = codes_body(plan, values, command, drawn)
    write_section(DOC, SECTIONS[0], body)
    return missing


# crossings

def variant(deck, folder):
    """A copy of a deck without its own vin_cm, which the corner supplies, and with absolute includes."""
    lines = deck.read_text().splitlines()
    pattern = re.compile(r"^\s*\.param\s+vin_cm\s*=", re.I)
    count = sum(bool(pattern.match(line)) for line in lines)
    if count == 0:
        return deck
    if count > 1:
        raise RecordError(f"{deck} sets vin_cm in {count} .param lines, not one")
    out = []
    for line in lines:
        if pattern.match(line):
            continue
        # a path with a variable, such as $SIGNOFF_DIR, is the run's and stays as written
        match = re.match(r"""(\s*\.include\s+)['"]?([^'"\s]+)['"]?\s*$""", line, re.I)
        if match and not Path(match[2]).is_absolute() and "$" not in match[2]:
            line = f'{match[1]}"{(deck.parent / match[2]).resolve()}"'
        out.append(line)
    copy = folder / deck.name
    copy.write_text("\n".join(out) + "\n")
    return copy


def bench_deck(bench):
    if "deck" in bench:
        return Path(bench["deck"])
    match = re.search(r"(\S+\.sp)\b", bench.get("command", ""))
    if not match:
        raise RecordError(f"bench {bench['name']} names no deck")
    return Path(match[1])


def prepare_crossings(names, wanted):
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads(LIMITS.read_text())
    locked = {corner["name"]: corner for corner in limits["corner"]}

    corners = []
    for corner in CROSSINGS:
        corners.append({**corner, "params": {"vddd": VDDD[corner["vdd"]]}})
    for base, level in COMMON_MODE:
        name = f"{base}_cm_{'low' if level < 1.3 else 'high'}"
        corners.append({**locked[base], "name": name, "params": {**locked[base].get("params", {}), "vin_cm": level}})
    grid = loop_grid()
    corners += grid
    by_name = {corner["name"]: corner for corner in corners}
    names = names or list(by_name)
    if set(names) - set(by_name):
        raise RecordError(f"no crossings named {sorted(set(names) - set(by_name))}")

    if set(wanted) - {name for name, _ in BLOCK_BENCHES}:
        raise RecordError(f"no block bench named {sorted(set(wanted) - {name for name, _ in BLOCK_BENCHES})}")
    benches = {bench["name"]: bench for bench in config["bench"]}
    present, absent = [], []
    for name, _ in BLOCK_BENCHES:
        if wanted and name not in wanted:
            continue
        if name in benches and bench_deck(benches[name]).is_file():
            present.append(name)
        else:
            absent.append(name)

    folder = RECORDS / "decks"
    folder.mkdir(parents=True, exist_ok=True)
    limits_copy = RECORDS / "crossings.limits.toml"
    limits_copy.write_text(LIMITS.read_text().rstrip("\n") + "\n\n# crossings of the specification's ranges\n"
                           + toml_text({"corner": corners}))

    config["include"] = str(limits_copy)
    (RECORDS / "crossings.toml").write_text(toml_text(config))
    for name in present:
        bench = benches[name]
        deck = bench_deck(bench)
        copy = variant(deck, folder)
        if "deck" in bench:
            bench["deck"] = str(copy)
        else:
            bench["command"] = bench["command"].replace(str(deck), str(copy))
    (RECORDS / "crossings_cm.toml").write_text(toml_text(config))

    # a crossing that fails to start must not show an older run's table; the loop grid runs
    # one bench a crossing, so its own plan runs several crossings at once
    plan, loop_plan = [], []
    grid_names = {corner["name"] for corner in grid}
    for name in names:
        (RECORDS / "crossings" / name / "spec/table.md").unlink(missing_ok=True)
        (RECORDS / "crossings" / name / "spec" / LOOP_BENCH / name / "command.log").unlink(missing_ok=True)
        if name in grid_names:
            if LOOP_BENCH in present:
                loop_plan.append(f"{name} {RECORDS / 'crossings.toml'} {LOOP_BENCH}")
            continue
        scratch = "crossings_cm.toml" if "vin_cm" in by_name[name]["params"] else "crossings.toml"
        plan.append(f"{name} {RECORDS / scratch} {' '.join(present)}")
    (RECORDS / "crossings.plan").write_text("".join(line + "\n" for line in plan))
    (RECORDS / "crossings_loop.plan").write_text("".join(line + "\n" for line in loop_plan))
    (RECORDS / "crossings.json").write_text(json.dumps(
        {"corners": [by_name[name] for name in names if name not in grid_names],
         "grid": [by_name[name] for name in names if name in grid_names and LOOP_BENCH in present],
         "all": list(by_name), "present": present, "absent": absent}, indent=1))


def crossing_rows(config, limits, benches):
    """The rows that the benches judge at a crossing; rows with samples are left out of these runs."""
    rows = []
    for row in limits["spec"] + config.get("spec", []):
        if row["figure"].split(".")[0] in benches and "samples" not in row:
            rows.append(row)
    return rows


def passives(corner):
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    return res if res == cap else f"res {res}, cap {cap}"


def crossings_body(plan, tables, config, limits, command):
    corners, present, absent = plan["corners"], plan["present"], plan["absent"]
    rows = crossing_rows(config, limits, present)
    abouts = [row.get("about", row["name"]) for row in rows]
    if len(set(abouts)) != len(abouts):
        raise RecordError("two rows share one about text, so a run's table can't tell them apart")

    run = [c["name"] for c in corners + plan.get("grid", [])]
    not_run = [crossing for crossing in plan.get("all", []) if crossing not in run]
    text = [
        paragraph("Each block's shortest bench is run once at the crossings of the specification's "
                  "ranges of process, supply, temperature and input common mode, beyond the "
                  "corners of the locked limits. The crossings are corners added to a scratch copy of "
                  "the limits, and the HBT models follow the transistors. The benches set vin_cm in "
                  "the deck, and a corner's parameter does not reach a command bench's own .param, so "
                  "the common-mode crossings run copies of the decks without that line. Each crossing "
                  "is a run of its own, so each verdict below is the one that signoff gave at that "
                  "crossing. Rows with mismatch samples are left out."),
        paragraph(f"Made by ``{command}``."
                  + (f" Crossings not run in this record: {', '.join(not_run)}." if not_run else "")
                  + (f" Benches not run, because they are not in the configuration yet: {', '.join(absent)}."
                     if absent else "")),
    ]
    if corners:
        text += [
            list_table(["bench", "block"], [[name, block] for name, block in BLOCK_BENCHES if name in present]),
            list_table(["crossing", "process", "vdd (V)", "temp (C)", "passives", "vin_cm (V)"],
                       [[corner["name"], corner["process"], f"{corner['vdd']:.1f}", f"{corner['temp']:g}",
                         passives(corner), f"{corner['params'].get('vin_cm', 1.3):.1f}"] for corner in corners]),
        ]

    missing = []
    for corner in corners:
        table = tables.get(corner["name"])
        lines = []
        for row, about in zip(rows, abouts):
            found = (table or {}).get(about)
            if found is None or not found["Worst"]:
                missing.append((corner["name"], row["name"]))
                verdict = found["Status"] if found else "no run"
                lines.append([row["figure"].split(".")[0], row["name"], found["Limit"] if found else "",
                              "no figure", f"{verdict}, see build/records/crossings/{corner['name']}.log"])
            else:
                figure = f"{found['Worst']} {found['Unit']}".strip()
                lines.append([row["figure"].split(".")[0], row["name"], found["Limit"], figure, found["Status"]])
        text += [f"At {corner['name']}:", "",
                 list_table(["bench", "row", "limit", "figure", "verdict"], lines, [12, 22, 18, 16, 32])]
    return "\n".join(text), missing


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def read_figures(path):
    """The 'name = number' lines of a bench's command.log, as {name: value}; a name printed twice
    must keep its value."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            if figures.get(match[1], float(match[2])) != float(match[2]):
                raise RecordError(f"{path}: {match[1]} is printed twice, with two values")
            figures[match[1]] = float(match[2])
    return figures


def worst_loops(figures, kind):
    """The loop of one kind with the least margin, as (tag, margin, crossover in MHz or None)."""
    found = [(value, match[1]) for name, value in figures.items()
             if (match := re.fullmatch(rf"pm_{kind}_(\w+)_deg", name))]
    if not found:
        return None
    margin, tag = min(found)
    return tag, margin, figures.get(f"fc_{kind}_{tag}_mhz")


def loop_rows(config, limits):
    rows = {row["figure"]: row for row in limits["spec"] + config.get("spec", []) if "samples" not in row}
    missing = [kind for kind in LOOP_KINDS if f"{LOOP_BENCH}.pm_{kind}_deg" not in rows]
    if missing:
        raise RecordError(f"no row without samples judges {', '.join(f'pm_{kind}_deg' for kind in missing)}")
    return [rows[f"{LOOP_BENCH}.pm_{kind}_deg"] for kind in LOOP_KINDS]


def grid_body(grid, tables, figures, config, limits):
    """The loop grid's tables: each row's worst margin with signoff's verdict, then the loop of each
    kind that sets it and the clamps that stayed open."""
    rows = loop_rows(config, limits)
    margins, loops, missing = [], [], []
    for corner in grid:
        table, found = tables.get(corner["name"]) or {}, figures.get(corner["name"]) or {}
        cells, verdicts = [], []
        for row in rows:
            entry = table.get(row.get("about", row["name"]))
            if entry is None or not entry["Worst"]:
                missing.append((corner["name"], row["name"]))
                cells.append("no figure")
                verdicts.append(f"{row['name']} {entry['Status'] if entry else 'no run'}")
            else:
                cells.append(entry["Worst"])
                verdicts.append(f"{row['name']} {entry['Status']}")
        statuses = {verdict.split(" ", 1)[1] for verdict in verdicts}
        verdict = statuses.pop() if len(statuses) == 1 else ", ".join(verdicts)
        if missing and missing[-1][0] == corner["name"]:
            verdict += f", see build/records/crossings/{corner['name']}.log"
        margins.append([corner["name"], corner["process"], f"{corner['vdd']:.1f}", f"{corner['temp']:g}",
                        passives(corner)] + cells + [verdict])

        worst = []
        for kind in LOOP_KINDS:
            loop = worst_loops(found, kind)
            worst.append("no figure" if loop is None else
                         f"{loop[0]}, {loop[1]:.1f}" + (f" at {loop[2]:.3g} MHz" if loop[2] is not None else ""))
        opened = sorted((match[1], value) for name, value in found.items()
                        if (match := re.fullmatch(r"open_(\w+)_db", name)))
        loops.append([corner["name"]] + worst
                     + ["; ".join(f"{tag}, {value:.1f} dB" for tag, value in opened) or "none"])

    text = [
        paragraph("The loop bench alone is run at every process at both ends of supply and "
                  "temperature, with the passives at their worst case at ss, at their best case at ff "
                  "and typical otherwise, the HBT models following the transistors. Each point is a "
                  "run of its own, with signoff's verdict on the four loop rows. The second table "
                  "names the loop with the least margin of each kind (in degrees, with its crossover) "
                  "and every current clamp that the bench found open, with its peak loop gain."),
        "Margins (deg):", "",
        list_table(["crossing", "process", "vdd (V)", "temp (C)", "passives"] + [row["name"] for row in rows]
                   + ["verdict"], margins),
        "Loop with the least margin of each kind:", "",
        list_table(["crossing"] + LOOP_KINDS + ["open clamps"], loops),
    ]
    return "\n".join(text), missing


def write_crossings(command):
    plan = json.loads((RECORDS / "crossings.json").read_text())
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads(LIMITS.read_text())
    tables, figures = {}, {}
    for corner in plan["corners"] + plan.get("grid", []):
        folder = RECORDS / "crossings" / corner["name"]
        tables[corner["name"]] = read_table(folder / "spec/table.md") if (folder / "spec/table.md").is_file() else None
    for corner in plan.get("grid", []):
        log = RECORDS / "crossings" / corner["name"] / "spec" / LOOP_BENCH / corner["name"] / "command.log"
        figures[corner["name"]] = read_figures(log) if log.is_file() else None
    body, missing = crossings_body(plan, tables, config, limits, command)
    if plan.get("grid"):
        grid, grid_missing = grid_body(plan["grid"], tables, figures, config, limits)
        body = body.rstrip("\n") + "\n\n" + heading("Loop margins over process, supply and temperature", "~") \
            + "\n" + grid
        missing += grid_missing
    write_section(DOC, SECTIONS[1], body)
    return missing


# trim search against a fine grid

SEARCH_BENCH = "search_grid"
GRID_V = 0.001
SHORTFALL_DB = 0.01


def prepare_search(corners):
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads(LIMITS.read_text())
    known = [corner["name"] for corner in limits["corner"]]
    corners = corners or known
    if set(corners) - set(known):
        raise RecordError(f"corners {sorted(set(corners) - set(known))} are not in {LIMITS}")
    locked = {row["name"]: row for row in limits["spec"]}["converter_range"]
    config["bench"].append({"name": SEARCH_BENCH, "command": f"python3 -m rocvga.trim --grid {GRID_V:g}",
                            "cell": ["bias", "converter", "gain_cell"]})
    for code in CODES:
        for kind, where in (("search", "the search's 40 mV sweep"), ("grid", f"a {GRID_V * 1e3:g} mV sweep")):
            config["spec"].append({"name": f"{kind}_c{code}", "figure": f"{SEARCH_BENCH}.{kind}_c{code}_db",
                                   "min": locked["min"], "unit": "dB",
                                   "about": f"converter range within 0.5 dB at code {code}, from {where}"})
    config["spec"] += [
        {"name": "search_pick", "figure": f"{SEARCH_BENCH}.trim_code", "min": 0, "max": 15,
         "about": "code that the search picks"},
        {"name": "grid_pick", "figure": f"{SEARCH_BENCH}.grid_code", "min": 0, "max": 15,
         "about": "code with the widest range on the fine grid"},
        {"name": "shortfall", "figure": f"{SEARCH_BENCH}.shortfall_db", "max": SHORTFALL_DB, "unit": "dB",
         "about": "fine grid's best range less the fine grid's range at the search's pick"},
    ]
    RECORDS.mkdir(parents=True, exist_ok=True)
    (RECORDS / "search/spec/values.csv").unlink(missing_ok=True)
    (RECORDS / "search.toml").write_text(toml_text(config))
    (RECORDS / "search.corners").write_text(",".join(corners) + "\n")
    (RECORDS / "search.json").write_text(json.dumps({"corners": corners, "all_corners": known}, indent=1))


def search_body(plan, values, command):
    corners = plan["corners"]
    figure = {(name, corner): one_value(values, name, corner) for corner in corners
              for name in [f"{kind}_c{code}" for kind in ("search", "grid") for code in CODES]
              + ["search_pick", "grid_pick", "shortfall"]}
    missing = sorted({corner for (name, corner), value in figure.items() if value is None})
    other = [corner for corner in plan.get("all_corners", corners) if corner not in corners]
    text = [
        paragraph("The trim search sweeps vc from 1 V to the supply in 40 mV steps at each code and "
                  "places the ends of each code's 0.5 dB window between the steps, on a spline above "
                  "the converter's turn-on (``rocvga/window.py``). Here the same deck is also swept in "
                  f"{GRID_V * 1e3:g} mV steps, and each code's window is taken on those samples as they "
                  "are, so that the search's pick can be held against the best code of the fine grid. "
                  "Every part is searched at 27 C and 3.3 V with its corner's process and passives, so "
                  "slow_cold, slow_hot and slow_hot_high run the same search."),
        paragraph(f"Made by ``{command}``, which ran {', '.join(corners)}."
                  + (f" Not run in this record: {', '.join(other)}." if other else "")
                  + (f" {len(missing)} corners gave no figure: {', '.join(missing)}; their logs are in "
                     "``build/records/search/spec``." if missing else "")),
    ]

    def cell(name, corner, form="{:.3f}"):
        value = figure[name, corner]
        return "no figure" if value is None else form.format(value)

    summary = []
    for corner in corners:
        pick, top = figure["search_pick", corner], figure["grid_pick", corner]
        summary.append([corner, cell("search_pick", corner, "{:.0f}"),
                        cell(f"grid_c{int(pick)}", corner) if pick is not None else "no figure",
                        cell("grid_pick", corner, "{:.0f}"),
                        cell(f"grid_c{int(top)}", corner) if top is not None else "no figure",
                        cell("shortfall", corner)])
    text += [f"The search's pick against the fine grid's best (dB; the shortfall is held to "
             f"{SHORTFALL_DB:g} dB):", "",
             list_table(["corner", "search's pick", "its range", "fine grid's best", "its range", "shortfall"],
                        summary)]
    rows = [[str(code)] + [item for corner in corners
                           for item in (cell(f"search_c{code}", corner), cell(f"grid_c{code}", corner))]
            for code in CODES]
    header = ["code"] + [f"{corner}, {kind}" for corner in corners for kind in ("search", "grid")]
    text += ["Range within 0.5 dB at every code, from the search and from the fine grid (dB):", "",
             list_table(header, rows)]
    return "\n".join(text), missing


def write_search(command):
    plan = json.loads((RECORDS / "search.json").read_text())
    values = read_values(RECORDS / "search/spec/values.csv")
    body, missing = search_body(plan, values, command)
    write_section(DOC, SECTIONS[2], body)
    return missing


def split(text, kind=str):
    return [kind(item) for item in re.split(r"[,\s]+", text.strip()) if item]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/records.py")
    parser.add_argument("step", choices=["codes-prepare", "codes-write", "crossings-prepare", "crossings-write",
                                         "search-prepare", "search-write"])
    parser.add_argument("--codes", default="", help="codes to run, all 16 if empty")
    parser.add_argument("--corners", default="", help="corners or crossings to run, all if empty")
    parser.add_argument("--benches", default="", help="benches of the crossings, all if empty")
    parser.add_argument("--command", default="", help="the command to name in the record")
    arguments = parser.parse_args(argv)
    try:
        if arguments.step == "codes-prepare":
            codes = split(arguments.codes, int) or CODES
            if set(codes) - set(CODES):
                raise RecordError(f"codes {sorted(set(codes) - set(CODES))} are out of 0 to 15")
            prepare_codes(sorted(set(codes)), split(arguments.corners))
        elif arguments.step == "crossings-prepare":
            prepare_crossings(split(arguments.corners), split(arguments.benches))
        elif arguments.step == "search-prepare":
            prepare_search(split(arguments.corners))
        else:
            write = {"codes-write": write_codes, "crossings-write": write_crossings,
                     "search-write": write_search}[arguments.step]
            missing = write(arguments.command or f"make {arguments.step.split('-')[0]}")
            if missing:
                print(f"{len(missing)} entries have no figure; they are recorded as such in {DOC}", file=sys.stderr)
                return 1
    except (RecordError, OSError, KeyError, tomllib.TOMLDecodeError, json.JSONDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
