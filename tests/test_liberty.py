import os
import time
from pathlib import Path

import pytest

from jacsize import liberty
from jacsize.liberty import LibertyError, Library, library_file

CASES = Path(__file__).parent / "cases"
BASIC = CASES / "liberty_basic.lib"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_LIB = KIT / "libs.ref" / "sg13g2_stdcell" / "lib"
TYPICAL = KIT_LIB / "sg13g2_stdcell_typ_1p20V_25C.lib"

NS = 1e-9
PF = 1e-12
PJ = 1e-12


def approx(value):
    return pytest.approx(value, rel=1e-12)


def bilinear(slews, loads, corners, slew, load):
    across = (slew - slews[0]) / (slews[1] - slews[0])
    up = (load - loads[0]) / (loads[1] - loads[0])
    (a, b), (c, d) = corners
    return (a * (1 - up) + b * up) * (1 - across) + (c * (1 - up) + d * up) * across


@pytest.fixture(scope="module")
def basic():
    return Library(BASIC)


def edited(tmp_path, old, new):
    text = BASIC.read_text()
    assert old in text
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, 1))
    return path


# UNITS

def test_header_units_of_the_kit_style(basic):
    assert basic.time_scale == 1e-9
    assert basic.capacitance_scale == 1e-12
    assert basic.voltage_scale == 1.0
    assert basic.energy_scale == 1e-12
    assert basic.voltage == 1.2
    assert basic.leakage_power("toy_flop") == approx(50e-9)


def test_header_in_other_units():
    library = Library(CASES / "liberty_units.lib")
    assert library.time_scale == approx(1e-12)
    assert library.energy_scale == approx(1e-21)
    assert library.voltage == approx(1.2)
    assert library.pin_capacitance("toy_buf", "A") == approx(2.5e-15)
    assert library.leakage_power("toy_buf") == approx(0.25e-6)

    assert library.delay("toy_buf", "Y", "A", "cell_rise", 10e-12, 1e-15) == approx(20e-12)
    assert library.delay("toy_buf", "Y", "A", "cell_rise", 55e-12, 5.5e-15) == approx(35e-12)
    energy = library.energy("toy_buf", "Y", "rise_power", 10e-12, 1e-15, related_pin="A")
    assert energy == approx(3e-15)
    energy = library.energy("toy_buf", "Y", "rise_power", 55e-12, 5.5e-15, related_pin="A")
    assert energy == approx(4.5e-15)


@pytest.mark.parametrize("line", ['  time_unit : "1ns";\n', "  capacitive_load_unit (1, pf);\n", '  voltage_unit : "1V";\n'])
def test_missing_unit_fails(tmp_path, line):
    with pytest.raises(LibertyError, match=r"edited\.lib, line 1: library header: no"):
        Library(edited(tmp_path, line, ""))


def test_unknown_unit_fails(tmp_path):
    with pytest.raises(LibertyError, match=r"line 3: library header: cannot read time_unit '1hs'"):
        Library(edited(tmp_path, '"1ns"', '"1hs"'))


# INTERPOLATION

def test_grid_point(basic):
    assert basic.delay("toy_flop", "Q", "CK", "cell_rise", 0.2 * NS, 0.04 * PF, timing_type="rising_edge") == approx(0.9 * NS)
    assert basic.delay("toy_flop", "Q", "CK", "cell_rise", 0.4 * NS, 0.02 * PF, timing_type="rising_edge") == approx(1.1 * NS)


def test_between_grid_points(basic):
    # Rows 0.2 and 0.4 ns at a quarter, columns 0.02 and 0.04 pF at three quarters:
    # (0.5 * 0.25 + 0.9 * 0.75) * 0.75 + (1.1 * 0.25 + 1.9 * 0.75) * 0.25 = 0.8 * 0.75 + 1.7 * 0.25 = 1.025 ns
    delay = basic.delay("toy_flop", "Q", "CK", "cell_rise", 0.25 * NS, 0.035 * PF, timing_type="rising_edge")
    assert delay == approx(1.025 * NS)


