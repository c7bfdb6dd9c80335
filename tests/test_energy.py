import math
import os
from pathlib import Path

import pytest

from jacsize import energy, netlist

CASES = Path(__file__).resolve().parent / "cases"
BLOCK = CASES / "energy"
FIGURES = {"c_gate_area_n": 0.0, "c_gate_edge_n": 1e-15, "c_drain_n": 1e-15,
           "c_gate_area_p": 0.0, "c_gate_edge_p": 1e-15, "c_drain_p": 1e-15}
PARAMS = {"counts": 32.0, "window_start": 10.0125e-9, "window_stop": 40.4125e-9}


def printed(name="control_energy_tt.log"):
    return energy.units.printed((CASES / name).read_text(), name)


def five_femto(cell, pin):
    return 5e-15


# NODES AND DECK

def test_port_nodes():
    assert energy.node("C1[9]") == "c1_9"
    assert energy.node("RT") == "rt"
    assert energy.node("VSS") == "0"
    assert energy.node("VDD") == "vdd"
    with pytest.raises(energy.EnergyError, match="no node name"):
        energy.node("C1[9")


def test_spef_capacitance_by_netlist_name():
    caps = energy.read_spef(BLOCK / "block.spef")
    assert caps == pytest.approx({"A[0]": 1e-15, "RT": 2.5e-15, "a_n": 0.4e-15, "Y": 0.0})


@pytest.mark.parametrize("name, message", [("block_no_unit.spef", "C_UNIT"),
                                           ("block_garbled.spef", "capacitance"),
                                           ("missing.spef", "cannot read")])
def test_bad_spef_fails(name, message):
    with pytest.raises(energy.EnergyError, match=message):
        energy.read_spef(BLOCK / name)


def test_deck_holds_the_block_with_its_wiring():
    text = energy.deck_text(BLOCK / "bench.sp", BLOCK / "block.spice", BLOCK / "block.spef", ["A[1]", "A[0]", "RT"])
    assert ".include" not in text
    assert "Xdut a_1 a_0 rt y vdd 0 dco_control" in text
    assert "RT 0 2.5e-15" in text and "a_n 0 4e-16" in text
    assert "Y 0 0" not in text
    assert text.index(".ends dco_control") < text.index("Xdut")


def test_undriven_input_fails():
    with pytest.raises(energy.EnergyError, match=r"no source drives A\[1\]"):
        energy.deck_text(BLOCK / "bench_undriven.sp", BLOCK / "block.spice", BLOCK / "block.spef",
                         ["A[1]", "A[0]", "RT"])


def test_spef_net_outside_the_netlist_fails():
    with pytest.raises(energy.EnergyError, match="nets not in"):
        energy.deck_text(BLOCK / "bench.sp", BLOCK / "block.spice", BLOCK / "block_unknown_net.spef", ["RT"])


def test_bench_without_the_include_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text((BLOCK / "bench.sp").read_text().replace(".include dco_control.spice\n", ""))
    with pytest.raises(energy.EnergyError, match="expected one line"):
        energy.deck_text(bench, BLOCK / "block.spice", BLOCK / "block.spef", ["RT"])


def test_bench_parameters_and_levels():
    text = (BLOCK / "bench.sp").read_text()
    params = energy.parameters(text, "bench.sp")
    assert params["one_pass"] == pytest.approx(0.5e-9)
    assert params["window_stop"] == pytest.approx(6.25e-9)
    assert energy.levels(text, ["A[1]", "A[0]", "RT"], "bench.sp") == {"A[1]": 0, "A[0]": 1}


def test_unreadable_parameter_fails():
    with pytest.raises(energy.EnergyError, match="cannot evaluate"):
        energy.parameters(".param a=1n b={a*later}\n", "deck")
    with pytest.raises(energy.EnergyError, match="not a number"):
        energy.parameters(".param a=1x\n", "deck")


