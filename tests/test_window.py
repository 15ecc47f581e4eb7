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


def strip_by_every_slope(x, y):
    # the least strip is parallel to the line through some two points
    slopes = [(y[j] - y[i]) / (x[j] - x[i]) for i in range(len(x)) for j in range(i + 1, len(x))]
    return min(np.ptp(y - slope * x) for slope in slopes) / 2


@pytest.mark.parametrize("seed", [1, 2])
def test_minimax_error_matches_every_pair_slope(seed):
    rng = np.random.default_rng(seed)
    for count in (3, 4, 7, 40):
        x = np.sort(rng.uniform(0, 1, count))
        y = rng.normal(size=count) + 30 * x
        assert window.minimax_error(x, y) == pytest.approx(strip_by_every_slope(x, y), rel=1e-9)


def test_minimax_line_of_two_points_runs_through_both():
    assert window.minimax_line([1, 3], [2, 6]) == (pytest.approx(0), pytest.approx(2), 0.0)


def converter_db(vc, turn_on=1.5, slope=24.0, bend=4.0):
    """Floor up to a sharp turn-on, then a rise that bends down: the 0.5 dB window is
    [turn_on, turn_on + 2 / sqrt(bend)], with a span of slope w - 4 dB."""
    rise = np.clip(np.asarray(vc) - turn_on, 0, None)
    return -100 + slope * rise - bend * rise ** 2


def grid(offset, step=0.04):
    return np.arange(1 + offset * step, 3.3, step)


@pytest.mark.parametrize("offset", [0, 0.25, 0.5, 0.75])
def test_known_window_on_offset_grids(offset):
    vc = grid(offset)
    found = window.resolved(vc, converter_db(vc), 0.5)
    assert found.span == pytest.approx(20, abs=0.01)
    assert (found.start, found.end) == (pytest.approx(1.5, abs=1e-3), pytest.approx(2.5, abs=1e-3))
    assert (found.low, found.high) == (pytest.approx(-100, abs=0.01), pytest.approx(-80, abs=0.01))


@pytest.mark.parametrize("offset", [0, 0.25, 0.5, 0.75])
@pytest.mark.parametrize("order", [1, -1])
def test_ranges_0_02_db_apart_are_ranked_on_every_grid(offset, order):
    # 24 w - 4 = 20.02 dB gives w = 1.000833
    bends = [4.0, 4 / 1.000833 ** 2][::order]
    vc = grid(offset)
    spans = [window.resolved(vc, converter_db(vc, bend=bend), 0.5).span for bend in bends]
    assert spans[1] - spans[0] == pytest.approx(0.02 * order, abs=0.005)


def expansion_current(vc, turn_on=1.5, k=0.8, a=3.0):
    """k + u + u^2 / 2 with u = a (vc - turn_on) above the turn-on, k below it."""
    u = a * np.clip(np.asarray(vc) - turn_on, 0, None)
    return 1e-6 * (k + u + u ** 2 / 2)


@pytest.mark.parametrize("offset", [0, 0.25, 0.5, 0.75])
def test_expansion_window_on_a_coarse_grid_matches_a_fine_one(offset):
    fine = np.arange(1, 3.3, 0.001)
    reference = window.resolved_exponential(fine, expansion_current(fine), 0.5, as_sampled=True)
    vc = grid(offset)
    found = window.resolved_exponential(vc, expansion_current(vc), 0.5)
    assert 10 < reference.span < 25
    assert found.span == pytest.approx(reference.span, abs=0.01)


@pytest.mark.parametrize("vc, level", [
    (grid(0), converter_db(grid(0), turn_on=0.9)),
    (grid(0), converter_db(grid(0), turn_on=1.03)),
    (grid(0)[:16], converter_db(grid(0)[:16])),
    (grid(0), np.where(grid(0) > 2, np.nan, converter_db(grid(0)))),
    (grid(0)[::-1], converter_db(grid(0))),
])
def test_records_without_a_floor_or_a_rise_are_refused(vc, level):
    with pytest.raises(ValueError):
        window.resolved(vc, level, 0.5)


def test_resolved_needs_a_positive_tolerance_and_current():
    vc = grid(0)
    with pytest.raises(ValueError):
        window.resolved(vc, converter_db(vc), 0)
    with pytest.raises(ValueError):
        window.resolved_exponential(vc, np.where(vc > 3, -1e-6, 1e-6), 0.5)


def rounded_db(vc, turn_on=1.5, width=0.0005):
    """converter_db with its turn-on rounded off over a few mV, as a hot part's is."""
    rise = width * np.logaddexp(0, (np.asarray(vc) - turn_on) / width)
    return -100 + 24 * rise - 4 * rise ** 2


@pytest.mark.parametrize("step", [0.01, 0.04])
@pytest.mark.parametrize("offset", [0, 0.25, 0.5, 0.75])
def test_rounded_turn_on_is_measured_on_any_grid(step, offset):
    # the spline cannot see a rounding narrower than its steps, which lengthens the window
    # by about 0.02 dB here, so the bound is looser than on a sharp turn-on
    fine = np.arange(1, 3.3, 0.0002)
    reference = window.resolved(fine, rounded_db(fine), 0.5, as_sampled=True)
    vc = np.arange(1.4995 - step * (50 - offset), 3.3, step)
    found = window.resolved(vc, rounded_db(vc), 0.5)
    assert found.span == pytest.approx(reference.span, abs=0.03)


def test_first_sample_inside_the_rounding_is_left_off_the_rise():
    # 1.4995 V sits 0.5 mV ahead of the turn-on and 0.01 dB above the floor
    vc = np.arange(0.9995, 3.3, 0.01)
    first, knee, slope = window.turn_on(vc, rounded_db(vc))
    assert vc[first] == pytest.approx(1.5095)
    assert knee == pytest.approx(1.5, abs=5e-4) and slope == pytest.approx(24, abs=0.5)