def test_energy_tables(basic):
    assert basic.energy("toy_flop", "Q", "rise_power", 0.2 * NS, 0.02 * PF, related_pin="CK") == approx(0.022 * PJ)
    assert basic.energy("toy_flop", "Q", "rise_power", 0.3 * NS, 0.03 * PF, related_pin="CK") == approx(0.034 * PJ)
    assert basic.energy("toy_flop", "Q", "fall_power", 0.1 * NS, 0.01 * PF, related_pin="CK") == approx(0.011 * PJ)
    assert basic.energy("toy_flop", "Q", "rise_power", 0.3 * NS, 0.03 * PF, related_pin="RN") == 0.0
    assert basic.energy("toy_flop", "CK", "rise_power", 0.3 * NS) == approx(0.033 * PJ)
    assert basic.energy("toy_flop", "CK", "fall_power", 0.4 * NS) == approx(0.044 * PJ)


def test_energy_needs_the_right_indices(basic):
    with pytest.raises(LibertyError, match="no load index, so no load may be given"):
        basic.energy("toy_flop", "CK", "rise_power", 0.3 * NS, 0.01 * PF)
    with pytest.raises(LibertyError, match="a load must be given"):
        basic.energy("toy_flop", "Q", "rise_power", 0.3 * NS, related_pin="CK")


def test_pin_capacitance(basic):
    assert basic.pin_capacitance("toy_flop", "CK") == approx(0.002 * PF)
    assert basic.pin_capacitance("toy_inv", "A") == approx(0.0015 * PF)
    with pytest.raises(LibertyError, match="cell toy_flop, pin Q, capacitance: no capacitance"):
        basic.pin_capacitance("toy_flop", "Q")


# INDEX EDGES

EDGES = [
    ("slew", 0.1 * NS, -1),
    ("slew", 0.4 * NS, +1),
    ("load", 0.01 * PF, -1),
    ("load", 0.04 * PF, +1),
]


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall"])
@pytest.mark.parametrize("quantity, edge, outward", EDGES, ids=["slew_low", "slew_high", "load_low", "load_high"])
def test_index_edges(basic, table, quantity, edge, outward):
    step = 1e-6 * (0.4 * NS if quantity == "slew" else 0.04 * PF)
    middle = {"slew": 0.25 * NS, "load": 0.025 * PF}

    def lookup(value):
        point = dict(middle, **{quantity: value})
        return basic.delay("toy_inv", "Y", "A", table, point["slew"], point["load"])

    lookup(edge)
    lookup(edge - outward * step)
    with pytest.raises(LibertyError, match=rf"cell toy_inv, pin Y, table {table}: {quantity} \S+ \w lies outside the index"):
        lookup(edge + outward * step)


def test_missing_point_fails(basic):
    with pytest.raises(LibertyError, match="a slew must be given"):
        basic.delay("toy_inv", "Y", "A", "cell_rise", None, 0.02 * PF)
    with pytest.raises(LibertyError, match="lies outside"):
        basic.delay("toy_inv", "Y", "A", "cell_rise", float("nan"), 0.02 * PF)


# SWAPPED INDEX ORDER

@pytest.mark.parametrize(
    "slew, load, expected",
    [(0.1, 0.04, 0.4), (0.4, 0.01, 0.7), (0.2, 0.01, 0.3), (0.1, 0.02, 0.2), (0.25, 0.035, 1.025)],
)
def test_swapped_index_order(basic, slew, load, expected):
    rise = basic.delay("toy_inv", "Y", "A", "cell_rise", slew * NS, load * PF)
    fall = basic.delay("toy_inv", "Y", "A", "cell_fall", slew * NS, load * PF)
    assert rise == approx(expected * NS)
    assert fall == approx(expected * NS)


# ARC SELECTION