def test_testbench_drives_the_levels_and_dumps_the_window():
    routed = netlist.read_verilog(BLOCK / "block.v")
    params = {"t_enable": 1e-9, "t_apply": 3e-9, "t_load": 7e-9, "t_half0": 11e-9, "t_half1": 15e-9,
              "t_lead": 1.5e-9, "t_rt": 1e-9, "one_pass": 0.5e-9, "pulses": 2, "window_start": 12e-9,
              "window_stop": 14e-9}
    text = energy.testbench(routed, params, {"A[1]": 1, "A[0]": 0}, "out.vcd")
    assert "reg  [1:0] A = 2'd2;" in text
    assert "#(0.500000) LEAD = 1'b1;\n        #(1.500000) ENTRY = 1'b1;\n        #(0.500000) RT = 1'b1;" in text
    assert "#(0.500000) RT = 1'b0;\n        #(0.500000) RT = 1'b1;\n        #(0.500000) RT = 1'b0;" in text
    assert "#(12.000000);" in text and "#(2.000000);" in text
    with pytest.raises(energy.EnergyError, match=r"no level on A\[0\]"):
        energy.testbench(routed, params, {"A[1]": 1}, "out.vcd")
    with pytest.raises(energy.EnergyError, match="does not lie inside"):
        energy.testbench(routed, {**params, "t_lead": 4e-9}, {"A[1]": 1, "A[0]": 0}, "out.vcd")
    routed.ports = [port for port in routed.ports if port.name != "ENTRY"]
    with pytest.raises(energy.EnergyError, match="no input ENTRY"):
        energy.testbench(routed, params, {"A[1]": 1, "A[0]": 0}, "out.vcd")


# GATE-LEVEL ACTIVITY

def test_vcd_transitions_of_the_block_scope():
    counts, span = energy.read_vcd(BLOCK / "window.vcd", "control_energy_tb.dut")
    # moves to and from x or z are not transitions, and the cell's own nets lie in a deeper scope
    assert counts == {"RT": 3, "A[1]": 1, "A[0]": 2, "u_counter0.q[0]": 1}
    assert span == pytest.approx(4e-9)


@pytest.mark.parametrize("name, message", [("window_one_stamp.vcd", "fewer than two"),
                                           ("window_other_scope.vcd", "no signal in scope")])
def test_bad_vcd_fails(name, message):
    with pytest.raises(energy.EnergyError, match=message):
        energy.read_vcd(BLOCK / name, "control_energy_tb.dut")


def test_first_flop_is_the_one_clocked_most():
    one = netlist.Instance("bit0", energy.COUNTER_FLOP, {"CLK": "count", "Q": "q0"})
    two = netlist.Instance("bit1", energy.COUNTER_FLOP, {"CLK": "q0", "Q": "q1"})
    exit_flop = netlist.Instance("exit", "sg13g2_dfrbpq_1", {"CLK": "count", "Q": "e"})
    for order in ((one, two, exit_flop), (exit_flop, two, one)):
        routed = netlist.Netlist("b", [], {instance.name: instance for instance in order})
        assert energy.first_flop(routed, {"count": 8, "q0": 4}).name == "bit0"
        assert energy.first_flop(routed, {"count": 3, "q0": 4}).name == "bit1"
    routed = netlist.Netlist("b", [], {"bit0": one, "bit1": two})
    with pytest.raises(energy.EnergyError, match="clocked equally often"):
        energy.first_flop(routed, {"count": 4, "q0": 4})
    with pytest.raises(energy.EnergyError, match="was clocked"):
        energy.first_flop(routed, {})


# FIGURES

FLOP = "u_counter0_g_bit_0__u_flop"


def power_log():
    return (CASES / "control_energy_power.log").read_text()


def test_power_report_of_a_run():
    power = energy.read_power(power_log(), FLOP)
    total = power["as run", None]
    assert total.total == pytest.approx(total.internal + total.switching + total.leakage, rel=1e-6)
    # every hold takes energy out of the flop and none adds any
    figures = [power[stage, FLOP].internal for stage in energy.STAGES]
    assert figures == sorted(figures, reverse=True) and figures[-1] > 0
    assert power["Q_N held", None].internal < total.internal


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("Total  ", "Totals ", 1), r"0 Total rows of report_power \(as run\)"),
    (lambda text: text.replace(f" {FLOP}", " other", 1), r"0 power rows .* \(as run\)"),
    (lambda text: text.split("stage Q held")[0], "no report Q held"),
])
def test_bad_power_report_fails(edit, message):
    with pytest.raises(energy.EnergyError, match=message):
        energy.read_power(edit(power_log()), FLOP)


