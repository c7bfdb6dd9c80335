import copy
import math
import tomllib
from functools import cache
from pathlib import Path

import pytest
import sympy as sp

from jacsize import size, spec, units
from jacsize.spec import SpecError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
DESIGN = ROOT / "designs" / "dco"
MODULE = size.load_model(DESIGN)
THIRD = size.load_model(DESIGN, "third")
SPEC = spec.load("designs/dco", root=ROOT)
DECK = tomllib.loads((CASES / "stage_energies_tt.toml").read_text())

VALUES = {
    "stdc_stack_n": 0.42, "stdc_stack_p": 0.66, "stdc_feedback_n": 0.3, "stdc_feedback_p": 0.3,
    "hdc_inverter_n": 1.21, "hdc_inverter_p": 1.615, "hdc_tristate_n": 0.695, "hdc_tristate_p": 2.0,
    "dcv_varactor_n": 0.3, "dcv_varactor_p": 0.3, "dcv_varactor_l": 0.975,
    "cts_inverter_n": 1.23, "cts_inverter_p": 1.335, "cts_tristate_n": 0.3, "cts_tristate_p": 0.3,
    "return_n": 0.375, "return_p": 0.375, "mux_inner_n": 0.675, "mux_inner_p": 1.13, "mux_outer_n": 1.345,
    "mux_outer_p": 2.255, "demux_inner_n": 0.4, "demux_inner_p": 0.6, "latch_n": 0.855, "latch_p": 1.3,
    **{f"{element}_{path}_{kind}": width for element in ("entry", "exit")
       for path, kind, width in (("direct", "n", 0.4), ("direct", "p", 0.6), ("complement", "n", 0.7),
                                 ("complement", "p", 1.0))},
    **{f"{element}_inverter_{kind}": width for element in ("entry", "exit") for kind, width in (("n", 0.3), ("p", 0.45))},
}
CHOICES = {"stdc_length": 0.2, "return_length": 0.6, "cts_cells": 4, "cts_enabled": 1, "fts2_buffers": 2}
SETTINGS = {
    MODULE.vdd: 1.2, MODULE.clock_pin: 9.34e-15, MODULE.flop_energy: 5.15e-14, MODULE.count_energy: 1.244e-13,
    MODULE.wire: 1.6e-15, MODULE.handover: 0.1, MODULE.exit_latency: 0, MODULE.frequency: 1e7,
    MODULE.handover_time: 96e-12, MODULE.exit_passes: 0, MODULE.exit_energy: 20e-15, MODULE.exit_pin: 5.7e-15,
    **{MODULE.stage_energy[kind]: DECK[f"e_{kind}"] for kind in MODULE.SHORT_CIRCUIT},
    **{MODULE.stage_delay[name]: DECK[f"d_{name}"] for name in MODULE.stage_delay},
    **{MODULE.path_delay[key]: paths["tt"] * 1e-12 for key, _, _, _, paths in MODULE.CHECKS},
    **{MODULE.fixed_figure[name]: values["tt"] * 1e-12 for name, values in MODULE.FIXED_FIGURES.items()},
}
ALTERNATION = 6e-12


def unit_values():
    raw = units.parse((CASES / "units_tt.log").read_text(), "tt")
    values = {sp.Symbol(name, real=True): value for name, value in units.derive(raw, 1.2, "tt").items()}
    values.update({sp.Symbol(name, real=True): value
                   for name, value in units.read_pelgrom(CASES / "pelgrom_tt.json").figures.items()})
    values.update(SETTINGS)
    return values


@cache
def function(names=None, variable=None):
    """Figures at tt as a function of one variable's value (or of nothing), from the recorded unit figures."""
    symbol = sp.Symbol(variable, positive=True) if variable else None
    values = dict(VALUES, **({variable: symbol} if variable else {}))
    sizes = THIRD.sizes_of(values, CHOICES)
    expressions = THIRD.figures(sizes, cts_cells=4, cts_enabled=1, fts2_buffers=2)
    names = names or tuple(expressions)
    known = unit_values()
    reduced = [sp.sympify(sp.sympify(expressions[name]).xreplace(known)) for name in names]
    free = set().union(*(expression.free_symbols for expression in reduced))
    assert free <= ({symbol} if symbol else set()), f"unset symbols {free}"
    compiled = sp.lambdify([symbol] if symbol else [], reduced, modules="math")
    return names, compiled


