import shutil
from pathlib import Path

import numpy as np
import pytest

from rocvga import loop, post, spice, trim

CASES = Path(__file__).parent / "cases"


def test_figures_are_whole_lines_of_name_and_number():
    log = "ratio = 0.25\nDoing analysis at TEMP = 27.000000 and TNOM = 27.0\nbw = 1e6 at= 3\nhalf=5e-1\n"
    assert spice.figures(log) == [("ratio", 0.25), ("half", 0.5)]


def test_only_echoed_names_count():
    body = spice.deck_body(CASES / "divider.sp")
    assert spice.echoed(body) == {"ratio", "half"}
    log = "TNOM = 27.000000\nratio = 0.25\nhalf = 0.5\n"
    assert spice.figures(log, spice.echoed(body)) == [("ratio", 0.25), ("half", 0.5)]


def test_deck_body_makes_includes_absolute():
    body = spice.deck_body(CASES / "divider.sp")
    assert f'.include "{(CASES / "parts/divider_load.spice").resolve()}"' in body
    assert body[-1] == ".endc"


def test_compose_needs_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.compose("title", [])


def test_run_returns_the_figures(tmp_path):
    deck = "\n".join(["divider", *spice.deck_body(CASES / "divider.sp"), ".end"])
    assert spice.figures(spice.run(deck, tmp_path, "divider")) == [("ratio", pytest.approx(1 / 3)), ("half", 0.5)]


def test_run_fails_on_a_deck_that_ngspice_refuses(tmp_path):
    deck = "\n".join(["broken", *spice.deck_body(CASES / "broken.sp"), ".end"])
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "broken")


def test_double_injection_through_ngspice(tmp_path):
    deck = "\n".join(["probe", *spice.deck_body(CASES / "tian_probe.sp"), ".end"])
    spice.run(deck, tmp_path, "probe")
    frequency = np.logspace(3, 10, 141)
    s = 2j * np.pi * frequency
    known = 1e-3 * 100e3 / (1 + s * 100e3 * 1.59e-12) / (1 + s * 1.1e3 * 1.59e-12)
    figures = dict(post.margins(tmp_path))
    assert figures["pm_diff_deg"] == pytest.approx(loop.phase_margin(frequency, known), abs=0.1)
    assert figures["fc_diff_known_mhz"] == pytest.approx(loop.crossover(frequency, known) / 1e6, rel=1e-3)


def test_table_checks_columns(tmp_path):
    shutil.copy(CASES / "loop_diff_v.dat", tmp_path / "x.dat")
    assert spice.table(tmp_path / "x.dat", 5).shape == (61, 5)
    with pytest.raises(spice.SimulationError):
        spice.table(tmp_path / "x.dat", 3)


def test_sweeps_split_where_the_scale_restarts():
    data = np.array([[0, 1], [1, 2], [2, 3], [0, 4], [1, 5], [2, 6]], float)
    assert [len(part) for part in spice.sweeps(data)] == [3, 3]


@pytest.mark.parametrize("ranges, code", [([14, 16.5, 15, 16], 1), ([16, 15, 16.5, 14], 2)])
def test_best_code_in_either_order(ranges, code):
    assert trim.best(ranges) == code


def test_deck_needs_one_trim_code():
    for name in ("no_trim_code.sp", "two_trim_codes.sp"):
        with pytest.raises(spice.SimulationError):
            trim.with_code(spice.deck_body(CASES / name), 5)
    assert trim.with_code([".param trim_code=8", "r1 a 0 1"], 5) == [".param trim_code = 5", "r1 a 0 1"]


def test_included_expands_variables_as_ngspice_does(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    body = ["x1 a b c", ".include $SIGNOFF_DIR/trim_reg.spice", '.include "/cells/core.spice"']
    assert spice.included(body) == {1: tmp_path / "trim_reg.spice", 2: Path("/cells/core.spice")}
