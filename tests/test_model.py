import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from rocvga import model, spice, trim

R_DEG = 3.34e3
R_F = 13.4e3
I0 = 3.4e-6
SIX_DB = 20 * np.log10(2)


def square_law(i0=I0, scale=1.0):
    vc = np.linspace(0, 3.3, 34)
    return model.Converter(vc, scale * i0 * (1 + vc / 2) ** 2, i0)


def ideal_cell(r_deg=R_DEG, n=5.0, m=25.0):
    ratio = np.geomspace(0.01, 10, 40)
    return model.GainCell(ratio, ratio / r_deg, n, m, noise=3e-12, gm_noise=1 / r_deg)


def ideal_stage(r_f=R_F):
    return model.OutputStage(r_f, 4e-12, 1e-12)


# known answers

def test_ideal_blocks_give_the_textbook_law():
    converter = square_law()
    vc = converter.vc
    textbook = 20 * np.log10(R_F / R_DEG * (5 / 25) * (1 + vc / 2) ** 2)
    assert np.allclose(model.gain_db(converter, ideal_cell(), ideal_stage(), vc), textbook, atol=1e-9)


@pytest.mark.parametrize("blocks, step", [
    ((square_law(), ideal_cell(), ideal_stage(2 * R_F)), SIX_DB),
    ((square_law(), ideal_cell(2 * R_DEG), ideal_stage()), -SIX_DB),
    ((square_law(scale=2), ideal_cell(), ideal_stage()), SIX_DB),
    ((square_law(i0=2 * I0, scale=0.5), ideal_cell(), ideal_stage()), -SIX_DB),
    ((square_law(), ideal_cell(n=10), ideal_stage()), SIX_DB),
    ((square_law(), ideal_cell(m=50), ideal_stage()), -SIX_DB),
])
def test_a_factor_of_two_in_one_parameter_moves_the_gain_by_6_db(blocks, step):
    vc = np.linspace(0.5, 2.5, 5)
    base = model.gain_db(square_law(), ideal_cell(), ideal_stage(), vc)
    assert np.allclose(model.gain_db(*blocks, vc) - base, step, atol=1e-9)


def test_compression_from_the_cell_run_reaches_the_law():
    cell = ideal_cell()
    cell.gm = cell.gm * (cell.ratio / cell.ratio[0]) ** -0.1
    vc = square_law().vc
    lifted = model.gain_db(square_law(), cell, ideal_stage(), vc) - model.gain_db(square_law(), ideal_cell(),
                                                                                ideal_stage(), vc)
    expected = -2 * np.log10(0.2 * (1 + vc / 2) ** 2 / 0.01)
    assert np.allclose(lifted, expected, atol=1e-9)


def test_the_law_outside_the_cell_run_is_refused():
    cell = ideal_cell()
    cell.ratio, cell.gm = cell.ratio[:20], cell.gm[:20]
    with pytest.raises(ValueError):
        model.gain_db(square_law(), cell, ideal_stage(), np.array([3.3]))


def test_input_noise_adds_the_two_currents_in_power_over_gm():
    assert model.input_noise(ideal_cell(), ideal_stage()) == pytest.approx(5e-12 * R_DEG)


# worst difference

@pytest.mark.parametrize("deviation", [[0.0, 0.4, 0.0, -0.2, 0.0, 0.0], [0.0, -0.2, 0.0, 0.4, 0.0, 0.0],
                                       [0.0, 0.0, -0.4, 0.0, 0.2, 0.0], [0.0, 0.2, 0.0, 0.0, -0.4, 0.0]])
def test_the_worst_difference_is_found_in_either_order_and_sign(deviation):
    vc = np.linspace(1.5, 2.5, 6)
    transistors = 4 * vc
    error, found = model.gain_error(vc, transistors, transistors + np.array(deviation))
    assert (found.start, found.end) == (0, 5)
    assert error == pytest.approx(0.4)


def test_points_outside_the_transistors_window_do_not_count():
    vc = np.linspace(0, 3, 31)
    transistors = np.clip(20 * (vc - 1.5), 0, 20)
    model_db = transistors.copy()
    model_db[:5] += 3.0
    model_db[20] += 0.25
    error, found = model.gain_error(vc, transistors, model_db)
    assert vc[found.start] >= 1.4 and vc[found.end] <= 2.6
    assert error == pytest.approx(0.25)