@cache
def tt():
    names, compiled = function()
    return dict(zip(names, (float(value) for value in compiled())))


# SPLIT OF C1

@pytest.mark.parametrize("c1, k0, k1", [
    (0, 0, 0), (1, 0, 1), (2, 2, 0), (3, 2, 1), (4, 2, 2), (5, 2, 3), (6, 4, 2), (7, 4, 3), (8, 4, 4), (9, 4, 5),
    (510, 256, 254), (511, 256, 255), (512, 256, 256), (513, 256, 257), (1022, 512, 510), (1023, 512, 511),
])
def test_split_of_c1(c1, k0, k1):
    assert MODULE.split(c1) == (k0, k1)
    assert k0 + k1 == c1
    assert k0 % 2 == 0 and k1 % 2 == c1 % 2
    assert abs(k0 - k1) <= 2 and max(k0, k1) <= 2 ** (MODULE.COUNTER_BITS - 1)
    halves = (k0 > 0) + (k1 > 0)
    assert halves == {0: 0, 1: 1, 2: 1}.get(c1, 2)


@pytest.mark.parametrize("c1", [-1, 1024, 2.0, "3", True, None])
def test_split_refuses_a_code_that_is_not_one(c1):
    with pytest.raises(ValueError, match="is not a code of 10 bits"):
        MODULE.split(c1)


@pytest.mark.parametrize("c1", [1, 3, 5, 513, 1023])
def test_an_odd_code_flips_s_once_per_period_and_an_even_code_never(c1):
    loop = {"entry": {(d, s): (1e-12, d if s else MODULE.flip(d)) for d in ("rise", "fall") for s in (0, 1)},
            "exit": {(source, d, s): (1e-12,) for source in ("outer", "inner") for d in ("rise", "fall") for s in (0, 1)},
            "passes": {"rise": 1e-9, "fall": 1e-9}}
    for s in (0, 1):
        k0, k1 = MODULE.split(c1)
        _, after_first = MODULE.half(loop, "rise", s, k0, 0, 0, 0)
        _, after = MODULE.half(loop, "fall", after_first, k1, 0, 0, 0)
        assert after_first == s
        assert after == 1 - s
        _, kept = MODULE.half(loop, "fall", s, MODULE.split(c1 - 1)[1], 0, 0, 0)
        assert kept == s


# LARGEST STEP AND SIGNED FIGURES

@pytest.mark.parametrize("codes, step", [
    ([[10, 12], [20, 23], [30, 31]], 13),
    ([[12, 10], [23, 20], [31, 30]], 13),
    ([[10], [13], [30]], 17),
    ([[10], [27], [30]], 17),
])
def test_largest_step_takes_the_slowest_later_period_less_the_fastest_earlier(codes, step):
    assert MODULE.largest_step(codes) == step
    symbols = [[sp.Symbol(f"t{index}_{variant}") for variant in range(len(periods))]
               for index, periods in enumerate(codes)]
    expression = MODULE.largest_step(symbols)
    values = {symbol: value for row, periods in zip(symbols, codes) for symbol, value in zip(row, periods)}
    assert float(expression.xreplace(values)) == step


@pytest.mark.parametrize("codes", [[], [[1, 2]], [[1], []]])
def test_largest_step_needs_two_codes_with_periods(codes):
    with pytest.raises(ValueError, match="at least two codes"):
        MODULE.largest_step(codes)


@pytest.mark.parametrize("first, second, chosen", [(3, -5, -5), (-5, 3, -5), (5, -3, 5), (-3, 5, 5)])
def test_signed_largest_keeps_the_sign_of_the_larger_magnitude(first, second, chosen):
    a, b = sp.symbols("a b", real=True)
    assert float(MODULE.signed_largest(a, b).xreplace({a: first, b: second})) == chosen


@pytest.mark.parametrize("values", [(1.0, 2.0), (2.0, 1.0)])
def test_greatest_and_least_in_both_orders(values):
    x, y = sp.symbols("x y", real=True)
    assert MODULE.greatest(*values) == 2.0 and MODULE.least(*values) == 1.0
    found = {x: values[0], y: values[1]}
    assert float(MODULE.greatest(x, y).xreplace(found)) == 2.0
    assert float(MODULE.least(x, y).xreplace(found)) == 1.0


