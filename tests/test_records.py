import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
_spec = importlib.util.spec_from_file_location("records", ROOT / "scripts" / "records.py")
records = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(records)


# values.csv

def test_values_known_answer():
    values = records.read_values(CASES / "codes_values.csv")
    assert values[("c0_low", "tt")] == [(-2.71251, "schematic")]
    assert values[("c1_span", "slow_cold")] == [(20.0, "schematic")]
    assert len(values) == 13
    assert records.one_value(values, "c1_high", "tt") == 18.02
    assert records.one_value(values, "c2_high", "tt") is None


def test_values_missing_file_fails(tmp_path):
    with pytest.raises(records.RecordError, match="no such file"):
        records.read_values(tmp_path / "values.csv")


def test_values_garbled_number_fails():
    with pytest.raises(records.RecordError, match="not a number"):
        records.read_values(CASES / "codes_values_garbled.csv")


@pytest.mark.parametrize("text", ["", "row,where,value\nc0_low,tt,1\n", "row,where,value,unit,netlist\nc0_low,tt,1,dB\n",
                                  "\x00\x17\x93binary"])
def test_values_wrong_shape_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(records.RecordError):
        records.read_values(path)


def test_one_value_refuses_two_values():
    values = {("c0_low", "tt"): [(-2.0, "schematic"), (-3.0, "schematic")]}
    with pytest.raises(records.RecordError, match="2 values"):
        records.one_value(values, "c0_low", "tt")


# the codes record

def test_codes_summary_in_both_orders():
    # at tt the lowest gain rises with the code, at slow_cold it falls
    values = records.read_values(CASES / "codes_values.csv")
    body, missing = records.codes_body({"codes": [0, 1], "corners": ["tt", "slow_cold"]}, values, "make codes")
    assert missing == []
    summary = body.split("Over the codes")[1].split("At tt")[0]
    assert "   * - tt\n     - -2.71 to -2.31\n     - 0.40\n     - 17.88\n     - 20.33\n" in summary
    assert "   * - slow_cold\n     - -2.60 to -1.90\n     - 0.70\n     - 16.10\n     - 18.00\n" in summary
    assert "schematic netlist" in body
    assert "extracted layout" not in body


def test_codes_name_the_drawn_cells():
    values = records.read_values(CASES / "codes_values.csv")
    body, _ = records.codes_body({"codes": [0, 1], "corners": ["tt"]}, values, "make codes", ["converter"])
    assert "the converter cell is simulated from the extracted layout" in " ".join(body.split())


def test_codes_missing_figure_is_recorded():
    values = records.read_values(CASES / "codes_values.csv")
    body, missing = records.codes_body({"codes": [0, 2], "corners": ["tt"]}, values, "make codes")
    assert missing == [(2, "tt")]
    assert "code 2 at tt" in body
    assert "Not run in this record: codes 1, 3 to 15." in " ".join(body.split())
    assert "   * - 2\n     - no figure\n     - no figure\n     - no figure\n" in body


# table.md and the crossings record

def test_table_known_answer():
    table = records.read_table(CASES / "crossing_table.md")
    bandwidth = table["-3 dB bandwidth at maximum gain into 0.3 pF per side"]
    assert (bandwidth["Worst"], bandwidth["Unit"], bandwidth["Status"]) == ("41.8", "MHz", "met on the schematic")
    assert table["V-I stage transconductance times R_deg, at codes 0 and 15"]["Status"] == "not measured"