def test_arcs_with_one_related_pin_need_a_timing_type(basic):
    with pytest.raises(LibertyError, match=r"2 arcs with related_pin CK, no when, choose one by timing_type or when"):
        basic.delay("toy_flop", "Q", "CK", "cell_rise", 0.25 * NS, 0.035 * PF)

    # the falling_edge arc at the same point: 1.3 * 0.75 + 2.2 * 0.25 = 1.525 ns
    rising = basic.delay("toy_flop", "Q", "CK", "cell_rise", 0.25 * NS, 0.035 * PF, timing_type="rising_edge")
    falling = basic.delay("toy_flop", "Q", "CK", "cell_rise", 0.25 * NS, 0.035 * PF, timing_type="falling_edge")
    assert rising == approx(1.025 * NS)
    assert falling == approx(1.525 * NS)

    clear = basic.delay("toy_flop", "Q", "RN", "cell_fall", 0.1 * NS, 0.01 * PF)
    assert clear == approx(0.2 * NS)
    with pytest.raises(LibertyError, match=r"the arc \(related_pin RN, timing_type clear\) has no cell_rise table"):
        basic.delay("toy_flop", "Q", "RN", "cell_rise", 0.1 * NS, 0.01 * PF)


def test_conditional_arcs_need_a_when(basic):
    with pytest.raises(LibertyError, match="no arc with related_pin A, no when"):
        basic.delay("toy_mux", "Y", "A", "cell_rise", 0.1 * NS, 0.01 * PF)
    assert basic.delay("toy_mux", "Y", "A", "cell_rise", 0.1 * NS, 0.01 * PF, when="S") == approx(0.1 * NS)
    assert basic.delay("toy_mux", "Y", "A", "cell_rise", 0.1 * NS, 0.01 * PF, when="!S") == approx(0.2 * NS)


def test_identical_arcs_are_refused(basic):
    with pytest.raises(LibertyError, match=r"2 arcs with related_pin S, timing_type combinational, no when"):
        basic.delay("toy_mux", "Y", "S", "cell_rise", 0.1 * NS, 0.01 * PF, timing_type="combinational")


def test_energy_by_condition(basic):
    assert basic.energy("toy_flop", "CK", "rise_power", 0.1 * NS, when="D") == approx(0.011 * PJ)
    assert basic.energy("toy_flop", "CK", "rise_power", 0.1 * NS, when="!D") == approx(0.021 * PJ)
    assert basic.energy("toy_flop", "CK", "rise_power", 0.1 * NS) == approx(0.031 * PJ)
    with pytest.raises(LibertyError, match="cell toy_flop, pin D, table rise_power: no arc with no related_pin, no when"):
        basic.energy("toy_flop", "D", "rise_power", 0.1 * NS)
    assert basic.energy("toy_flop", "D", "rise_power", 0.3 * NS, when="!CK") == approx(0.007 * PJ)


# UNKNOWN NAMES

@pytest.mark.parametrize(
    "cell, pin, related_pin, table, message",
    [
        ("toy_nand", "Y", "A", "cell_rise", "cell toy_nand, pin Y, table cell_rise: no cell toy_nand"),
        ("toy_inv", "Z", "A", "cell_rise", "cell toy_inv, pin Z, table cell_rise: cell toy_inv has no pin Z"),
        ("toy_inv", "Y", "B", "cell_rise", r"cell toy_inv, pin Y, table cell_rise: no arc with related_pin B, no when \(the pin has: related_pin A\)"),
        ("toy_inv", "Y", "A", "rise_constraint", "cell toy_inv, pin Y, table rise_constraint: unknown table"),
    ],
)
def test_unknown_names(basic, cell, pin, related_pin, table, message):
    with pytest.raises(LibertyError, match=rf"liberty_basic\.lib: {message}"):
        basic.delay(cell, pin, related_pin, table, 0.1 * NS, 0.01 * PF)


def test_unknown_energy_table(basic):
    with pytest.raises(LibertyError, match="cell toy_flop, pin CK, table power: unknown table"):
        basic.energy("toy_flop", "CK", "power", 0.1 * NS)


# BROKEN FILES

@pytest.fixture(scope="module")
def broken():
    return Library(CASES / "liberty_bad_tables.lib")