# PERIOD MODEL

def test_each_c1_step_adds_a_pass_and_the_first_of_each_half_the_hand_over():
    figures = tt()
    t_pass, handover = figures["t_pass"], SETTINGS[MODULE.handover_time]
    assert figures["t_rt"] == pytest.approx(figures["t_pass_a"] + figures["t_pass_b"], rel=1e-12)
    # an even code keeps s, so its period grows by whole round trips, and by a hand-over for each half that
    # starts to run inside; such a half also leaves on an edge of the inner tri-state, not the outer one
    loop = tt_loop()
    known = unit_values()

    def exit_arc(source, direction):
        return float(sp.sympify(loop["exit"][(source, direction, 0)][0]).xreplace(known))

    periods = {code: tt_period(code) for code in (0, 2, 4, 6)}
    # half 0 enters on a rising ENTRY, so M falls at s = 0; half 1 enters falling and M rises
    assert periods[2] - periods[0] == pytest.approx(2 * t_pass + handover + exit_arc("inner", "fall")
                                                    - exit_arc("outer", "fall"), rel=1e-9)
    assert periods[4] - periods[2] == pytest.approx(2 * t_pass + handover + exit_arc("inner", "rise")
                                                    - exit_arc("outer", "rise"), rel=1e-9)
    assert periods[6] - periods[4] == pytest.approx(2 * t_pass, rel=1e-9)


@cache
def tt_loop():
    sizes = THIRD.sizes_of(VALUES, CHOICES)
    hdc, dcv, entry = sizes["dco_hdc"], sizes["dco_dcv"], sizes["dco_pol_entry"]
    fine = MODULE.fine_stages(hdc, dcv, 2, {}, last_load=MODULE.pol_input(entry))
    rise, fall = fine["edges"]
    node = fine["nodes"][-1]
    return MODULE.ccds(sizes, (rise.ramp(node), fall.ramp(node)))


def tt_period(code, s=0):
    expression = MODULE.period(tt_loop(), code, s, "rise", 0, MODULE.handover_time, MODULE.exit_passes)
    return float(sp.sympify(expression).xreplace(unit_values()))


def test_ccds_step_is_the_largest_change_over_the_variants_of_c1_0_to_5():
    figures = tt()
    variants = {code: [tt_period(code, s) for s in (0, 1)] for code in range(6)}
    # the periods from an entry of half 1 differ at odd codes, and the step takes them too
    assert figures["step_ccds"] >= max(max(variants[code + 1]) - min(variants[code]) for code in range(5)) - 1e-18
    assert figures["alternation_rise"] == pytest.approx(variants[1][1] - variants[1][0], rel=1e-9)
    assert figures["even_difference"] == pytest.approx(variants[2][1] - variants[2][0], rel=1e-9)


def test_bypass_pass_is_the_slower_value_of_s():
    figures = tt()
    assert figures["bypass_pass"] == max(figures["bypass_pass_s0"], figures["bypass_pass_s1"])
    assert figures["period_min"] == pytest.approx(2 * (figures["bypass_pass"] + figures["t_outer"]), rel=1e-9)


# ALTERNATION CONSTRAINT

def rules(name):
    return [rule for rule in THIRD.constraints(SPEC) if rule.figure == name]


@pytest.mark.parametrize("figure", ["alternation_rise", "alternation_fall", "even_difference",
                                    "element_entry_difference", "element_exit_difference"])
@pytest.mark.parametrize("value, met", [(5.99e-12, True), (6.01e-12, False), (-5.99e-12, True), (-6.01e-12, False)])
def test_alternation_bound_on_both_sides(figure, value, met):
    found = rules(figure)
    assert len(found) == 2 and all(rule.hard and rule.corners == ("tt",) for rule in found)
    assert all(rule.margin(value) >= 0 for rule in found) == met