@pytest.mark.parametrize("text", ["", "| Row | Limit |\n|---|---|\n", "no table here\n",
                                  "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                                  "|---|---|---|---|---|---|---|---|\n| a | b |\n"])
def test_table_garbled_fails(tmp_path, text):
    path = tmp_path / "table.md"
    path.write_text(text)
    with pytest.raises(records.RecordError):
        records.read_table(path)


def test_table_missing_fails(tmp_path):
    with pytest.raises(records.RecordError, match="no such file"):
        records.read_table(tmp_path / "table.md")


def test_crossings_verdicts_and_failures():
    limits = {"spec": [
        {"name": "bandwidth", "figure": "ac.bw_mhz", "min": 25,
         "about": "-3 dB bandwidth at maximum gain into 0.3 pF per side"},
        {"name": "power", "figure": "power.power_mw", "max": 6, "about": "supply power, worst gain"}]}
    config = {"spec": [{"name": "gaincell_gm", "figure": "gaincell.gm_rdeg", "min": 0.9, "max": 1.1,
                        "about": "V-I stage transconductance times R_deg, at codes 0 and 15"},
                       {"name": "mismatch", "figure": "ac.bw_mhz", "samples": 30, "about": "samples"}]}
    corner = {"name": "slow_cold_cm_high", "process": "ss", "vdd": 3.0, "temp": -40, "res": "wcs", "cap": "wcs",
              "params": {"vddd": 1.08, "vin_cm": 1.4}}
    plan = {"corners": [corner, {**corner, "name": "fast_hot_low"}], "present": ["ac", "gaincell"],
            "absent": ["offset"]}
    tables = {"slow_cold_cm_high": records.read_table(CASES / "crossing_table.md"), "fast_hot_low": None}
    body, missing = records.crossings_body(plan, tables, config, limits, "make crossings")

    assert missing == [("slow_cold_cm_high", "gaincell_gm"), ("fast_hot_low", "bandwidth"),
                       ("fast_hot_low", "gaincell_gm")]
    assert "     - bandwidth\n     - at least 25\n     - 41.8 MHz\n     - met on the schematic\n" in body
    assert "not measured, see build/records/crossings/slow_cold_cm_high.log" in body
    assert "no run, see build/records/crossings/fast_hot_low.log" in body
    assert "- power\n" not in body and "- mismatch\n" not in body
    assert "because they are not in the configuration yet: offset." in " ".join(body.split())
    assert "   * - slow_cold_cm_high\n     - ss\n     - 3.0\n     - -40\n     - wcs\n     - 1.4\n" in body


# the document and the scratch files

def test_write_section_keeps_the_other_section(tmp_path):
    document = tmp_path / "crossings.rst"
    records.write_section(document, records.SECTIONS[1], "first crossings\n")
    records.write_section(document, records.SECTIONS[0], "codes table\n")
    records.write_section(document, records.SECTIONS[1], "second crossings\n")
    text = document.read_text()
    assert text.startswith("Recorded runs\n=============\n")
    assert "codes table" in text and "second crossings" in text and "first crossings" not in text
    assert text.index(records.SECTIONS[0]) < text.index("codes table") < text.index(records.SECTIONS[1])


def test_write_section_refuses_a_document_without_it(tmp_path):
    document = tmp_path / "crossings.rst"
    document.write_text("Something else\n==============\n")
    with pytest.raises(records.RecordError):
        records.write_section(document, records.SECTIONS[0], "codes table\n")


def test_variant_deck_drops_vin_cm_and_fixes_includes(tmp_path):
    source = tmp_path / "benches"
    source.mkdir()
    deck = source / "ac.sp"
    deck.write_text("title\n.include ../cells/core.spice\n.param trim_code = 8\n.param vin_cm = 1.3\nv1 a 0 {vin_cm}\n"
                    ".include $SIGNOFF_DIR/trim_reg.spice\n")
    copy = records.variant(deck, tmp_path)
    lines = copy.read_text().splitlines()
    assert lines[0] == "title"
    assert lines[1] == f'.include "{(tmp_path / "cells/core.spice").resolve()}"'
    assert lines[-1] == ".include $SIGNOFF_DIR/trim_reg.spice"
    assert ".param trim_code = 8" in lines
    assert not any("param vin_cm" in line for line in lines)

    deck.write_text("title\n.param vin_cm = 1.3\n.param vin_cm = 1.2\n")
    with pytest.raises(records.RecordError):
        records.variant(deck, tmp_path)
    deck.write_text("title\nv1 a 0 1\n")
    assert records.variant(deck, tmp_path) == deck


def test_toml_text_reads_back_as_the_configuration():
    config = tomllib.loads((ROOT / "signoff/rocvga.toml").read_text())
    assert tomllib.loads(records.toml_text(config)) == config
    corners = {"corner": [{"name": "x", "vdd": 3.0, "temp": -40, "params": {"vddd": 1.08, "vin_cm": 1.2}}]}
    assert tomllib.loads(records.toml_text(corners)) == corners


# the loop grid

def test_loop_grid_covers_every_process_supply_and_temperature():
    grid = records.loop_grid()
    assert len(grid) == 20 and len({corner["name"] for corner in grid}) == 20
    points = {(corner["process"], corner["vdd"], corner["temp"]) for corner in grid}
    assert points == {(p, v, t) for p in ["tt", "ss", "ff", "sf", "fs"] for v in [3.0, 3.6] for t in [-40, 85]}
    by_name = {corner["name"]: corner for corner in grid}
    slow = by_name["loop_ss_high_hot"]
    assert (slow["vdd"], slow["temp"], slow["res"], slow["cap"], slow["hbt"]) == (3.6, 85, "wcs", "wcs", "wcs")
    assert by_name["loop_ff_low_cold"]["res"] == "bcs" and by_name["loop_ff_low_cold"]["params"] == {"vddd": 1.08}
    assert "res" not in by_name["loop_sf_low_hot"] and records.passives(by_name["loop_sf_low_hot"]) == "typical"
    assert tomllib.loads(records.toml_text({"corner": grid}))["corner"] == grid


def test_figures_known_answer():
    figures = records.read_figures(CASES / "loop_command.log")
    assert figures["pm_converter_follow_code0_max_deg"] == 58.2
    assert figures["open_converter_clamp_code15_max_db"] == -18.6
    assert len(figures) == 23


def test_figures_missing_or_printed_twice_fail(tmp_path):
    with pytest.raises(records.RecordError, match="no such file"):
        records.read_figures(tmp_path / "command.log")
    path = tmp_path / "command.log"
    path.write_text("vc_middle = 2.2\nvc_middle = 2.2\n")
    assert records.read_figures(path) == {"vc_middle": 2.2}
    path.write_text("pm_diff_deg = 70\npm_diff_deg = 71\n")
    with pytest.raises(records.RecordError, match="twice"):
        records.read_figures(path)


@pytest.mark.parametrize("first, second", [(58.2, 66.4), (66.4, 58.2)])
def test_worst_loop_in_either_order(first, second):
    figures = {"pm_converter_deg": min(first, second),
               "pm_converter_follow_code0_max_deg": first, "fc_converter_follow_code0_max_mhz": 0.77,
               "pm_converter_clamp_code15_max_deg": second, "fc_converter_clamp_code15_max_mhz": 0.61}
    tag, margin, crossover = records.worst_loops(figures, "converter")
    assert margin == min(first, second)
    assert (tag, crossover) == (("follow_code0_max", 0.77) if first < second else ("clamp_code15_max", 0.61))
    assert records.worst_loops(figures, "diff") is None


def loop_limits():
    text = (CASES / "loop_table.md").read_text()
    abouts = [line.split("|")[1].strip() for line in text.splitlines()[2:]]
    rows = [{"name": f"pm_{kind}", "figure": f"loop.pm_{kind}_deg", "min": 55, "about": about}
            for kind, about in zip(["diff", "cm", "offset", "converter"], abouts)]
    return {"spec": rows[:2]}, {"spec": rows[2:] + [{"name": "pm_cm_mismatch", "figure": "loop.pm_cm_deg",
                                                     "samples": 10, "about": "mismatch"}]}


def test_grid_tables_and_missing_runs():
    limits, config = loop_limits()
    grid = {corner["name"]: corner for corner in records.loop_grid()}
    run, lost = grid["loop_ss_high_hot"], grid["loop_tt_low_cold"]
    tables = {run["name"]: records.read_table(CASES / "loop_table.md"), lost["name"]: None}
    figures = {run["name"]: records.read_figures(CASES / "loop_command.log"), lost["name"]: None}
    body, missing = records.grid_body([run, lost], tables, figures, config, limits)

    assert "   * - loop_ss_high_hot\n     - ss\n     - 3.6\n     - 85\n     - wcs\n     - 74.715\n     - 63.37\n" \
           "     - 85.308\n     - 58.2\n     - met on the schematic\n" in body
    assert "     - follow_code0_max, 58.2 at 0.772 MHz\n" in body
    assert "     - cm_local_max" not in body and "     - local_max, 63.4 at 145 MHz\n" in body
    assert "     - converter_clamp_code15_max, -18.6 dB\n" in body
    assert missing == [("loop_tt_low_cold", name) for name in ["pm_diff", "pm_cm", "pm_offset", "pm_converter"]]
    assert "see build/records/crossings/loop_tt_low_cold.log" in body
    assert "   * - loop_tt_low_cold\n     - no figure\n     - no figure\n     - no figure\n     - no figure\n     - none\n" in body
    assert "     - no run, see build/records/crossings/loop_tt_low_cold.log\n" in body


def test_grid_needs_every_loop_row():
    limits, config = loop_limits()
    config["spec"] = config["spec"][:1]
    with pytest.raises(records.RecordError, match="pm_converter_deg"):
        records.grid_body(records.loop_grid()[:1], {}, {}, config, limits)


# the fine-grid search record

def search_values(corner, pick, top, shortfall, skip=()):
    values = {}
    for code in range(16):
        for kind, base in (("search", 19.0), ("grid", 19.05)):
            if (kind, code) not in skip:
                values[(f"{kind}_c{code}", corner)] = [(base + 0.01 * code, "schematic")]
    values[("search_pick", corner)] = [(pick, "schematic")]
    values[("grid_pick", corner)] = [(top, "schematic")]
    values[("shortfall", corner)] = [(shortfall, "schematic")]
    return values


def test_search_record_holds_the_pick_against_the_grid():
    values = {**search_values("tt", 5, 6, 0.01), **search_values("fast_cold", 6, 5, -0.01)}
    body, missing = records.search_body({"corners": ["tt", "fast_cold"]}, values, "make search_grid")
    assert missing == []
    summary = body.split("the fine grid's best (dB")[1].split("Range within")[0]
    assert "   * - tt\n     - 5\n     - 19.100\n     - 6\n     - 19.110\n     - 0.010\n" in summary
    assert "   * - fast_cold\n     - 6\n     - 19.110\n     - 5\n     - 19.100\n     - -0.010\n" in summary
    assert "   * - 15\n     - 19.150\n     - 19.200\n     - 19.150\n     - 19.200\n" in body
    assert "Made by ``make search_grid``, which ran tt, fast_cold." in " ".join(body.split())


def test_search_record_lists_a_corner_without_figures():
    values = search_values("tt", 5, 5, 0.0, skip={("grid", 3)})
    body, missing = records.search_body({"corners": ["tt"], "all_corners": ["tt", "slow_cold"]}, values, "make x")
    assert missing == ["tt"]
    assert "   * - 3\n     - 19.030\n     - no figure\n" in body
    assert "Not run in this record: slow_cold." in " ".join(body.split())


def test_search_prepare_adds_the_bench_and_its_rows(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(records, "RECORDS", tmp_path)
    records.prepare_search(["tt"])
    config = tomllib.loads((tmp_path / "search.toml").read_text())
    bench = [b for b in config["bench"] if b["name"] == "search_grid"]
    assert bench[0]["command"] == "python3 -m rocvga.trim --grid 0.001"
    rows = {row["name"]: row for row in config["spec"]}
    assert rows["shortfall"]["max"] == 0.01 and rows["grid_c15"]["figure"] == "search_grid.grid_c15_db"
    with pytest.raises(records.RecordError):
        records.prepare_search(["nokit_corner"])
