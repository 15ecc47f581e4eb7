from pathlib import Path

import pytest

from rocvga import spice

CASES = Path(__file__).parent / "cases"


def run(tmp_path, name):
    body = spice.deck_body(CASES / f"{name}.sp")
    log = spice.run("\n".join([name, *body, ".end"]), tmp_path, name)
    return dict(spice.figures(log, spice.echoed(body)))


def test_code_check_counts_bits_off_their_rail(tmp_path):
    # 2.9 V is 0.4 V short of 3.3 V and counts, 3.0 V is 0.3 V short and does not
    assert run(tmp_path, "top_code_check") == {"code_errors": 2}


def test_code_hold_counts_dips_and_glitches_inside_its_window(tmp_path):
    # code3 rises only at the start of the window, code2 creeps to 0.3 V and stays in
    assert run(tmp_path, "top_code_hold") == {"hold_errors": 2}


@pytest.mark.parametrize("name", ["top_code_check_late", "top_code_check_short"])
def test_code_check_fails_on_a_moment_or_code_it_cannot_read(tmp_path, name):
    with pytest.raises(spice.SimulationError):
        run(tmp_path, name)
