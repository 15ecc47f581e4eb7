import re
from pathlib import Path

import klayout.db
import pytest

from rocvga import logic

CASES = Path(__file__).parent / "cases"
SMALL_PORTS = ["clk", "rst_n", "d1", "d0", "q1", "q0", "vddd", "vss"]


def small(name="logic_netlist.v"):
    return logic.convert((CASES / name).read_text(), (CASES / "logic_cells.spice").read_text(),
                         "/kit/cells.spice", top="small", ports=SMALL_PORTS)


def instances(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("x")}


# gate-level netlist to spice

def test_pins_follow_the_spice_port_order_by_name():
    text = small()
    assert ".subckt small clk rst_n d1 d0 q1 q0 vddd vss" in text
    assert '.include "/kit/cells.spice"' in text
    cells = instances(text)
    assert cells["xheld_0___DFF_"] == ["n_held_0_", "clk", "d0", "rst_n", "vddd", "vss", "cell_flop"]
    assert cells["xheld_1___DFF_"] == ["q1", "clk", "d1", "n__tie_", "vddd", "vss", "cell_flop"]
    assert cells["x_1_"] == ["q0", "n_held_0_", "vddd", "vss", "cell_inv"]
    assert cells["x_0_"] == ["n__tie_", "vddd", "vss", "cell_tie"]
    assert len(cells) == 4


def test_a_cell_missing_from_the_library_is_refused():
    with pytest.raises(logic.LogicError, match="cell_nand"):
        small("logic_missing_cell.v")


def test_a_garbled_netlist_is_refused():
    with pytest.raises(logic.LogicError):
        small("logic_garbled.v")


def test_a_pin_the_cell_lacks_is_refused():
    text = (CASES / "logic_netlist.v").read_text().replace(".A(\\held[0] )", ".B(\\held[0] )")
    with pytest.raises(logic.LogicError, match="B"):
        logic.convert(text, (CASES / "logic_cells.spice").read_text(), "x", top="small", ports=SMALL_PORTS)


def test_an_open_port_constant_or_assign_is_refused():
    verilog = (CASES / "logic_netlist.v").read_text()
    cells = (CASES / "logic_cells.spice").read_text()
    for broken in (verilog.replace(".RESET_B(_tie_)", ""),
                   verilog.replace(".RESET_B(_tie_)", ".RESET_B(1'b1)"),
                   verilog.replace("endmodule", "assign q[1] = d[1];\nendmodule")):
        with pytest.raises(logic.LogicError):
            logic.convert(broken, cells, "x", top="small", ports=SMALL_PORTS)


def test_the_ports_must_be_the_subcircuits():
    with pytest.raises(logic.LogicError, match="ports"):
        logic.convert((CASES / "logic_netlist.v").read_text(), (CASES / "logic_cells.spice").read_text(),
                      "x", top="small", ports=["clk", "rst_n", "d1", "d0", "q0", "vddd", "vss"])


# icarus logs

def test_a_count_is_read_as_printed():
    assert logic.count("checks = 12\nfailures = 3\n", "failures") == 3
    assert logic.count("failures = 0", "failures") == 0


def test_a_missing_repeated_or_garbled_count_fails():
    for log in ("checks = 12\n", "failures = 1\nfailures = 0\n", "failures = three\n", "failures = -1\n",
                "failures = 2.5\n", "failures =\n"):
        with pytest.raises(logic.LogicError):
            logic.count(log, "failures")


# flow reports

def test_corner_slacks_take_the_worst_path_group():
    slacks = logic.corner_slacks((CASES / "logic_corners.rpt").read_text())
    assert slacks[("slow", "setup")] == pytest.approx(14.9883)
    assert slacks[("fast", "hold")] == pytest.approx(-0.0310)
    assert slacks[("slow", "hold")] == pytest.approx(0.2912)


def test_the_worse_corner_wins_in_either_order():
    first = {("slow", "setup"): 2.0, ("fast", "setup"): 5.0, ("slow", "hold"): 0.3, ("fast", "hold"): 0.1}
    second = {("fast", "setup"): 5.0, ("slow", "setup"): 2.0, ("fast", "hold"): 0.1, ("slow", "hold"): 0.3}
    swapped = {("slow", "setup"): 5.0, ("fast", "setup"): 2.0, ("slow", "hold"): 0.1, ("fast", "hold"): 0.3}
    for slacks in (first, second, swapped):
        assert logic.worst_slacks(slacks) == {"setup": 2.0, "hold": 0.1}


def test_a_missing_corner_or_garbled_report_fails():
    text = (CASES / "logic_corners.rpt").read_text()
    with pytest.raises(logic.LogicError, match="fast"):
        logic.worst_slacks(logic.corner_slacks(text.split("corner fast setup")[0]))
    for broken in (text.replace("0.1223", "INF"),
                   text.replace("15.7688", "15.7688 (MET)"),
                   text + "corner slow setup\n",
                   text.replace("clk                                     0.2912\n", "").replace(
                       "asynchronous                            0.6638\n", ""),
                   ""):
        with pytest.raises(logic.LogicError):
            logic.worst_slacks(logic.corner_slacks(broken))


