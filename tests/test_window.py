import numpy as np
import pytest

from rocvga import window


def test_minimax_error_of_a_tent():
    assert window.minimax_error([0, 1, 2], [0, 1, 0]) == pytest.approx(0.5)


def test_minimax_error_ignores_offset_and_slope():
    x = np.linspace(0, 1, 21)
    ripple = 0.3 * (-1) ** np.arange(21)
    assert window.minimax_error(x, 5 - 40 * x + ripple) == pytest.approx(0.3)


@pytest.mark.parametrize("sign", [1, -1])
def test_minimax_line_of_a_ripple_on_a_slope(sign):
    x = np.linspace(0, 1, 21)
    ripple = 0.3 * (-1) ** np.arange(21)
    offset, slope, error = window.minimax_line(x, 5 + sign * 40 * x + ripple)
    assert (offset, slope, error) == (pytest.approx(5), pytest.approx(sign * 40), pytest.approx(0.3))


def test_minimax_line_of_a_tent_runs_midway():
    offset, slope, error = window.minimax_line([0, 1, 2], [0, 1, 0])
    assert (offset, slope, error) == (pytest.approx(0.5), pytest.approx(0), pytest.approx(0.5))


def test_pure_exponential_fits_whole_record():
    vc = np.linspace(0, 1, 101)
    found = window.exponential(vc, 1e-6 * np.exp(3 * vc), 0.5)
    assert found.span == pytest.approx(20 * np.log10(np.exp(3)), rel=1e-9)
    assert (found.start, found.end) == (0, 100)


def test_square_law_converter_window():
    # 1 + u^2 holds 18.6 dB within 0.5 dB and 23.2 dB within 1 dB
    u = np.linspace(0, 6, 601)
    current = 1 + u ** 2
    assert window.exponential(u, current, 0.5).span == pytest.approx(18.6, abs=0.15)
    assert window.exponential(u, current, 1.0).span == pytest.approx(23.2, abs=0.15)


def test_low_and_high_are_the_window_ends():
    x = np.linspace(0, 1, 11)
    found = window.widest(x, 10 * x - 3, 0.1)
    assert (found.low, found.high) == (pytest.approx(-3), pytest.approx(7))


@pytest.mark.parametrize("order", [1, -1])
def test_picks_the_wider_of_two_windows_in_either_order(order):
    # two straight runs, 9 dB and 27 dB, joined at a sharp bend
    narrow = np.arange(10.0)
    wide = 3 * np.arange(10.0)
    x = np.arange(19.0)
    if order == 1:
        y = np.concatenate([narrow, narrow[-1] + wide[1:]])
    else:
        y = np.concatenate([wide, wide[-1] + narrow[1:]])
    found = window.widest(x, y, 0.25)
    assert found.span == pytest.approx(27)


@pytest.mark.parametrize("x, y", [
    ([0, 1], [0, 1]),
    ([0, 1, 2], [0, 1]),
    ([0, 2, 1], [0, 1, 2]),
    ([0, 1, 2], [0, np.nan, 2]),
])
def test_bad_records_are_refused(x, y):
    with pytest.raises(ValueError):
        window.widest(x, y, 0.5)


def test_current_that_is_not_positive_is_refused():
    with pytest.raises(ValueError):
        window.exponential([0, 1, 2], [1e-6, 0, 2e-6], 0.5)
