import math

import pytest
import sympy as sp

from jacsize import cascade
from jacsize.cascade import CascadeError


def periods(changes, start=10.0):
    out = [start]
    for change in changes:
        out.append(out[-1] + change)
    return out


# STEP AND RANGE

@pytest.mark.parametrize("changes", [(1.0, 3.0, 2.0), (2.0, 3.0, 1.0), (3.0, 1.0, 2.0), (1.0, 2.0, 3.0)])
def test_step_is_the_largest_change_in_any_order(changes):
    assert cascade.step(periods(changes)) == pytest.approx(3.0)


def test_range_is_slowest_less_fastest():
    assert cascade.span(periods((1.0, 3.0, 2.0))) == pytest.approx(6.0)


def test_symbolic_step_keeps_every_change():
    a, b = sp.symbols("a b", positive=True)
    step = cascade.step([0, a, a + b])
    assert step.subs({a: 2, b: 5}) == 5
    assert step.subs({a: 5, b: 2}) == 5


@pytest.mark.parametrize("values", [[], [1.0]])
def test_stage_without_two_codes_fails(values):
    with pytest.raises(CascadeError, match="two codes"):
        cascade.step(values)
    with pytest.raises(CascadeError, match="two codes"):
        cascade.span(values)


# COVER

def stages(fine_range, coarse_step=1.0):
    return [("coarse", [0.0, coarse_step]), ("fine", [0.0, fine_range])]


@pytest.mark.parametrize("fine_range", [1.2 - 1e-9, 1.1999, 0.0])
def test_cover_just_under_the_rule_fails(fine_range):
    covers = cascade.covers(stages(fine_range))
    assert cascade.check(covers) == [("fine", pytest.approx(fine_range))]


@pytest.mark.parametrize("fine_range", [1.2, 1.2 + 1e-9, 1.2001])
def test_cover_at_or_just_over_the_rule_passes(fine_range):
    assert cascade.check(cascade.covers(stages(fine_range))) == []


def test_cover_uses_the_largest_coarse_step_in_both_orders():
    for coarse in ([0.0, 1.0, 3.0], [0.0, 2.0, 3.0]):
        covers = cascade.covers([("coarse", coarse), ("fine", [0.0, 2.3])])
        assert covers["fine"] == pytest.approx(2.3 / 2.0)
        assert cascade.check(covers) == [("fine", pytest.approx(1.15))]


def test_four_stages_give_three_covers():
    covers = cascade.covers([("ccds", [0, 10]), ("cts", [0, 13]), ("fts1", [0, 4]), ("fts2", [0, 0.5])])
    assert list(covers) == ["cts", "fts1", "fts2"]
    assert covers["cts"] == pytest.approx(1.3)
    assert cascade.check(covers) == [("fts1", pytest.approx(4 / 13)), ("fts2", pytest.approx(0.125))]


@pytest.mark.parametrize("value", [math.nan, "garbled", None])
def test_cover_that_is_not_a_number_fails(value):
    assert cascade.check({"fine": value})[0][0] == "fine"


def test_single_stage_fails():
    with pytest.raises(CascadeError, match="two stages"):
        cascade.covers([("only", [0, 1])])
