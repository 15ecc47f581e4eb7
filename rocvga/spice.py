"""Decks run through the sign-off header and netlist, and the records they write."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|unable to open|undefined parameter|too (few|many) parameters|"
                   r"could not find a valid modelname|failed!|is not a valid .* line", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise SimulationError(f"${name} is not set; run this through signoff, which supplies the corner")
    return value


def deck_body(path):
    """A deck's lines without its title and .end, with its own .include paths made absolute."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path} is empty")
    body = []
    for line in lines[1:]:
        if line.strip().lower() == ".end":
            continue
        match = re.match(r"""(\s*\.include\s+)['"]?([^'"\s]+)['"]?\s*$""", line, re.I)
        if match and not os.path.isabs(os.path.expandvars(match[2])):
            line = f'{match[1]}"{(path.parent / match[2]).resolve()}"'
        body.append(line)
    return body


def compose(title, body, netlist=None):
    """A runnable deck: the corner's header first, then the cells, then the body."""
    header = setting("SIGNOFF_HEADER")
    netlist = netlist or setting("SIGNOFF_NETLIST")
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *body, ".end", ""])


def included(body):
    """The files that a deck body includes, by the index of their line, with variables expanded
    as ngspice expands them."""
    found = {}
    for index, line in enumerate(body):
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            found[index] = Path(os.path.expandvars(match[1]))
    return found


def run(deck, folder, name):
    """Run a deck in batch mode in the folder. Returns ngspice's output; raises on any error."""
    # absolute, because ngspice runs inside the folder and reads the models through it
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / f"{name}.sp"
    source.write_text(deck)
    environment = dict(os.environ)
    if not environment.get("SPICE_USERINIT_DIR"):
        environment["SPICE_USERINIT_DIR"] = str(_spiceinit(folder))
    result = subprocess.run(["ngspice", "-b", source.name], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = result.stdout
    (folder / f"{name}.log").write_text(log)
    found = ERROR.search(log)
    if result.returncode != 0 or found:
        reason = found[0].strip() if found else f"ngspice exited with {result.returncode}"
        raise SimulationError(f"{name}: {reason} (see {folder / (name + '.log')})")
    return log


def _spiceinit(folder):
    models = Path(setting("PDK_ROOT"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {p}" for p in sorted(models.glob("*.osdi"))]
    place = folder / "spiceinit"
    place.mkdir(exist_ok=True)
    (place / ".spiceinit").write_text("\n".join(lines) + "\n")
    return place


def figures(log, names=None):
    """The lines of a log that print one figure each, as name and value; with names, only those."""
    found = [(m[1], float(m[2])) for m in map(FIGURE.match, log.splitlines()) if m]
    return [(name, value) for name, value in found if names is None or name in names]


def echoed(body):
    """The figure names that a deck's control block prints with echo."""
    return {m[1] for line in body for m in [re.match(r"""\s*echo\s+["']?\s*([A-Za-z_]\w*)\s*=""", line)] if m}


def table(path, columns):
    """A wrdata record as an array of rows; the column count must be the one expected."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"the deck wrote no record {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path.name} is not a table of numbers: {error}") from None
    if data.shape[0] == 0 or data.shape[1] != columns:
        raise SimulationError(f"{path.name} has {data.shape[1] if data.size else 0} columns, not {columns}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds a value that is not a finite number")
    return data


def sweeps(data):
    """Split a record that appended several sweeps of the same first column."""
    breaks = np.nonzero(np.diff(data[:, 0]) <= 0)[0] + 1
    return np.split(data, breaks)
