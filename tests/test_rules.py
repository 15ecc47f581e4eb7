import importlib.util
import math
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).parents[1] / "layout" / "rules.py"
_spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rules)

FIGURE = re.compile(r"^(\w+) = (\d+)$")


def write(path, shapes, top="top"):
    """A one-cell GDS from {layer: [boxes or regions in um]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, items in shapes.items():
        index = layout.layer(*layer)
        for item in items:
            if isinstance(item, db.Region):
                cell.shapes(index).insert(item)
            else:
                cell.shapes(index).insert(db.DBox(*item))
    layout.write(str(path))
    return path


def measure(path):
    flat = rules.Flat(*rules.load(path))
    return rules.lu_b(flat), rules.wide_space(flat)


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    figures = dict((m[1], int(m[2])) for m in map(FIGURE.match, result.stdout.splitlines()) if m)
    return result, figures


# substrate ties and N+

def substrate(path, nplus, ties, **more):
    shapes = {rules.ACTIV: list(nplus) + list(ties), rules.PSD: list(ties)}
    for layer, items in more.items():
        shapes.setdefault(getattr(rules, layer.upper()), []).extend(items)
    return write(path, shapes)


@pytest.mark.parametrize("farthest, expected", [(19.9, 0), (20.0, 0), (20.005, 1), (20.1, 1)])
def test_lu_b_straight_from_the_far_edge(tmp_path, farthest, expected):
    # N+ from x = 0 to 2, so its far edge is farthest from the tie's right edge
    tie = (-2 - farthest, 0, 2 - farthest, 1)
    lu, _ = measure(substrate(tmp_path / "a.gds", [(0, 0, 2, 1)], [tie]))
    assert len(lu) == expected


@pytest.mark.parametrize("degrees", [45, 30])
@pytest.mark.parametrize("farthest, expected", [(19.9, 0), (20.1, 1)])
def test_lu_b_is_euclidean_from_a_tie_corner(tmp_path, degrees, farthest, expected):
    x = round(farthest * math.cos(math.radians(degrees)), 3)
    y = round(farthest * math.sin(math.radians(degrees)), 3)
    assert abs(math.hypot(x, y) - farthest) < 0.003
    lu, _ = measure(substrate(tmp_path / "a.gds", [(x - 1, y - 0.5, x, y)], [(-1, -1, 0, 0)]))
    assert len(lu) == expected


@pytest.mark.parametrize("length, expected", [(39.8, 0), (40.2, 1)])
def test_lu_b_midpoint_between_two_ties(tmp_path, length, expected):
    # both ends abut a tie, so only the middle of the strip is far
    ties = [(-2, 0, 0, 1), (length, 0, length + 2, 1)]
    lu, _ = measure(substrate(tmp_path / "a.gds", [(0, 0, length, 1)], ties))
    assert len(lu) == expected


def square(half):
    corner = round(half * 1000)
    return db.Region(db.Box(-corner, -corner, corner, corner))


@pytest.mark.parametrize("side, expected", [(39.8, 0), (40.2, 1)])
def test_lu_b_centre_of_a_guard_ring(tmp_path, side, expected):
    half = side / 2
    ring = square(half + 5) - square(half)
    path = write(tmp_path / "a.gds", {rules.ACTIV: [(-half - 5, -half - 5, half + 5, half + 5)], rules.PSD: [ring]})
    lu, _ = measure(path)
    assert len(lu) == expected


def test_lu_b_without_any_tie(tmp_path):
    lu, _ = measure(substrate(tmp_path / "a.gds", [(0, 0, 1, 1)], []))
    assert len(lu) == 1


def test_lu_b_counts_each_far_area_once(tmp_path):
    # two far areas, and one strip with a tie on its middle whose both ends are far
    nplus = [(0, 0, 1, 1), (0, 60, 1, 61), (-50, 120, 51, 121)]
    ties = [(30, 0, 31, 1), (0, 121, 1, 122)]
    lu, _ = measure(substrate(tmp_path / "a.gds", nplus, ties))
    assert len(lu) == 3


def test_lu_b_leaves_out_n_plus_in_a_well(tmp_path):
    nplus = [(0, 0, 1, 1), (100, 0, 101, 1)]
    more = {"nwell": [(-1, -1, 2, 2)], "pwell_block": [(99, -1, 102, 2)]}
    lu, _ = measure(substrate(tmp_path / "a.gds", nplus, [(-200, 0, -199, 1)], **more))
    assert lu == []


def test_lu_b_p_plus_in_nwell_is_no_tie(tmp_path):
    more = {"nwell": [(2.5, -0.5, 4.5, 1.5)]}
    lu, _ = measure(substrate(tmp_path / "a.gds", [(0, 0, 1, 1)], [(3, 0, 4, 1)], **more))
    assert len(lu) == 1


def test_lu_b_activ_under_psd_or_nsd_block_is_not_n_plus(tmp_path):
    path = write(tmp_path / "a.gds", {rules.ACTIV: [(0, 0, 1, 1), (10, 0, 11, 1)],
                                      rules.PSD: [(0, 0, 1, 1)], rules.NSD_BLOCK: [(10, 0, 11, 1)]})
    lu, _ = measure(path)
    assert lu == []


def test_lu_b_is_measured_flat(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    tie = layout.create_cell("tie")
    tie.shapes(layout.layer(*rules.ACTIV)).insert(db.DBox(0, 0, 1, 1))
    tie.shapes(layout.layer(*rules.PSD)).insert(db.DBox(0, 0, 1, 1))
    top.shapes(layout.layer(*rules.ACTIV)).insert(db.DBox(0, 0, 50, 1))
    for x in (-1, 50):
        top.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(x, 0)))
    layout.write(str(tmp_path / "a.gds"))
    lu, _ = measure(tmp_path / "a.gds")
    assert len(lu) == 1


# wide-line spacing

NARROW = {"Metal1": 0.2, "TopMetal2": 2.0}


def lines(layer, name, width, space, run, side="right"):
    """A wide line and a narrow one on the given side of it, the run centred on the wide line."""
    narrow = NARROW.get(name, 0.2)
    length = run + (20 if name == "TopMetal2" else 2)
    start = (length - run) / 2
    boxes = [(0, 0, width, length), (width + space, start, width + space + narrow, start + run)]
    if side in ("left", "below"):
        boxes = [(-x2, y1, -x1, y2) for x1, y1, x2, y2 in boxes]
    if side in ("above", "below"):
        boxes = [(y1, x1, y2, x2) for x1, y1, x2, y2 in boxes]
    return {layer: boxes}


METALS = [("Metal1", rules.METAL1, 0.22, 0.3)] + [
    (f"Metal{n}", layer, 0.24, 0.39)
    for n, layer in ((2, rules.METAL2), (3, rules.METAL3), (4, rules.METAL4), (5, rules.METAL5))]


def count_wide(tmp_path, shapes):
    _, wide = measure(write(tmp_path / "a.gds", shapes))
    return len(wide)


@pytest.mark.parametrize("name, layer, space, width", METALS)
@pytest.mark.parametrize("offset, expected", [(-0.005, 1), (0, 0), (0.005, 0)])
def test_narrow_space_beside_a_wide_line(tmp_path, name, layer, space, width, offset, expected):
    assert count_wide(tmp_path, lines(layer, name, 0.5, space + offset, 2)) == expected


@pytest.mark.parametrize("name, layer, space, width", METALS)
@pytest.mark.parametrize("offset, expected", [(-0.005, 0), (0, 0), (0.005, 1)])
def test_narrow_space_needs_a_wide_line(tmp_path, name, layer, space, width, offset, expected):
    assert count_wide(tmp_path, lines(layer, name, width + offset, space - 0.01, 2)) == expected


@pytest.mark.parametrize("name, layer, space, width", METALS)
@pytest.mark.parametrize("run, expected", [(0.995, 0), (1.0, 0), (1.005, 1)])
def test_narrow_space_needs_a_run_above_1_um(tmp_path, name, layer, space, width, run, expected):
    assert count_wide(tmp_path, lines(layer, name, 0.5, space - 0.01, run)) == expected


@pytest.mark.parametrize("name, layer", [(name, layer) for name, layer, _, _ in METALS])
@pytest.mark.parametrize("width, space, run, expected", [
    (10.5, 0.595, 12, 1), (10.5, 0.6, 12, 0), (10.5, 0.605, 12, 0),
    (9.995, 0.5, 12, 0), (10.0, 0.5, 12, 0), (10.005, 0.5, 12, 1),
    (10.5, 0.5, 9.995, 0), (10.5, 0.5, 10.0, 0), (10.5, 0.5, 10.005, 1),
])
def test_space_beside_a_very_wide_line(tmp_path, name, layer, width, space, run, expected):
    assert count_wide(tmp_path, lines(layer, name, width, space, run)) == expected


@pytest.mark.parametrize("width, space, run, expected", [
    (5.5, 4.995, 60, 1), (5.5, 5.0, 60, 0), (5.5, 5.005, 60, 0),
    (4.995, 4.0, 60, 0), (5.0, 4.0, 60, 0), (5.005, 4.0, 60, 1),
    (5.5, 4.0, 49.995, 0), (5.5, 4.0, 50.0, 0), (5.5, 4.0, 50.005, 1),
])
def test_topmetal2_space_beside_a_wide_line(tmp_path, width, space, run, expected):
    assert count_wide(tmp_path, lines(rules.TOPMETAL2, "TopMetal2", width, space, run)) == expected


def test_topmetal2_wide_line_inside_an_inductor_is_left_out(tmp_path):
    shapes = lines(rules.TOPMETAL2, "TopMetal2", 5.5, 4.0, 60)
    shapes[rules.IND] = [(-1, -1, 5.6, 81)]
    assert count_wide(tmp_path, shapes) == 0


@pytest.mark.parametrize("side", ["right", "left", "above", "below"])
@pytest.mark.parametrize("name, layer, space, width, run", [
    ("Metal1", rules.METAL1, 0.22, 0.5, 2), ("Metal3", rules.METAL3, 0.24, 0.5, 2),
    ("Metal2", rules.METAL2, 0.6, 10.5, 12), ("TopMetal2", rules.TOPMETAL2, 5.0, 5.5, 60),
])
def test_both_orders_of_the_two_lines(tmp_path, side, name, layer, space, width, run):
    near = lines(layer, name, width, space - 0.005, run, side)
    far = lines(layer, name, width, space + 0.005, run, side)
    assert count_wide(tmp_path, near) == 1
    assert count_wide(tmp_path, far) == 0


def test_two_wide_lines_make_one_violation(tmp_path):
    assert count_wide(tmp_path, {rules.METAL1: [(0, 0, 0.5, 3), (0.7, 0, 1.2, 3)]}) == 1


def test_a_gap_that_breaks_both_tiers_counts_once(tmp_path):
    _, wide = measure(write(tmp_path / "a.gds", lines(rules.METAL1, "Metal1", 10.5, 0.2, 12)))
    assert len(wide) == 1
    assert "M1.e, M1.f" in wide[0]
    assert "space 0.200 um" in wide[0]


def test_wide_space_is_measured_flat(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    line = layout.create_cell("line")
    line.shapes(layout.layer(*rules.METAL2)).insert(db.DBox(0, 0, 0.5, 3))
    for x in (0, 0.73):
        top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(x, 0)))
    layout.write(str(tmp_path / "a.gds"))
    _, wide = measure(tmp_path / "a.gds")
    assert len(wide) == 1


# the command

def test_command_reports_exact_counts_and_each_place(tmp_path):
    shapes = {rules.ACTIV: [(0, 0, 1, 1), (0, 60, 1, 61), (30, 0, 31, 1)], rules.PSD: [(30, 0, 31, 1)],
              rules.METAL1: [(0.2, 0, 0.4, 3), (0.6, 0, 1.1, 3), (1.3, 0, 1.5, 3)]}
    result, figures = run(write(tmp_path / "a.gds", shapes))
    assert result.returncode == 1
    assert figures == {"lu_b_violations": 2, "wide_space_violations": 2}
    assert sum(line.strip().startswith("LU.b") for line in result.stdout.splitlines()) == 2
    assert sum(line.strip().startswith("M1.e") for line in result.stdout.splitlines()) == 2


def test_command_passes_a_clean_layout(tmp_path):
    shapes = {rules.ACTIV: [(0, 0, 1, 1), (5, 0, 6, 1)], rules.PSD: [(5, 0, 6, 1)],
              rules.METAL1: [(0, 0, 0.5, 3), (0.75, 0, 0.95, 3)]}
    result, figures = run(write(tmp_path / "a.gds", shapes))
    assert result.returncode == 0, result.stderr
    assert figures == {"lu_b_violations": 0, "wide_space_violations": 0}


def unusable(tmp_path, name, content):
    path = tmp_path / name
    if content is not None:
        path.write_bytes(content)
    return path


def gds_without_cells(tmp_path):
    db.Layout().write(str(tmp_path / "none.gds"))
    return (tmp_path / "none.gds").read_bytes()


def two_top_cells(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(*rules.METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "two.gds"))
    return (tmp_path / "two.gds").read_bytes()


def empty_top_cell(tmp_path):
    layout = db.Layout()
    layout.create_cell("top")
    layout.write(str(tmp_path / "blank.gds"))
    return (tmp_path / "blank.gds").read_bytes()


@pytest.mark.parametrize("case", ["missing", "random", "header_then_random", "zero_bytes", "no_cells",
                                  "two_top_cells", "empty_top_cell"])
def test_command_fails_on_an_unusable_layout(tmp_path, case):
    noise = random.Random(1).randbytes(4096)
    content = {
        "missing": None,
        "random": noise,
        "header_then_random": rules.GDS_HEADER + noise,
        "zero_bytes": b"",
        "no_cells": gds_without_cells(tmp_path),
        "two_top_cells": two_top_cells(tmp_path),
        "empty_top_cell": empty_top_cell(tmp_path),
    }[case]
    result, figures = run(unusable(tmp_path, f"{case}.gds", content))
    assert result.returncode == 2
    assert figures == {}
    assert result.stderr.startswith("error:")
