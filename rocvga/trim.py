"""Trim search for the DAC code with the widest exponential range, and a bench run at that code."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from rocvga import netlist, post, spice, window

CODES = 16
TOLERANCE_DB = 0.5
SEARCH = Path(__file__).with_name("search.sp")


def search(folder, deck=SEARCH, step=None):
    """Range within TOLERANCE_DB of an exponential at each code, from one ngspice run; with a
    step, the deck's vc sweep is run on that grid and each window is taken on the samples as
    they are."""
    record = Path(folder, "search.dat")
    record.unlink(missing_ok=True)
    body = spice.deck_body(deck)
    name = "search"
    if step is not None:
        body = with_step(body, step)
        name = "search_grid"
    spice.run(spice.compose("rocvga trim search", body), folder, name)
    curves = spice.sweeps(spice.table(record, 2))
    if len(curves) != CODES or any(len(c) != len(curves[0]) for c in curves):
        raise spice.SimulationError(f"search.dat holds {len(curves)} sweeps of unequal or wrong count, not {CODES}")
    return [window.resolved_exponential(c[:, 0], c[:, 1], TOLERANCE_DB, step is not None).span for c in curves]


def with_step(body, step):
    """The deck's lines with its one vc sweep run in the given step."""
    pattern = re.compile(r"^(\s*dc\s+vvc\s+\S+\s+\S+\s+)\S+\s*$", re.I)
    if sum(bool(pattern.match(line)) for line in body) != 1:
        raise spice.SimulationError("the search deck must sweep vc in exactly one 'dc vvc START STOP STEP' line")
    return [pattern.sub(lambda match: f"{match[1]}{step:g}", line) for line in body]


def best(ranges):
    return int(np.argmax(ranges))


def against_grid(folder, deck, step):
    """Each code's range from the search and from a sweep on a fine grid, and how far the
    search's pick falls short of the fine grid's best."""
    found = search(folder, deck)
    fine = search(folder, deck, step)
    pick, top = best(found), best(fine)
    figures = [(f"search_c{code}_db", value) for code, value in enumerate(found)]
    figures += [(f"grid_c{code}_db", value) for code, value in enumerate(fine)]
    return figures + [("trim_code", pick), ("grid_code", top), ("shortfall_db", fine[top] - fine[pick])]


def with_code(body, code):
    """The deck's lines with its trim_code parameter set; a deck without one is refused."""
    pattern = re.compile(r"^\s*\.param\s+trim_code\s*=\s*\S+\s*$", re.I)
    if sum(bool(pattern.match(line)) for line in body) != 1:
        raise spice.SimulationError("the deck must set trim_code in exactly one '.param trim_code = N' line")
    return [f".param trim_code = {code}" if pattern.match(line) else line for line in body]


def with_splits(body, folder, splits):
    """The deck's body and netlist with each loop break made in a copy of the file that holds its cell."""
    files = {"netlist": Path(spice.setting("SIGNOFF_NETLIST"))}
    files.update(spice.included(body))
    texts = {key: path.read_text() for key, path in files.items()}
    for cell, instance, node in splits:
        owners = [key for key, text in texts.items()
                  if re.search(rf"(?im)^\s*\.subckt\s+{re.escape(cell)}\s", text)]
        if len(owners) != 1:
            raise spice.SimulationError(f"subcircuit {cell} is defined in {len(owners)} of the deck's files, not one")
        texts[owners[0]] = netlist.split(texts[owners[0]], cell, instance, node)
    body = list(body)
    for key, text in texts.items():
        if text != files[key].read_text():
            copy = Path(folder, f"split_{files[key].name}")
            copy.write_text(text)
            if key == "netlist":
                files["netlist"] = copy
            else:
                body[key] = f'.include "{copy}"'
    return body, files["netlist"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rocvga.trim",
                                     description="Find the trim code, then run DECK at it if one is given.")
    parser.add_argument("deck", nargs="?")
    parser.add_argument("--post", choices=sorted(post.KINDS))
    parser.add_argument("--split", action="append", default=[], type=netlist.parse)
    parser.add_argument("--search", type=Path, default=SEARCH, help="search deck in place of the converter's own")
    parser.add_argument("--code", type=int, choices=range(CODES), metavar="N",
                        help="run the deck at code N and skip the search")
    parser.add_argument("--grid", type=float, metavar="STEP",
                        help="also sweep vc in STEP volts and print each code's range there beside the search's")
    arguments = parser.parse_args(argv)
    if (arguments.post or arguments.split) and not arguments.deck:
        parser.error("--post and --split need a deck")
    if arguments.code is not None and not arguments.deck:
        parser.error("--code needs a deck")
    if arguments.grid is not None and (arguments.deck or not 0 < arguments.grid < 0.04):
        parser.error("--grid takes a step below the search's 40 mV and no deck")

    try:
        folder = Path(spice.setting("SIGNOFF_DIR"))
        if arguments.grid is not None:
            for name, value in against_grid(folder, arguments.search, arguments.grid):
                print(f"{name} = {value:.6g}")
            return 0
        if arguments.code is None:
            ranges = search(folder, arguments.search)
            code = best(ranges)
            print(f"trim_code = {code}")
            if not arguments.deck:
                print(f"range_db = {ranges[code]:.3f}")
                return 0
            print(f"trim_range_db = {ranges[code]:.3f}")
        else:
            code = arguments.code
            print(f"fixed_code = {code}")

        deck = Path(arguments.deck)
        title = deck.read_text().splitlines()[0]
        body, cells = with_splits(with_code(spice.deck_body(deck), code), folder, arguments.split)
        log = spice.run(spice.compose(title, body, cells), folder, deck.stem)
        for name, value in spice.figures(log, spice.echoed(body)):
            print(f"{name} = {value:.6g}")
        if arguments.post:
            for name, value in post.KINDS[arguments.post](folder):
                print(f"{name} = {value:.6g}")
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