def test_garbled_number(broken):
    with pytest.raises(LibertyError, match=r"liberty_bad_tables\.lib, line 25: cell toy_garbled, pin Y, table cell_rise: '0\.4\.5' is not a number"):
        broken.delay("toy_garbled", "Y", "A", "cell_rise", 0.1 * NS, 0.01 * PF)
    with pytest.raises(LibertyError, match=r"line 18: cell toy_garbled, pin A, capacitance: '0\.0O2' is not a number"):
        broken.pin_capacitance("toy_garbled", "A")


def test_index_that_does_not_increase(broken):
    with pytest.raises(LibertyError, match=r"line 29: cell toy_garbled, pin Y, table cell_fall: index_2 does not increase"):
        broken.delay("toy_garbled", "Y", "A", "cell_fall", 0.1 * NS, 0.01 * PF)


@pytest.mark.parametrize(
    "table, line, message",
    [("cell_rise", 46, "rows of 2, 1 values for indices of 2 by 2"), ("cell_fall", 49, "rows of 2, 2, 2 values for indices of 2 by 2")],
)
def test_values_against_index_sizes(broken, table, line, message):
    with pytest.raises(LibertyError, match=rf"line {line}: cell toy_short, pin Y, table {table}: {message}"):
        broken.delay("toy_short", "Y", "A", table, 0.1 * NS, 0.01 * PF)


def test_truncated_file():
    with pytest.raises(LibertyError, match=r"liberty_truncated\.lib, line 56: the file ends inside cell_fall \(delay_3x3\) opened at line 55"):
        Library(CASES / "liberty_truncated.lib")


def test_missing_file(tmp_path):
    with pytest.raises(LibertyError, match=r"absent\.lib: cannot read the Liberty file"):
        Library(tmp_path / "absent.lib")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("capacitance : 0.002;", "capacitance : 0.002", r"line 96: expected ';' after the value of capacitance, found 'internal_power'"),
        ("template */", "template", r"line 151: an unterminated comment"),
        ('when : "D";', 'when : "D;', r"line 199: an unterminated string"),
        ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, pf;", r"line 7: expected ',' or '\)' in the arguments"),
        ("    pin (RN) {", "    }\n    pin (RN) {", r"line 205: a closing brace without a group"),
        ("library (cases_basic) {", "area : 1;\nlibrary (cases_basic) {", r"line 1: expected exactly one library group and nothing outside it"),
    ],
)
def test_syntax_errors(tmp_path, old, new, message):
    with pytest.raises(LibertyError, match=rf"edited\.lib, {message}"):
        Library(edited(tmp_path, old, new))


def test_cell_declared_twice(tmp_path):
    library = Library(edited(tmp_path, "cell (toy_mux) {", "cell (toy_inv) {"))
    with pytest.raises(LibertyError, match="cell toy_inv, pin A, capacitance: cell toy_inv is declared twice"):
        library.pin_capacitance("toy_inv", "A")


def test_changed_file_is_parsed_again(tmp_path):
    path = edited(tmp_path, "capacitance : 0.002;", "capacitance : 0.002;")
    assert Library(path).pin_capacitance("toy_flop", "CK") == approx(0.002 * PF)
    path.write_text(path.read_text().replace("capacitance : 0.002;", "capacitance : 0.0025;"))
    assert Library(path).pin_capacitance("toy_flop", "CK") == approx(0.0025 * PF)


# KIT LIBRARIES

@pytest.fixture(scope="module")
def typical():
    return Library(TYPICAL)


def test_kit_flop(typical):
    assert typical.pin_capacitance("sg13g2_dfrbp_1", "CLK") == approx(0.00279631 * PF)
    corner = typical.delay("sg13g2_dfrbp_1", "Q", "CLK", "cell_rise", 0.0186 * NS, 0.001 * PF)
    assert corner == approx(0.189861 * NS)


def test_kit_flop_between_points(typical):
    slews = (0.0186 * NS, 0.0966 * NS)
    loads = (0.001 * PF, 0.0234 * PF)
    corners = ((0.189861 * NS, 0.248624 * NS), (0.227802 * NS, 0.286641 * NS))
    delay = typical.delay("sg13g2_dfrbp_1", "Q", "CLK", "cell_rise", 0.05 * NS, 0.01 * PF)
    assert delay == approx(bilinear(slews, loads, corners, 0.05 * NS, 0.01 * PF))