@pytest.mark.parametrize("column, factor", [(1, 2.0), (3, -1.0)])
def test_power_report_that_does_not_add_up_fails(column, factor):
    text = power_log()
    line = next(line for line in text.splitlines() if line.startswith("Total "))
    words = line.split()
    words[column] = f"{factor * float(words[column]):.8e}"
    with pytest.raises(energy.EnergyError, match=r"\(as run, design\) does not add up"):
        energy.read_power(text.replace(line, " ".join(words), 1), FLOP)


def test_garbled_power_figure_fails():
    text = power_log()
    line = next(line for line in text.splitlines() if line.startswith("Total "))
    with pytest.raises(energy.EnergyError, match="not a number"):
        energy.read_power(text.replace(line, line.replace("e-0", "x-0", 1), 1), FLOP)


def test_transistor_figures_of_a_run():
    values = printed()
    figures = energy.transistor_figures(values, PARAMS)
    leakage = -values["quiet_charge"] * 1.2 / values["quiet"]
    assert figures["leakage_power"] == pytest.approx(leakage)
    assert figures["dynamic"] == pytest.approx((-values["window_charge"] * 1.2 - leakage * values["window"]) / 32)
    assert 0 < figures["leakage"] < 0.01 * figures["dynamic"]


@pytest.mark.parametrize("change, message", [
    ({"counts": 64.0}, "counted"),
    ({"window": 1e-9}, "window"),
    ({"supply": 1.08}, "supply"),
    ({"quiet_charge": 1e-15}, "positive"),
])
def test_implausible_run_fails(change, message):
    values = printed() | change
    with pytest.raises(energy.EnergyError, match=message):
        energy.transistor_figures(values, PARAMS)


def test_run_without_a_printed_figure_fails():
    text = (CASES / "control_energy_tt.log").read_text()
    garbled = text.replace("ring_charge = ", "ring_charge =\n")
    values = energy.units.printed(garbled, "garbled")
    with pytest.raises(energy.EnergyError, match="printed no ring_charge"):
        energy.transistor_figures(values, PARAMS)


# TOLERANCE

def test_tolerance_in_both_directions():
    limit = energy.TOLERANCE
    assert energy.within(limit * 0.999) and energy.within(1 / (limit * 0.999))
    assert not energy.within(limit * 1.001) and not energy.within(1 / (limit * 1.001))
    assert not energy.within(2.0) and not energy.within(0.5)
    assert limit < 2


def test_ratio_of_nothing_fails():
    with pytest.raises(energy.EnergyError, match="positive"):
        energy.ratio(0.0, 1e-13, "test")
    with pytest.raises(energy.EnergyError, match="positive"):
        energy.ratio(1e-13, float("nan"), "test")


def test_part_just_inside_and_just_past_the_tolerance_either_way():
    limit = energy.TOLERANCE
    ratios = energy.part_ratios({"high": 10e-15, "low": 10e-15}, {"high": 10e-15 * limit * 0.999,
                                                                  "low": 10e-15 / (limit * 0.999)})
    assert all(energy.within(value) for value in ratios.values())
    ratios = energy.part_ratios({"high": 10e-15, "low": 10e-15}, {"high": 10e-15 * limit * 1.001,
                                                                  "low": 10e-15 / (limit * 1.001)})
    assert not any(energy.within(value) for value in ratios.values())


def test_part_under_the_floor_only_when_both_are():
    floor = energy.PART_FLOOR
    ratios = energy.part_ratios({"a": 0.2e-15, "b": floor * 1.01, "c": 0.0},
                                {"a": 0.0, "b": 0.0, "c": floor * 1.01})
    assert ratios["a"] is None
    assert ratios["b"] == 0.0 and not energy.within(ratios["b"])
    assert ratios["c"] == math.inf and not energy.within(ratios["c"])


