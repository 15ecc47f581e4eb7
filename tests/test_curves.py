import importlib.util
from pathlib import Path

import numpy as np
import pytest

from rocvga import spice

SCRIPT = Path(__file__).parents[1] / "scripts/curves.py"
specification = importlib.util.spec_from_file_location("curves", SCRIPT)
curves = importlib.util.module_from_spec(specification)
specification.loader.exec_module(curves)


@pytest.mark.parametrize("slope", [3.0, -3.0])
def test_converter_error_is_the_ripple_on_an_exponential(slope):
    vc = np.linspace(0, 1, 201)
    ripple_db = 0.2 * np.sin(2 * np.pi * 3 * vc)
    current = 1e-6 * np.exp(slope * vc) * 10 ** (ripple_db / 20)
    window_vc, error = curves.converter_error(vc, current)
    assert len(window_vc) == len(vc)
    assert np.max(np.abs(error - ripple_db)) < 0.01


def test_converter_error_keeps_only_the_window():
    vc = np.linspace(0, 2, 201)
    current = 1e-6 * np.exp(3 * np.minimum(vc, 1))
    window_vc, error = curves.converter_error(vc, current)
    assert window_vc[-1] == pytest.approx(1.0, abs=0.05)
    assert np.max(np.abs(error)) <= 0.5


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
                        "--out", str(tmp_path / "out")]) == 1