def crossing(figure, variable, target, low, high):
    """The value of one size variable at which a figure crosses target, by bisection."""
    names, compiled = function((figure,), variable)

    def value(x):
        return compiled(x)[0] - target

    if (value(low) < 0) == (value(high) < 0):
        pytest.fail(f"{figure} does not cross {target * 1e12:g} ps over {variable} from {low} to {high} um")
    for _ in range(60):
        middle = (low + high) / 2
        if (value(middle) < 0) == (value(low) < 0):
            low = middle
        else:
            high = middle
    return (low + high) / 2, value


def test_alternation_constraint_with_sizes_just_inside_and_just_past_the_bound():
    edge, value = crossing("alternation_rise", "return_n", -ALTERNATION, 0.3, 2.0)
    rule = next(rule for rule in rules("alternation_rise") if rule.min is not None)
    found = [value(edge + step) + -ALTERNATION for step in (-0.002, 0.002)]
    inside = [figure for figure in found if figure >= -ALTERNATION]
    past = [figure for figure in found if figure < -ALTERNATION]
    assert len(inside) == len(past) == 1
    assert rule.margin(inside[0]) >= 0 and rule.margin(past[0]) < 0


# SHORT-CIRCUIT TERM AND SETTINGS

def test_short_circuit_term_is_the_deck_less_the_model_charge():
    known = unit_values()
    term = float(sp.sympify(MODULE.short_circuit("inv", 0.13)).xreplace(known))
    cell = {"MN1": (1.0, 0.13), "MP1": (1.5, 0.13)}
    charge = float(sp.sympify(MODULE.drains(cell, "MN1", "MP1") + MODULE.gates(cell, "MN1", "MP1")).xreplace(known))
    assert term == pytest.approx((DECK["e_inv_130"] - 1.2 ** 2 * charge) / 2.5, rel=1e-12)
    assert tt()["energy_ring"] > tt()["energy_ring_cv2"]


@pytest.mark.parametrize("kind, length", [("inv", 0.25), ("trigger", 0.13), ("trigger", 0.6)])
def test_short_circuit_refuses_a_stage_the_deck_has_not_measured(kind, length):
    with pytest.raises(ValueError, match="has no stage"):
        MODULE.short_circuit(kind, length)
    with pytest.raises(ValueError, match="has no stage"):
        MODULE.calibration(kind, length)


@pytest.mark.parametrize("kind, length", [("inv", 0.13), ("inv", 0.6), ("tristate", None), ("trigger", 0.3)])
def test_calibration_is_the_deck_over_the_model_for_each_edge(kind, length):
    known = unit_values()
    scale = MODULE.calibration(kind, length)
    rise, fall = (float(sp.sympify(value).xreplace(known)) for value in MODULE.chain_prediction(kind, length))
    name = f"{kind}_{MODULE.tag(0.13 if length is None else length)}"
    assert float(sp.sympify(scale["rise"]).xreplace(known)) == pytest.approx(DECK[f"d_{name}_rise"] / rise, rel=1e-12)
    assert float(sp.sympify(scale["fall"]).xreplace(known)) == pytest.approx(DECK[f"d_{name}_fall"] / fall, rel=1e-12)
    # a chain of its own kind is within a few tenths of the equations at tt, which a swapped edge would break
    assert 0.7 < DECK[f"d_{name}_rise"] / rise < 1.5 and 0.7 < DECK[f"d_{name}_fall"] / fall < 1.5


class FakeLibrary:
    def pin_capacitance(self, cell, pin):
        return 5.7e-15

    def energy(self, cell, pin, table, slew, load=None, related_pin=None, when=None):
        return 6e-15


def fake_units():
    """The recorded tt figures at every corner, the unit drive resistances of ss and ff scaled as the kit's."""
    raw = units.parse((CASES / "units_tt.log").read_text(), "tt")
    figures = units.derive(raw, 1.2, "tt")
    out = {}
    for name, scale in (("tt", 1.0), ("ss", 3861.0 / 2335.0), ("ff", 1571.0 / 2335.0)):
        found = dict(figures, r_n_130=figures["r_n_130"] * scale, r_p_130=figures["r_p_130"] * scale)
        out[name] = units.Units(name, 1.2, found)
    return out


def measured(drop=None, garble=None, **changes):
    found = {name: DECK[name] for name in MODULE.DECK_FIGURES}
    found.pop(drop, None)
    if garble:
        found[garble] = "nan"
    found.update(changes)
    return {"flop_toggle": {"flop_energy": 5.15e-14}, "short_circuit": found}