def test_parts_that_differ_or_are_garbled_fail():
    with pytest.raises(energy.EnergyError, match="are not the parts"):
        energy.part_ratios({"a": 1e-15, "b": 1e-15}, {"a": 1e-15})
    with pytest.raises(energy.EnergyError, match="are not the parts"):
        energy.part_ratios({"a": 1e-15, "b": 1e-15}, {"b": 1e-15, "a": 1e-15})
    with pytest.raises(energy.EnergyError, match="cannot compare"):
        energy.part_ratios({"a": float("nan")}, {"a": 1e-15})
    with pytest.raises(energy.EnergyError, match="cannot compare"):
        energy.part_ratios({"a": 1e-15}, {"a": -1e-15})


# HAND CALCULATION

def cells():
    return energy.parse_spice((BLOCK / "cells.spice").read_text(), "cells.spice")


def test_hand_energy_of_a_small_block():
    routed = netlist.read_verilog(BLOCK / "block.v")
    library = cells()
    wires = energy.read_spef(BLOCK / "block.spef")
    moves = {"A[0]": 2, "A[1]": 0, "RT": 8, "a_n": 2, "Y": 8}
    term = energy.hand_energy(routed, library, five_femto, wires, moves, 4, FIGURES, 1.0)
    # a_n: 3 fF of junctions, 5 fF of the NAND's B pin and 0.4 fF of wire twice; Y: 3 fF eight times;
    # the NAND's stack node (2 fF) with its output
    assert term.drains == pytest.approx((3e-15 * 2 + 3e-15 * 8) / 2 / 4)
    assert term.pins == pytest.approx(5e-15 * 2 / 2 / 4)
    assert term.wire == pytest.approx(0.4e-15 * 2 / 2 / 4)
    assert term.internal == pytest.approx(2e-15 * 8 / 2 / 4)
    # each cell carries its own nodes and the nets that it drives
    assert term.cells["u_inv"] == pytest.approx((3e-15 + 5e-15 + 0.4e-15) * 2 / 2 / 4)
    assert term.cells["u_nand"] == pytest.approx((3e-15 + 2e-15) * 8 / 2 / 4)
    assert sum(term.cells.values()) == pytest.approx(term.total)
    assert energy.input_capacitance(routed, five_femto, wires, "RT") == pytest.approx(7.5e-15)


def test_hand_energy_without_activity_fails():
    routed = netlist.read_verilog(BLOCK / "block.v")
    library = cells()
    with pytest.raises(energy.EnergyError, match="no activity for net a_n"):
        energy.hand_energy(routed, library, five_femto, {}, {"Y": 8}, 4, FIGURES, 1.0)


def test_clock_nodes_follow_the_clock_through_inverters():
    ports, devices = energy.cell_devices(cells(), "latch_clocked")
    assert energy.clock_nodes(ports, devices) == {"ck_n", "ck"}
    ports, devices = energy.cell_devices(cells(), "sg13g2_nand2_1")
    assert energy.clock_nodes(ports, devices) == set()


def test_kit_flop_clock_nodes():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    library = energy.parse_spice(netlist.kit_spice(root).read_text(), "kit")
    ports, devices = energy.cell_devices(library, "sg13g2_dfrbp_1")
    assert energy.clock_nodes(ports, devices) == {"clkneg", "clkpos"}


def test_unreadable_cell_fails():
    with pytest.raises(energy.EnergyError, match="device line"):
        energy.cell_devices(cells(), "sg13g2_broken_1")
    with pytest.raises(energy.EnergyError, match="no .subckt sg13g2_xor2_1"):
        energy.cell_devices(cells(), "sg13g2_xor2_1")


# REPORT

def test_block_rewrites_only_its_own_part(tmp_path):
    path = tmp_path / "control.md"
    path.write_text("# Control unit\n\n<!-- timing: begin -->\nkept\n<!-- timing: end -->\n")
    energy.write_block(path, "first")
    energy.write_block(path, "second")
    text = path.read_text()
    assert "kept" in text and "second" in text and "first" not in text
    assert text.count(energy.MARK_BEGIN) == 1
    path.write_text(text + energy.MARK_BEGIN)
    with pytest.raises(energy.EnergyError, match="exactly one"):
        energy.write_block(path, "third")


