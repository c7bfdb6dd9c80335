import importlib.util
import re
from pathlib import Path

import pytest

from jacsize import units

ROOT = Path(__file__).resolve().parents[1]
loader = importlib.util.spec_from_file_location("ring", ROOT / "designs" / "dco" / "benches" / "ring.py")
ring = importlib.util.module_from_spec(loader)
loader.loader.exec_module(ring)

RT_LOAD = 9.3e-15
VDD = 1.2


def sizes_text(drop=None):
    """A sizes file of the third form with every device at a width of its own, less the device or cell dropped."""
    lines = []
    for number, (cell, (_, _, devices)) in enumerate(ring.THIRD_CELLS.items()):
        if cell == drop:
            continue
        lines.append(f"[{cell}]")
        for index, (name, *_) in enumerate(devices):
            if (cell, name) != drop:
                lines.append(f"{name} = {{ w = {0.3 + 0.005 * (index + 10 * number):.3f}, l = 0.13 }}")
        lines.append("")
    return "\n".join(lines)


@pytest.fixture
def sizes(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(sizes_text())
    return ring.read_third(path)


def decks(sizes):
    yield ring.inner_deck(sizes, RT_LOAD)
    yield ring.bypass_deck(sizes, RT_LOAD)
    for run in ring.CLOSED:
        yield ring.closed_deck(sizes, RT_LOAD, run)


# DECKS

def test_every_device_of_every_table_stands_once_in_each_deck(sizes):
    for text in decks(sizes):
        assert " m=" not in text
        for cell, (name, _, _) in ring.THIRD_CELLS.items():
            block = re.search(rf"^\.subckt {name} .*?^\.ends$", text, re.M | re.S).group(0)
            for device, (w, l) in sizes[cell].items():
                found = re.findall(rf"^X{device} .* w={w:g}u l={l:g}u ng=1$", block, re.M)
                assert len(found) == 1, (cell, device)
            assert len(re.findall(r"^X", block, re.M)) == len(sizes[cell])
            assert text.count(f".subckt {name} ") == 1


def test_decks_begin_with_a_title(sizes):
    for text in decks(sizes):
        assert text.startswith("* Third form of the CCDS")


def test_select_table_takes_the_first_input_as_the_lowest_bit():
    assert ring.lookup(lambda a, b: a and not b, 2) == "0100"


# SIZES FILE

def test_a_missing_device_is_named(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(sizes_text(drop=("dco_demux", "MN7")))
    with pytest.raises(ring.RingError, match=r"\[dco_demux\] has no MN7"):
        ring.read_third(path)


def test_a_missing_cell_is_named(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(sizes_text(drop="dco_pol_exit"))
    with pytest.raises(ring.RingError, match=r"no table \[dco_pol_exit\]"):
        ring.read_third(path)


def test_a_device_that_the_form_lacks_is_named(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(sizes_text().replace("[dco_ret]\n", "[dco_ret]\nMP9 = { w = 0.3, l = 0.13 }\n"))
    with pytest.raises(ring.RingError, match=r"\[dco_ret\] has MP9"):
        ring.read_third(path)


# PRINTED FIGURES

def inner_values():
    values = {}
    first, last = ring.SETTLE + 1, ring.SETTLE + 1 + ring.PERIODS
    for copy, shift in (("a", 0.0), ("b", 0.5e-9)):
        for j in range(first, last + 1):
            values[f"{copy}_rise_{j}"] = j * 1e-9 + shift
            values[f"{copy}_fall_{j}"] = j * 1e-9 + shift + 0.4e-9
        for part in ring.PARTS:
            values[f"{copy}_charge_{part}"] = -1e-13
    return values


def test_inner_figures_from_the_edges():
    figures = ring.inner_figures(inner_values(), VDD)
    assert figures["t_rt"] == pytest.approx(1e-9)
    assert figures["t_pass_a_from_low"] == pytest.approx(0.4e-9)
    assert figures["t_pass_b_from_low"] == pytest.approx(0.6e-9)
    assert figures["energy_return"] == pytest.approx(1e-13 * VDD / ring.PERIODS)


def test_a_figure_missing_from_the_run_fails():
    values = inner_values()
    del values["b_rise_8"]
    with pytest.raises(ring.RingError, match="printed no b_rise_8"):
        ring.inner_figures(values, VDD)


def test_a_measure_that_ngspice_left_unset_fails():
    text = "bypass_rise_s0 = 3e-10\nbypass_fall_s0 = \nbypass_rise_s1 = 3e-10\nbypass_fall_s1 = 3e-10\n"
    with pytest.raises(ring.RingError, match="printed no bypass_fall_s0"):
        ring.bypass_figures(units.printed(text, "bypass"))


def test_an_extra_fall_in_a_round_trip_fails():
    values = inner_values()
    values["a_fall_9"] = values["a_rise_8"] + 0.1e-9
    with pytest.raises(ring.RingError, match="2 falls of M"):
        ring.inner_figures(values, VDD)


def test_crossings_up_to_the_limit_only():
    values = {f"m_{k}": k * 1e-9 for k in range(1, ring.EDGE_LIMIT + 1)}
    values["m_count"] = ring.EDGE_LIMIT - 1
    assert len(ring.series(values, "m", "run")) == ring.EDGE_LIMIT - 1
    values["m_count"] = ring.EDGE_LIMIT
    with pytest.raises(ring.RingError, match="beyond what the run prints"):
        ring.series(values, "m", "run")


# HALVES OF THE CLOSED RUN

def halves(count=6, passes=(0, 1)):
    """ENTRY edges every 2 ns, each answered by M and then by EXIT, from a start of the loop by EXIT."""
    entry = [2e-9 * (j + 1) for j in range(count)]
    exit_ = [0.5e-9] + [time + 1e-9 for time in entry]
    toggles = []
    for j, time in enumerate(entry):
        toggles += [time + 0.2e-9 * (i + 1) for i in range(1 + passes[j % 2])]
    return entry, exit_, toggles


def test_halves_with_one_edge_each_pass():
    ring.check_halves(*halves(), passes=(0, 1))


def test_a_half_with_two_exit_edges_fails():
    entry, exit_, toggles = halves()
    exit_.append(entry[2] + 0.3e-9)
    with pytest.raises(ring.RingError, match="holds 2 EXIT edges"):
        ring.check_halves(entry, sorted(exit_), toggles, (0, 1))


def test_a_half_without_an_exit_edge_fails():
    entry, exit_, toggles = halves()
    del exit_[3]
    with pytest.raises(ring.RingError, match="holds 0 EXIT edges"):
        ring.check_halves(entry, exit_, toggles, (0, 1))


def test_two_exit_edges_in_the_unfinished_half_fail():
    entry, exit_, toggles = halves()
    with pytest.raises(ring.RingError, match="ENTRY has 0 edges"):
        ring.check_halves(entry, exit_ + [exit_[-1] + 0.5e-9], toggles, (0, 1))


def test_a_half_with_an_extra_pass_fails():
    entry, exit_, toggles = halves()
    toggles.append(entry[3] + 0.9e-9)
    with pytest.raises(ring.RingError, match="3 edges of M, not 2"):
        ring.check_halves(entry, exit_, sorted(toggles), (0, 1))


# PERIODS

def test_alternation_keeps_its_sign():
    periods = [(5.1e-9, VDD), (5.0e-9, 0.0), (5.1e-9, VDD), (5.0e-9, 0.0)]
    assert ring.alternation(periods, VDD, "run") == pytest.approx(0.1e-9)


def test_s_that_does_not_alternate_fails():
    periods = [(5.1e-9, VDD), (5.0e-9, VDD), (5.1e-9, 0.0), (5.0e-9, VDD)]
    with pytest.raises(ring.RingError, match="does not alternate"):
        ring.alternation(periods, VDD, "run")


def closed_values(count):
    entry, exit_, toggles = halves(2 * count)
    values = {"c1_entry_rise_count": len(entry[0::2]), "c1_entry_fall_count": len(entry[1::2]),
              "c1_exit_count": len(exit_), "c1_m_count": len(toggles)}
    for name, times in (("entry_rise", entry[0::2]), ("entry_fall", entry[1::2]), ("exit", exit_), ("m", toggles)):
        values.update({f"c1_{name}_{k}": time for k, time in enumerate(times, 1)})
    return values


def test_enough_periods_are_read():
    needed = ring.CLOSED_SETTLE + ring.CLOSED_PERIODS + 1
    periods = ring.closed_periods(closed_values(needed), "c1", (0, 1), "run")
    assert len(periods["rise"]) == ring.CLOSED_PERIODS
    with pytest.raises(ring.RingError, match="fewer than"):
        ring.closed_periods(closed_values(needed - 1), "c1", (0, 1), "run")


# SKEW OF THE RETURN

def test_skew_shifts_both_inverters_against_each_other(sizes):
    nominal = {kind: (sizes["dco_ret"][f"M{kind}1"][0] + sizes["dco_ret"][f"M{kind}2"][0]) / 2 for kind in "NP"}
    table = ring.skewed(sizes, 0.05)["dco_ret"]
    assert table["MN1"][0] == pytest.approx(round((nominal["N"] + 0.05) / ring.GRID) * ring.GRID)
    assert table["MP1"][0] == pytest.approx(round((nominal["P"] - 0.05) / ring.GRID) * ring.GRID)
    assert table["MN2"][0] == pytest.approx(round((nominal["N"] - 0.05) / ring.GRID) * ring.GRID)


def test_skew_below_the_kit_width_fails(sizes):
    narrowest = min(width for width, _ in ring.skewed(sizes, 0.0)["dco_ret"].values())
    ring.skewed(sizes, narrowest - 0.15)
    with pytest.raises(ring.RingError, match="below the kit's 0.15 um"):
        ring.skewed(sizes, narrowest - 0.15 + ring.GRID)


def test_zero_of_the_pass_difference():
    assert ring.zero_of([(-0.1, -2.0), (0.0, -1.0), (0.1, 1.0)]) == pytest.approx(0.05)
    assert ring.zero_of([(-0.1, 1.0), (0.1, 2.0)]) is None


# COMPARISON WITH THE MODEL

@pytest.mark.parametrize("predicted, measured, bound, met", [
    (135.0, 100.0, (0.35, None), True),
    (135.1, 100.0, (0.35, None), False),
    (64.9, 100.0, (0.35, None), False),
    (114.9, 100.0, (0.15, None), True),
    (115.1, 100.0, (0.15, None), False),
    (-5.9e-12, 0.0, (0.35, 3e-12), False),
    (2.9e-12, 0.0, (0.35, 3e-12), True),
    (3.1e-12, 0.0, (0.35, 3e-12), False),
    (-13.4e-12, -10e-12, (0.35, 3e-12), True),
    (-13.6e-12, -10e-12, (0.35, 3e-12), False),
    (13.6e-12, -10e-12, (0.35, 3e-12), False),
])
def test_within_a_share_or_the_least_bound(predicted, measured, bound, met):
    assert ring.within(predicted, measured, bound) == met


def measured_figures(**changes):
    found = {name: 1e-9 for name in ring.THIRD_BOUNDS}
    found.update(energy_ring=1e-13, energy_return=2e-14, alternation_rise=10e-12, alternation_fall=-10e-12,
                 even_difference=2e-12)
    found.update(changes)
    return {"tt": found}


def test_a_figure_past_its_bound_fails_unless_listed():
    measured = measured_figures()
    predicted = {"tt": dict(measured["tt"], alternation_rise=20e-12, t_pass=0.5e-9)}
    rows = ring.compare_third(predicted, measured, {})
    states = {name: state for _, name, _, _, state in rows}
    assert states["alternation_rise"] == "no" and states["t_pass"] == "no"
    assert states["alternation_fall"] == "yes" and states["t_pass_a"] == "-"
    listed = ring.compare_third(predicted, measured, {("alternation_rise", "tt"): "reason"})
    assert {name: state for _, name, _, _, state in listed}["alternation_rise"] == "no, listed miss"


def test_a_listed_miss_that_now_holds_is_named():
    measured = measured_figures()
    rows = ring.compare_third(measured, measured, {("t_pass", "tt"): "reason"})
    assert {name: state for _, name, _, _, state in rows}["t_pass"] == "yes, listed as a miss"


def test_a_figure_missing_from_either_side_fails():
    measured = measured_figures()
    predicted = {"tt": {name: value for name, value in measured["tt"].items() if name != "even_difference"}}
    with pytest.raises(ring.RingError, match="no even_difference to compare"):
        ring.compare_third(predicted, measured, {})