def test_unequal_lengths_are_refused():
    with pytest.raises(ValueError):
        model.gain_error([1, 2, 3], [1, 2, 3], [1, 2])


# block records

def write_gain_cell(folder, rows=None, log="noise_pa = 18.2\ngm_noise_ms = 0.63\n"):
    if rows is None:
        iexp = np.geomspace(1.7e-6, 48e-6, 6)
        rows = np.column_stack([iexp, np.full(6, I0), 5 * iexp, np.full(6, 25 * I0), 5 * iexp / (25 * I0 * R_DEG)])
    np.savetxt(Path(folder, "gaincell.dat"), rows)
    Path(folder, "gaincell.log").write_text(log)


def test_gain_cell_record_gives_its_ratios(tmp_path):
    write_gain_cell(tmp_path)
    cell = model.read_gain_cell(tmp_path)
    assert (cell.n, cell.m) == (pytest.approx(5), pytest.approx(25))
    assert cell.transconductance(0.5) == pytest.approx(0.5 / R_DEG)
    assert (cell.noise, cell.gm_noise) == (pytest.approx(18.2e-12), pytest.approx(0.63e-3))


def test_converter_record_gives_its_curve(tmp_path):
    vc = np.linspace(0, 3.3, 12)
    np.savetxt(tmp_path / "converter.dat", np.column_stack([vc, I0 * (1 + vc), np.full(12, I0)]))
    converter = model.read_converter(tmp_path)
    assert converter.i0 == pytest.approx(I0)
    assert converter.ratio(vc[3]) == pytest.approx(1 + vc[3])


@pytest.mark.parametrize("reader", [model.read_converter, model.read_gain_cell, model.read_output_stage,
                                    model.read_core])
def test_a_missing_record_fails(tmp_path, reader):
    with pytest.raises(spice.SimulationError):
        reader(tmp_path)


@pytest.mark.parametrize("name, text", [
    ("converter.dat", "0 1e-6 3e-6\n0.1 oops 3e-6\n0.2 2e-6 3e-6\n"),
    ("converter.dat", "0 1e-6\n0.1 2e-6\n0.2 3e-6\n"),
    ("converter.dat", "0 1e-6 3e-6\n0.2 2e-6 3e-6\n0.1 3e-6 3e-6\n"),
    ("converter.dat", "0 1e-6 3e-6\n0.1 -2e-6 3e-6\n0.2 3e-6 3e-6\n"),
    ("core.dat", "0 1\n0.1 nan\n0.2 3\n"),
    ("core.dat", "0 1\n"),
])
def test_a_garbled_record_fails(tmp_path, name, text):
    (tmp_path / name).write_text(text)
    reader = model.read_converter if name.startswith("converter") else model.read_core
    with pytest.raises(spice.SimulationError):
        reader(tmp_path)


@pytest.mark.parametrize("log", ["noise_pa = 18.2\n", "noise_pa = 18.2\ngm_noise_ms = nan\n",
                                 "noise_pa = oops\ngm_noise_ms = 0.63\n"])
def test_a_gain_cell_log_without_its_figures_fails(tmp_path, log):
    write_gain_cell(tmp_path, log=log)
    with pytest.raises(spice.SimulationError):
        model.read_gain_cell(tmp_path)


def test_a_gain_cell_record_with_a_dead_point_fails(tmp_path):
    iexp = np.geomspace(1.7e-6, 48e-6, 4)
    rows = np.column_stack([iexp, np.full(4, I0), 5 * iexp, np.full(4, 25 * I0), [1e-5, 0.0, 2e-5, 3e-5]])
    write_gain_cell(tmp_path, rows)
    with pytest.raises(spice.SimulationError):
        model.read_gain_cell(tmp_path)