def test_views_of_different_runs_fail(tmp_path):
    routed = netlist.read_verilog(BLOCK / "block.v")
    energy.check_views(routed, BLOCK / "block.spice")
    spice = tmp_path / "block.spice"
    spice.write_text((BLOCK / "block.spice").read_text().replace("Xu_nand", "Xu_nand_2"))
    with pytest.raises(energy.EnergyError, match=r"missing \['u_nand'\], extra \['u_nand_2'\]"):
        energy.check_views(routed, spice)


def test_missing_routed_files_fail(tmp_path):
    (tmp_path / "dco_control.v").write_text("")
    with pytest.raises(energy.EnergyError, match="make control"):
        energy.paths(tmp_path)


def test_table_names_the_command_and_the_verdict():
    result = {"spice": {"dynamic": 180e-15, "leakage": 0.2e-15, "ring_charge": 13e-15, "ring_energy": 16e-15,
                        "parts": {"bit 0": 60e-15, "the rest": 120.2e-15}},
              "hand_parts": {"bit 0": 64e-15, "the rest": 100e-15}, "members": {"bit 0": 1, "the rest": 30},
              "part_ratios": {"bit 0": 64 / 60, "the rest": None},
              "sta": {"internal": 300e-15, "switching": 50e-15, "leakage": 0.1e-15, "dynamic": 350e-15,
                      "internal_held": 250e-15},
              "hand": energy.HandTerm(10e-15, 30e-15, 14e-15, 110e-15), "ring_hand": 14e-15,
              "flop": {"name": "bit0", "transistor": 51e-15, "q": 35e-15, "q_n": 33e-15, "clk": 45e-15,
                       "d": 7e-15, "switching": 8e-15, "sum": 128e-15},
              "ratios": {"Liberty": 290 / 180, "hand": 164 / 180}, "seconds": 147.6,
              "params": {"counts": 32.0, "settle": 4.0, "t_rt": 0.95e-9}, "load_slope": 0.755}
    files = {"verilog": Path("build/control/dco_control.v")}
    text = energy.table(result, False, "make control-energy", files)
    assert "| OpenSTA internal energy, Q_N arcs of the counter flops held | 250.0 | | | 250.0 | 1.61 |" in text
    assert "| OpenSTA report_power as run, typical Liberty | 300.0 | 50.0 | 0.1 | 350.0 | 1.94 |" in text
    assert "Result: the Liberty figure (1.61) lies outside." in text and text.endswith("    make control-energy")
    assert "took 148 s" in text
    assert "| bit 0 | 1 | 60.0 | 64.0 | 1.07 |" in text and "| the rest | 30 | 120.2 | 100.0 | not compared |" in text
    assert "| the whole block | 31 | 180.2 | 164.0 | |" in text
    assert "Result: every comparison passes." in energy.table(result, True, "x", files)
    both = energy.outside({"Liberty": 2.0, "hand": 0.5})
    assert both == "the Liberty figure (2.00) and the hand figure (0.50) lie outside."


# PARTS

PARTS_TEXT = """
[[part]]
name = "bit 0"
supply = "vdd_bit0"
cells = ["u_bit_0"]

[[part]]
name = "the rest"
supply = "vdd_rest"
cells = ["u_*"]
"""


def test_parts_take_each_cell_by_its_first_match(tmp_path):
    path = tmp_path / "parts.toml"
    path.write_text(PARTS_TEXT)
    parts = energy.read_parts(path)
    assert [part.name for part in parts] == ["bit 0", "the rest"]
    assert energy.part_of(parts, "u_bit_0").name == "bit 0"
    assert energy.part_of(parts, "u_bit_1").name == "the rest"
    with pytest.raises(energy.EnergyError, match="cell fill belongs to no part"):
        energy.part_of(parts, "fill")


@pytest.mark.parametrize("old, new, message", [
    ('supply = "vdd_rest"', 'supply = "vdd_bit0"', "share a supply"),
    ('supply = "vdd_rest"', 'supply = "VDD"', "supply node named vdd_"),
    ('cells = ["u_*"]', "cells = []", "list of cell patterns"),
    ('cells = ["u_*"]', 'cell = ["u_*"]', "exactly name, supply and cells"),
    ('cells = ["u_bit_0"]', 'cells = ["u_bit_0"', "cannot read"),
])
def test_bad_parts_are_refused(tmp_path, old, new, message):
    path = tmp_path / "parts.toml"
    path.write_text(PARTS_TEXT.replace(old, new, 1))
    with pytest.raises(energy.EnergyError, match=message):
        energy.read_parts(path)


