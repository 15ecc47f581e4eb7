import importlib.util
from pathlib import Path

import numpy as np
import pytest

from rocvga import spice

SCRIPT = Path(__file__).parents[1] / "scripts/curves.py"
specification = importlib.util.spec_from_file_location("curves", SCRIPT)
curves = importlib.util.module_from_spec(specification)
specification.loader.exec_module(curves)


def test_converter_error_is_the_ripple_on_an_exponential():
    # a floor to 0.2 V, then an exponential with a 0.2 dB ripple
    vc = np.linspace(0, 1, 201)
    rise = np.clip(vc - 0.2, 0, None)
    ripple_db = 0.2 * np.sin(2 * np.pi * 3 * rise)
    current = 1e-6 * np.exp(3 * rise) * 10 ** (ripple_db / 20)
    window_vc, error = curves.converter_error(vc, current)
    assert window_vc[0] == pytest.approx(0.2, abs=0.01) and window_vc[-1] == 1
    assert np.max(np.abs(error - ripple_db[vc >= window_vc[0]])) < 0.02


def test_converter_error_keeps_only_the_window():
    vc = np.linspace(0, 2, 201)
    current = 1e-6 * np.exp(3 * np.clip(vc, 0.2, 1))
    window_vc, error = curves.converter_error(vc, current)
    assert window_vc[-1] == pytest.approx(1.0, abs=0.05)
    assert np.max(np.abs(error)) <= 0.5


def search_values(corners):
    return {(f"grid_c{code}", corner): [(19 + 0.1 * code * (1 if corner == "tt" else -1), "schematic")]
            for code in range(16) for corner in corners}


def test_trim_ranges_by_corner_and_code():
    ranges = curves.trim_ranges(search_values(["tt", "slow_cold"]))
    assert ranges["tt"][15] == pytest.approx(20.5) and ranges["slow_cold"][15] == pytest.approx(17.5)
    assert ranges["tt"][0] == ranges["slow_cold"][0] == 19


def test_trim_ranges_refuse_a_missing_code():
    values = search_values(["tt"])
    del values[("grid_c7", "tt")]
    with pytest.raises(ValueError):
        curves.trim_ranges(values)
    with pytest.raises(ValueError):
        curves.trim_ranges({})


def test_a_missing_corner_fails(tmp_path):
    for corner in curves.CORNERS[:-1]:
        folder = tmp_path / "gain" / corner
        folder.mkdir(parents=True)
        np.savetxt(folder / "law.dat", np.ones((3, 4)) * np.arange(3)[:, None])
    with pytest.raises(FileNotFoundError):
        curves.records(tmp_path, "gain", "law.dat", 4)


def test_a_garbled_record_fails(tmp_path):
    for corner in curves.CORNERS:
        folder = tmp_path / "gain" / corner
        folder.mkdir(parents=True)
        (folder / "law.dat").write_text("0 1 2 3\n1 x 2 3\n")
    with pytest.raises(spice.SimulationError):
        curves.records(tmp_path, "gain", "law.dat", 4)


def test_main_fails_on_an_empty_run(tmp_path):
    assert curves.main(["--run", str(tmp_path), "--curves", str(tmp_path), "--name", "nothing",
                        "--search", str(tmp_path / "values.csv"), "--search-name", "nothing",
                        "--out", str(tmp_path / "out")]) == 1
