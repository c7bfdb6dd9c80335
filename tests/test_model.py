import copy
import re
from functools import cache
from pathlib import Path

import numpy as np
import pytest
import sympy as sp

from jacsize import mismatch, size, spec, units

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
MODEL = size.load_model(ROOT / "designs" / "dco")
SPEC = spec.load("designs/dco", root=ROOT)

VALUES = {
    "stdc_stack_n": 0.44, "stdc_stack_p": 0.83, "stdc_feedback_n": 0.3, "stdc_feedback_p": 0.3,
    "hdc_inverter_n": 0.515, "hdc_inverter_p": 0.61, "hdc_tristate_n": 0.345, "hdc_tristate_p": 0.34,
    "dcv_varactor_n": 0.305, "dcv_varactor_p": 0.3, "dcv_varactor_l": 0.35,
    "mux_n": 0.825, "mux_p": 1.115, "demux_n": 0.78, "demux_p": 0.81,
    "cts_inverter_n": 0.6, "cts_inverter_p": 0.8, "cts_tristate_n": 0.35, "cts_tristate_p": 0.35,
    "return_n": 0.3, "return_p": 0.45,
}
CHOICES = {"stdc_length": 0.2, "return_length": 0.2, "cts_cells": 2, "cts_enabled": 1, "fts2_buffers": 2}
SETTINGS = {
    MODEL.vdd: 1.2,
    MODEL.clock_pin: 2.8e-15,
    MODEL.flop_energy: 5.15e-14,
    MODEL.count_energy: 1.244e-13,
    MODEL.wire: 1.5e-15,
    MODEL.handover: 0.1,
    MODEL.exit_latency: 0,
    MODEL.frequency: 1e7,
    **{MODEL.path_delay[key]: paths["tt"] * 1e-12 for key, _, _, _, paths in MODEL.CHECKS},
    **{MODEL.fixed_figure[name]: values["tt"] * 1e-12 for name, values in MODEL.FIXED_FIGURES.items()},
}
LSB_BOUND = 20e-12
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
    values.update({sp.Symbol(name, real=True): value
                   for name, value in units.read_pelgrom(CASES / "pelgrom_tt.json").figures.items()})
    values.update(SETTINGS)
    values[MODEL.handover] = handover
    names = list(expressions())
    free = sorted(set().union(*(sp.sympify(expressions()[name]).free_symbols for name in names)), key=str)
    function = sp.lambdify(free, [expressions()[name] for name in names], modules="math", cse=True)
    return dict(zip(names, (float(value) for value in function(*(values[symbol] for symbol in free)))))


def test_spec_holds_the_bounds_used_here():
    assert SPEC.row("lsb").max == 20
    assert SPEC.row("power_10mhz").max == 200 and SPEC.row("power_10mhz").unit == "uW"
    assert SPEC.row("cover_cts").min == 1.2
    for stage in ("cts", "fts1", "fts2"):
        assert SPEC.row(f"cover_{stage}_mc").min == 1.2 and SPEC.row(f"cover_{stage}_mc").samples == 40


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
    scale = longest / figures["t_rt"]
    assert min(figures["range_cts"] / step, figures["cover_cts_mc"] / scale) == pytest.approx(1.2, rel=1e-12)


@pytest.mark.parametrize("nominal, sampled", [(1.5, 1.3), (1.3, 1.5)])
def test_longest_round_trip_takes_the_lesser_cover(nominal, sampled):
    figures = dict(tt(), cover_cts=nominal, cover_cts_mc=sampled)
    longest = MODEL.window({"tt": figures}, SPEC)["t_rt_longest"]["tt"]
    assert longest == pytest.approx(figures["t_rt"] * 1.3 / 1.2, rel=1e-12)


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
        assert rules[f"cover_{stage}"].min == pytest.approx(1.2) and rules[f"cover_{stage}"].hard
        sampled = rules[f"cover_{stage}_mc"]
        assert sampled.min == pytest.approx(1.2) and sampled.hard and sampled.corners is None


@pytest.mark.parametrize("name, value, met", [
    ("power", POWER_BOUND, True),
    ("power", POWER_BOUND * 1.001, False),
    ("cover_cts", 1.2, True),
    ("cover_cts", 1.1999, False),
    ("cover_fts2_mc", 1.2, True),
    ("cover_fts2_mc", 1.1999, False),
])
def test_margin_at_and_past_a_bound(name, value, met):
    rule = next(rule for rule in MODEL.constraints(SPEC) if rule.name == name)
    assert (rule.margin(value) >= -1e-12) == met


