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
    # a floor, then an exponential from a turn-on between samples at 1.005 V
    vc = np.linspace(0, 3, 301)
    write(tmp_path, "converter.dat", [vc, 1e-6 * np.exp(2 * np.clip(vc - 1.005, 0, None)), 0.7 + 0.004 * vc])
    figures = dict(post.converter(tmp_path))
    assert figures["range_db"] == pytest.approx(20 * np.log10(np.exp(2 * 1.995)), abs=0.01)
    assert (figures["range_start_v"], figures["range_end_v"]) == (pytest.approx(1.005, abs=1e-3), 3)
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


def tone_record(folder, gains_db, drift, fixed_db=(-3.0, 7.0, 18.0)):
    """Eight 5 us steps of a 1 MHz tone, then three at fixed vc, the output drifting through each
    step's window."""
    levels = np.concatenate([gains_db, fixed_db])
    time = np.arange(0, 5e-6 * len(levels), 2e-9)
    step = np.minimum((time // 5e-6).astype(int), len(levels) - 1)
    input = 0.015 * np.sin(2 * np.pi * 1e6 * time)
    output = 10 ** (levels[step] / 20) * input + 0.05 + drift * (time - 5e-6 * step)
    write(folder, "tone.dat", [time, output, input])
    starts = 5e-6 * np.arange(len(levels)) + 3e-6
    write(folder, "steps.dat", [np.linspace(1.6, 2.8, 8), starts[:8], starts[:8] + 1.9e-6])
    write(folder, "fixed.dat", [[1.5, 2.25, 3.0], starts[8:], starts[8:] + 1.9e-6])


@pytest.mark.parametrize("drift", [2e4, -2e4])
def test_steps_law_error(tmp_path, drift):
    gain = np.linspace(-1, 16, 8) + 0.2 * (-1) ** np.arange(8)
    tone_record(tmp_path, gain, drift)
    figures = dict(post.steps(tmp_path))
    assert figures["law_error_db"] == pytest.approx(0.2, abs=0.01)
    assert figures["span_db"] == pytest.approx(gain.max() - gain.min(), abs=0.01)
    assert figures["low_db"] == pytest.approx(-0.8, abs=0.01)
    assert figures["fixed_low_db"] == pytest.approx(-3, abs=0.01)
    assert figures["fixed_high_db"] == pytest.approx(18, abs=0.01)


@pytest.mark.parametrize("fixed", [(-3.0, 18.0, 7.0), (18.0, 7.0, -3.0)])
def test_fixed_steps_give_their_lowest_and_highest_in_any_order(tmp_path, fixed):
    tone_record(tmp_path, np.linspace(-1, 16, 8), 0, fixed)
    figures = dict(post.steps(tmp_path))
    assert figures["fixed_low_db"] == pytest.approx(-3, abs=0.01)
    assert figures["fixed_high_db"] == pytest.approx(18, abs=0.01)


def test_steps_need_the_fixed_windows(tmp_path):
    tone_record(tmp_path, np.linspace(-1, 16, 8), 0)
    Path(tmp_path, "fixed.dat").unlink()
    with pytest.raises(SimulationError):
        post.steps(tmp_path)
    Path(tmp_path, "fixed.dat").write_text("1.5 3e-6\n")
    with pytest.raises(SimulationError):
        post.steps(tmp_path)


def test_steps_need_windows_inside_the_record(tmp_path):
    tone_record(tmp_path, np.linspace(-1, 16, 8), 0)
    starts = 5e-6 * np.arange(8) + 43e-6
    write(tmp_path, "steps.dat", [np.linspace(1.6, 2.8, 8), starts, starts + 2e-6])
    with pytest.raises(SimulationError):
        post.steps(tmp_path)


def test_margins_pick_the_worst_of_each_mode(tmp_path):
    frequency = np.logspace(3, 10, 301)
    s = 2j * np.pi * frequency
    for tag, pole in [("diff_output_max", 2e7), ("diff_output_min", 5e7), ("cm_output_max", 1e8), ("cm_local_min", 3e7),
                      ("converter_clamp_code0_max", 4e7), ("converter_follow_code15_min", 1.5e7)]:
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
    assert figures["pm_converter_deg"] == pytest.approx(figures["pm_converter_follow_code15_min_deg"])
    assert figures["pm_converter_deg"] < figures["pm_converter_clamp_code0_max_deg"]
    assert "pm_offset_deg" not in figures


def write_loop(folder, tag, gain):
    v_forward = 1 / (1 + gain)
    write(folder, f"loop_{tag}_v.dat", [FREQUENCY, v_forward.real, v_forward.imag, (v_forward - 1).real,
                                        (v_forward - 1).imag])
    probe = np.full_like(FREQUENCY, 1 - 1e-9)
    write(folder, f"loop_{tag}_i.dat", [FREQUENCY, probe, 0 * probe, probe ** 0, 0 * probe])


FREQUENCY = np.logspace(2, 10, 321)


def integrator(unity, pole):
    s = 2j * np.pi * FREQUENCY
    return 2 * np.pi * unity / s / (1 + s / (2 * np.pi * pole))


def idle(pole):
    return 0.01 / (1 + 2j * np.pi * FREQUENCY / (2 * np.pi * pole))


def test_an_idle_clamp_is_open_and_left_out(tmp_path):
    for tag in ("diff_output_max", "cm_output_max", "converter_clamp_code0_max"):
        write_loop(tmp_path, tag, integrator(1e7, 2e7))
    write_loop(tmp_path, "converter_clamp_code15_max", idle(1e5))
    write_loop(tmp_path, "converter_follow_code15_max", integrator(1e7, 5e6))
    figures = dict(post.margins(tmp_path))
    assert figures["pm_converter_deg"] == pytest.approx(figures["pm_converter_follow_code15_max_deg"])
    assert "pm_converter_clamp_code15_max_deg" not in figures
    assert figures["open_converter_clamp_code15_max_db"] == pytest.approx(-40, abs=0.01)


@pytest.mark.parametrize("tag", ["diff_output_min", "converter_follow_code0_max"])
def test_only_a_clamp_may_be_open(tmp_path, tag):
    for closed in ("diff_output_max", "cm_output_max", "converter_clamp_code0_max"):
        write_loop(tmp_path, closed, integrator(1e7, 2e7))
    write_loop(tmp_path, tag, idle(1e5))
    with pytest.raises(ValueError):
        post.margins(tmp_path)


def test_every_kind_needs_a_closed_loop(tmp_path):
    for tag in ("diff_output_max", "cm_output_max"):
        write_loop(tmp_path, tag, integrator(1e7, 2e7))
    write_loop(tmp_path, "converter_clamp_code15_max", idle(1e5))
    with pytest.raises(SimulationError):
        post.margins(tmp_path)


def test_margins_need_both_modes(tmp_path):
    shutil.copy(CASES / "loop_diff_v.dat", tmp_path / "loop_diff_only_v.dat")
    shutil.copy(CASES / "loop_diff_v.dat", tmp_path / "loop_diff_only_i.dat")
    with pytest.raises(SimulationError):
        post.margins(tmp_path)


def test_margins_refuse_an_unknown_loop(tmp_path):
    for tag in ("diff_output_max", "cm_output_max", "nokind_max"):
        shutil.copy(CASES / "loop_diff_v.dat", tmp_path / f"loop_{tag}_v.dat")
        shutil.copy(CASES / "loop_diff_v.dat", tmp_path / f"loop_{tag}_i.dat")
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
