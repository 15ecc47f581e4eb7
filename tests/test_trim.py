import re
from pathlib import Path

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