# SIZES

@pytest.mark.parametrize("length, back", [(0.2, 0.3), (0.8, 0.13)])
def test_values_of_inverts_sizes_of(length, back):
    choices = dict(CHOICES, stdc_length=length, return_length=back)
    assert MODEL.values_of(MODEL.sizes_of(VALUES, choices)) == (VALUES, {"stdc_length": length,
                                                                      "return_length": back})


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
    (lambda s: s["dco_ret"].update(MN1=(0.3, 0.3)), r"\[dco_ret\] the devices differ in length"),
    (lambda s: s["dco_cts"].update(MN1=(0.3, 0.2)), r"\[dco_cts\] every device must be 0.13 um long"),
    (lambda s: s.pop("dco_ret"), r"the sizes hold no \[dco_ret\]"),
    (lambda s: s["dco_hdc"].update(MP1=(0.61, 0.2)), r"\[dco_hdc\] every device must be 0.13 um long"),
])
def test_values_of_refuses_sizes_the_search_cannot_give(edit, message):
    with pytest.raises(ValueError, match=message):
        MODEL.values_of(broken(edit))


# MISMATCH

def unit_values():
    raw = units.parse((CASES / "units_tt.log").read_text(), "tt")
    values = {sp.Symbol(name, real=True): value for name, value in units.derive(raw, 1.2, "tt").items()}
    values.update({sp.Symbol(name, real=True): value
                   for name, value in units.read_pelgrom(CASES / "pelgrom_tt.json").figures.items()})
    values.update(SETTINGS)
    return values


def sizes():
    return MODEL.sizes_of(VALUES, CHOICES)


def test_every_device_draws_its_own_shifts():
    cell, draws = MODEL.drawn(sizes()["dco_hdc"], "x")
    assert len(draws) == len(set(draws)) == 2 * 6
    assert set(cell[MODEL.SHIFTS]) == {"MP1", "MP2", "MP3", "MN1", "MN2", "MN3"}
    assert [name for name, _ in MODEL.devices(cell)] == [name for name in sizes()["dco_hdc"]]


def test_drawn_cells_at_zero_draws_are_the_nominal_cells():
    hdc, dcv, stdc = sizes()["dco_hdc"], sizes()["dco_dcv"], sizes()["dco_stdc"]
    node = MODEL.hdc_input(hdc) + MODEL.hdc_output(hdc)
    cell, draws = MODEL.drawn(hdc, "cell")
    before, more = MODEL.drawn(hdc, "before")
    trigger, trigger_draws = MODEL.drawn(stdc, "trigger")
    load, load_draws = MODEL.drawn(dcv, "load")
    zero = {draw: 0 for draw in draws + more + trigger_draws + load_draws}
    pairs = [
        (MODEL.hdc_step(cell, node, before)[0], MODEL.hdc_step(hdc, node)[0]),
        (sum(MODEL.chain_delay(MODEL.hdc_edges(cell), node, MODEL.hdc_edges(before))),
         sum(MODEL.chain_delay(MODEL.hdc_edges(hdc), node))),
        (sum(MODEL.dcv_step(load, MODEL.hdc_edges(cell))), sum(MODEL.dcv_step(dcv, MODEL.hdc_edges(hdc)))),
        (sum(MODEL.stdc_delay(trigger, node, 5e-11, 5e-11)[:2]), sum(MODEL.stdc_delay(stdc, node, 5e-11, 5e-11)[:2])),
    ]
    values = unit_values()
    for drawn_figure, nominal in pairs:
        found = float(sp.sympify(drawn_figure).xreplace(zero).xreplace(values))
        assert found == pytest.approx(float(sp.sympify(nominal).xreplace(values)), rel=1e-12)


@pytest.mark.parametrize("figure", ["hdc_step", "dcv_step", "trigger"])
def test_first_order_spread_against_a_seeded_draw(figure):
    hdc, dcv, stdc = sizes()["dco_hdc"], sizes()["dco_dcv"], sizes()["dco_stdc"]
    node = MODEL.hdc_input(hdc) + MODEL.hdc_output(hdc) + 2 * MODEL.wire
    cell, draws = MODEL.drawn(hdc, "cell")
    before, more = MODEL.drawn(hdc, "before")
    draws += more
    if figure == "hdc_step":
        expression = MODEL.hdc_step(cell, node, before)[0]
    elif figure == "dcv_step":
        load, more = MODEL.drawn(dcv, "load")
        draws += more
        expression = sum(MODEL.dcv_step(load, MODEL.hdc_edges(cell)))
    else:
        trigger, more = MODEL.drawn(stdc, "trigger")
        draws += more
        rise, fall = MODEL.hdc_edges(before)
        expression = sum(MODEL.stdc_delay(trigger, node, rise.ramp(node), fall.ramp(node))[:2])
    values = unit_values()
    expression = sp.sympify(expression).xreplace(values)
    predicted = float(sp.sympify(MODEL.spread(expression, draws)).xreplace(values))
    function = sp.lambdify(draws, expression, modules="numpy")
    samples = np.random.default_rng(3).standard_normal((len(draws), 4000))
    found = np.asarray(function(*samples), dtype=float)
    assert predicted == pytest.approx(found.std(), rel=0.1)


