import shutil
from pathlib import Path

import numpy as np
import pytest

from rocvga import post
from rocvga.spice import SimulationError

CASES = Path(__file__).parent / "cases"


def write(folder, name, rows):
    np.savetxt(Path(folder, name), np.asarray(rows).T)


def test_converter_range_and_vy(tmp_path):
    vc = np.linspace(0, 3, 301)
    write(tmp_path, "converter.dat", [vc, 1e-6 * np.exp(2 * vc), 0.7 + 0.004 * vc])
    figures = dict(post.converter(tmp_path))
    assert figures["range_db"] == pytest.approx(20 * np.log10(np.exp(6)))
    assert figures["vy_move_mv"] == pytest.approx(12)


def test_law_window_and_fall(tmp_path):
    vc = np.linspace(0, 3, 31)
    gain = np.clip(10 * vc - 10, -2, 17)
    gain[29] -= 0.4
    write(tmp_path, "law.dat", [vc, gain, 1e-6 * (1 + vc), np.full(31, 0.5e-6)])
    figures = dict(post.law(tmp_path))
    assert figures["low_db"] == pytest.approx(-2, abs=1.1)
    assert figures["high_db"] == pytest.approx(17, abs=1.1)
    assert figures["span_db"] > 15
    assert figures["fall_db"] == pytest.approx(0.4)
    assert figures["iexp_max_ua"] == pytest.approx(4)
    assert figures["clamp_ratio"] == pytest.approx(8)


@pytest.mark.parametrize("values, fall", [([0, 2, 1, 3, 2.5], 1.0), ([0, 2, 1.5, 3, 2], 1.0), ([1, 2, 3], 0.0)])
def test_largest_fall(values, fall):
    assert post.largest_fall(values) == pytest.approx(fall)


def test_steps_law_error(tmp_path):
    vc = np.linspace(1.6, 2.8, 8)
    gain = np.linspace(-1, 16, 8) + 0.2 * (-1) ** np.arange(8)
    write(tmp_path, "steps.dat", [vc, gain])
    figures = dict(post.steps(tmp_path))
    assert figures["law_error_db"] == pytest.approx(0.2, abs=1e-6)
    assert figures["span_db"] == pytest.approx(gain.max() - gain.min())


def test_margins_pick_the_worst_of_each_mode(tmp_path):
    frequency = np.logspace(3, 10, 301)
    s = 2j * np.pi * frequency
    for tag, pole in [("diff_output_max", 2e7), ("diff_output_min", 5e7), ("cm_output_max", 1e8), ("cm_local_min", 3e7)]:
        gain = 2 * np.pi * 1e7 / s / (1 + s / (2 * np.pi * pole))
        # a voltage run that gives this return ratio with the current run made inert
        v_forward = 1 / (1 + gain)
        write(tmp_path, f"loop_{tag}_v.dat", [frequency, v_forward.real, v_forward.imag,
                                              (v_forward - 1).real, (v_forward - 1).imag])
        # the current run adds nothing when the probe carries all of the injected current
        probe = np.full_like(frequency, 1 - 1e-9)
        write(tmp_path, f"loop_{tag}_i.dat", [frequency, probe, 0 * probe, probe ** 0, 0 * probe])
    figures = dict(post.margins(tmp_path))
    assert figures["pm_diff_deg"] == pytest.approx(figures["pm_diff_output_max_deg"])
    assert figures["pm_cm_deg"] == pytest.approx(figures["pm_cm_local_min_deg"])
    assert figures["pm_diff_output_max_deg"] < figures["pm_diff_output_min_deg"]


def test_margins_need_both_modes(tmp_path):
    shutil.copy(CASES / "loop_diff_v.dat", tmp_path / "loop_diff_only_v.dat")
    shutil.copy(CASES / "loop_diff_v.dat", tmp_path / "loop_diff_only_i.dat")
    with pytest.raises(SimulationError):
        post.margins(tmp_path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(SimulationError):
        post.converter(tmp_path)


def test_garbled_record_fails(tmp_path):
    shutil.copy(CASES / "garbled.dat", tmp_path / "law.dat")
    with pytest.raises(SimulationError):
        post.law(tmp_path)


def test_record_with_wrong_columns_fails(tmp_path):
    write(tmp_path, "thd.dat", [np.arange(5.0), np.arange(5.0), np.arange(5.0)])
    with pytest.raises(SimulationError):
        post.thd(tmp_path)
