from pathlib import Path

import pytest

from rocvga import saturation

CASES = Path(__file__).parent / "cases" / "saturation"


def schematic():
    return saturation.flatten([(CASES / "schematic.spice").read_text()], "top")


def extracted(name="extracted.spice"):
    text = (CASES / name).read_text()
    return [device for words in saturation.cells(text)["top"][1] if (device := saturation.mos(words))]


# netlists

def test_flatten_names_inner_nets_as_the_extraction_does():
    devices = {device.name: device for device in schematic()}
    assert set(devices) == {"xsources.xua", "xsources.xca", "xsources.xub", "xsources.xcb", "xsources.xcasbias",
                            "xsources.xdummy", "xsink"}
    cascode = devices["xsources.xca"]
    assert (cascode.drain, cascode.gate, cascode.source, cascode.body) == ("outa", "xsources_cas", "xsources_sa", "vdd")
    assert devices["xsink"].width == pytest.approx(8e-6)
    assert devices["xsink"].length == pytest.approx(2e-6)
    assert devices["xsink"].kind == "n"


def test_values_with_suffixes():
    assert saturation.value("9.15u") == pytest.approx(9.15e-6)
    assert saturation.value("0.34p") == pytest.approx(0.34e-12)
    assert saturation.value("2meg") == pytest.approx(2e6)
    assert saturation.value("1.5e-15") == pytest.approx(1.5e-15)
    with pytest.raises(saturation.MatchError):
        saturation.value("wide")


def test_flatten_refuses_a_missing_top_and_a_wrong_port_count():
    with pytest.raises(saturation.MatchError, match="no subcircuit"):
        saturation.flatten([(CASES / "schematic.spice").read_text()], "nothing")
    text = (CASES / "schematic.spice").read_text().replace("xsources vdd vss bias outa outb pair",
                                                            "xsources vdd vss bias outa pair")
    with pytest.raises(saturation.MatchError, match="ports"):
        saturation.flatten([text], "top")


# matching

def test_each_device_finds_its_own_fingers():
    found = saturation.match(schematic(), extracted(), ["xsources.xua", "xsources.xub", "xsources.xca",
                                                        "xsources.xcb", "xsink", "xsources.xcasbias"])
    # the unit sources' drains are anonymous, so each is known by the cascode that it feeds
    assert found["xsources.xua"] == ["x1"]
    assert found["xsources.xub"] == ["x3"]
    assert found["xsources.xca"] == ["x2"]
    assert found["xsources.xcb"] == ["x4"]
    # two fingers, one of them drawn with drain and source swapped
    assert found["xsink"] == ["x6", "x7"]
    assert found["xsources.xcasbias"] == ["x5"]


def test_a_narrow_extraction_fails():
    with pytest.raises(saturation.MatchError, match="8 um wide"):
        saturation.match(schematic(), extracted("extracted_narrow.spice"), ["xsink"])


def test_a_device_that_is_not_drawn_fails():
    devices = [device for device in extracted() if device.name != "x5"]
    with pytest.raises(saturation.MatchError, match="no device in the extracted netlist"):
        saturation.match(schematic(), devices, ["xsources.xcasbias"])
    with pytest.raises(saturation.MatchError, match="not a device of the schematic"):
        saturation.match(schematic(), extracted(), ["xsources.xnone"])


# the run's log

VECTORS = ["@n.xdut.x1.nsg13_hv_pmos[vsat]", "@n.xdut.x1.nsg13_hv_pmos[ids]",
           "@n.xdut.x6.nsg13_hv_nmos[vsat]", "@n.xdut.x6.nsg13_hv_nmos[ids]"]


def test_cases_known_answer():
    found = saturation.read_cases((CASES / "run.log").read_text(), VECTORS, ["low", "high"])
    assert found["low"]["@n.xdut.x6.nsg13_hv_nmos[vsat]"] == pytest.approx(-0.12)
    assert found["high"]["@n.xdut.x1.nsg13_hv_pmos[ids]"] == pytest.approx(3.2e-7)
    assert saturation.probe("xdut", "x6", "n") == tuple(VECTORS[2:])


@pytest.mark.parametrize("change", [
    lambda log: log.replace("case high\n", ""),
    lambda log: log.replace("4.000000e-02", "nan-ish"),
    lambda log: log.replace("4.000000e-02", "nan"),
    lambda log: log.replace("@n.xdut.x1.nsg13_hv_pmos[ids] = 3.200000e-07\n", ""),
    lambda log: log + "case low\n",
    lambda log: "",
])
def test_garbled_or_short_logs_fail(change):
    with pytest.raises(saturation.MatchError):
        saturation.read_cases(change((CASES / "run.log").read_text()), VECTORS, ["low", "high"])


# the least margin

def test_least_margin_in_either_order():
    first = {"one": {"sink": (0.30, 1e-6), "shunt": (0.12, 2e-6)}, "two": {"sink": (0.25, 1e-6), "shunt": (0.40, 2e-6)}}
    assert saturation.least(first) == (0.12, "shunt", "one")
    second = {"one": {"sink": (0.30, 1e-6), "shunt": (0.40, 2e-6)}, "two": {"sink": (0.25, 1e-6), "shunt": (0.12, 2e-6)}}
    assert saturation.least(second) == (0.12, "shunt", "two")


def test_devices_that_are_off_are_left_out():
    found = {"one": {"dac_bit3_units": (-0.26, 1e-12), "sink": (0.30, 1e-6)}}
    assert saturation.least(found) == (0.30, "sink", "one")
    with pytest.raises(saturation.MatchError):
        saturation.least({"one": {"sink": (0.30, 1e-12)}})


def test_clamp_reference_counts_only_while_the_clamp_pulls():
    idle = {"one": {"clamp_reference": (-0.2, 9e-6), "clamp_pulldown": (-0.1, 1e-13), "sink": (0.3, 1e-6)}}
    assert saturation.least(idle) == (0.3, "sink", "one")
    pulling = {"one": {"clamp_reference": (0.05, 9e-6), "clamp_pulldown": (2.1, 3e-6), "sink": (0.3, 1e-6)}}
    assert saturation.least(pulling) == (0.05, "clamp_reference", "one")


def test_a_run_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert saturation.main(["benches/saturation.sp"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
