import copy
from functools import cache
from pathlib import Path

import pytest
import sympy as sp

from jacsize import size, spec, units

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
MODEL = size.load_model(ROOT / "designs" / "dco")
SPEC = spec.load("designs/dco", root=ROOT)

VALUES = {
    "stdc_stack_n": 0.44, "stdc_stack_p": 0.83, "stdc_feedback_n": 0.3, "stdc_feedback_p": 0.3,
    "hdc_inverter_n": 0.515, "hdc_inverter_p": 0.61, "hdc_tristate_n": 0.345, "hdc_tristate_p": 0.34,
    "dcv_varactor_n": 0.305, "dcv_varactor_p": 0.3, "dcv_varactor_l": 0.35,
    "mux_n": 0.825, "mux_p": 1.115, "demux_n": 0.78, "demux_p": 0.81,
}
CHOICES = {"stdc_length": 0.2, "cts_cells": 2, "cts_enabled": 1, "fts2_buffers": 2}
SETTINGS = {
    MODEL.vdd: 1.2,
    MODEL.clock_pin: 2.8e-15,
    MODEL.clock_to_q: 2.1e-10,
    MODEL.clock_to_q_min: 1.9e-10,
    MODEL.gate_delay: 5.5e-11,
    MODEL.flop_energy: 5.15e-14,
    MODEL.liberty_energy: 9.5e-14,
    MODEL.wire: 1.5e-15,
    MODEL.handover: 0.1,
    MODEL.exit_latency: 0,
    MODEL.frequency: 1e7,
}
LSB_BOUND = 20e-12 / (1 + SPEC.target("lsb_spread"))
POWER_BOUND = 200e-6


@cache
def expressions():
    sizes = MODEL.sizes_of(VALUES, CHOICES)
    return MODEL.figures(sizes, **{name: CHOICES[name] for name in MODEL.FIGURE_CHOICES})


@cache
def tt(handover=0.1):
    """Every figure at tt from the recorded unit figures, with the settings above and the hand-over given."""
    raw = units.parse((CASES / "units_tt.log").read_text(), "tt")
    values = {sp.Symbol(name, real=True): value for name, value in units.derive(raw, 1.2, "tt").items()}
    values.update(SETTINGS)
    values[MODEL.handover] = handover
    return {name: float(sp.sympify(expression).xreplace(values)) for name, expression in expressions().items()}


def test_spec_holds_the_bounds_used_here():
    assert SPEC.row("lsb").max == 20
    assert SPEC.row("power_10mhz").max == 200 and SPEC.row("power_10mhz").unit == "uW"
    assert SPEC.row("cover_cts").min == 1.2 and SPEC.target("cover_margin") == 1.1


# CASCADE

def periods(figures):
    """Period at C1 = 0 to 3: each code adds a round trip, and the first two add the hand-over and exit latency."""
    extra = figures["h"] + SETTINGS[MODEL.exit_latency] * figures["t_rt"]
    return [figures["period_min"] + code * figures["t_rt"] + min(code, 2) * extra for code in range(4)]


@pytest.mark.parametrize("handover, largest", [(0.1, (0, 1)), (-0.05, (2,))])
def test_ccds_step_is_the_largest_change(handover, largest):
    figures = tt(handover)
    assert figures["h"] == pytest.approx(handover * figures["t_rt"], rel=1e-12)
    found = periods(figures)
    changes = [later - earlier for earlier, later in zip(found, found[1:])]
    assert [index for index, change in enumerate(changes) if change == pytest.approx(max(changes))] == list(largest)
    assert min(changes) < max(changes) * (1 - 0.01)
    assert figures["step_ccds"] == pytest.approx(max(changes), rel=1e-12)
    assert figures["range_ccds"] == pytest.approx(found[-1] - found[0], rel=1e-12)


@pytest.mark.parametrize("handover", [0.1, -0.05])
def test_every_cover_is_range_over_the_step_before(handover):
    figures = tt(handover)
    for stage, before in (("cts", "ccds"), ("fts1", "cts"), ("fts2", "fts1")):
        assert figures[f"cover_{stage}"] == pytest.approx(figures[f"range_{stage}"] / figures[f"step_{before}"],
                                                          rel=1e-12)


def test_lsb_is_the_fts2_step():
    figures = tt()
    assert figures["lsb"] == figures["step_fts2"] > 0
    assert figures["range_fts2"] == pytest.approx(MODEL.FTS2_CELLS * figures["lsb"], rel=1e-12)


# WINDOW