def test_route_violations_are_counted():
    assert logic.route_violations((CASES / "logic_route_drc.rpt").read_text()) == 2
    assert logic.route_violations("") == 0
    with pytest.raises(logic.LogicError):
        logic.route_violations("Number of violations: 2\n")


def test_the_last_count_of_a_log_is_taken():
    log = "Completing 40% with 3 violations.\n[INFO DRT-0199]   Number of violations = 3.\n" \
          "[INFO DRT-0199]   Number of violations = 2.\n"
    assert logic.last_count(log, r"Number of violations = (\d+)\.") == 2
    with pytest.raises(logic.LogicError):
        logic.last_count("routing done\n", r"Number of violations = (\d+)\.")


def test_an_electrical_count_appears_once():
    report = "max slew violation count 2\nmax fanout violation count 0\n"
    assert logic.one_count(report, "max slew") == 2
    for broken in ("", report + "max slew violation count 0\n", "max slew violation count two\n"):
        with pytest.raises(logic.LogicError):
            logic.one_count(broken, "max slew")


def block(**density):
    layers = dict.fromkeys(logic.DENSITY_LAYERS, 0.0)
    layers.update(density)
    return logic.Block((130.0, 130.0), layers)


def test_layout_markers_split_into_rules_and_density():
    text = (CASES / "logic_drc.lyrdb").read_text()
    assert logic.layout_violations(text, block(Metal2=0.05)) == (2, 1)
    for broken in (text[:200], text.replace("<items>", "<things>").replace("</items>", "</things>"),
                   text.replace("<category>'M1.b'</category>\n   <cell>trim_reg</cell>\n   <values>\n"
                                "    <value>edge-pair: (20", "<category>'V9.z'</category>\n   <cell>trim_reg"
                                "</cell>\n   <values>\n    <value>edge-pair: (20")):
        with pytest.raises(logic.LogicError):
            logic.layout_violations(broken, block(Metal2=0.05))


def test_a_maximum_density_marker_counts_and_a_minimum_one_does_not():
    text = (CASES / "logic_density.lyrdb").read_text()
    assert logic.layout_violations(text, block(GatPoly=0.10)) == (1, 1)


def test_a_joined_density_rule_is_split_by_the_measured_density():
    text = (CASES / "logic_density_metal.lyrdb").read_text()
    assert logic.layout_violations(text, block(Metal1=0.08)) == (0, 2)
    assert logic.layout_violations(text, block(Metal1=0.80)) == (2, 0)
    # inside 35 to 60 percent the deck should not have flagged M1.j/k, and inside 25 to 75 not M1Fil.h/k
    for density in (0.45, 0.70):
        with pytest.raises(logic.LogicError, match="inside"):
            logic.layout_violations(text, block(Metal1=density))


def test_a_block_wider_than_the_coverage_window_fails():
    text = (CASES / "logic_density_metal.lyrdb").read_text()
    layers = block(Metal1=0.08).density
    with pytest.raises(logic.LogicError, match="window"):
        logic.layout_violations(text, logic.Block((900.0, 130.0), layers))


def test_density_ranges_are_read_from_the_deck_descriptions():
    assert logic.density_range("Global Metal1 density [%] = 35.0 .. 60.0") == pytest.approx((0.35, 0.60))
    assert logic.density_range("Min. global GatPoly density [%] = 15.00") == (pytest.approx(0.15), None)
    assert logic.density_range("Max. global LBE density [%] = 20.00") == (None, pytest.approx(0.20))
    for broken in ("Min. Metal1 space = 0.18", "Global Metal1 density [%] = 35.0 ..", ""):
        with pytest.raises(logic.LogicError):
            logic.density_range(broken)


def test_every_minimum_rule_names_a_measured_layer():
    for category, (rule, layer) in logic.MINIMUM_DENSITY_RULES.items():
        assert layer in logic.DENSITY_LAYERS
        assert category.startswith(rule)


def write_block(path, shapes):
    layout = klayout.db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("trim_reg")
    for (number, datatype), boxes in shapes.items():
        layer = layout.layer(number, datatype)
        for left, bottom, right, top_edge in boxes:
            top.shapes(layer).insert(klayout.db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))


def test_block_density_takes_fill_and_cuts_metal_slits(tmp_path):
    gds = tmp_path / "block.gds"
    write_block(gds, {(189, 0): [(0, 0, 100, 100)],
                      (8, 0): [(0, 0, 50, 40), (10, 10, 30, 30)],
                      (8, 22): [(50, 0, 60, 40)],
                      (8, 24): [(20, 20, 30, 30)],
                      (1, 0): [(60, 60, 80, 80)],
                      (1, 24): [(60, 60, 70, 70)]})
    found = logic.block_density(gds)
    assert found.size_um == pytest.approx((100, 100))
    assert found.density["Metal1"] == pytest.approx(0.23)
    assert found.density["Activ"] == pytest.approx(0.04)
    assert found.density["Metal2"] == 0


