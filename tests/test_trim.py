import re
from pathlib import Path

import numpy as np
import pytest

from rocvga import spice, trim

CASES = Path(__file__).parent / "cases"


def test_search_trims_every_part_at_27_c_and_3v3():
    # slow_cold and slow_hot are one part, so their search must not follow the corner
    body = spice.deck_body(trim.SEARCH)
    assert [line.split() for line in body if line.lower().startswith(".temp")] == [[".temp", "27"]]
    assert "vsup vdd 0 3.3" in body
    assert not any("{vdd" in line for line in body)


def test_search_leads_with_the_converter_and_bias_as_vga_core_does():
    def instances(lines):
        return [line.split()[-1] for line in lines if re.match(r"x\w+\s", line)]
    core = (Path(trim.__file__).parents[1] / "cells/vga_core.spice").read_text().splitlines()
    assert instances(spice.deck_body(trim.SEARCH))[:2] == instances(core)[:2] == ["converter", "bias"]


def test_split_lands_in_the_file_that_defines_the_cell(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt amp a b\nxm1 b a 0 0 sg13_hv_nmos w=1u l=1u\n.ends amp\n")
    core = tmp_path / "core.spice"
    core.write_text(".subckt core a b\nxamp a b amp\n.ends core\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    body = [f'.include "{core}"', "x1 in out core"]

    split_body, netlist = trim.with_splits(body, tmp_path, [("core", "xamp", "b"), ("amp", "xm1", "a")])
    assert "xamp a b_break amp" in Path(split_body[0].split('"')[1]).read_text()
    assert "xm1 b a_break 0 0" in Path(netlist).read_text()
    assert cells.read_text().count("_break") == 0

    with pytest.raises(spice.SimulationError):
        trim.with_splits(body, tmp_path, [("nokit", "xamp", "b")])


def test_fixed_code_skips_the_search(tmp_path, monkeypatch, capsys):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param trim_code = 8\n.control\necho \"level = 2\"\n.endc\n.end\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "cells.spice").write_text("")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    ran = []
    monkeypatch.setattr(trim, "search", lambda *a: pytest.fail("the search ran"))
    monkeypatch.setattr(spice, "compose", lambda title, body, cells: "\n".join(body))
    monkeypatch.setattr(spice, "run", lambda text, folder, name: ran.append(text) or "level = 2\n")
    assert trim.main([str(deck), "--code", "13"]) == 0
    assert ".param trim_code = 13" in ran[0].splitlines()
    assert capsys.readouterr().out.split("\n")[:2] == ["fixed_code = 13", "level = 2"]


def test_fixed_code_must_be_a_code_and_needs_a_deck():
    for argv in (["deck.sp", "--code", "16"], ["deck.sp", "--code", "-1"], ["--code", "3"]):
        with pytest.raises(SystemExit):
            trim.main(argv)


def test_search_deck_can_be_given(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    chosen = tmp_path / "block_search.sp"
    seen = []
    monkeypatch.setattr(trim, "search", lambda folder, deck: seen.append(deck) or [1.0] * 5 + [9.0] + [2.0] * 10)
    assert trim.main(["--search", str(chosen)]) == 0
    assert seen == [chosen]
    assert capsys.readouterr().out.split() == ["trim_code", "=", "5", "range_db", "=", "9.000"]


def test_search_loads_the_converter_as_the_gain_cell_does():
    def devices(lines, names):
        found = {}
        for line in lines:
            words = line.split("$")[0].split()
            if words and words[0] in names:
                found[words[0]] = (words[5], sorted(w for w in words[6:] if "=" in w))
        return found
    cell = (Path(trim.__file__).parents[1] / "cells/gain_cell.spice").read_text().splitlines()
    search = devices(spice.deck_body(trim.SEARCH), {"xiexp", "xi0"})
    assert search == devices(cell, {"xiexp", "xi0"})
    assert search["xiexp"][0] == "sg13_hv_nmos" and "w=60u" in search["xiexp"][1]
    assert "xiexp iexp iexp 0 0 sg13_hv_nmos w=60u l=2u ng=6" in spice.deck_body(trim.SEARCH)


def corner(tmp_path, monkeypatch, header="* tt\n.temp 27\n", cells="* The cells of bench gain\n.subckt a x\n.ends a\n"):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text(cells)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def known_window_code(code):
    """A converter curve whose 0.5 dB window is known: a floor, then from a sharp turn-on at
    1.5 V a rise of 24 dB/V that bends down by c u^2, whose window is [1.5, 1.5 + w] with
    w = 2 / sqrt(c) and a span of 24 w - 4 dB; code 9 spans 20 dB, the others less."""
    span = 20 - 0.1 * abs(code - 9)
    width = (span + 4) / 24
    return span, 4 / width ** 2


def fake_search_run(calls):
    def run(text, folder, name):
        calls.append(folder)
        step = re.search(r"dc vvc 1 3.3 (\S+)", text)[1]
        vc = np.arange(1, 3.3 + 1e-9, float(step))
        rows = []
        for code in range(trim.CODES):
            bend = known_window_code(code)[1]
            rise = np.clip(vc - 1.5, 0, None)
            rows += zip(vc, 1e-6 * 10 ** ((24 * rise - bend * rise ** 2) / 20))
        np.savetxt(Path(folder, "search.dat"), rows)
        return ""
    return run


def test_search_picks_the_widest_exponential_and_runs_every_time(tmp_path, monkeypatch):
    corner(tmp_path, monkeypatch)
    calls = []
    monkeypatch.setattr(spice, "compose", lambda title, body: "\n".join(body))
    monkeypatch.setattr(spice, "run", fake_search_run(calls))
    ranges = trim.search(tmp_path)
    assert trim.best(ranges) == 9
    for code in (0, 9, 15):
        assert ranges[code] == pytest.approx(known_window_code(code)[0], abs=0.01)
    assert trim.search(tmp_path) == ranges
    assert calls == [tmp_path, tmp_path]


def test_search_on_a_finer_grid_takes_the_samples_as_they_are(tmp_path, monkeypatch):
    corner(tmp_path, monkeypatch)
    ran = []
    monkeypatch.setattr(spice, "compose", lambda title, body: "\n".join(body))
    monkeypatch.setattr(spice, "run", lambda text, folder, name: ran.append((text, name)) or
                        fake_search_run([])(text, folder, name))
    ranges = trim.search(tmp_path, step=0.005)
    assert "dc vvc 1 3.3 0.005" in ran[0][0] and ran[0][1] == "search_grid"
    assert trim.best(ranges) == 9
    assert ranges[9] == pytest.approx(20, abs=0.01)


def test_search_deck_must_sweep_vc_once():
    assert trim.with_step(["  dc vvc 1 3.3 0.04"], 0.001) == ["  dc vvc 1 3.3 0.001"]
    for body in ([], ["dc vvc 1 3.3 0.04", "dc vvc 0 1 0.01"]):
        with pytest.raises(spice.SimulationError):
            trim.with_step(body, 0.001)


def test_best_takes_the_widest_in_either_order():
    assert trim.best([1.0, 9.0, 2.0]) == 1
    assert trim.best([9.0, 1.0, 2.0]) == 0
    assert trim.best([1.0, 2.0, 9.0]) == 2


def test_garbled_or_short_search_fails(tmp_path, monkeypatch):
    corner(tmp_path, monkeypatch)
    for text in ("0 1e-6\n0.5 not_a_number\n", "0 1e-6\n1 2e-6\n", ""):
        monkeypatch.setattr(spice, "run", lambda *a, text=text: Path(tmp_path, "search.dat").write_text(text))
        with pytest.raises(spice.SimulationError):
            trim.search(tmp_path)

    # sixteen sweeps that stop two samples after the turn-on
    short = "".join(f"{v} {1e-6 * (1 + max(v - 1.5, 0))}\n" for _ in range(16) for v in (1.42, 1.46, 1.5, 1.54, 1.58))
    monkeypatch.setattr(spice, "run", lambda *a: Path(tmp_path, "search.dat").write_text(short))
    with pytest.raises(ValueError):
        trim.search(tmp_path)
    monkeypatch.setattr(spice, "run", lambda *a: "")
    with pytest.raises((spice.SimulationError, OSError)):
        trim.search(tmp_path)


def test_grid_record_prints_both_ranges_and_the_shortfall(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    coarse = [1.0] * 16
    coarse[9] = 9.0
    fine = [1.0] * 16
    fine[9], fine[4] = 8.9, 9.3
    monkeypatch.setattr(trim, "search", lambda folder, deck, step=None: fine if step else coarse)
    assert trim.main(["--grid", "0.001"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert (printed["trim_code"], printed["grid_code"]) == ("9", "4")
    assert float(printed["shortfall_db"]) == pytest.approx(0.4)
    assert (printed["search_c9_db"], printed["grid_c9_db"]) == ("9", "8.9")
    for argv in (["--grid", "0.05"], ["--grid", "0"], ["deck.sp", "--grid", "0.001"]):
        with pytest.raises(SystemExit):
            trim.main(argv)