def test_settings_scale_the_hand_over_as_a_pass():
    found = THIRD.settings(SPEC, "ss", FakeLibrary(), measured(), units=fake_units())
    assert found[MODULE.handover_time] == pytest.approx(96e-12 * 3861.0 / 2335.0, rel=1e-9)
    assert found[MODULE.exit_pin] == 5.7e-15
    assert found[MODULE.exit_energy] == pytest.approx(12e-15 + MODULE.EXIT_LOAD * 1.08 ** 2, rel=1e-9)


def node_energy(kind, length=None):
    """The model's C V^2 of the deck's stage at tt, the least energy that the deck may report for it."""
    known = unit_values()
    charge = float(sp.sympify(MODULE.short_circuit(kind, length) * 2.5 - MODULE.stage_energy[
        f"{kind}_{MODULE.tag(0.13 if length is None else length)}"]).xreplace(known))
    return -charge


@pytest.mark.parametrize("share, met", [(1.001, True), (0.999, False)])
def test_a_stage_below_its_node_charge_fails(share, met):
    least = node_energy("inv", 0.3)
    given = measured(e_inv_300=least * share)
    if met:
        THIRD.settings(SPEC, "tt", FakeLibrary(), given, units=fake_units())
    else:
        with pytest.raises(SpecError, match="inv_300 stage draws .* less than the model's C V\\^2"):
            THIRD.settings(SPEC, "tt", FakeLibrary(), given, units=fake_units())


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("factor, met", [(1.99, True), (2.01, False), (0.51, True), (0.49, False)])
def test_a_stage_delay_past_twice_or_half_the_model_fails(edge, factor, met):
    rise, fall = (float(sp.sympify(value).xreplace(unit_values())) for value in MODULE.chain_prediction("tristate"))
    given = measured(**{f"d_tristate_130_{edge}": (rise if edge == "rise" else fall) * factor})
    if met:
        THIRD.settings(SPEC, "tt", FakeLibrary(), given, units=fake_units())
    else:
        with pytest.raises(SpecError, match=f"tristate_130 stage's {edge} delay is"):
            THIRD.settings(SPEC, "tt", FakeLibrary(), given, units=fake_units())


@pytest.mark.parametrize("drop, garble, message", [
    ("e_inv_130", None, "printed no e_inv_130"),
    ("d_tristate_130_fall", None, "printed no d_tristate_130_fall"),
    (None, "e_trigger_300", "e_trigger_300 .* is not a positive number"),
    (None, "d_inv_400_rise", "d_inv_400_rise .* is not a positive number"),
])
def test_settings_refuse_a_missing_or_garbled_stage_energy(drop, garble, message):
    with pytest.raises(SpecError, match=message):
        THIRD.settings(SPEC, "tt", FakeLibrary(), measured(drop, garble), units=fake_units())


def test_settings_need_the_unit_figures_of_tt():
    with pytest.raises(SpecError, match="unit figures of tt"):
        THIRD.settings(SPEC, "ss", FakeLibrary(), measured(), units={"ss": fake_units()["ss"]})


# CONTROL CHECKS OF THE THIRD FORM

def write_checks(tmp_path, text):
    (tmp_path / "checks_third.toml").write_text(text)
    return tmp_path


def test_every_second_form_check_is_mapped_or_removed():
    names = {name for _, name, *_ in MODULE.CHECKS}
    mapped = set(MODULE.STAND_IN.values())
    removed = {"exit hold at the demux", "exit hold at the mux", "entry, mux after the entering edge",
               "entry, mux inner before pass 1 returns", "exit at the mux before the exit pass returns"}
    assert {name for key, name, *_ in MODULE.CHECKS if key in mapped} | removed == names
    added = [name for key, name, _, _, paths in MODULE.THIRD_CHECKS if paths is None]
    assert set(added) == {"mux inner on pass 1's RT edge, before its echo returns",
                          "parity flip at the exit element before the exit pass reaches it",
                          "mux outer on the exit pass's RT edge, before its echo returns"}