def write_noise(path, values):
    names = ["frequency", "inoise_spectrum", *values]
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", f"No. Variables: {len(names)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines += ["Values:", " 0\t1e7", "\t1e-12"] + [f"\t{value}" for value in values.values()]
    path.write_text("\n".join(lines) + "\n")


def test_the_offset_loops_part_counts_device_totals_only(tmp_path):
    path = tmp_path / "output_noise.raw"
    write_noise(path, {"onoise_n.xofs.xinja.nsg13_hv_nmos": 3e-9, "onoise_n.xofs.xinja.nsg13_hv_nmos_idid": 2.9e-9,
                       "onoise_n.xota.xmn_inp.nsg13_hv_nmos": 4e-9, "onoise_spectrum": 5e-9})
    assert model.part_noise(path, ".xofs.") == pytest.approx(3e-9)
    assert model.part_noise(path, ".xota.") == pytest.approx(4e-9)


@pytest.mark.parametrize("values", [
    {"onoise_n.xofs.xinja.nsg13_hv_nmos": 3e-9, "onoise_spectrum": 5e-9},
    {"onoise_n.xofs.xinja.nsg13_hv_nmos": 3e-9, "onoise_n.xota.xmn_inp.nsg13_hv_nmos": 4e-9},
])
def test_noise_that_does_not_add_up_fails(tmp_path, values):
    path = tmp_path / "output_noise.raw"
    write_noise(path, values)
    with pytest.raises(spice.SimulationError):
        model.part_noise(path, ".xofs.")


def test_a_garbled_noise_record_fails(tmp_path):
    path = tmp_path / "output_noise.raw"
    path.write_text("Variables:\n\t0\tfrequency\tfrequency\n")
    with pytest.raises(spice.SimulationError):
        model.part_noise(path, ".xofs.")
    with pytest.raises(spice.SimulationError):
        model.part_noise(tmp_path / "absent.raw", ".xofs.")


def test_an_output_stage_log_without_its_transimpedance_fails(tmp_path):
    write_noise(tmp_path / "output_noise.raw", {"onoise_n.xofs.x.n": 3e-9, "onoise_spectrum": 3e-9})
    (tmp_path / "output.log").write_text("noise_pa = 2.2\nzt_noise_kohm = 12.1\n")
    with pytest.raises(spice.SimulationError):
        model.read_output_stage(tmp_path)
    (tmp_path / "output.log").write_text("noise_pa = 2.2\nzt_noise_kohm = 12.1\nzt_kohm = 12.5\n")
    assert model.read_output_stage(tmp_path).offset_noise == pytest.approx(3e-9 / 12.1e3)


# decks and the command

def test_each_parameter_must_be_set_in_one_line():
    body = [".param trim_code = 8", ".param i0_drive = 3u"]
    assert model.with_params(body, {"trim_code": 5})[0] == ".param trim_code = 5"
    with pytest.raises(spice.SimulationError):
        model.with_params(body, {"iexp_top": "40u"})
    with pytest.raises(spice.SimulationError):
        model.with_params(body + [".param trim_code = 9"], {"trim_code": 5})


def test_every_block_deck_sets_what_the_model_sets():
    for deck, names in [(model.CONVERTER_DECK, ["trim_code"]), (model.GAIN_CELL_DECK, ["i0_drive", "iexp_top"]),
                        (model.CORE_DECK, ["trim_code"])]:
        model.with_params(spice.deck_body(deck), {name: 1 for name in names})


def test_the_converter_deck_leads_with_the_converter_and_bias():
    instances = [line.split()[-1] for line in spice.deck_body(model.CONVERTER_DECK) if line.startswith("x")]
    assert instances[:2] == ["converter", "bias"]


def test_a_failed_simulation_makes_the_command_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def fails(*arguments):
        raise spice.SimulationError("search: timestep too small")
    monkeypatch.setattr(trim, "search", fails)
    assert model.main([]) == 1


def test_a_missing_block_record_makes_the_command_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(trim, "search", lambda *arguments: [19.0] * 16)
    monkeypatch.setattr(model, "run_block", lambda *arguments: "")
    assert model.main([]) == 1


# yield record

_spec = importlib.util.spec_from_file_location("yield_script", Path(__file__).parents[1] / "scripts" / "yield.py")
yield_script = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(yield_script)


@pytest.mark.parametrize("values", [[19.0, 12.0, 20.5, 14.0], [20.5, 14.0, 12.0, 19.0]])
def test_the_distribution_is_the_same_in_either_order(values):
    assert yield_script.distribution(values, ("at least", 13)) == ["12.00", "12.06", "16.50", "20.50", "1"]
    assert yield_script.distribution(values, ("at most", 19))[-1] == "1"


NOMINAL_HEADER = """* slow_cold
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerMOShv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.lib /kit/cornerCAP.lib cap_wcs
.lib /kit/cornerHBT.lib hbt_wcs
.lib /kit/cornerDIO.lib dio_ss
.option seed=1 reltol=1e-4 method=gear noopiter
.temp -40
"""


def test_a_mismatch_header_names_each_mismatch_section_and_the_seed(tmp_path, monkeypatch):
    monkeypatch.setattr(yield_script, "NOMINAL", tmp_path)
    folder = yield_script.nominal_folder("slow_cold")
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(NOMINAL_HEADER)
    lines = yield_script.mismatch_header("slow_cold", 17).splitlines()
    assert lines[0] == "* slow_cold sample 17"
    assert [line.split()[-1] for line in lines[1:7]] == ["mos_ss_mismatch", "mos_ss_mismatch", "res_wcs_mismatch",
                                                         "cap_wcs_mismatch", "hbt_wcs_mismatch", "dio_ss"]
    assert ".option seed=17 reltol=1e-4 method=gear noopiter" in lines

    for broken in (NOMINAL_HEADER.replace("seed=1 ", ""), NOMINAL_HEADER.replace(".lib /kit/cornerCAP.lib cap_wcs\n", "")):
        (folder / "header.spice").write_text(broken)
        with pytest.raises(spice.SimulationError):
            yield_script.mismatch_header("slow_cold", 17)


def part_record(path, seed, scale, r_deg=R_DEG):
    vc = np.linspace(0, 3.0, 61)
    iexp = I0 * np.clip(np.exp(2.3 * (vc - 1.5)), 1, 10 * scale)
    curve = {"vc": vc.tolist(), "iexp": iexp.tolist(), "i0": I0,
             "gain_cell": yield_script.plain(ideal_cell(r_deg=r_deg))}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"seed": seed, "code": 6, "fixed_code": 5, "trimmed": curve, "fixed": curve}))


