import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parents[1] / "scripts/characteristics.py"
specification = importlib.util.spec_from_file_location("characteristics", SCRIPT)
characteristics = importlib.util.module_from_spec(specification)
specification.loader.exec_module(characteristics)


def write(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},dB,schematic\n" for r, w, v in rows))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_corners_give_least_tt_and_greatest_in_either_order(tmp_path, order):
    rows = [("gain_high", "slow_hot", 16.5), ("gain_high", "tt", 18.0), ("gain_high", "fast_cold", 19.5)][::order]
    values = characteristics.read(write(tmp_path / "values.csv", rows))
    assert characteristics.summary(values["gain_high"]) == (16.5, 18.0, 19.5, "dB")


def test_samples_give_their_median(tmp_path):
    rows = [("offset_mismatch", f"tt sample {k}", v) for k, v in enumerate([4.0, 1.0, 2.0], 1)]
    values = characteristics.read(write(tmp_path / "values.csv", rows))
    assert characteristics.summary(values["offset_mismatch"]) == (1.0, 2.0, 4.0, "dB")


def test_a_missing_row_fails(tmp_path):
    values = characteristics.read(write(tmp_path / "values.csv", [("gain_high", "tt", 18.0)]))
    with pytest.raises(ValueError):
        characteristics.table(values, "a run")


def test_a_garbled_value_or_header_fails(tmp_path):
    with pytest.raises(ValueError):
        characteristics.read(write(tmp_path / "values.csv", [("gain_high", "tt", "eighteen")]))
    (tmp_path / "bad.csv").write_text("name,figure\ngain_high,18\n")
    with pytest.raises(ValueError):
        characteristics.read(tmp_path / "bad.csv")


def test_every_row_is_printed(tmp_path):
    rows = [(row, "tt", 1.0) for row, *_ in characteristics.ROWS]
    text = characteristics.table(characteristics.read(write(tmp_path / "values.csv", rows)), "a run")
    assert text.count("   * - ") == len(characteristics.ROWS) + 1
    assert "from the values of a run" in text.splitlines()[0]


def test_readme_table_replaces_only_the_marked_block(tmp_path):
    rows = [(row, "tt", 2.5) for row, *_ in characteristics.ROWS]
    values = characteristics.read(write(tmp_path / "values.csv", rows))
    text = f"intro\n{characteristics.README_START}\nstale table\n{characteristics.README_END}\nrest\n"
    new = characteristics.with_readme_table(text, values, "a run")
    assert new.startswith("intro\n") and new.endswith("\nrest\n") and "stale table" not in new
    assert new.count("| 2.5 | 2.5 | 2.5 |") == len(characteristics.ROWS)
    assert "From the values of a run." in new


def test_readme_without_markers_or_with_two_fails(tmp_path):
    values = characteristics.read(write(tmp_path / "values.csv", [(r, "tt", 1.0) for r, *_ in characteristics.ROWS]))
    for text in ("no markers\n", characteristics.README_START * 2 + characteristics.README_END,
                 characteristics.README_END + characteristics.README_START):
        with pytest.raises(ValueError):
            characteristics.with_readme_table(text, values, "a run")


def write_samples(spec, bench, samples):
    for seed, text in samples.items():
        folder = spec / bench / f"tt_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)


def test_trim_codes_count_the_seeds_and_give_the_power_at_each_code(tmp_path):
    write_samples(tmp_path, "converter", {1: "trim_code = 5\n", 2: "trim_code = 6\n", 3: "trim_code = 5\n"})
    write_samples(tmp_path, "power", {1: "trim_code = 6\npower_mw = 4.72\n", 2: "trim_code = 4\npower_mw = 4.3\n",
                                      3: "trim_code = 6\npower_mw = 4.69\n"})
    text = characteristics.trim_codes(tmp_path, "a run")
    assert "   * - 4\n     - 0\n     - 1\n     - 4.300\n" in text
    assert "   * - 5\n     - 2\n     - 0\n     - not run at this code\n" in text
    assert "   * - 6\n     - 1\n     - 2\n     - 4.690 to 4.720\n" in text
    assert "converter seeds of 3" in text and "power seeds of 3" in text


def test_trim_codes_refuse_a_sample_without_its_figures(tmp_path):
    write_samples(tmp_path, "converter", {1: "trim_code = 5\n"})
    write_samples(tmp_path, "power", {1: "trim_code = 6\n"})
    with pytest.raises(ValueError):
        characteristics.trim_codes(tmp_path, "a run")
    with pytest.raises(ValueError):
        characteristics.trim_codes(tmp_path / "nothing", "a run")