def test_shortest_round_trip_gives_the_row_power():
    figures = tt()
    shortest = MODEL.window({"tt": figures}, SPEC)["t_rt_shortest"]
    ring = figures["energy_rt"] * figures["inner_share"]
    other = figures["power"] - ring / figures["t_rt"]
    assert other + ring / shortest == pytest.approx(POWER_BOUND, rel=1e-6)
    assert other + ring / (shortest * (1 - 1e-4)) > POWER_BOUND
    assert (shortest < figures["t_rt"]) == (figures["power"] < POWER_BOUND)


def test_longest_round_trip_is_covered_exactly():
    figures = tt()
    longest = MODEL.window({"tt": figures}, SPEC)["t_rt_longest"]["tt"]
    step = figures["step_ccds"] * longest / figures["t_rt"]
    assert figures["range_cts"] / step == pytest.approx(1.2 * 1.1, rel=1e-12)


@pytest.mark.parametrize("ratios, worst", [
    ({"ss": 1.3, "ff": 0.8}, "ss"),
    ({"ss": 0.9, "ff": 1.2}, "ff"),
    ({"ss": 0.9, "ff": 0.8}, "tt"),
])
def test_largest_tt_lsb_meets_the_row_at_the_worst_corner(ratios, worst):
    figures = tt()
    by_corner = {"tt": figures, **{corner: dict(figures, lsb=figures["lsb"] * ratio) for corner, ratio in ratios.items()}}
    largest = MODEL.window(by_corner, SPEC)["lsb_tt_largest"]
    scaled = {corner: largest * found["lsb"] / figures["lsb"] for corner, found in by_corner.items()}
    assert scaled[worst] == pytest.approx(LSB_BOUND, rel=1e-12)
    assert all(value <= LSB_BOUND * (1 + 1e-12) for value in scaled.values())


# CONSTRAINTS

def test_constraints_follow_the_spec():
    rules = {rule.name: rule for rule in MODEL.constraints(SPEC)}
    assert rules["lsb"].max == pytest.approx(LSB_BOUND) and rules["lsb"].corners == ("tt", "ss", "ff")
    assert rules["power"].max == pytest.approx(POWER_BOUND) and rules["power"].corners == ("tt",)
    assert rules["f_max"].min == pytest.approx(300e6 * 1.05)
    for stage in ("cts", "fts1", "fts2"):
        assert rules[f"cover_{stage}"].min == pytest.approx(1.32)


@pytest.mark.parametrize("name, value, met", [
    ("power", POWER_BOUND, True),
    ("power", POWER_BOUND * 1.001, False),
    ("cover_cts", 1.32, True),
    ("cover_cts", 1.3199, False),
])
def test_margin_at_and_past_a_bound(name, value, met):
    rule = next(rule for rule in MODEL.constraints(SPEC) if rule.name == name)
    assert (rule.margin(value) >= -1e-12) == met


# SIZES

@pytest.mark.parametrize("length", [0.2, 0.8])
def test_values_of_inverts_sizes_of(length):
    choices = dict(CHOICES, stdc_length=length)
    assert MODEL.values_of(MODEL.sizes_of(VALUES, choices)) == (VALUES, {"stdc_length": length})


def broken(edit):
    sizes = copy.deepcopy(MODEL.sizes_of(VALUES, CHOICES))
    edit(sizes)
    return sizes


@pytest.mark.parametrize("edit, message", [
    (lambda s: s["dco_stdc"].update(MN2=(0.445, 0.2)), r"\[dco_stdc\] MN1, MN2 differ in w"),
    (lambda s: s["dco_dcv"].update(MP2=(0.3, 0.4)), r"\[dco_dcv\] MN2, MP2 differ in l"),
    (lambda s: s["dco_hdc"].update(MP3=(0.335, 0.13)), r"\[dco_hdc\] MP2, MP3 differ in w"),
    (lambda s: s["dco_dcv"].update(MP1=(0.605, 0.13)), r"\[dco_dcv\] MP1 must be 0.6 / 0.13 um"),
    (lambda s: s["dco_dcv"].update(MN1=(0.3, 0.2)), r"\[dco_dcv\] MN1 must be 0.3 / 0.13 um"),
    (lambda s: s["dco_dcv"].pop("MN1"), r"\[dco_dcv\] MN1 must be 0.3 / 0.13 um"),
    (lambda s: s.pop("dco_mux"), r"the sizes hold no \[dco_mux\]"),
    (lambda s: s["dco_hdc"].pop("MN3"), r"\[dco_hdc\] gives no size for MN3"),
    (lambda s: s["dco_stdc"].update(MN3=(0.3, 0.3)), r"\[dco_stdc\] the devices differ in length"),
    (lambda s: s["dco_hdc"].update(MP1=(0.61, 0.2)), r"\[dco_hdc\] every device must be 0.13 um long"),
])
def test_values_of_refuses_sizes_the_search_cannot_give(edit, message):
    with pytest.raises(ValueError, match=message):
        MODEL.values_of(broken(edit))