def test_block_with_parts_draws_each_cell_on_its_part_supply(tmp_path):
    path = tmp_path / "parts.toml"
    path.write_text(PARTS_TEXT.replace('"u_bit_0"', '"u_inv"'))
    text, ports = energy.block_text(BLOCK / "block.spice", BLOCK / "block.spef", energy.read_parts(path))
    assert ports[-2:] == ["vdd_bit0", "vdd_rest"]
    instance = next(line for line in text.splitlines() if line.startswith("Xu_inv"))
    assert " vdd_bit0 " in f" {instance} " and " VDD " not in f" {instance} "
    assert text.splitlines()[-1].endswith(" vdd_bit0 vdd_rest dco_control")


def test_parts_must_add_up_to_the_block():
    params = {"counts": 2.0, "window_start": 0.0, "window_stop": 2e-9}
    values = {"window_charge": -20e-15, "quiet_charge": -1e-18, "ring_charge": 2e-15, "ring_net_charge": 0.0,
              "supply": 1.2, "window": 2e-9, "quiet": 1e-9, "counts": 2.0,
              "charge_vdd_bit0": 12e-15, "charge_vdd_rest": 8e-15}
    parts = [energy.Part("bit 0", "vdd_bit0", ("u_bit_0",)), energy.Part("the rest", "vdd_rest", ("*",))]
    figures = energy.transistor_figures(values, params, parts)
    assert figures["parts"]["bit 0"] == pytest.approx(12e-15 * 1.2 / 2)
    with pytest.raises(energy.EnergyError, match="the parts draw"):
        energy.transistor_figures({**values, "charge_vdd_rest": 6e-15}, params, parts)
    with pytest.raises(energy.EnergyError, match="printed no charge_vdd_rest"):
        energy.transistor_figures({key: value for key, value in values.items() if key != "charge_vdd_rest"},
                                  params, parts)


# RECORD

RECORD = "[tt]\ncount_fj = 124.4\nring_charge_fc = 11.21\n"


def test_record_reads_back(tmp_path):
    path = tmp_path / "energy.toml"
    path.write_text(RECORD)
    assert energy.read_record(path) == {"count_fj": 124.4, "ring_charge_fc": 11.21}


def test_committed_record_reads():
    found = energy.read_record(Path(__file__).parents[1] / "designs" / "dco" / energy.RECORD)
    assert found["count_fj"] > 0 and found["ring_charge_fc"] > 0


@pytest.mark.parametrize("text, message", [
    (RECORD.replace("count_fj = 124.4\n", ""), "must hold exactly"),
    (RECORD + "extra = 1\n", "must hold exactly"),
    (RECORD.replace("[tt]", "[ss]"), "must hold exactly"),
    (RECORD.replace("124.4", "-124.4"), "is not a positive number"),
    (RECORD.replace("124.4", "'124.4'"), "is not a positive number"),
    (RECORD.replace("124.4", "nan"), "is not a positive number"),
    (RECORD.replace("= 124.4", "124.4"), "cannot read"),
])
def test_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "energy.toml"
    path.write_text(text)
    with pytest.raises(energy.EnergyError, match=message):
        energy.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(energy.EnergyError, match="cannot read"):
        energy.read_record(tmp_path / "energy.toml")


@pytest.mark.parametrize("scale, passes", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
@pytest.mark.parametrize("figure", ["dynamic", "ring_charge"])
def test_run_against_the_record(tmp_path, figure, scale, passes):
    path = tmp_path / "energy.toml"
    path.write_text(RECORD)
    spice = {"dynamic": 124.4e-15, "ring_charge": 11.21e-15}
    spice[figure] *= scale
    if passes:
        energy.check_record(path, spice)
    else:
        with pytest.raises(energy.EnergyError, match="the run lies"):
            energy.check_record(path, spice)
