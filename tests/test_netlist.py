import pytest

from rocvga import netlist

TEXT = """.subckt amp vdd vss in out
xm1 out in vss vss sg13_hv_nmos w=1u
+ l=1u
xm2 out out vdd vdd sg13_hv_pmos w=2u l=1u
.ends amp
.subckt top a b
xm1 b a 0 0 sg13_hv_nmos w=1u l=1u
xamp vdd 0 a b amp
.ends top
"""


def test_only_the_named_terminal_moves():
    moved = netlist.split(TEXT, "top", "xm1", "b")
    assert "xm1 b_break a 0 0 sg13_hv_nmos w=1u l=1u" in moved
    assert moved.count("_break") == 1


def test_continuation_lines_are_joined():
    moved = netlist.split(TEXT, "amp", "xm1", "in")
    assert "xm1 out in_break vss vss sg13_hv_nmos w=1u l=1u" in moved
    assert "+ l=1u" not in moved


def test_the_instance_is_looked_up_in_its_own_cell():
    moved = netlist.split(TEXT, "top", "xm1", "a")
    assert "xm1 b a_break 0 0" in moved
    assert "xm1 out in vss" in moved


def test_subcircuit_instances_split_too():
    assert "xamp vdd 0 a b_break amp" in netlist.split(TEXT, "top", "xamp", "b")


@pytest.mark.parametrize("cell, instance, node", [
    ("amp", "xm9", "out"),
    ("nokit", "xm1", "in"),
    ("amp", "xm2", "out"),
    ("amp", "xm2", "vdd"),
    ("amp", "xm1", "w"),
])
def test_anything_not_found_once_is_an_error(cell, instance, node):
    with pytest.raises(ValueError):
        netlist.split(TEXT, cell, instance, node)


def test_option_form():
    assert netlist.parse("gain_cell:xshuntp:fvfp") == ("gain_cell", "xshuntp", "fvfp")
    with pytest.raises(ValueError):
        netlist.parse("gain_cell:xshuntp")


FLAT = """.subckt converter vdd vss vc y
X0 drain gate y vss sg13_hv_nmos ad=1p w=4u l=16u
X1 y gate drain vss sg13_hv_nmos w=4u
+ l=16u
X2 gate sense vss vss sg13_hv_nmos w=2u l=1u
X3 gate vc vss rppd l=9u w=0.5u b=47
X4 gate vss cap_cmim l=25u w=25u
Cw1 gate vss 5e-17
.ends converter
"""


def test_every_gate_on_a_net_moves_and_nothing_else():
    moved = netlist.split(FLAT, "converter", netlist.EVERY_GATE, "gate")
    assert "X0 drain gate_break y vss sg13_hv_nmos ad=1p w=4u l=16u" in moved
    assert "X1 y gate_break drain vss sg13_hv_nmos w=4u l=16u" in moved
    assert moved.count("_break") == 2
    assert "X2 gate sense vss vss" in moved and "X3 gate vc vss rppd" in moved and "Cw1 gate vss" in moved


@pytest.mark.parametrize("cell, net", [("converter", "drain"), ("converter", "nonet"), ("nokit", "gate")])
def test_a_net_with_no_gate_is_an_error(cell, net):
    with pytest.raises(ValueError):
        netlist.split(FLAT, cell, netlist.EVERY_GATE, net)


def test_option_takes_every_gate_only_as_the_instance():
    assert netlist.parse("converter:*:xevic_shunt") == ("converter", "*", "xevic_shunt")
    for option in ("*:xm1:gate", "converter:xm*:gate", "converter:*:*"):
        with pytest.raises(ValueError):
            netlist.parse(option)
