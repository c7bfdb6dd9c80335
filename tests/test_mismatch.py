import math

import numpy as np
import pytest

from jacsize import mismatch
from jacsize.mismatch import MismatchError
from jacsize.size import Constraint


# ORDER STATISTICS

def test_one_draw_is_the_draw_itself():
    assert mismatch.order_statistic(1) == (0.0, 1.0)


def test_largest_of_two_against_its_closed_form():
    mean, sd = mismatch.order_statistic(2)
    assert mean == pytest.approx(1 / math.sqrt(math.pi), rel=1e-6)
    assert sd == pytest.approx(math.sqrt(1 - 1 / math.pi), rel=1e-6)


@pytest.mark.parametrize("n", [4, 7, 40])
def test_order_statistic_against_a_seeded_draw(n):
    draws = np.random.default_rng(5).standard_normal((40000, n)).max(axis=1)
    mean, sd = mismatch.order_statistic(n)
    assert mean == pytest.approx(draws.mean(), abs=0.01)
    assert sd == pytest.approx(draws.std(), abs=0.01)


def test_factor_of_forty_samples():
    assert mismatch.order_statistic(mismatch.SAMPLES)[0] == pytest.approx(2.1608, abs=1e-4)


@pytest.mark.parametrize("n", [0, -3, 2.5, True, "7", None])
def test_order_statistic_of_a_bad_count_fails(n):
    with pytest.raises(MismatchError):
        mismatch.order_statistic(n)


# LARGEST CELL STEP

UNEQUAL = [(60e-12, 7e-12), (66e-12, 3e-12), (58e-12, 9e-12)]


def test_unequal_cells_in_either_order_give_the_same_largest():
    forward = mismatch.largest(UNEQUAL)
    backward = mismatch.largest(UNEQUAL[::-1])
    assert forward == pytest.approx(backward, rel=1e-9)
    assert forward[0] > max(mean for mean, _ in UNEQUAL)


def test_unequal_cells_against_a_seeded_draw():
    rng = np.random.default_rng(9)
    draws = np.max([rng.normal(mean, sd, 200000) for mean, sd in UNEQUAL], axis=0)
    mean, sd = mismatch.largest(UNEQUAL)
    assert mean == pytest.approx(draws.mean(), rel=2e-3)
    assert sd == pytest.approx(draws.std(), rel=1e-2)


@pytest.mark.parametrize("order", [1, -1])
def test_a_far_larger_cell_is_picked(order):
    cells = [(10.0, 1.0), (100.0, 2.0)][::order]
    mean, sd = mismatch.largest(cells)
    assert mean == pytest.approx(100.0, rel=1e-6)
    assert sd == pytest.approx(2.0, rel=1e-3)


def test_equal_cells_take_the_order_statistic():
    factor, spread = mismatch.order_statistic(7)
    assert mismatch.largest([(50.0, 4.0)] * 7) == pytest.approx((50.0 + 4.0 * factor, 4.0 * spread))


def test_a_cell_without_spread_is_a_floor():
    mean, _ = mismatch.largest([(1.0, 0.0), (0.0, 0.1)])
    assert mean == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("cells", [[], [(1.0, -0.1)], [(math.nan, 0.1)], [(1.0, "0.1")], [(1.0, math.inf)]])
def test_bad_cells_fail(cells):
    with pytest.raises(MismatchError):
        mismatch.largest(cells)


# COVER IN A SAMPLE

def seeded_worst(span, span_sd, step, step_sd, cells, trials=4000, samples=mismatch.SAMPLES):
    """Mean over trials of the least cover of many samples, drawn cell by cell."""
    rng = np.random.default_rng(21)
    spans = rng.normal(span, span_sd, (trials, samples))
    steps = rng.normal(step, step_sd, (trials, samples, cells)).max(axis=2)
    return (spans / steps).min(axis=1).mean()


@pytest.mark.parametrize("case", [
    (90.3, 8.2, 59.2, 7.2, 7),          # the varactor stage over the hysteresis steps of the issue's draw
    (1135.0, 15.0, 283.8, 8.1, 4),      # the hysteresis stage over the coarse steps
    (1135.0, 15.0, 826.9, 6.1, 1),      # the coarse stage over the one ring
])
def test_worst_cover_against_a_seeded_draw(case):
    assert mismatch.worst_cover(*case) == pytest.approx(seeded_worst(*case), rel=0.03)


def test_worst_cover_of_the_issue_draw_is_near_one():
    assert mismatch.worst_cover(90.3, 8.2, 59.2, 7.2, 7) == pytest.approx(1.0, abs=0.03)


def test_cover_falls_with_either_spread():
    base = mismatch.worst_cover(90.0, 5.0, 60.0, 5.0, 7)
    assert mismatch.worst_cover(90.0, 6.0, 60.0, 5.0, 7) < base
    assert mismatch.worst_cover(90.0, 5.0, 60.0, 6.0, 7) < base
    assert mismatch.worst_cover(90.0, 5.0, 60.0, 5.0, 8) < base


def test_without_spread_the_worst_is_the_nominal():
    assert mismatch.worst_cover(90.0, 0.0, 60.0, 0.0, 7) == pytest.approx(1.5)


@pytest.mark.parametrize("side, passes", [(-1, False), (1, True)])
def test_a_worst_cover_just_past_the_row(side, passes):
    rule = Constraint("cover_fts2_mc", "cover_fts2_mc", min=1.2, hard=True)
    # the worst cover is proportional to the range when its spread keeps the same share
    unit = mismatch.worst_cover(1.0, 0.09, 60.0, 7.0, 7)
    span = 1.2 / unit * (1 + side * 1e-4)
    worst = mismatch.worst_cover(span, 0.09 * span, 60.0, 7.0, 7)
    assert (worst >= 1.2) == passes
    assert (rule.margin(worst) >= 0) == passes


@pytest.mark.parametrize("cells, samples", [(0, 40), (7, 0), (7, 2.0), (True, 40)])
def test_worst_cover_of_a_bad_count_fails(cells, samples):
    with pytest.raises(MismatchError):
        mismatch.worst_cover(90.0, 5.0, 60.0, 5.0, cells, samples)