def test_kit_arc_choice(typical):
    with pytest.raises(LibertyError, match="no arc with related_pin RESET_B, timing_type rising_edge"):
        typical.delay("sg13g2_dfrbp_1", "Q", "RESET_B", "cell_fall", 0.0186 * NS, 0.001 * PF, timing_type="rising_edge")
    clear = typical.delay("sg13g2_dfrbp_1", "Q", "RESET_B", "cell_fall", 0.0186 * NS, 0.001 * PF, timing_type="clear")
    assert clear == approx(0.242095 * NS)
    energy = typical.energy("sg13g2_dfrbp_1", "Q", "rise_power", 0.0186 * NS, 0.001 * PF, related_pin="CLK")
    assert energy == approx(0.0300665 * PJ)


@pytest.mark.parametrize("corner, vdd, temp", [("tt", 1.2, 27), ("ss", 1.08, 125), ("ff", 1.32, -40)])
def test_kit_energy_includes_the_load(corner, vdd, temp):
    # The energy slope against load is the CV^2/2 of the load, which shows the pJ unit and that the
    # tables already hold the load's share.
    library = Library(library_file(corner, vdd, temp, kit_root=KIT))
    light, heavy = (
        library.energy("sg13g2_dfrbp_1", "Q", "rise_power", 0.0186 * NS, load, related_pin="CLK")
        for load in (0.001 * PF, 0.3 * PF)
    )
    assert (heavy - light) / (0.299 * PF) == pytest.approx(vdd**2 / 2, rel=0.01)
    assert library.voltage == pytest.approx(vdd)


def test_kit_parse_time():
    text = TYPICAL.read_text()
    start = time.perf_counter()
    liberty.parse(text, TYPICAL)
    assert time.perf_counter() - start < 3.0


# KIT FILES

@pytest.mark.parametrize(
    "corner, vdd, temp, name",
    [
        ("tt", 1.2, 27, "sg13g2_stdcell_typ_1p20V_25C.lib"),
        ("ss", 1.08, 125, "sg13g2_stdcell_slow_1p08V_125C.lib"),
        ("ff", 1.32, -40, "sg13g2_stdcell_fast_1p32V_m40C.lib"),
    ],
)
def test_library_file_per_corner(monkeypatch, corner, vdd, temp, name):
    monkeypatch.setenv("PDK_ROOT", str(KIT.parent))
    assert library_file(corner, vdd, temp) == KIT_LIB / name


def test_library_file_limits():
    assert library_file("tt", 1.2009, 30, kit_root=KIT).name == "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert library_file("tt", 1.1991, 20, kit_root=KIT).name == "sg13g2_stdcell_typ_1p20V_25C.lib"
    with pytest.raises(LibertyError, match="no typ library at 1.2011 V for corner tt"):
        library_file("tt", 1.2011, 27, kit_root=KIT)
    with pytest.raises(LibertyError, match="characterized at 25 C, more than 5 C from the 30.01 C of corner tt"):
        library_file("tt", 1.2, 30.01, kit_root=KIT)
    with pytest.raises(LibertyError, match="characterized at 25 C, more than 5 C from the 19.99 C of corner tt"):
        library_file("tt", 1.2, 19.99, kit_root=KIT)


def test_library_file_refusals(monkeypatch, tmp_path):
    with pytest.raises(LibertyError, match="unknown process corner 'fs'"):
        library_file("fs", 1.2, 27, kit_root=KIT)
    with pytest.raises(LibertyError, match="no slow library at 1.2 V"):
        library_file("ss", 1.2, 125, kit_root=KIT)
    with pytest.raises(LibertyError, match="no standard-cell Liberty folder in the kit"):
        library_file("tt", 1.2, 27, kit_root=tmp_path / "nokit")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LibertyError, match="PDK_ROOT is not set"):
        library_file("tt", 1.2, 27)