def test_the_record_lists_failed_and_garbled_parts_and_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(yield_script, "YIELD", tmp_path)
    monkeypatch.setattr(yield_script, "DOC", tmp_path / "yield.rst")
    monkeypatch.setattr(yield_script, "CORNERS", ["tt"])
    monkeypatch.setattr(yield_script, "prepare", lambda: 5)
    monkeypatch.setattr(yield_script, "blocks", lambda corner: ideal_stage())
    part_record(yield_script.record_path("tt", 1), 1, 1.0)
    part_record(yield_script.record_path("tt", 2), 2, 0.5)
    assert yield_script.write_record(2, 1) == 0
    text = (tmp_path / "yield.rst").read_text()
    assert "None of the 2 part runs on record failed." in text
    span = next(line for line in text.splitlines() if line.startswith("tt") and "converter range" in line).split()
    assert float(span[-5]) == pytest.approx(20 * np.log10(5), abs=0.2)
    assert float(span[-2]) == pytest.approx(20, abs=0.2)

    yield_script.record_path("tt", 3).write_text(json.dumps({"seed": 3, "error": "search: timestep too small"}))
    yield_script.record_path("tt", 4).write_text("{garbled")
    assert yield_script.write_record(5, 1) == 1
    text = (tmp_path / "yield.rst").read_text()
    failed = [line.split()[:2] for line in text.split("Failures")[1].splitlines() if line.startswith("tt")]
    assert failed == [["tt", "3"], ["tt", "4"]]
    assert "search: timestep too small" in text
    assert "Records are missing for 1 at tt." in text


@pytest.mark.parametrize("degenerations", [(R_DEG, 2 * R_DEG), (2 * R_DEG, R_DEG)])
def test_each_part_takes_its_own_gain_cell(tmp_path, monkeypatch, degenerations):
    monkeypatch.setattr(yield_script, "YIELD", tmp_path)
    monkeypatch.setattr(yield_script, "blocks", lambda corner: ideal_stage())
    for seed, r_deg in enumerate(degenerations, 1):
        part_record(yield_script.record_path("tt", seed), seed, 1.0, r_deg)
    low = [yield_script.figures(yield_script.record_path("tt", seed), ideal_stage())["trimmed"]["low_db"]
           for seed in (1, 2)]
    # twice the degeneration halves the gain cell's transconductance
    difference = low[0] - low[1] if degenerations[0] < degenerations[1] else low[1] - low[0]
    assert difference == pytest.approx(SIX_DB, abs=0.05)

    path = yield_script.record_path("tt", 3)
    part_record(path, 3, 1.0)
    entry = json.loads(path.read_text())
    del entry["trimmed"]["gain_cell"]
    path.write_text(json.dumps(entry))
    assert isinstance(yield_script.evaluate("tt", 3, ideal_stage())[2], str)