def test_the_testbench_step_holds_both_chains():
    values = unit_values()
    bench = MODEL.bench_spread(sizes())
    figures = tt()
    assert float(sp.sympify(bench["dcv_step_ps"]).xreplace(values)) > 2 * figures["sd_lsb"]


def test_covers_in_the_worst_sample_follow_the_spreads():
    figures = tt()
    for name, span, step, cells in (("cts", "range_cts", "step_ccds", 1), ("fts1", "range_fts1", "step_cts", 4),
                                    ("fts2", "range_fts2", "step_fts1", 7)):
        expected = mismatch.worst_cover(figures[span], figures[f"sd_{span}"], figures[step], figures[f"sd_{step}"],
                                        cells)
        assert figures[f"cover_{name}_mc"] == pytest.approx(expected, rel=1e-9)
        assert figures[f"cover_{name}_mc"] < figures[f"cover_{name}"]


def test_bare_threshold_devices_match_the_testbench():
    deck = (ROOT / "designs" / "dco" / "benches" / "cells.sp").read_text()
    found = {}
    for name, kind in (("stdc_vtn_v", "nmos"), ("stdc_vtp_v", "pmos")):
        w, l = re.search(rf"^XM{kind[0].upper()}T \S+ \S+ \S+ \S+ sg13_lv_{kind} w=([\d.]+)u l=([\d.]+)u", deck,
                         re.M).groups()
        found[name] = (kind[0], float(w), float(l))
    assert found == MODEL.BENCH_DEVICES


# CONTROL UNIT

def test_control_checks_take_the_predicted_budgets_over_the_recorded_paths():
    figures = tt()
    checks = {name: (key, kind, paths) for key, name, kind, _, paths in MODEL.CHECKS}
    key, kind, paths = checks["exit decision within a pass"]
    assert kind == "max"
    assert figures[key] == pytest.approx(figures["t_rt"] / 2 / (paths["tt"] * 1e-12), rel=1e-9)
    key, kind, paths = checks["exit hold at the demux"]
    assert kind == "min"
    assert figures[key] == pytest.approx(paths["tt"] * 1e-12 / figures["t_demux"], rel=1e-9)
    key, _, paths = checks["live latch of half 0 cleared within a pass"]
    clear = MODEL.FIXED_FIGURES["clear"]["tt"] * 1e-12
    assert figures[key] == pytest.approx((figures["t_rt"] / 2 - clear) / (paths["tt"] * 1e-12), rel=1e-9)


def test_every_recorded_check_is_a_constraint_at_its_corners():
    rules = {rule.name: rule for rule in MODEL.constraints(SPEC)}
    for key, name, _, _, paths in MODEL.CHECKS:
        rule = rules[f"control: {name}"]
        assert rule.figure == key and rule.min == 1.0 and set(rule.corners) == set(paths)


def test_budgets_follow_the_figures():
    figures = tt()
    found = MODEL.budgets(figures)
    assert found["figures.round_trip"] == figures["t_rt"]
    assert found["figures.outer"] == pytest.approx(figures["period_min"] / 2 - figures["t_mux"] - figures["t_stdc"]
                                                   - figures["t_demux"])
    assert found["figures.lead"] == pytest.approx(figures["t_fts1"] + figures["t_fts2"])
    assert found["slews.RT.rise"] == pytest.approx(0.6 * figures["ramp_rt_rise"])
    assert {f"{table}.{key}" for table, key in MODEL.TIMING_BUDGETS} <= set(found)
    assert set(MODEL.LOOP_DELAYS.values()) <= set(found)


def test_the_checks_and_the_budgets_take_the_same_predicted_figures():
    figures = tt()
    assert set(MODEL.control_figures(figures)) == set(MODEL.BUDGET_FIGURES)
    found = MODEL.budgets(figures)
    for name, value in MODEL.control_figures(figures).items():
        assert found[f"figures.{name}"] == value