def test_third_check_limits_take_the_predicted_pass():
    figures = tt()
    checks = {name: key for key, name, *_ in MODULE.THIRD_CHECKS}
    key = checks["mux outer on the exit pass's RT edge, before its echo returns"]
    assert figures[f"limit_{key}"] == pytest.approx(figures["t_return"], rel=1e-12)
    key = checks["live latch of half 0 cleared within a pass"]
    clear = MODULE.FIXED_FIGURES["clear"]["tt"] * 1e-12
    assert figures[f"limit_{key}"] == pytest.approx(figures["t_pass"] - clear, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    ("[[check]\nname = ", "cannot read"),
    ('[[check]]\nname = "a"\nkind = "max"\n', "gives no limit"),
    ('[[check]]\nname = "a"\nkind = "most"\nlimit = "one_pass"\n', "not max, min or recovery"),
    ('[[check]]\nname = "a"\nkind = "max"\nlimit = "one_pass"\nstand_in = "nokit"\n', "does not check"),
    ('[[removed]]\nname = "nokit"\n', "does not check"),
    ('[[check]]\nname = "a"\nkind = "max"\nlimit = "one_pass"\n', "maps no check onto"),
])
def test_a_garbled_or_incomplete_mapping_fails(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        MODULE.read_third_checks(write_checks(tmp_path, text))


# SIZES OF THE THIRD FORM

def test_values_of_inverts_sizes_of():
    assert THIRD.values_of(THIRD.sizes_of(VALUES, CHOICES)) == (VALUES, {"stdc_length": 0.2, "return_length": 0.6})


@pytest.mark.parametrize("edit, message", [
    (lambda s: s.pop("dco_pol_exit"), r"the sizes hold no \[dco_pol_exit\]"),
    (lambda s: s["dco_ret"].pop("MP2"), r"\[dco_ret\] gives no size for MP2"),
    (lambda s: s["dco_ret"].update(MN2=(0.5, 0.6)), r"\[dco_ret\] MN1, MN2 differ, less a skew"),
    (lambda s: s["dco_demux"].update(MP4=(1.4, 0.13)), r"\[dco_demux\] MP2, MP3, MP4 differ in w"),
    (lambda s: s["dco_demux"].update(MN7=(0.35, 0.13)), r"\[dco_demux\] MN7 must be 0.3 / 0.13 um"),
    (lambda s: s["dco_pol_entry"].update(MN4=(0.7, 0.2)), r"\[dco_pol_entry\] every device must be 0.13 um long"),
])
def test_values_of_refuses_sizes_the_search_cannot_give(edit, message):
    sizes = copy.deepcopy(THIRD.sizes_of(VALUES, CHOICES))
    edit(sizes)
    with pytest.raises(ValueError, match=message):
        THIRD.values_of(sizes)


# WINDOW IN PASSES

def test_shortest_pass_gives_the_row_power():
    figures = tt()
    window = THIRD.window({"tt": figures}, SPEC)
    ring = figures["energy_rt"] * figures["inner_share"]
    other = figures["power"] - ring / figures["t_rt"]
    assert other + ring / (2 * window["t_pass_shortest"]["row"]) == pytest.approx(200e-6, rel=1e-9)
    assert other + ring / (2 * window["t_pass_shortest"]["target"]) == pytest.approx(150e-6, rel=1e-9)


def test_a_power_bound_that_the_rest_reaches_leaves_no_pass():
    figures = tt()
    rest = figures["power"] - figures["energy_rt"] / figures["t_rt"] * figures["inner_share"]
    found = THIRD.window({"tt": dict(figures, power=figures["power"] + 200e-6 - rest)}, SPEC)
    assert found["t_pass_shortest"] == {"row": None, "target": None}
    lines = THIRD.window_lines(found)
    assert "the power row needs no pass, because the rest of the power reaches it" in lines[1]


@pytest.mark.parametrize("nominal, sampled", [(1.5, 1.3), (1.3, 1.5)])
def test_longest_pass_takes_the_lesser_cover(nominal, sampled):
    figures = dict(tt(), cover_cts=nominal, cover_cts_mc=sampled)
    longest = THIRD.window({"tt": figures}, SPEC)["t_pass_longest"]["tt"]
    assert longest == pytest.approx(figures["t_pass"] + figures["step_ccds"] * (1.3 / 1.2 - 1), rel=1e-12)
    assert math.isfinite(longest)
