import pytest

from jacsize import budgets
from jacsize.budgets import BudgetError

TEXT = """# budgets
[figures]
round_trip = { tt = 800.0, ss = 1272.9, ff = 516.7 }
mux = { tt = 60.5, ss = 96.1, ff = 39.6 }   # the mux

[slews.RT]
rise = { tt = 199.0, ss = 286.0, ff = 140.0 }
fall = { tt = 100.0, ss = 167.0, ff = 66.0 }

[slews.ENTRY]
rise = { tt = 57.0, ss = 85.0, ff = 37.0 }
"""


def test_values_go_to_their_table_and_key():
    values = {("figures", "mux"): "{ tt = 1.0, ss = 2.0, ff = 3.0 }", ("slews.ENTRY", "rise"): "{ tt = 9.0 }"}
    text = budgets.rewrite(TEXT, values, "test")
    assert "mux = { tt = 1.0, ss = 2.0, ff = 3.0 }   # the mux\n" in text
    assert "[slews.ENTRY]\nrise = { tt = 9.0 }\n" in text
    assert "[slews.RT]\nrise = { tt = 199.0, ss = 286.0, ff = 140.0 }\n" in text
    assert text.count("\n") == TEXT.count("\n")


def test_unchanged_values_keep_the_text():
    values = {("figures", "round_trip"): "{ tt = 800.0, ss = 1272.9, ff = 516.7 }"}
    assert budgets.rewrite(TEXT, values, "test") == TEXT


@pytest.mark.parametrize("place", [("figures", "lead"), ("slews.LEAD", "rise"), ("slews", "rise")])
def test_a_budget_without_its_line_fails(place):
    with pytest.raises(BudgetError, match=r"test: each budget must stand once, but \[.*\] .* \(0 times\)"):
        budgets.rewrite(TEXT, {place: "1"}, "test")


def test_a_budget_written_twice_fails():
    text = TEXT + "[figures]\nmux = 1\n"
    with pytest.raises(BudgetError, match=r"\[figures\] mux \(2 times\)"):
        budgets.rewrite(text, {("figures", "mux"): "2"}, "test")


def test_corner_table_keeps_the_corner_order():
    assert budgets.corner_table({"ss": 2.0, "tt": 1.04, "ff": 3.0}, ["tt", "ss", "ff"], 1) == \
        "{ tt = 1.0, ss = 2.0, ff = 3.0 }"