def test_a_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="exist"):
        logic.block_density(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(logic.LogicError):
        logic.block_density(garbled)
    empty = tmp_path / "empty.gds"
    write_block(empty, {})
    with pytest.raises(logic.LogicError):
        logic.block_density(empty)


def test_the_flow_must_not_write_into_the_source_tree():
    with pytest.raises(logic.LogicError):
        logic.outside_source(logic.ROOT / "flow" / "orfs")
    assert logic.outside_source(logic.ROOT / "build" / "flow") == (logic.ROOT / "build" / "flow").resolve()


# icarus runs

def test_a_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    with pytest.raises(logic.LogicError, match="iverilog"):
        logic.simulate(CASES / "logic_no_finish_tb.sv", tmp_path)


def test_a_bench_that_does_not_compile_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="compile"):
        logic.simulate(CASES / "logic_broken_tb.sv", tmp_path)


def test_a_bench_that_never_calls_finish_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="finish"):
        logic.simulate(CASES / "logic_no_finish_tb.sv", tmp_path)


# gate-level icarus

def kit_cells():
    return Path(logic.setting("PDK_ROOT"), logic.CELL_VERILOG)


def test_the_shim_ties_each_delayed_net_to_its_input():
    text = logic.untimed_cells((CASES / "logic_timed_cells.v").read_text())
    assert "specify" not in text and "$setuphold" not in text
    flop = text[text.index("module cell_flop"):text.index("endmodule")]
    for net in ("CLK", "D", "RESET_B"):
        assert f"assign delayed_{net} = {net};" in flop
    gate = text[text.index("module cell_and"):]
    assert "and (X, A, B);" in gate and "assign" not in gate


def test_a_garbled_cell_library_fails():
    text = (CASES / "logic_timed_cells.v").read_text()
    unclosed = text.replace("\tendspecify\n\nendmodule\n`endcelldefine\n\n`timescale", "\nendmodule\n`timescale")
    assert unclosed != text
    for broken in (unclosed,
                   text.replace("endmodule", "", 1),
                   text.replace("input CLK, D, RESET_B;", "input CLK, D;"),
                   text + "wire delayed_E;\n",
                   "`timescale 1ns/10ps\n",
                   ""):
        with pytest.raises(logic.LogicError):
            logic.untimed_cells(broken)


def test_kit_cells_give_their_function(tmp_path):
    cells = tmp_path / "cells.v"
    cells.write_text(logic.untimed_cells((kit_cells() / logic.CELL_LIBRARY).read_text()))
    log = logic.simulate(CASES / "logic_cell_tb.sv", tmp_path, [cells, kit_cells() / logic.CELL_PRIMITIVES])
    assert logic.count(log, "checks") == 13
    assert logic.count(log, "failures") == 0


def test_kit_cells_without_the_shim_fail(tmp_path):
    cells = tmp_path / "cells.v"
    text = logic.untimed_cells((kit_cells() / logic.CELL_LIBRARY).read_text())
    cells.write_text("\n".join(line for line in text.splitlines() if "assign delayed_" not in line))
    log = logic.simulate(CASES / "logic_cell_tb.sv", tmp_path, [cells, kit_cells() / logic.CELL_PRIMITIVES])
    assert logic.count(log, "failures") >= 4


def test_the_routed_netlist_passes_both_benches(tmp_path):
    figures = logic.gate_bench(CASES / "logic_trim_reg_routed.v", tmp_path)
    assert figures == {"failures": 0, "unknown_outputs": 0}
    assert (tmp_path / "sg13g2_stdcell_untimed.v").exists()


def test_a_load_synchroniser_without_reset_leaves_unknown_outputs(tmp_path):
    text = (CASES / "logic_trim_reg_routed.v").read_text()
    tied, count = re.subn(r"(\\load_sync\[\d\]\$_DFF_PN0_\s+\(\.RESET_B\()reset_n", r"\1net", text)
    assert count == 3
    netlist = tmp_path / "trim_reg.v"
    netlist.write_text(tied)
    assert logic.gate_bench(netlist, tmp_path)["unknown_outputs"] > 0


def test_the_gate_bench_refuses_rtl_and_missing_files(tmp_path, monkeypatch):
    with pytest.raises(logic.LogicError):
        logic.gate_bench(logic.RTL, tmp_path)
    with pytest.raises(logic.LogicError, match="exist"):
        logic.gate_bench(tmp_path / "none.v", tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(logic.LogicError, match="exist"):
        logic.gate_bench(CASES / "logic_trim_reg_routed.v", tmp_path)
